import pytest

from kahcds import spice
from kahcds.spice import SimulationError

DIVIDER = """divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo "tap_v = $&half"
.endc
.end
"""


@pytest.fixture
def init_dir(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def test_run_returns_printed_figures(tmp_path, init_dir):
    figures = spice.run(DIVIDER, tmp_path / "run", "divider", ("tap_v",))
    assert figures["tap_v"] == pytest.approx(0.9)


def test_run_fails_on_a_missing_figure(tmp_path, init_dir):
    with pytest.raises(SimulationError, match="gain_db"):
        spice.run(DIVIDER, tmp_path / "run", "divider", ("gain_db",))


def test_run_fails_on_a_broken_deck(tmp_path, init_dir):
    broken = DIVIDER.replace("r2 b 0 3k", "x2 b 0 missing_block")
    with pytest.raises(SimulationError):
        spice.run(broken, tmp_path / "run", "broken", ("tap_v",))


def test_run_needs_the_shared_init(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError, match="SPICE_USERINIT_DIR"):
        spice.run(DIVIDER, tmp_path / "run", "divider", ("tap_v",))


def test_timestep_stop_is_run_again_with_strict_trtol(tmp_path, monkeypatch):
    calls = []

    def stopping(deck, folder, name, expect, timeout, loose):
        calls.append(loose)
        if loose:
            raise SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-6")
        return {"tap_v": 0.9}

    monkeypatch.setattr(spice, "_run", stopping)
    assert spice.run(DIVIDER, tmp_path, "divider", ("tap_v",)) == {"tap_v": 0.9}
    assert calls == [True, False]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []

    def failing(deck, folder, name, expect, timeout, loose):
        calls.append(loose)
        raise SimulationError(f"{name}: singular matrix")

    monkeypatch.setattr(spice, "_run", failing)
    with pytest.raises(SimulationError, match="singular"):
        spice.run(DIVIDER, tmp_path, "divider", ("tap_v",))
    assert calls == [True]


def test_run_fails_when_the_cosimulated_logic_is_missing(tmp_path, init_dir):
    deck = """logic missing
v1 a 0 pulse(0 1.2 0 1n 1n 5n 10n)
aad [ a ] [ ad ] adc
.model adc adc_bridge(in_low=0.3 in_high=0.9)
a1 [ ad ] [ o ] logic
.model logic d_cosim simulation="ivlng" sim_args=["%s"]
.control
tran 1n 20n
echo "done_v = 1"
.endc
.end
""" % (tmp_path / "Logic" / "Sequencer.vvp")
    with pytest.raises(SimulationError, match="(?i)unable to open"):
        spice.run(deck, tmp_path / "run", "logic", ("done_v",))


def test_run_fails_when_ngspice_would_lowercase_the_logic_path(tmp_path, init_dir):
    logic = tmp_path / "Logic" / "Sequencer.vvp"
    logic.parent.mkdir()
    logic.write_text("placeholder\n")
    deck = """logic lowercased
a1 [ ad ] [ o ] logic
.model logic d_cosim simulation="ivlng" sim_args=["%s"]
.end
""" % logic
    with pytest.raises(SimulationError, match="read by ngspice as"):
        spice.run(deck, tmp_path / "run", "logic", ())
