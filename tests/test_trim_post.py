# ------------------------------------------------------------------------------
# test_trim_post.py  Trim post script on synthetic records
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_post.py"
CASES  = ROOT / "tests" / "cases"

CODES  = np.arange(-64, 64)
TEMPS  = np.arange(-40, 126, 15)
RATIO  = np.arange(-40, 126, 33)
VDD    = 1.8
AIM    = 10.1e-6


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def table(path, scale_name, scale, columns):
    names = [scale_name] + list(columns)
    data = np.column_stack([scale] + [np.asarray(values, dtype=float) for values in columns.values()])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments=" ")


def staircase(folder, currents, sign=None, lowest=None):
    """codes.txt as the deck writes it: every 1 us, each code held for 4 us."""
    time = np.arange(0, 512.5e-6, 1e-6)
    index = np.minimum((time / 4e-6).astype(int), 127)
    if sign is None:
        sign = VDD * (CODES < 0)
    if lowest is None:
        lowest = VDD * (CODES % 2 == 1)
    columns = {f"iout{k}": np.asarray(currents[k])[index] for k in range(4)}
    columns["q6"] = np.asarray(sign)[index]
    columns["q0"] = np.asarray(lowest)[index]
    columns["supply"] = np.full(time.size, VDD)
    table(folder / "codes.txt", "time", time, columns)


def records(folder, zero=8e-6, gains=(1, 1, 1, 1), step=None, searched=None,
            window=None, ends=None, sign=None, lowest=None):
    """A complete set of records for a DAC of equal steps, or STEP(code) in A."""
    mean = zero * (1 + CODES / 128) if step is None else zero + np.concatenate(([0], np.cumsum(step)))
    mean = mean - mean[64] + zero
    staircase(folder, [mean * gain for gain in gains], sign, lowest)
    found = int(np.argmin(np.abs(mean - AIM))) - 64
    table(folder / "search.txt", "time", [0.0],
          {"aim": [AIM], "searched_code": [found if searched is None else searched]})
    if window is None:
        window = [np.full(TEMPS.size, AIM) for _ in range(4)]
    table(folder / "window.txt", "temp-sweep", TEMPS,
          {f"iout{k}": window[k] for k in range(4)})
    if ends is None:
        ends = {-64: np.full(RATIO.size, 0.5), 63: np.full(RATIO.size, 1.5)}
    middle = np.full(RATIO.size, zero)
    table(folder / "ratio_0.txt", "temp-sweep", RATIO, {"mean": middle})
    for code, ratio in ends.items():
        table(folder / f"ratio_{code}.txt", "temp-sweep", RATIO, {"mean": middle * ratio})
    return found


def run(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = float(value)
    return values


def fails(folder, words):
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zero, code", [(8e-6, 34), (12e-6, -20), (10.1e-6, 0)])
def test_search_finds_nearest_code(tmp_path, zero, code):
    records(tmp_path, zero=zero)
    values = figures(tmp_path)
    assert values["trim_code"] == code
    assert values["trim_margin"] == min(code + 64, 63 - code)
    error = abs(zero * (1 + code / 128) - AIM) / AIM * 100
    assert values["trim_error_pct"] == pytest.approx(error, rel=1e-4)
    assert values["code0_ua"] == pytest.approx(zero * 1e6, rel=1e-6)


def test_search_of_every_output_mean(tmp_path):
    # outputs 0.98 and 1.02 of the mean: the mean still finds code 34
    records(tmp_path, gains=(0.98, 1.0, 1.0, 1.02))
    assert figures(tmp_path)["trim_code"] == 34


def test_search_against_deck_code_fails(tmp_path):
    records(tmp_path, searched=33)
    fails(tmp_path, "another code")


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_equal_steps(tmp_path):
    records(tmp_path)
    values = figures(tmp_path)
    assert values["step_max_pct"] == pytest.approx(100 / 128, rel=1e-4)
    assert values["step_min_pct"] == pytest.approx(100 / 128, rel=1e-4)


@pytest.mark.parametrize("large, small", [(20, 90), (90, 20)])
def test_steps_pick_largest_and_smallest(tmp_path, large, small):
    step = np.full(127, 0.0625e-6)
    step[large] = 0.125e-6
    step[small] = -0.03e-6
    records(tmp_path, step=step)
    values = figures(tmp_path)
    assert values["step_max_pct"] == pytest.approx(0.125 / 8 * 100, rel=1e-4)
    assert values["step_min_pct"] == pytest.approx(-0.03 / 8 * 100, rel=1e-4)


# ------------------------------------------------------------------------------
# Window and ratio drift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_window_over_every_output(tmp_path, order):
    window = [np.full(TEMPS.size, AIM) for _ in range(4)]
    window[0] = np.linspace(9.7e-6, 10.2e-6, TEMPS.size)[::order]
    window[3] = np.linspace(10.0e-6, 10.4e-6, TEMPS.size)[::-order]
    records(tmp_path, window=window)
    values = figures(tmp_path)
    assert values["window_low_ua"] == pytest.approx(9.7, rel=1e-6)
    assert values["window_high_ua"] == pytest.approx(10.4, rel=1e-6)
    assert values["window_margin_ua"] == pytest.approx(0.1, abs=1e-6)


def test_window_outside_gives_negative_margin(tmp_path):
    window = [np.full(TEMPS.size, 9.4e-6) for _ in range(4)]
    records(tmp_path, window=window)
    assert figures(tmp_path)["window_margin_ua"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_drift_picks_worse_end(tmp_path, swap):
    wide = 1.5 * (1 + np.linspace(-0.003, 0.003, RATIO.size))
    narrow = 0.5 * (1 + np.linspace(0.001, -0.001, RATIO.size))
    ends = {-64: wide / 3, 63: narrow * 3} if swap else {-64: narrow, 63: wide}
    records(tmp_path, ends=ends)
    assert figures(tmp_path)["ratio_drift_pct"] == pytest.approx(0.6, rel=1e-3)


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def test_latch_not_following_fails(tmp_path):
    sign = VDD * (CODES < 0)
    sign[70] = VDD
    records(tmp_path, sign=sign)
    fails(tmp_path, "latches")


def test_latch_bit_zero_not_following_fails(tmp_path):
    lowest = VDD * (CODES % 2 == 1)
    lowest[3] = 0.0
    records(tmp_path, lowest=lowest)
    fails(tmp_path, "latches")


def test_dead_output_fails(tmp_path):
    records(tmp_path, gains=(1, 1, 1e-4, 1))
    fails(tmp_path, "dead")


@pytest.mark.parametrize("name", ["codes.txt", "search.txt", "window.txt", "ratio_63.txt"])
def test_missing_record_fails(tmp_path, name):
    records(tmp_path)
    (tmp_path / name).unlink()
    fails(tmp_path, name)


def test_short_temperature_sweep_fails(tmp_path):
    records(tmp_path)
    lines = (tmp_path / "ratio_-64.txt").read_text().splitlines()
    (tmp_path / "ratio_-64.txt").write_text("\n".join(lines[:-1]) + "\n")
    fails(tmp_path, "temperatures")


def test_short_staircase_fails(tmp_path):
    records(tmp_path)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    (tmp_path / "codes.txt").write_text("\n".join(lines[:300]) + "\n")
    fails(tmp_path, "every code")


def test_garbled_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "window.txt").write_text((CASES / "trim_window_garbled.txt").read_text())
    fails(tmp_path, "garbled")
