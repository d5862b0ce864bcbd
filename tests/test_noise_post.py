# ------------------------------------------------------------------------------
# test_noise_post.py  Resistor share of the noise bench on typed records
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "noise_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402
from spice import BenchError  # noqa: E402


def run_folder(folder, record="noise_contributions.txt", netlist="noise_cells.spice"):
    """A run folder as the noise deck leaves it, with RECORD and NETLIST."""
    if record:
        shutil.copy(CASES / record, folder / noise_post.RECORD)
    if netlist:
        shutil.copy(CASES / netlist, folder / noise_post.NETLIST)
    return folder


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_raw_gives_every_vector():
    vectors = noise_post.read_raw(CASES / "noise_contributions.txt")
    assert len(vectors) == 10
    assert vectors["frequency"][0] == 1e3
    assert vectors["onoise_spectrum"][0] == pytest.approx(5e-12)
    assert vectors["onoise_r.xdut.xcore.x3.x0.rhead"][0] == pytest.approx(1.8e-12)


@pytest.mark.parametrize("case, words", [
    ("noise_contributions_empty.txt", "no ASCII raw file"),
    ("noise_contributions_garbled.txt", "garbled value"),
    ("noise_contributions_truncated.txt", "holds 7 values, 11 expected"),
    ("noise_cells.spice", "no ASCII raw file"),
])
def test_bad_raw_fails(case, words):
    with pytest.raises(BenchError, match=words):
        noise_post.read_raw(CASES / case)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="no record"):
        noise_post.read_raw(tmp_path / noise_post.RECORD)


# ------------------------------------------------------------------------------
# Share
# ------------------------------------------------------------------------------

def test_share_takes_both_parts_of_each_resistor():
    vectors = noise_post.read_raw(CASES / "noise_contributions.txt")
    share, count = noise_post.resistor_share(vectors, expected=1)
    # (2.4^2 + 1.8^2) / 5^2
    assert share == pytest.approx(36.0)
    assert count == 1


def test_netlist_count_takes_only_high_po():
    assert noise_post.high_po_count(CASES / "noise_cells.spice") == 1


@pytest.mark.parametrize("case, expected, words", [
    ("noise_contributions_no_resistor.txt", 1, "no res_high_po contribution"),
    ("noise_contributions_lost_device.txt", 1, "add up to"),
    ("noise_contributions.txt", 2, "1 resistors in the record, 2 res_high_po"),
])
def test_share_fails_loudly(case, expected, words):
    vectors = noise_post.read_raw(CASES / case)
    with pytest.raises(BenchError, match=words):
        noise_post.resistor_share(vectors, expected)


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_share(tmp_path):
    result = post(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["resistor_share_pct = 36", "resistors = 1"]


@pytest.mark.parametrize("record, netlist", [
    (None, "noise_cells.spice"),
    ("noise_contributions_empty.txt", "noise_cells.spice"),
    ("noise_contributions_garbled.txt", "noise_cells.spice"),
    ("noise_contributions.txt", None),
])
def test_script_fails_without_a_figure(tmp_path, record, netlist):
    result = post(run_folder(tmp_path, record, netlist))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise_post" in result.stderr
