import pytest

from kahcds import blocks
from kahcds.netlist import NetlistError


class Corner:
    def preamble(self, title):
        return title


def test_model_loop_deck_keeps_the_open_loop_gain_alone():
    deck = blocks.file_deck(Corner(), "ota_loop.sp", skip=("LOOP GAIN", "HOLD LOOP"))
    control = deck[deck.index(".control"):]
    assert "ac dec" not in control
    assert "dc_gain_db" in control and control.rstrip().endswith(".end")
    assert "iinj 0 vgn" in deck


def test_section_that_is_not_there_fails():
    with pytest.raises(NetlistError, match="NO SUCH PART"):
        blocks.file_deck(Corner(), "ota_loop.sp", skip=("NO SUCH PART",))


class RunCorner:
    """A corner as a command bench sees it, with its run folder two levels below the spec folder."""

    def __init__(self, root, bench, header_text=".temp 27\n"):
        self.name, self.vdd, self.temp, self.vpix = "tt", 1.2, 27.0, 3.3
        self.folder = root / "spec" / bench / "tt"
        self.folder.mkdir(parents=True)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(header_text)
        # signoff names the bench in the netlist's first line
        self.netlist.write_text(f"* The cells of bench {bench}\n.subckt ota a b\n.ends\n")


def counting_runs(monkeypatch):
    runs = []

    def run_blocks(corner, folder):
        runs.append(corner.folder)
        folder.mkdir(parents=True)
        return {"reference_step": {"reference_step_v": 0.125}}

    monkeypatch.setattr(blocks, "run_blocks", run_blocks)
    return runs


def test_second_bench_reads_the_block_set_of_the_first(tmp_path, monkeypatch):
    runs = counting_runs(monkeypatch)
    first, folder = blocks.shared_blocks(RunCorner(tmp_path, "model"), 0)
    second, again = blocks.shared_blocks(RunCorner(tmp_path, "span"), 0)
    assert len(runs) == 1 and first == second and folder == again
    assert folder.parent == tmp_path / "spec" / "blocks"


def test_other_header_or_seed_runs_its_own_set(tmp_path, monkeypatch):
    runs = counting_runs(monkeypatch)
    blocks.shared_blocks(RunCorner(tmp_path, "model"), 0)
    blocks.shared_blocks(RunCorner(tmp_path, "span", header_text=".temp 28\n"), 0)
    blocks.shared_blocks(RunCorner(tmp_path, "channel"), 3)
    assert len(runs) == 3


def test_set_left_without_its_results_runs_again(tmp_path, monkeypatch):
    runs = counting_runs(monkeypatch)
    corner = RunCorner(tmp_path, "model")
    _, folder = blocks.shared_blocks(corner, 0)
    (folder / blocks.RESULTS_FILE).unlink()
    blocks.shared_blocks(RunCorner(tmp_path, "span"), 0)
    assert len(runs) == 2
