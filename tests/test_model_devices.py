# ------------------------------------------------------------------------------
# test_model_devices.py  Model bench's device probes by net
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import spice  # noqa: E402


def probe(instance):
    return f"@m.xready.{instance}.msky130_fd_pr__nfet_01v8[id]"


def test_ready_devices_in_the_schematic():
    netlist = (ROOT / "cells" / "ready_det.sp").read_text()
    assert model.ready_devices(netlist) == (probe("xmreps"), probe("xmths"))


def test_ready_devices_in_an_extracted_netlist():
    netlist = (CASES / "ready_det_extracted.sp").read_text()
    assert model.ready_devices(netlist) == (probe("x20"), probe("x21"))


def test_ready_devices_without_the_copy_fail():
    lines = (CASES / "ready_det_extracted.sp").read_text().splitlines()
    netlist = "\n".join(line for line in lines if not line.startswith("X21 "))
    with pytest.raises(spice.BenchError):
        model.ready_devices(netlist)
