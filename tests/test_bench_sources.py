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
