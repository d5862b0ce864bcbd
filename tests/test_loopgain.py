# ------------------------------------------------------------------------------
# test_loopgain.py  Loop gain and step response measurements
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
import spice  # noqa: E402

FREQ = np.logspace(0, 9, 9 * 40 + 1)


def poles(a0, *pole_hz):
    """T(f) = a0 / prod(1 + j f / p)."""
    gain = np.full(FREQ.shape, complex(a0))
    for pole in pole_hz:
        gain /= 1 + 1j * FREQ / pole
    return gain


def lag(f, *pole_hz):
    return sum(math.degrees(math.atan(f / pole)) for pole in pole_hz)


def bisect(function, low, high, count=200):
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Tian's combination
# ------------------------------------------------------------------------------

def probe_runs(freq, r_d, c_d, r_g, c_g, gm):
    """Node D (r_d, c_d, a sink of gm * v(G)) and node G (r_g, c_g), probe between them.

    Unknowns are v(D), v(G) and the probe current from G through the source to D.
    """
    runs = []
    for v_injected, i_injected in ((1, 0), (0, 1)):
        solved = []
        for f in freq:
            s = 2j * math.pi * f
            matrix = np.array([[1 / r_d + s * c_d, gm, -1],
                               [0, 1 / r_g + s * c_g, 1],
                               [-1, 1, 0]], dtype=complex)
            solved.append(np.linalg.solve(matrix, [i_injected, 0, v_injected]))
        runs.append(np.array(solved))
    return runs


def test_loop_gain_equals_the_return_ratio():
    freq = np.logspace(0, 9, 19)
    r_d, c_d, r_g, c_g, gm = 50e3, 2e-12, 20e3, 1e-12, 1e-3
    voltage_run, current_run = probe_runs(freq, r_d, c_d, r_g, c_g, gm)
    gain = loopgain.loop_gain(voltage_run[:, 0], voltage_run[:, 1], current_run[:, 2])
    s = 2j * math.pi * freq
    expected = gm / (1 / r_d + s * c_d + 1 / r_g + s * c_g)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert gain[0].real == pytest.approx(gm * r_d * r_g / (r_d + r_g), rel=1e-6)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iout0, v_string, expected", [
    (9.7e-6, 1.06, True), (0.5e-6, 1.06, False), (9.7e-6, 0.1, False), (1e-12, 0.0, False),
])
def test_operating_point_alive(iout0, v_string, expected):
    assert loopgain.alive(iout0, v_string) is expected


def test_two_pole_loop():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    figures = loopgain.stability(FREQ, poles(a0, p1, p2))

    # |T| = 1 solved as a quadratic in f^2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    a = 1 / (p1 * p2) ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(180 - lag(unity, p1, p2), abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gain_margin_db"] == loopgain.NO_GAIN_MARGIN


def test_single_pole_loop_has_90_degrees():
    figures = loopgain.stability(FREQ, poles(100.0, 1e3))
    assert figures["phase_margin_deg"] == pytest.approx(90.6, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(0.1, rel=0.01)


def test_three_pole_gain_margin():
    a0, p1, p2, p3 = 1000.0, 1e3, 1e6, 3e6
    figures = loopgain.stability(FREQ, poles(a0, p1, p2, p3))
    flip = bisect(lambda f: lag(f, p1, p2, p3) - 180, 1e5, 1e8)
    magnitude = a0 / math.prod(math.hypot(1, flip / p) for p in (p1, p2, p3))
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(magnitude), abs=0.1)
    assert 0 < figures["gain_margin_db"] < 20


def test_positive_feedback_fails():
    assert loopgain.stability(FREQ, -poles(1000.0, 1e3, 1e6))["phase_margin_deg"] == 0


def test_no_crossing_fails():
    figures = loopgain.stability(FREQ, poles(0.5, 1e3))
    assert figures["phase_margin_deg"] == 0
    assert figures["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_gain_that_never_falls_fails():
    assert loopgain.stability(FREQ, np.full(FREQ.shape, 100 + 0j))["phase_margin_deg"] == 0


def test_worst_crossing_counts_in_either_order():
    log_freq = np.log10(FREQ)
    magnitude_db = np.interp(log_freq, [0, 3, 4, 5, 9], [20, -10, 10, -10, -60])
    for first, second in ((-100, -130), (-130, -100)):
        # crossings at 100 Hz, 3.2 kHz and 32 kHz, the first at phase FIRST, the others at SECOND
        phase = np.interp(log_freq, [0, 1, 2.5, 2.7, 9], [0, first, first, second, second])
        gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
        assert loopgain.stability(FREQ, gain)["phase_margin_deg"] == pytest.approx(50, abs=0.01)


def test_recorded_loop_at_tt():
    voltage = spice.read_table(CASES / "loopgain_voltage_tt.txt")
    current = spice.read_table(CASES / "loopgain_current_tt.txt")
    assert np.iscomplexobj(voltage["v_return"]) and np.iscomplexobj(current["i_probe"])
    gain = loopgain.loop_gain(voltage["v_return"], voltage["v_forward"], current["i_probe"])
    figures = loopgain.stability(voltage["frequency"], gain)
    assert figures["phase_margin_deg"] == pytest.approx(78.35, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(0.4216, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(56.39, abs=0.05)


@pytest.mark.parametrize("name", ["loopgain_voltage_truncated.txt", "drift_sweep_empty.txt",
                                  "no_such_file.txt"])
def test_bad_ac_tables_fail(name):
    with pytest.raises(spice.BenchError):
        spice.read_table(CASES / name)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 25e-6, 5001)


def second_order(zeta, initial, final, step_time=10e-6, natural=2 * math.pi * 1e6):
    after = np.clip(TIME - step_time, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * natural * after) / math.sqrt(1 - zeta ** 2) \
        * np.sin(damped * after + math.acos(zeta))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(9.66e-6, 9.93e-6), (9.93e-6, 9.66e-6)])
def test_overshoot_of_a_second_order_step(initial, final):
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    measured = loopgain.overshoot_pct(TIME, second_order(zeta, initial, final), 10e-6)
    assert measured == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(16.3, abs=0.05)


def test_monotonic_step_has_no_overshoot():
    current = 9.66e-6 + 0.27e-6 * (1 - np.exp(-np.clip(TIME - 10e-6, 0, None) / 0.3e-6))
    assert loopgain.overshoot_pct(TIME, current, 10e-6) == 0


@pytest.mark.parametrize("step", [0.0, 1e-9])
def test_missing_step_fails(step):
    current = np.where(TIME > 10e-6, 9.66e-6 + step, 9.66e-6)
    with pytest.raises(spice.BenchError):
        loopgain.overshoot_pct(TIME, current, 10e-6)


def test_short_transient_fails():
    with pytest.raises(spice.BenchError):
        loopgain.overshoot_pct(TIME[TIME < 10.5e-6], np.linspace(9e-6, 10e-6, 2101), 10e-6)


# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------

NETLIST = """.subckt ztc_core VDD VSS ENI ENB IBANK ICASC ITHR
xmhi  D   T  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=16
xmf   PIN D  SF  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5
xmfb  PCB D  SFB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4.5
xcd1  VSS D  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20
.ends ztc_core
"""


def test_broken_netlist_moves_both_gates_and_places_the_probe():
    lines = loopgain.broken_netlist(NETLIST).splitlines()
    assert lines[2].split()[:4] == ["xmf", "PIN", "dgate", "SF"]
    assert lines[3].split()[:4] == ["xmfb", "PCB", "dgate", "SFB"]
    assert lines[1].split()[1] == "D" and lines[4].split()[2] == "D"
    assert lines[5].split()[:3] == ["vprobe", "dgate", "D"]
    assert lines[6].split()[:3] == ["iprobe", "0", "D"]
    assert lines[7].startswith(".ends")


def test_broken_netlist_of_an_extracted_core():
    extracted = NETLIST.replace("xmf   PIN D  SF ", "X17 sf d pin").replace("xmfb  PCB D", "X63 pcb d")
    lines = loopgain.broken_netlist(extracted).splitlines()
    assert lines[2].split()[:4] == ["X17", "sf", "dgate", "pin"]
    assert lines[3].split()[:4] == ["X63", "pcb", "dgate", "SFB"]
    assert lines[4].split()[2] == "D"


@pytest.mark.parametrize("broken", [
    NETLIST.replace("xmfb  PCB D", "xmfb  PCB X"),
    NETLIST.replace("xmfb  PCB D", "xmfb  PIN D"),
    NETLIST.replace("xmfb  PCB D  SFB VSS sky130_fd_pr__nfet_01v8", "xmfb  PCB D  SFB VDD sky130_fd_pr__pfet_01v8"),
    NETLIST.replace("ztc_core", "other"),
])
def test_broken_netlist_refuses_an_unexpected_core(broken):
    with pytest.raises(spice.BenchError):
        loopgain.broken_netlist(broken)


def test_script_fails_on_an_unexpected_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("xmfb  PCB D", "xmfb  PCB X"))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "=" not in done.stdout
