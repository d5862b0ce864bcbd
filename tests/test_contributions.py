# ------------------------------------------------------------------------------
# test_contributions.py  Mismatch contributions bench and its table
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import contributions as bench  # noqa: E402
import spice  # noqa: E402

# the generator shares the bench's module name, so it is loaded from its path
_spec = importlib.util.spec_from_file_location("contributions_table", ROOT / "doc" / "contributions.py")
table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(table)


def names(groups, group):
    return sorted(device.name for device, name in groups.items() if name == group)


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

SCHEMATIC = {
    "mirror_input":     ["xmpi", "xrpi"],
    "mirror_d_load":    ["xmpd", "xrpd"],
    "mirror_string":    ["xmpt1", "xmpt2", "xrpt1", "xrpt2"],
    "mirror_bank":      ["xmpb1", "xrpb1"],
    "mirror_casc_bias": ["xmpc", "xrpc"],
    "mirror_threshold": ["xmpr", "xrpr"],
    "cascodes":         ["xmcb1", "xmcc", "xmcd", "xmci", "xmcr", "xmct1", "xmct2", "xmpb", "xrcb"],
    "ztc_pair":         ["xmhi", "xmlo1"],
    "string":           ["xrs1", "xrs2", "xrs3"],
    "core_other":       ["xmend", "xmepg", "xmf", "xrf1"],
    "out_bank":         ["xmrs0", "xms00"],
    "other_blocks":     ["xmn1", "xmp1"],
}

# The drain of the string unit x7 and the source of the D unit x13 are
# unnamed, x1 is a unit without a source resistor, and x9, x21 and x30 are
# dummies.
EXTRACTED = {
    "mirror_input":     ["x2", "x5"],
    "mirror_d_load":    ["x13", "x14"],
    "mirror_string":    ["x1", "x7", "x8"],
    "mirror_bank":      ["x25", "x26"],
    "mirror_casc_bias": ["x28", "x29"],
    "mirror_threshold": ["x16", "x17"],
    "cascodes":         ["x0", "x10", "x11", "x12", "x15", "x24", "x27", "x32", "x4"],
    "ztc_pair":         ["x18", "x6"],
    "string":           ["x19", "x20", "x3"],
    "core_other":       ["x21", "x22", "x23", "x30", "x31", "x9"],
    "out_bank":         ["xmrs0", "xms00"],
    "other_blocks":     ["xmn1", "xmp1"],
}


@pytest.mark.parametrize("case, expected", [
    ("contributions_schematic.sp", SCHEMATIC),
    ("contributions_extracted.sp", EXTRACTED),
])
def test_groups_by_nets(case, expected):
    groups = bench.device_groups((CASES / case).read_text())
    assert {group: names(groups, group) for group in bench.GROUPS} == expected


def test_groups_skip_passives_outside_the_kit():
    groups = bench.device_groups((CASES / "contributions_extracted.sp").read_text())
    assert len(groups) == sum(len(members) for members in EXTRACTED.values())
    assert not any(device.name.startswith("cw") for device in groups)


def test_empty_group_fails():
    text = (CASES / "contributions_schematic.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("xmhi", "xmlo1")))
    with pytest.raises(spice.BenchError, match="ztc_pair"):
        bench.device_groups(text)


def test_unit_without_cascode_fails():
    text = (CASES / "contributions_schematic.sp").read_text()
    text = text.replace("xmcc   ICASC PCB PXC", "xmcc   ICASC PCB PXQ")
    with pytest.raises(spice.BenchError, match="xmpc"):
        bench.device_groups(text)


def test_unit_on_an_unknown_branch_fails():
    text = (CASES / "contributions_schematic.sp").read_text()
    text = text.replace("xmcc   ICASC PCB", "xmcc   IOTHER PCB")
    with pytest.raises(spice.BenchError, match="unknown branch"):
        bench.device_groups(text)


def test_continuation_lines_are_joined():
    text = bench.joined((CASES / "contributions_schematic.sp").read_text())
    assert not any(line.startswith("+") for line in text.splitlines())
    line = next(line for line in text.splitlines() if line.startswith("xmf "))
    assert line.endswith("ad=0.348 as=0.348")


def test_macro_text_holds_every_leaf_once(monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = ".subckt ztc_core VDD VSS ENI ENB IBASE ISEG0 ISEG1 ISEG2 ISEG3 ICASC SUG\n.ends ztc_core\n"
    text = bench.macro_text(netlist)
    subckts = [line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt")]
    assert sorted(subckts) == ["en_buf", "out_bank", "ready_det", "trim_dac", "ztc_core", "ztcbias"]
    assert ".include" not in text.lower()


# ------------------------------------------------------------------------------
# Mismatch switched off outside a group
# ------------------------------------------------------------------------------

def test_detached_marks_every_device_outside_the_group():
    text = bench.joined((CASES / "contributions_schematic.sp").read_text())
    groups = bench.device_groups(text)
    lines = bench.detached(text, groups, "string").splitlines()
    for device, group in groups.items():
        marked = lines[device.line].endswith(f" mult={bench.DETACHED}")
        assert marked == (group != "string"), device.name
    unchanged = [line for line, old in zip(lines, text.splitlines()) if line == old]
    assert len(unchanged) == len(text.splitlines()) - (len(groups) - 3)


def test_detached_refuses_a_device_with_its_own_mult():
    text = (CASES / "contributions_schematic.sp").read_text()
    text = text.replace("w=1.2 l=16", "w=1.2 l=16 mult=2", 1)
    groups = bench.device_groups(text)
    with pytest.raises(spice.BenchError, match="mult"):
        bench.detached(text, groups, "string")


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

HEADER = """* ss_rlow
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-4
.temp -40
.param vdd=2.0
"""


def test_sample_header_switches_mismatch_on_and_sets_the_seed():
    lines = bench.sample_header(HEADER, 17).splitlines()
    assert lines[1] == ".param MC_MM_SWITCH=1"
    assert lines[5] == ".option seed=17 reltol=1e-4"
    others = [0, 2, 3, 4, 6, 7]
    assert [lines[index] for index in others] == [HEADER.splitlines()[index] for index in others]
    assert not bench.mismatch_on(HEADER)
    assert bench.mismatch_on("\n".join(lines))


def test_sample_header_adds_a_missing_seed():
    header = HEADER.replace(".option seed=1 reltol=1e-4\n", "")
    lines = bench.sample_header(header, 30).splitlines()
    assert lines.count(".option seed=30") == 1
    assert ".param MC_MM_SWITCH=1" in lines


def test_sample_header_needs_the_switch():
    with pytest.raises(spice.BenchError):
        bench.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)


def test_seeds_are_the_sign_off_samples():
    assert bench.MISMATCH_SEEDS == tuple(range(1, 31))


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation_over_the_mean():
    # 9, 10, 11: deviation 1 with n - 1, 0.816 with n
    assert bench.sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0, rel=1e-9)
    assert bench.sigma_pct([1.0, 3.0]) == pytest.approx(100 / np.sqrt(2), rel=1e-9)


def test_sigma_needs_two_samples():
    with pytest.raises(spice.BenchError):
        bench.sigma_pct([10.0])


def test_figures_and_their_root_sum_of_squares():
    results = {group: [(10.0, 8.0), (11.0, 8.0), (12.0, 8.0)] for group in bench.GROUPS}
    results["string"] = [(10.0, 7.0), (10.0, 8.0), (10.0, 9.0)]
    results[bench.ALL] = [(10.0, 8.0), (12.0, 8.0)]
    found = bench.figures(results)
    assert found["mirror_input_high_pct"] == pytest.approx(100 / 11, rel=1e-9)
    assert found["mirror_input_low_pct"] == 0
    assert found["string_high_pct"] == 0
    assert found["string_low_pct"] == pytest.approx(12.5, rel=1e-9)
    assert found["all_high_pct"] == pytest.approx(100 * np.sqrt(2) / 11, rel=1e-9)
    assert found["sum_high_pct"] == pytest.approx(100 / 11 * np.sqrt(11), rel=1e-9)
    assert found["sum_low_pct"] == pytest.approx(12.5, rel=1e-9)
    assert len(found) == 2 * (len(bench.GROUPS) + 2)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_table(values, out):
    return table.main([str(values), "--run", "a test run", "--out", str(out)])


def test_table_of_a_known_run(tmp_path):
    out = tmp_path / "contributions.rst"
    assert write_table(CASES / "contributions_values.csv", out) == 0
    assert out.read_text() == (CASES / "contributions_table.rst").read_text()
    assert ".. Generated by doc/contributions.py from the records of a test run.\n" in out.read_text()


@pytest.mark.parametrize("case", ["contributions_values_garbled.csv", "contributions_values_missing.csv",
                                  "no_such_file.csv"])
def test_broken_records_write_nothing(tmp_path, case):
    out = tmp_path / "contributions.rst"
    assert write_table(CASES / case, out) == 1
    assert not out.exists()


def test_negative_sigma_fails():
    found = table.records(CASES / "contributions_values.csv")
    found[("string_high_pct", "ss_rlow")] = -0.1
    with pytest.raises(table.TableError):
        table.table(found, "a test run")


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def run_script(tmp_path, header, netlist):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_RES="")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "contributions.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_script_fails_without_its_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "contributions_schematic.sp").read_text())
    done = run_script(tmp_path, tmp_path / "missing.spice", netlist)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_refuses_a_mismatch_sample(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "contributions_schematic.sp").read_text())
    done = run_script(tmp_path, header, netlist)
    assert done.returncode != 0
    assert "samples 0" in done.stderr


def test_script_fails_when_ngspice_fails(tmp_path):
    # no models in the header, so every run stops on its first device
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "contributions_schematic.sp").read_text())
    done = run_script(tmp_path, header, netlist)
    assert done.returncode != 0
    assert "=" not in done.stdout
