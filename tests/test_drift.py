# ------------------------------------------------------------------------------
# test_drift.py  Drift bench measurements and ngspice helpers
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import spice  # noqa: E402

TEMPS = np.arange(-40.0, 126.0, 5.0)


# ------------------------------------------------------------------------------
# Drift and current range
# ------------------------------------------------------------------------------

def test_drift_of_a_linear_output():
    # 10 uA at 27 C, which lies between sweep points, 1 nA/K
    current = 10e-6 + 1e-9 * (TEMPS - 27)
    assert drift.drift_pct(TEMPS, [current]) == pytest.approx(1.65, rel=1e-6)


def test_drift_uses_the_extremes_not_the_ends():
    # peak at 40 C, lowest at 125 C
    current = 10e-6 * (1 - 2e-6 * (TEMPS - 40) ** 2)
    expected = (10e-6 - current[-1]) / (10e-6 * (1 - 2e-6 * 13 ** 2)) * 100
    assert drift.drift_pct(TEMPS, [current]) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(1.44549, rel=1e-4)


def test_drift_picks_the_worst_output_first_or_last():
    flat = np.full_like(TEMPS, 10e-6)
    worse = 10e-6 + 2e-9 * (TEMPS - 27)
    mild = 10e-6 + 0.5e-9 * (TEMPS - 27)
    assert drift.drift_pct(TEMPS, [worse, flat, mild, flat]) == pytest.approx(3.3, rel=1e-6)
    assert drift.drift_pct(TEMPS, [flat, mild, flat, worse]) == pytest.approx(3.3, rel=1e-6)


def test_drift_in_a_descending_sweep():
    current = 10e-6 + 1e-9 * (TEMPS - 27)
    assert drift.drift_pct(TEMPS[::-1], [current[::-1]]) == pytest.approx(1.65, rel=1e-6)


def test_drift_needs_27_c_in_the_sweep():
    with pytest.raises(spice.BenchError):
        drift.drift_pct(np.array([30.0, 60.0]), [[10e-6, 10e-6]])


def test_current_range_over_outputs_and_temperatures():
    base = np.full((4, TEMPS.size), 10e-6)
    base[0, 3] = 7.5e-6
    base[3, -1] = 12.5e-6
    assert drift.current_range_ua(base) == pytest.approx((7.5, 12.5))
    assert drift.current_range_ua(base[::-1]) == pytest.approx((7.5, 12.5))


def test_alive_band():
    assert drift.alive([[10e-6, 1e-6, 100e-6]])
    assert not drift.alive([[10e-6, 0.5e-6]])
    assert not drift.alive([[10e-6], [150e-6]])
    assert not drift.alive([[1e-12, 1e-12]])


# ------------------------------------------------------------------------------
# Vertex
# ------------------------------------------------------------------------------

def test_vertex_of_a_peak_between_sweep_points():
    current = 10e-6 * (1 - 2e-6 * (TEMPS - 42.5) ** 2)
    assert drift.vertex_c(TEMPS, [current]) == pytest.approx(42.5, abs=1e-6)


def test_vertex_of_a_valley():
    current = 10e-6 * (1 + 3e-6 * (TEMPS - 61) ** 2)
    assert drift.vertex_c(TEMPS, [current]) == pytest.approx(61, abs=1e-6)


def test_vertex_in_a_descending_sweep():
    current = 10e-6 * (1 - 2e-6 * (TEMPS + 12) ** 2)
    assert drift.vertex_c(TEMPS[::-1], [current[::-1]]) == pytest.approx(-12, abs=1e-6)


def test_vertex_of_the_worst_output_first_or_last():
    # the deeper bow drifts more, so its vertex is the one given
    worse = 10e-6 * (1 - 4e-6 * (TEMPS - 70) ** 2)
    mild = 10e-6 * (1 - 1e-6 * (TEMPS + 10) ** 2)
    assert drift.vertex_c(TEMPS, [worse, mild, mild, mild]) == pytest.approx(70, abs=1e-6)
    assert drift.vertex_c(TEMPS, [mild, mild, mild, worse]) == pytest.approx(70, abs=1e-6)


def test_vertex_of_monotonic_outputs_is_an_end():
    rising = 10e-6 + 1e-9 * (TEMPS - 27)
    assert drift.vertex_c(TEMPS, [rising]) == 125
    assert drift.vertex_c(TEMPS, [rising[::-1]]) == -40
    # bowed up and still rising at 125 C, so its peak is the hot end
    assert drift.vertex_c(TEMPS, [10e-6 * (1 - 1e-6 * (TEMPS - 160) ** 2)]) == 125
    # bowed down and still falling at 125 C, so its valley is the hot end
    assert drift.vertex_c(TEMPS, [10e-6 * (1 + 1e-6 * (TEMPS - 160) ** 2)]) == 125


def test_vertex_needs_three_temperatures():
    with pytest.raises(spice.BenchError):
        drift.vertex_c(np.array([-40.0, 125.0]), [[10e-6, 10e-6]])


def test_recorded_sweep_at_tt():
    table = spice.read_table(CASES / "drift_sweep_tt.txt")
    currents = [table[f"iout{k}"] for k in range(4)]
    assert drift.drift_pct(table["temp-sweep"], currents) == pytest.approx(2.0966, abs=1e-3)
    assert drift.current_range_ua(currents) == pytest.approx((9.4571, 9.6596), abs=1e-3)
    assert drift.vertex_c(table["temp-sweep"], currents) == pytest.approx(27.17, abs=0.01)


# ------------------------------------------------------------------------------
# D window and string sensitivity
# ------------------------------------------------------------------------------

def test_window_margins():
    high, low = drift.window_margins(1.8, [1.0, 1.2], [1.1, 1.2], [0.5, 0.45])
    assert high == pytest.approx(0.3)
    assert low == pytest.approx(0.3)


def test_mirror_input_is_the_lowest_point():
    assert drift.mirror_input_v([0.52, 0.46, 0.49]) == pytest.approx(0.46)
    assert drift.mirror_input_v([0.46, 0.52]) == pytest.approx(0.46)
    with pytest.raises(spice.BenchError):
        drift.mirror_input_v([])


def test_window_margins_keep_their_sign():
    high, low = drift.window_margins(1.6, [1.35, 0.6], [1.1, 1.2], [0.5, 0.5])
    assert high == pytest.approx(-0.05)
    assert low == pytest.approx(-0.2)


def test_sensitivity_of_a_power_law():
    resistance_up, resistance_down = 10.2e3, 9.8e3
    current_up, current_down = resistance_up ** -1.3, resistance_down ** -1.3
    s = drift.sensitivity(current_up, current_down, resistance_up, resistance_down)
    assert s == pytest.approx(1.3, rel=1e-9)
    assert drift.sensitivity(current_down, current_up, resistance_down, resistance_up) == pytest.approx(1.3)


def test_string_resistance():
    single = drift.string_resistance([(1.41, 23.5)], 1.0, 325.0)
    assert single == pytest.approx(345.8 / 1.566 + 325 * 23.747 / 1.41, rel=1e-9)
    assert drift.string_resistance([(1.41, 23.5)] * 20, 1.0, 325.0) == pytest.approx(20 * single)
    assert drift.string_resistance([(1.41, 23.5)], 1.02, 325.0) > single


NETLIST = """* test core
.subckt other A B
xrs9 A B B sky130_fd_pr__res_high_po w=2 l=9
.ends other
.subckt ztc_core VDD VSS ENI ENB IBANK ICASC ITHR
xmhi  D  T  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
xrs1  T  S1 VSS sky130_fd_pr__res_high_po w=1.41 l=23.5
xrs2  S1 S2 VSS sky130_fd_pr__res_high_po L=11 W=1.41
X17   S2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=12.5
X18   VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=23.5
xrf   SF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=64
X3    SFB VSS VSS sky130_fd_pr__res_high_po_0p35 l=64
.ends ztc_core
"""


def test_string_segments_of_ztc_core_only():
    assert drift.string_segments(NETLIST) == [(1.41, 23.5), (1.41, 11.0), (1.41, 12.5)]


def test_string_segment_without_a_number():
    with pytest.raises(spice.BenchError):
        drift.string_segments(NETLIST.replace("l=23.5", "l={lseg}"))


def test_scalable_string_touches_segment_lengths_only():
    lines = drift.scalable_string(NETLIST).splitlines()
    assert lines[5].endswith("l=16")
    assert "l={23.5*string_scale}" in lines[6] and "w=1.41" in lines[6]
    assert "l={11*string_scale}" in lines[7]
    assert "l={12.5*string_scale}" in lines[8]
    assert lines[2].endswith("l=9")
    assert lines[9].endswith("l=23.5")
    assert lines[10].endswith("l=64") and lines[11].endswith("l=64")


def test_high_device_found_by_its_nets():
    assert drift.high_device(NETLIST) == ("xmhi", "t", "sky130_fd_pr__nfet_01v8")
    renamed = NETLIST.replace("xmhi  D  T", "X41 D T")
    assert drift.high_device(renamed)[0] == "x41"
    swapped = NETLIST.replace("xmhi  D  T  VSS", "X41 VSS t d")
    assert drift.high_device(swapped)[0] == "x41"
    with pytest.raises(spice.BenchError):
        drift.high_device(NETLIST.replace("xmhi  D  T", "xmhi  D  S1"))


# ------------------------------------------------------------------------------
# ngspice helpers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["drift_sweep_empty.txt", "drift_sweep_header_only.txt",
                                  "drift_sweep_garbled.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(spice.BenchError):
        spice.read_table(CASES / name)


def test_missing_column_fails():
    table = spice.read_table(CASES / "drift_sweep_tt.txt")
    with pytest.raises(spice.BenchError):
        spice.column(table, "iout4")


def test_error_logs_fail():
    spice.check_log((CASES / "ngspice_clean.log").read_text())
    for name in ("ngspice_error.log", "ngspice_timestep.log"):
        with pytest.raises(spice.BenchError):
            spice.check_log((CASES / name).read_text())


def test_top_subckt_includes_missing_leaves_only():
    netlist = ".subckt ztc_core VDD VSS ENI ENB IBASE ISEG0 ISEG1 ISEG2 ISEG3 ICASC SUG\n.ends ztc_core\n"
    top = spice.top_subckt(netlist, ROOT / "cells" / "ztcbias.sp")
    includes = [line for line in top.splitlines() if line.startswith(".include")]
    assert len(includes) == 4
    assert all(Path(line.split()[1]).is_absolute() for line in includes)
    assert not any("ztc_core" in line for line in includes)
    assert ".subckt ztcbias" in top


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def run_script(tmp_path, header, netlist):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_RES="")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_script_fails_without_its_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    done = run_script(tmp_path, tmp_path / "missing.spice", netlist)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_fails_when_ngspice_fails(tmp_path):
    # no models in the header, so ngspice stops on the first device
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    done = run_script(tmp_path, header, netlist)
    assert done.returncode != 0
    assert "=" not in done.stdout
