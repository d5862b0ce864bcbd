# ------------------------------------------------------------------------------
# test_wakeup_post.py  Wake-up post script on synthetic records
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wakeup_post.py"
CASES  = ROOT / "tests" / "cases"

VDD    = 1.8
STEP   = 10e-9
EDGE   = 2e-9
END    = 45e-6
PHASES = ((1e-6, 21e-6), (24e-6, 25e-6), (25.3e-6, END))
WRITE_AT = 12e-6


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

class Output:
    """i(t) = amplitude * (1 - start * exp(-t / tau)) during an on-phase, zero outside."""

    def __init__(self, amplitude=10e-6, tau=0.4e-6, start=1.0):
        self.amplitude, self.tau, self.start = amplitude, tau, start

    def at(self, elapsed):
        return self.amplitude * (1 - self.start * np.exp(-elapsed / self.tau))


def ramp(time, centre):
    return np.clip((time - centre) / EDGE + 0.5, 0, 1)


def build(outputs=None, ready=(8e-6, None, 8e-6), ready_low=(), ready_high=VDD,
          write_at=WRITE_AT, moves=(0, 0, 0, 0)):
    """outputs[phase][k] is an Output, ready[phase] the READY delay from EN or None.

    TRIM6 flips at write_at (never when None), and from then on output k is
    scaled by 1 + moves[k].
    """
    if outputs is None:
        outputs = [[Output() for _ in range(4)] for _ in PHASES]
    edges = []
    for phase, (start, end) in enumerate(PHASES):
        edges += [start, end]
        if ready[phase] is not None:
            edges.append(start + ready[phase])
    edges += list(ready_low)
    if write_at is not None:
        edges.append(write_at)
    points = [t + offset for t in edges for offset in (-EDGE / 2, 0, EDGE / 2)]
    time = np.unique(np.concatenate((np.arange(0, END + STEP / 2, STEP), points)))
    time = time[time <= END]

    en = np.zeros_like(time)
    up = np.zeros_like(time)
    currents = [np.zeros_like(time) for _ in range(4)]
    for phase, (start, end) in enumerate(PHASES):
        en += ramp(time, start) - (ramp(time, end) if end < END else 0)
        on = (time >= start) & (time <= end)
        for k in range(4):
            currents[k][on] = outputs[phase][k].at(time[on] - start)
        if ready[phase] is not None:
            up += ramp(time, start + ready[phase]) - (ramp(time, end) if end < END else 0)
    for t in ready_low:
        fall = min(end for _, end in PHASES if end > t)
        up -= ramp(time, t) - ramp(time, fall)
    trim = np.zeros_like(time)
    if write_at is not None:
        trim = ramp(time, write_at)
        for k in range(4):
            currents[k] = currents[k] * (1 + moves[k] * (time > write_at))
    return {"time": time, "en": VDD * en, "ready": ready_high * np.clip(up, 0, 1),
            "trim6": VDD * trim, "iout0": currents[0], "iout1": currents[1],
            "iout2": currents[2], "iout3": currents[3]}


def write(record, folder):
    names = ("time", "en", "ready", "trim6", "iout0", "iout1", "iout2", "iout3")
    table = np.column_stack([record[name] for name in names])
    path = folder / "wakeup.dat"
    np.savetxt(path, table, fmt="%.8e", header=" ".join(names), comments=" ")
    return path


def run(folder, vdd=None, argument=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(SCRIPT)] + ([str(argument)] if argument else [])
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def figures(folder, **options):
    result = run(folder, **options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = float(value)
    return values


def measure(tmp_path, record, vdd=None):
    write(record, tmp_path)
    return figures(tmp_path, vdd=vdd)


def phases_of(first, short=None, last=None):
    return [first, short or [Output() for _ in range(4)], last or [Output() for _ in range(4)]]


def one_slow(k, tau, start=1.0, amplitude=10e-6):
    outputs = [Output(amplitude=(9 + k) * 1e-6) for k in range(4)]
    outputs[k] = Output(amplitude=amplitude, tau=tau, start=start)
    return outputs


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow", [0, 3])
def test_settle_follows_slowest_output(tmp_path, slow):
    values = measure(tmp_path, build(phases_of(one_slow(slow, 0.8e-6))))
    assert values["settle_us"] == pytest.approx(0.8 * math.log(100), abs=0.005)
    assert values["settle_repulse_us"] == pytest.approx(0.4 * math.log(100), abs=0.005)


def test_settle_from_above(tmp_path):
    first = one_slow(2, 1.0e-6, start=-0.3)
    values = measure(tmp_path, build(phases_of(first)))
    assert values["settle_us"] == pytest.approx(1.0 * math.log(30), abs=0.005)


def test_settle_of_repulsed_wakeup(tmp_path):
    last = one_slow(1, 0.6e-6, amplitude=12e-6)
    values = measure(tmp_path, build(phases_of(one_slow(0, 0.2e-6), last=last)))
    assert values["settle_us"] == pytest.approx(0.4 * math.log(100), abs=0.005)
    assert values["settle_repulse_us"] == pytest.approx(0.6 * math.log(100), abs=0.005)


@pytest.mark.parametrize("amplitude", [0.5e-6, 150e-6])
def test_settle_of_dead_output(tmp_path, amplitude):
    values = measure(tmp_path, build(phases_of(one_slow(1, 0.4e-6, amplitude=amplitude))))
    assert values["settle_us"] == 1000


# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high", [0, 3])
def test_overshoot_picks_worst_output(tmp_path, high):
    first = one_slow(high, 0.5e-6, start=-0.3)
    first[3 - high] = Output(amplitude=11e-6, tau=0.5e-6, start=-0.1)
    values = measure(tmp_path, build(phases_of(first)))
    assert values["overshoot_pct"] == pytest.approx(30.0, abs=0.05)


def test_overshoot_of_first_phase_only(tmp_path):
    last = one_slow(1, 0.5e-6, start=-0.5)
    values = measure(tmp_path, build(phases_of([Output() for _ in range(4)], last=last)))
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_overshoot_of_dead_output(tmp_path):
    values = measure(tmp_path, build(phases_of(one_slow(2, 0.4e-6, amplitude=0.2e-6))))
    assert values["overshoot_pct"] == 100


# ------------------------------------------------------------------------------
# READY
# ------------------------------------------------------------------------------

def test_ready_times(tmp_path):
    values = measure(tmp_path, build(ready=(6e-6, None, 7e-6)))
    assert values["ready_us"] == pytest.approx(6.0, abs=1e-3)
    assert values["ready_repulse_us"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("late", [0, 3])
def test_ready_error_picks_worst_output(tmp_path, late):
    tau = 1e-6
    first = one_slow(late, tau)
    values = measure(tmp_path, build(phases_of(first), ready=(tau * math.log(10), None, 8e-6)))
    assert values["ready_error_pct"] == pytest.approx(10.0, abs=0.05)


def test_ready_error_from_above(tmp_path):
    tau = 1e-6
    last = one_slow(2, tau, start=-0.5)
    values = measure(tmp_path, build(phases_of([Output() for _ in range(4)], last=last),
                                     ready=(8e-6, None, tau * math.log(5))))
    assert values["ready_error_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("order", ["first", "last"])
def test_ready_error_picks_worst_phase(tmp_path, order):
    tau = 1e-6
    delays = [tau * math.log(10), None, tau * math.log(25)]
    if order == "last":
        delays.reverse()
    values = measure(tmp_path, build(phases_of(one_slow(1, tau), last=one_slow(2, tau)),
                                     ready=tuple(delays)))
    assert values["ready_error_pct"] == pytest.approx(10.0, abs=0.05)


def test_ready_error_against_own_phase_final(tmp_path):
    tau, delay = 0.2e-6, 0.5e-6
    short = [Output(tau=tau) for _ in range(4)]
    window = 0.2e-6
    final = 1 - tau / window * (math.exp(-0.8e-6 / tau) - math.exp(-1e-6 / tau))
    expected = 100 * (final - (1 - math.exp(-delay / tau))) / final
    values = measure(tmp_path, build(phases_of([Output() for _ in range(4)], short=short),
                                     ready=(8e-6, delay, 8e-6)))
    assert values["ready_error_pct"] == pytest.approx(expected, abs=0.05)


def test_ready_late_in_long_phases_passes(tmp_path):
    values = measure(tmp_path, build())
    assert values["ready_error_pct"] < 0.01


@pytest.mark.parametrize("missing", [0, 2])
def test_ready_never_rising_fails(tmp_path, missing):
    delays = [8e-6, None, 8e-6]
    delays[missing] = None
    values = measure(tmp_path, build(ready=tuple(delays)))
    assert values["ready_error_pct"] == 100
    name = "ready_us" if missing == 0 else "ready_repulse_us"
    assert values[name] == 1000


def test_ready_dropping_before_end_fails(tmp_path):
    values = measure(tmp_path, build(ready_low=(15e-6,)))
    assert values["ready_error_pct"] == 100


def test_ready_below_half_supply_is_low(tmp_path):
    values = measure(tmp_path, build(ready_high=0.4 * VDD))
    assert values["ready_error_pct"] == 100


def test_ready_with_dead_outputs_fails(tmp_path):
    dead = [Output(amplitude=1e-9) for _ in range(4)]
    values = measure(tmp_path, build(phases_of(dead, short=dead, last=dead)))
    assert values["ready_error_pct"] == 100
    assert values["settle_us"] == 1000


# ------------------------------------------------------------------------------
# TRIM write
# ------------------------------------------------------------------------------

def test_trim_write_without_move(tmp_path):
    assert measure(tmp_path, build())["trim_write_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("moves, worst", [((0.005, 0, 0, -0.002), 0.5),
                                          ((-0.002, 0, 0, 0.005), 0.5),
                                          ((0, -0.003, 0.001, 0), 0.3)])
def test_trim_write_picks_largest_move(tmp_path, moves, worst):
    values = measure(tmp_path, build(moves=moves))
    assert values["trim_write_pct"] == pytest.approx(worst, rel=1e-3)


def test_trim_write_missing_fails(tmp_path):
    write(build(write_at=None), tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no TRIM write" in result.stderr


def test_trim_write_with_en_low_fails(tmp_path):
    write(build(write_at=22.5e-6), tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no TRIM write" in result.stderr


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_supply_from_environment(tmp_path):
    # READY at 1.0 V is high for a 1.8 V supply but low for 2.2 V
    record = build(ready_high=1.0)
    assert measure(tmp_path, record)["ready_error_pct"] < 0.01
    assert measure(tmp_path, record, vdd="2.2")["ready_error_pct"] == 100


def test_supply_garbled_fails(tmp_path):
    write(build(), tmp_path)
    result = run(tmp_path, vdd="1.8V")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["empty", "not_a_record", "garbled", "truncated", "nan",
                                  "no_iout3", "backwards"])
def test_broken_record_fails(tmp_path, case):
    result = run(tmp_path, argument=CASES / f"wakeup_{case}.dat")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wakeup_post:" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wakeup.dat" in result.stderr


def test_short_record_fails(tmp_path):
    record = build()
    keep = record["time"] <= 30e-6
    write({name: values[keep] for name, values in record.items()}, tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
