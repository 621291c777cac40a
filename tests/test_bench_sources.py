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
