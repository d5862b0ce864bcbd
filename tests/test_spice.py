# ------------------------------------------------------------------------------
# test_spice.py  Trim code helpers of the command benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0, 0, 0]),
                                        (5, [0, 0, 0, 0, 1, 0, 1]),
                                        (-1, [1, 1, 1, 1, 1, 1, 1]),
                                        (-64, [1, 0, 0, 0, 0, 0, 0]),
                                        (63, [0, 1, 1, 1, 1, 1, 1]),
                                        (-33, [1, 0, 1, 1, 1, 1, 1])])
def test_trim_bits_sign_first(code, bits):
    assert spice.trim_bits(code) == bits


@pytest.mark.parametrize("code", [64, -65])
def test_trim_bits_outside_range_fail(code):
    with pytest.raises(spice.BenchError):
        spice.trim_bits(code)


@pytest.mark.parametrize("text, code", [(None, 0), ("-64", -64), ("63.0", 63), ("7", 7)])
def test_trim_code_from_environment(monkeypatch, text, code):
    if text is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", text)
    assert spice.trim_code() == code


@pytest.mark.parametrize("text", ["seven", "2.5", "64", "-100"])
def test_trim_code_garbled_or_outside_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(spice.BenchError):
        spice.trim_code()


def test_surroundings_drive_the_code():
    text = spice.surroundings("{vdd}", -64)
    assert "vtrim6 TDRV6  0      {vdd*1}" in text
    assert "vtrim0 TDRV0  0      {vdd*0}" in text
    assert "vopen  xdut.xdac.open" in text
    assert "xdac.open" not in spice.surroundings("{vdd}", 0, held_open=False)
