import pytest

from kahcds import bench


def levels(text, prefix):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith(prefix)}


def test_sources_hold_trim_and_d_off_as_fixed_levels():
    text = bench.sources(None, 0.35, 0b1000001, d_off=-3)
    assert levels(text, "vtst ") == {"tst": "{vdd}"}
    assert levels(text, "vtr") == {f"tr{bit}": "{vdd}" if bit in (0, 6) else "0" for bit in range(7)}
    # -3 in two's complement is 11111101
    assert levels(text, "vdoff") == {f"doff{bit}": "0" if bit == 1 else "{vdd}" for bit in range(8)}


def test_d_off_defaults_to_zero():
    assert set(levels(bench.sources(None, 0.35, 64), "vdoff").values()) == {"0"}


def test_d_off_outside_its_register_is_refused():
    with pytest.raises(ValueError, match="D_off"):
        bench.sources(None, 0.35, 64, d_off=128)


def test_held_schedule_moves_each_event_past_the_holds_before_it():
    hold = bench.TIMING_HOLD_NS
    assert bench.held(40) == 40
    # the reset window ends at 80: its own switch edge waits out the hold
    assert bench.held(80) == 80 + hold
    assert bench.held(120) == 120 + hold
    assert bench.held(140) == 140 + 2 * hold


def test_held_windows_keep_their_slot_time_and_end_after_their_hold():
    hold = bench.TIMING_HOLD_NS
    windows = bench.held_windows()
    assert set(windows) == set(bench.TIMING_WINDOWS)
    for name, (signal, start, length, end) in windows.items():
        assert (signal, length) == (bench.TIMING_WINDOWS[name][0], bench.TIMING_WINDOWS[name][2])
        assert end == start + length + hold
    starts = [windows[name][1] for name in bench.TIMING_WINDOWS]
    assert starts == sorted(starts)


class DeckCorner:
    def preamble(self, title):
        return title


def edges(deck, name):
    """Times in ns at which a logic input's PWL source changes level."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(points[index].rstrip("n")) for index in range(0, len(points), 2)]
    return times[1::2]


def read_times(deck):
    return [float(line.split("at=")[1].rstrip("n")) for line in deck.splitlines() if line.startswith("meas tran")]


def switch_edges(deck):
    return sorted(time for name in bench.LOGIC_INPUTS.split() for time in edges(deck, name))


@pytest.mark.parametrize("build", [bench.reference_step_deck, bench.align_step_deck])
def test_step_decks_read_each_level_long_after_the_last_switch_edge(build):
    deck = build(DeckCorner())
    switching = switch_edges(deck)
    for read in read_times(deck):
        last = max(time for time in switching if time < read)
        # the loop rings for some 50 ns at ss_cold
        assert read - last >= 60, f"read at {read} ns, {read - last} ns after an edge"


def test_align_upward_steps_sample_vrefp_after_the_level_before_them_is_read():
    deck = bench.align_step_deck(DeckCorner())
    reads = read_times(deck)
    rises = edges(deck, "lrp")[0::2]
    transfers = edges(deck, "lrt")[0::2]
    upward = [rise for rise in rises if rise + 10 in transfers]
    assert len(upward) == sum(sign > 0 for _, sign in bench.ALIGN_STEPS)
    for rise in upward:
        before = max(read for read in reads if read < rise + 10)
        assert before < rise
