#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_post.py  Trim search, window and step figures
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CODES       = np.arange(-64, 64)
HOLD        = 4e-6
READ_BEFORE = 1e-6
OUTPUTS     = 4
ALIVE_LOW   = 1e-6
ALIVE_HIGH  = 100e-6
WINDOW      = (9.5e-6, 10.5e-6)
ENDS        = (-64, 63)
WINDOW_TEMPS = 12
RATIO_TEMPS  = 6


# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------

def sample_codes(table):
    """Outputs and latch levels at every code, read READ_BEFORE the next step of the staircase."""
    time = spice.column(table, "time")
    at = HOLD * (np.arange(CODES.size) + 1) - READ_BEFORE
    if time.size < 2 or time[0] > at[0] or time[-1] < at[-1]:
        raise spice.BenchError("the staircase does not cover every code")
    if np.any(np.diff(time) <= 0):
        raise spice.BenchError("the staircase's time does not rise")
    currents = np.array([np.interp(at, time, spice.column(table, f"iout{k}"))
                         for k in range(OUTPUTS)])
    sign = np.interp(at, time, spice.column(table, "q6"))
    lowest = np.interp(at, time, spice.column(table, "q0"))
    supply = np.interp(at, time, spice.column(table, "supply"))
    return currents, sign, lowest, supply


def check_latches(sign, lowest, supply):
    """The latch outputs must have followed the pins: sign bit set below code 0, bit 0 at odd codes."""
    half = np.asarray(supply, dtype=float) / 2
    wanted_sign = CODES < 0
    wanted_lowest = CODES % 2 == 1
    if np.any((np.asarray(sign) > half) != wanted_sign) or \
            np.any((np.asarray(lowest) > half) != wanted_lowest):
        raise spice.BenchError("the trim latches did not follow the code")


def alive(currents):
    currents = np.asarray(currents, dtype=float)
    return bool(np.all((currents >= ALIVE_LOW) & (currents <= ALIVE_HIGH)))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def nearest_code(mean, aim):
    """Index of the code whose current is nearest AIM, the lower code on a tie."""
    return int(np.argmin(np.abs(np.asarray(mean, dtype=float) - aim)))


def search(mean, aim):
    """Code found, its error in % of the aim, and its distance in codes from either end."""
    index = nearest_code(mean, aim)
    error = abs(mean[index] - aim) / aim * 100
    margin = min(index, len(mean) - 1 - index)
    return int(CODES[index]), error, margin


def steps(mean):
    """Largest and smallest step between adjacent codes, in % of the code-0 current."""
    mean = np.asarray(mean, dtype=float)
    zero = mean[list(CODES).index(0)]
    difference = np.diff(mean) / zero * 100
    return float(difference.max()), float(difference.min())


def window(currents):
    """Lowest and highest current of any output at any temperature, in uA."""
    currents = np.asarray(currents, dtype=float)
    return currents.min() * 1e6, currents.max() * 1e6


def window_margin(low_ua, high_ua):
    """Distance of the window from its nearer limit, in uA, negative when outside."""
    return min(low_ua - WINDOW[0] * 1e6, WINDOW[1] * 1e6 - high_ua)


def ratio_drift(end, middle):
    """Peak-to-peak of I(code)/I(0) over temperature, in % of its mean."""
    ratio = np.asarray(end, dtype=float) / np.asarray(middle, dtype=float)
    return float((ratio.max() - ratio.min()) / ratio.mean() * 100)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def read_sweep(folder, name, columns, temps):
    table = spice.read_table(Path(folder) / name)
    values = np.array([spice.column(table, column) for column in columns])
    if values.shape[1] != temps:
        raise spice.BenchError(f"{name} holds {values.shape[1]} temperatures, not {temps}")
    return values


def figures(folder):
    folder = Path(folder)
    currents, sign, lowest, supply = sample_codes(spice.read_table(folder / "codes.txt"))
    check_latches(sign, lowest, supply)
    if not alive(currents):
        raise spice.BenchError("an output is dead at some code")
    mean = currents.mean(axis=0)

    searched = spice.read_table(folder / "search.txt")
    aim = float(spice.column(searched, "aim")[0])
    code, error, margin = search(mean, aim)
    if code != int(round(float(spice.column(searched, "searched_code")[0]))):
        raise spice.BenchError("the deck's window sweep ran at another code than the search found")
    step_max, step_min = steps(mean)

    outputs = read_sweep(folder, "window.txt", [f"iout{k}" for k in range(OUTPUTS)], WINDOW_TEMPS)
    if not alive(outputs):
        raise spice.BenchError("an output is dead in the trimmed window")
    low, high = window(outputs)

    middle = read_sweep(folder, "ratio_0.txt", ["mean"], RATIO_TEMPS)[0]
    drift = max(ratio_drift(read_sweep(folder, f"ratio_{end}.txt", ["mean"], RATIO_TEMPS)[0], middle)
                for end in ENDS)

    return {
        "trim_code":        code,
        "trim_margin":      margin,
        "trim_error_pct":   error,
        "code0_ua":         mean[list(CODES).index(0)] * 1e6,
        "step_max_pct":     step_max,
        "step_min_pct":     step_min,
        "window_low_ua":    low,
        "window_high_ua":   high,
        "window_margin_ua": window_margin(low, high),
        "ratio_drift_pct":  drift,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.BenchError("SIGNOFF_DIR is not set")
    spice.emit(figures(folder))
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("trim_post", main))
