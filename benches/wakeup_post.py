#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup_post.py  Settling and READY figures of the wake-up record
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

COLUMNS       = ("time", "en", "ready", "trim6", "iout0", "iout1", "iout2", "iout3")
OUTPUTS       = COLUMNS[4:]
FINAL_WINDOW  = 0.2e-6
SETTLE_BAND   = 0.01
LONG_PHASE    = 10e-6
BEFORE_WRITE  = 1e-6
ALIVE_MIN     = 1e-6
ALIVE_MAX     = 100e-6
DEAD_US       = 1000.0
DEAD_PCT      = 100.0


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    if not lines:
        raise RecordError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise RecordError(f"{path} lacks columns {', '.join(missing)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two samples")

    values = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values[number - 2] = [float(field) for field in row]
        except ValueError as error:
            raise RecordError(f"{path} line {number} is not numeric") from error
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path} holds a value that is not finite")

    record = {name: values[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(record["time"]) < 0):
        raise RecordError(f"{path} has time running backwards")
    return record


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction."""
    above = signal > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    result = []
    for i in edges:
        span = signal[i + 1] - signal[i]
        fraction = (level - signal[i]) / span if span != 0 else 1.0
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return result


def on_phases(time, en, level):
    rises = crossings(time, en, level, rising=True)
    falls = crossings(time, en, level, rising=False)
    if en[0] > level:
        rises.insert(0, time[0])
    phases = []
    for start in rises:
        ends = [fall for fall in falls if fall > start]
        phases.append((start, ends[0] if ends else time[-1]))
    return phases


def window_mean(time, signal, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(end, time, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - start))


def finals(time, record, end):
    return [window_mean(time, record[name], end - FINAL_WINDOW, end) for name in OUTPUTS]


def alive(values):
    return all(ALIVE_MIN <= value <= ALIVE_MAX for value in values)


# ------------------------------------------------------------------------------
# Figures of one on-phase
# ------------------------------------------------------------------------------

def settle_time(record, start, end):
    """Time from start until every output stays inside its band, or None if dead."""
    time = record["time"]
    targets = finals(time, record, end)
    if not alive(targets):
        return None

    last = start
    inside = (time >= start) & (time <= end)
    t = time[inside]
    for name, final in zip(OUTPUTS, targets):
        deviation = record[name][inside] - final
        band = SETTLE_BAND * final
        outside = np.flatnonzero(np.abs(deviation) > band)
        if outside.size == 0:
            continue
        i = outside[-1]
        if i == t.size - 1:
            last = max(last, t[i])
            continue

        # interpolate onto the edge of the band that was left last
        edge = math.copysign(band, deviation[i])
        span = deviation[i + 1] - deviation[i]
        fraction = (edge - deviation[i]) / span if span != 0 else 1.0
        last = max(last, t[i] + fraction * (t[i + 1] - t[i]))
    return last - start


def overshoot(record, start, end):
    """Largest excess of any output over its own final value during one on-phase, in %."""
    time = record["time"]
    targets = finals(time, record, end)
    if not alive(targets):
        return DEAD_PCT
    inside = (time >= start) & (time <= end)
    worst = 0.0
    for name, final in zip(OUTPUTS, targets):
        worst = max(worst, (float(np.max(record[name][inside])) - final) / final * 100)
    return worst


def ready_rise(record, level, start, end):
    time, ready = record["time"], record["ready"]
    if np.interp(start, time, ready) > level:
        return start
    rises = [t for t in crossings(time, ready, level, rising=True) if start < t <= end]
    return rises[0] if rises else None


def ready_error(record, level, start, end):
    """Largest output error in percent while READY is up during one on-phase."""
    time = record["time"]
    rise = ready_rise(record, level, start, end)
    long_phase = end - start >= LONG_PHASE
    if rise is None:
        return DEAD_PCT if long_phase else 0.0
    # READY may fall within the same step as EN, so the last sample before the edge is read
    before = np.flatnonzero(time < end)
    if long_phase and record["ready"][before[-1]] <= level:
        return DEAD_PCT

    targets = finals(time, record, end)
    if not alive(targets):
        return DEAD_PCT

    inside = (time > rise) & (time <= end)
    worst = 0.0
    for name, final in zip(OUTPUTS, targets):
        samples = np.append(record[name][inside], np.interp(rise, time, record[name]))
        worst = max(worst, float(np.max(np.abs(samples - final))) / final * 100)
    return worst


def trim_write(record, level, phases):
    """Largest move of any output after the first TRIM edge inside an on-phase, in % of its value before.

    The value before is the mean over BEFORE_WRITE up to the edge, and the
    move is read up to the end of that on-phase. A record with no such edge
    has no write to judge.
    """
    time = record["time"]
    edges = sorted(crossings(time, record["trim6"], level, rising=True)
                   + crossings(time, record["trim6"], level, rising=False))
    for start, end in phases:
        inside = [edge for edge in edges if start + BEFORE_WRITE < edge < end]
        if not inside:
            continue
        edge = inside[0]
        after = (time > edge) & (time < end)
        worst = 0.0
        for name in OUTPUTS:
            before = window_mean(time, record[name], edge - BEFORE_WRITE, edge)
            if not ALIVE_MIN <= before <= ALIVE_MAX:
                return DEAD_PCT
            worst = max(worst, float(np.max(np.abs(record[name][after] - before))) / before * 100)
        return worst
    raise RecordError("no TRIM write while EN is high")


# ------------------------------------------------------------------------------
# Figures of the record
# ------------------------------------------------------------------------------

def figures(record, vdd):
    level = vdd / 2
    phases = on_phases(record["time"], record["en"], level)
    if len(phases) < 2:
        raise RecordError(f"expected at least two EN pulses, found {len(phases)}")
    for index in (0, -1):
        start, end = phases[index]
        if end - start < LONG_PHASE:
            raise RecordError(f"wake-up from {start * 1e6:.3f} us lasts only "
                              f"{(end - start) * 1e6:.3f} us, the record is short")

    result = {}
    for suffix, (start, end) in (("", phases[0]), ("_repulse", phases[-1])):
        settle = settle_time(record, start, end)
        rise = ready_rise(record, level, start, end)
        result[f"settle{suffix}_us"] = DEAD_US if settle is None else settle * 1e6
        result[f"ready{suffix}_us"] = DEAD_US if rise is None else (rise - start) * 1e6
    result["overshoot_pct"] = overshoot(record, *phases[0])
    result["ready_error_pct"] = max(ready_error(record, level, start, end)
                                    for start, end in phases)
    result["trim_write_pct"] = trim_write(record, level, phases)
    return result


def supply(record):
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        return float(np.max(record["en"]))
    try:
        vdd = float(text)
    except ValueError as error:
        raise RecordError(f"SIGNOFF_VDD is not a number: {text!r}") from error
    if not 0 < vdd < 10:
        raise RecordError(f"SIGNOFF_VDD out of range: {vdd}")
    return vdd


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "wakeup.dat")
    else:
        print("wakeup_post: no record given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        record = read_record(path)
        result = figures(record, supply(record))
    except RecordError as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1

    for name in ("settle_us", "ready_us", "settle_repulse_us", "ready_repulse_us",
                 "ready_error_pct", "overshoot_pct", "trim_write_pct"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
