import pytest

from kahcds import blocks
from kahcds.netlist import NetlistError


class Corner:
    def preamble(self, title):
        return title


def test_model_loop_deck_keeps_the_open_loop_gain_alone():
    deck = blocks.file_deck(Corner(), "ota_loop.sp", skip="LOOP GAIN")
    control = deck[deck.index(".control"):]
    assert "ac dec" not in control
    assert "dc_gain_db" in control and control.rstrip().endswith(".end")
    assert "iinj 0 vgn" in deck


def test_section_that_is_not_there_fails():
    with pytest.raises(NetlistError, match="NO SUCH PART"):
        blocks.file_deck(Corner(), "ota_loop.sp", skip="NO SUCH PART")
