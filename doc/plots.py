#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  Typical curves of the datasheet, drawn from a signoff run's records
# ------------------------------------------------------------------------------

import argparse
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
import spice  # noqa: E402
import trim_post  # noqa: E402
from spice import BenchError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_SPEC = Path("build/signoff/ztcbias/spec")
DEFAULT_OUT  = Path("doc")
DEFAULT_RUN  = "signoff run signoff/ztcbias.toml"
LIMITS       = ROOT / "signoff" / "ztcbias.limits.toml"

CORNERS  = ("tt", "ss_cold", "ff_hot", "ff_rhigh", "ss_rlow")
OUTPUTS  = 4
SUPPLIES = (1.6, 1.8, 2.0)

# regulation.sp's pin sweep at 1.8 V and its reference pin voltage
NOMINAL_SUPPLY = 1.8
NOMINAL_PIN    = 0.9

# mismatch.sp's run folders, tt_sample_1 to tt_sample_N
MISMATCH_CORNER = "tt"
MISMATCH_LEAST  = 2

# trim.sp's run folders, one a corner at the search's temperature
TRIM_CORNERS = ("tt", "ff_rhigh", "ss_rlow")
TRIM_FOLDER  = "{corner}_temp_27"
TRIM_TEMP    = 27.0

# noise.sp's density and rejection.sp's supply sweep, 10 Hz to 10 MHz
NOISE_CORNER     = "tt"
REJECTION_BAND   = 100e3   # Hz, the top of the supply_rejection row
SPOT_FREQUENCIES = (10.0, 1e3, 100e3)

SIZE   = (6.4, 3.6)
DPI    = 100
FOOTER = 6.0   # pt
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
           "ff_rhigh": "tab:orange", "ss_rlow": "tab:green"}


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def corner_list(corners):
    """'{tt,ss_cold}' for a footer, or the one corner alone."""
    return corners[0] if len(corners) == 1 else "{" + ",".join(corners) + "}"


def read_columns(path, names, least=2):
    """The named columns of one wrdata table, each with at least LEAST rows.

    Errors name the file, so that a message says which record is at fault.
    """
    table = spice.read_table(path)
    try:
        columns = {name: spice.column(table, name) for name in names}
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    rows = len(next(iter(columns.values())))
    if rows < least:
        raise BenchError(f"{path} holds {rows} rows, at least {least} needed")
    return columns


def ascending(path, values, name, strict=True):
    steps = np.diff(values)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise BenchError(f"{path}: {name} does not rise from row to row")


def conditions(corner, limits=LIMITS):
    """Supply (V) and temperature (C) of a corner of the specification's corner table."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            return {"vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    raise BenchError(f"{limits} has no corner {corner}")


def label(corner, found, temperature=True):
    """'ss_cold, 1.6 V, -40 °C' with what is known of the corner."""
    parts = [corner]
    if found.get("vdd") is not None:
        parts.append(f"{found['vdd']:.1f} V")
    if temperature and found.get("temp") is not None:
        parts.append(f"{found['temp']:.0f} °C")
    return ", ".join(parts)


def read_drift(spec, corners=CORNERS):
    """Temperature (C) and IOUT0..3 (A) of drift/CORNER/sweep.txt, by corner."""
    names = ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)]
    data = {}
    for corner in corners:
        path = Path(spec) / "drift" / corner / "sweep.txt"
        columns = read_columns(path, names)
        ascending(path, columns["temp-sweep"], "temp-sweep")
        data[corner] = {"temp": columns["temp-sweep"],
                        "iout": np.array([columns[f"iout{k}"] for k in range(OUTPUTS)]),
                        "conditions": conditions(corner)}
    return data


def read_wakeup(spec, corner="tt"):
    """Time (s), EN and READY (V) and IOUT0..3 (A) of wakeup/CORNER/wakeup.dat."""
    path = Path(spec) / "wakeup" / corner / "wakeup.dat"
    names = ["time", "en", "ready"] + [f"iout{k}" for k in range(OUTPUTS)]
    columns = read_columns(path, names)
    ascending(path, columns["time"], "time", strict=False)
    try:
        rise, fall = first_wakeup(columns["time"], columns["en"])
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return {"time": columns["time"], "en": columns["en"], "ready": columns["ready"],
            "iout": np.array([columns[f"iout{k}"] for k in range(OUTPUTS)]),
            "rise": rise, "fall": fall, "corner": corner, "conditions": conditions(corner)}


def first_wakeup(time, en):
    """Times at which EN first rises through half its peak and next falls through it.

    Both are interpolated between samples. The fall is the record's end where
    EN stays high.
    """
    level = en.max() / 2
    if en.max() <= 0 or en[0] > level:
        raise BenchError("EN does not rise from low in the wake-up record")
    high = en > level
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if rises.size == 0:
        raise BenchError("EN does not rise in the wake-up record")
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    falls = falls[falls > rises[0]]

    def passing(i):
        # one sample is above the level and the other not, so they differ
        return time[i] + (level - en[i]) * (time[i + 1] - time[i]) / (en[i + 1] - en[i])

    return passing(rises[0]), (passing(falls[0]) if falls.size else time[-1])


def read_regulation(spec, corner="tt", supplies=SUPPLIES):
    """Pin voltage (V) and IOUT0..3 (A) of regulation/CORNER/pin_sweep_VDD.txt, by supply."""
    names = ["v-sweep"] + [f"iout{k}" for k in range(OUTPUTS)]
    data = {}
    for supply in supplies:
        path = Path(spec) / "regulation" / corner / f"pin_sweep_{supply:.1f}.txt"
        columns = read_columns(path, names)
        ascending(path, columns["v-sweep"], "v-sweep")
        data[supply] = {"pin": columns["v-sweep"],
                        "iout": np.array([columns[f"iout{k}"] for k in range(OUTPUTS)])}
    data = {"corner": corner, "sweeps": data,
            "conditions": conditions(corner)}
    if NOMINAL_SUPPLY in data["sweeps"]:
        pin = data["sweeps"][NOMINAL_SUPPLY]["pin"]
        if not pin.min() <= NOMINAL_PIN <= pin.max():
            raise BenchError(f"the sweep at {NOMINAL_SUPPLY} V does not reach {NOMINAL_PIN} V")
    return data


def sample_folders(spec, bench, corner):
    """BENCH/CORNER_sample_N folders in the order of N, which must run from 1 without a gap."""
    folder = Path(spec) / bench
    prefix = f"{corner}_sample_"
    found = {}
    if folder.is_dir():
        for path in folder.iterdir():
            number = path.name[len(prefix):]
            if path.is_dir() and path.name.startswith(prefix) and number.isdigit():
                found[int(number)] = path
    if not found:
        raise BenchError(f"no sample folders {folder}/{prefix}N")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise BenchError(f"{folder}: samples {', '.join(map(str, missing))} are missing")
    return [found[number] for number in sorted(found)]


def read_mismatch(spec, corner=MISMATCH_CORNER):
    """Settled IOUT0 and IOUT3 (A) of every sample, from mismatch/CORNER_sample_N/settled.txt."""
    sink0, sink3 = [], []
    for folder in sample_folders(spec, "mismatch", corner):
        path = folder / "settled.txt"
        columns = read_columns(path, ["sink0", "sink3"], least=1)
        if len(columns["sink0"]) != 1:
            raise BenchError(f"{path} holds {len(columns['sink0'])} rows, one expected")
        if columns["sink0"][0] <= 0 or columns["sink3"][0] <= 0:
            raise BenchError(f"{path}: an output sinks no current")
        sink0.append(columns["sink0"][0])
        sink3.append(columns["sink3"][0])
    if len(sink0) < MISMATCH_LEAST:
        raise BenchError(f"{len(sink0)} mismatch sample, at least {MISMATCH_LEAST} needed")
    return {"sink0": np.array(sink0), "sink3": np.array(sink3), "corner": corner}


def pair_pct(sink0, sink3):
    """Output 0 against output 3 in % of their mean, as mismatch.sp's pair_pct."""
    return 100 * (sink0 - sink3) / ((sink0 + sink3) / 2)


def read_loop_gain(spec, corners=CORNERS):
    """Frequency (Hz) and loop gain T (complex) of stability/CORNER/, by corner.

    T comes from benches/loopgain.py's combination of the two injections.
    """
    data = {}
    for corner in corners:
        folder = Path(spec) / "stability" / corner
        voltage = read_columns(folder / "voltage.txt", ["frequency", "v_return", "v_forward"])
        current = read_columns(folder / "current.txt", ["frequency", "i_probe"])
        freq = voltage["frequency"]
        if not np.array_equal(freq, current["frequency"]):
            raise BenchError(f"{folder}: voltage.txt and current.txt differ in frequency")
        ascending(folder / "voltage.txt", freq, "frequency")
        if freq[0] <= 0:
            raise BenchError(f"{folder / 'voltage.txt'}: a frequency is not positive")
        if not all(np.iscomplexobj(values) for values in
                   (voltage["v_return"], voltage["v_forward"], current["i_probe"])):
            raise BenchError(f"{folder}: the injections are not complex (real, imaginary)")
        gain = loopgain.loop_gain(voltage["v_return"], voltage["v_forward"], current["i_probe"])
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise BenchError(f"{folder}: the loop gain is zero or not finite")
        data[corner] = {"freq": freq, "gain": gain, "conditions": conditions(corner)}
    return data


def read_model(spec, corner="tt"):
    """Temperature (C) and IOUT0..3 (A) of the transistors and the model, from model/CORNER/compare.txt."""
    path = Path(spec) / "model" / corner / "compare.txt"
    names = (["temp"] + [f"macro{k}" for k in range(OUTPUTS)]
             + [f"model{k}" for k in range(OUTPUTS)])
    columns = read_columns(path, names)
    ascending(path, columns["temp"], "temp")
    macro = np.array([columns[f"macro{k}"] for k in range(OUTPUTS)])
    if np.any(macro <= 0):
        raise BenchError(f"{path}: the transistors sink no current")
    return {"temp": columns["temp"], "macro": macro,
            "model": np.array([columns[f"model{k}"] for k in range(OUTPUTS)]), "corner": corner}


def trim_folder(spec, corner):
    folder = Path(spec) / "trim" / TRIM_FOLDER.format(corner=corner)
    if not folder.is_dir():
        raise BenchError(f"no trim run folder {folder}")
    return folder


def found_code(folder):
    """Code that the trim deck searched, from search.txt."""
    path = folder / "search.txt"
    columns = read_columns(path, ["aim", "searched_code"], least=1)
    code = float(columns["searched_code"][0])
    if code != round(code) or not trim_post.CODES[0] <= code <= trim_post.CODES[-1]:
        raise BenchError(f"{path}: searched code {code:g} is not a code of the DAC")
    return int(round(code)), float(columns["aim"][0])


def read_trim_transfer(spec, corners=TRIM_CORNERS):
    """Mean output current (A) at every code of trim/CORNER_temp_27/codes.txt, by corner.

    The staircase is sampled by benches/trim_post.py's own functions, and the
    code found from the mean must be the one that the deck searched.
    """
    data = {}
    for corner in corners:
        folder = trim_folder(spec, corner)
        path = folder / "codes.txt"
        table = spice.read_table(path)
        try:
            currents, sign, lowest, supply = trim_post.sample_codes(table)
            trim_post.check_latches(sign, lowest, supply)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
        if not trim_post.alive(currents):
            raise BenchError(f"{path}: an output is dead at some code")
        mean = currents.mean(axis=0)

        code, aim = found_code(folder)
        searched, error, margin = trim_post.search(mean, aim)
        if searched != code:
            raise BenchError(f"{folder}: search.txt names code {code}, "
                             f"the staircase gives {searched}")
        step_max, step_min = trim_post.steps(mean)
        data[corner] = {"codes": trim_post.CODES, "mean": mean, "aim": aim, "code": code,
                        "error_pct": error, "margin": margin,
                        "step_max_pct": step_max, "step_min_pct": step_min,
                        "supply": float(np.median(supply))}
    aims = {curve["aim"] for curve in data.values()}
    if len(aims) > 1:
        raise BenchError("the trim runs aim at different currents: "
                         + ", ".join(f"{aim * 1e6:g} uA" for aim in sorted(aims)))
    return data


def read_trim_window(spec, corners=CORNERS):
    """Temperature (C) and IOUT0..3 (A) at the found code, from trim/CORNER_temp_27/window.txt."""
    names = ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)]
    data = {}
    for corner in corners:
        folder = trim_folder(spec, corner)
        path = folder / "window.txt"
        columns = read_columns(path, names)
        if len(columns["temp-sweep"]) != trim_post.WINDOW_TEMPS:
            raise BenchError(f"{path} holds {len(columns['temp-sweep'])} temperatures, "
                             f"not {trim_post.WINDOW_TEMPS}")
        ascending(path, columns["temp-sweep"], "temp-sweep")
        iout = np.array([columns[f"iout{k}"] for k in range(OUTPUTS)])
        if not trim_post.alive(iout):
            raise BenchError(f"{path}: an output is dead in the trimmed window")
        code, _ = found_code(folder)
        data[corner] = {"temp": columns["temp-sweep"], "iout": iout, "code": code,
                        "window_ua": trim_post.window(iout), "conditions": conditions(corner)}
    return data


def read_spectrum(path, name):
    """Frequency (Hz) and the named real column of a wrdata table over frequency."""
    columns = read_columns(path, ["frequency", name])
    ascending(path, columns["frequency"], "frequency")
    if columns["frequency"][0] <= 0:
        raise BenchError(f"{path}: a frequency is not positive")
    if np.iscomplexobj(columns[name]) or np.any(columns[name] <= 0):
        raise BenchError(f"{path}: {name} is not a positive real value at every frequency")
    return columns["frequency"], columns[name]


def read_noise(spec, corner=NOISE_CORNER):
    """Frequency (Hz) and IOUT0 noise density (A/sqrt(Hz)) of noise/CORNER/noise_density.txt."""
    path = Path(spec) / "noise" / corner / "noise_density.txt"
    freq, density = read_spectrum(path, "density")
    if not (freq[0] <= SPOT_FREQUENCIES[0] and SPOT_FREQUENCIES[-1] <= freq[-1]):
        raise BenchError(f"{path} does not span {SPOT_FREQUENCIES[0]:g} "
                         f"to {SPOT_FREQUENCIES[-1]:g} Hz")
    return {"freq": freq, "density": density, "corner": corner,
            "conditions": conditions(corner)}


def rejection_peak(freq, rejection, band=REJECTION_BAND):
    """Largest rejection (%/V) up to BAND, as the supply_rejection row takes it."""
    inside = freq <= band * (1 + 1e-9)
    if not np.any(inside):
        raise BenchError(f"no frequency up to {band:g} Hz")
    return float(rejection[inside].max())


def read_rejection(spec, corners=CORNERS):
    """Frequency (Hz) and IOUT0 change (%/V) of rejection/CORNER/rejection.txt at tt and
    at the corner with the largest value up to REJECTION_BAND, found among CORNERS."""
    curves = {}
    for corner in corners:
        path = Path(spec) / "rejection" / corner / "rejection.txt"
        freq, rejection = read_spectrum(path, "rejection")
        if freq[-1] < REJECTION_BAND:
            raise BenchError(f"{path} stops below {REJECTION_BAND:g} Hz")
        curves[corner] = {"freq": freq, "rejection": rejection,
                          "peak": rejection_peak(freq, rejection),
                          "conditions": conditions(corner)}
    worst = max(curves, key=lambda corner: curves[corner]["peak"])
    shown = [corner for corner in corners if corner in ("tt", worst)]
    return {"curves": {corner: curves[corner] for corner in shown}, "worst": worst}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    for ax in axes[:, 0]:
        ax.grid(True, alpha=0.3)
        ax.tick_params(labelsize=8)
    return fig, list(axes[:, 0])


def draw_iout_temperature(data):
    fig, (ax,) = figure()
    for corner, curve in data.items():
        ax.plot(curve["temp"], curve["iout"][0] * 1e6, color=COLOURS.get(corner),
                label=label(corner, curve["conditions"], temperature=False))
    ax.set_xlabel("Temperature (°C)", fontsize=9)
    ax.set_ylabel("IOUT0 (µA)", fontsize=9)
    ax.set_title("Output current over temperature, pin at 0.9 V", fontsize=10)
    ax.legend(fontsize=8, ncol=3, loc="upper center", frameon=False)
    low, high = ax.get_ylim()
    ax.set_ylim(low, high + 0.3 * (high - low))
    return fig


def draw_wakeup(data):
    time_us = data["time"] * 1e6
    rise, fall = data["rise"], data["fall"]
    # up to the last sample before EN starts to fall, so that no edge is cut in half
    steady = (data["time"] <= fall) & (data["en"] >= 0.99 * data["en"].max())
    end = data["time"][steady][-1] * 1e6
    window = time_us <= end

    fig, (top, bottom) = figure(2)
    top.plot(time_us[window], data["en"][window], color="tab:blue", label="EN")
    top.plot(time_us[window], data["ready"][window], color="tab:red", linestyle="--",
             label="READY")
    top.set_ylabel("Voltage (V)", fontsize=9)
    top.legend(fontsize=8, loc="center right", frameon=False)
    top.set_title(f"First wake-up at {label(data['corner'], data['conditions'])} "
                  f"(EN rises at {rise * 1e6:.1f} µs)", fontsize=10)

    styles = ("-", "--", "-.", ":")
    for k in range(OUTPUTS):
        bottom.plot(time_us[window], data["iout"][k][window] * 1e6, linestyle=styles[k],
                    label=f"IOUT{k}")
    bottom.set_ylabel("Current (µA)", fontsize=9)
    bottom.set_xlabel("Time (µs)", fontsize=9)
    bottom.legend(fontsize=8, loc="center right", ncol=2, frameon=False)
    bottom.set_xlim(0, end)
    return fig


def draw_regulation(data):
    fig, (ax,) = figure()
    sweeps = data["sweeps"]
    for supply, curve in sweeps.items():
        ax.plot(curve["pin"], curve["iout"][0] * 1e6, marker=".", markersize=3,
                label=f"VDD = {supply:.1f} V")
    ax.set_xlabel("Pin voltage (V)", fontsize=9)
    ax.set_ylabel("IOUT0 (µA)", fontsize=9)
    ax.ticklabel_format(axis="y", useOffset=False)
    ax.set_title("Output current over pin voltage at "
                 + label(data["corner"], {"temp": data["conditions"]["temp"]}), fontsize=10)
    ax.legend(fontsize=8, frameon=False)

    # the same axis in % of the current at 1.8 V and 0.9 V, as the regulation row
    if NOMINAL_SUPPLY in sweeps:
        curve = sweeps[NOMINAL_SUPPLY]
        nominal = np.interp(NOMINAL_PIN, curve["pin"], curve["iout"][0]) * 1e6
        right = ax.secondary_yaxis("right", functions=(
            lambda ua: (ua / nominal - 1) * 100, lambda pct: (1 + pct / 100) * nominal))
        right.set_ylabel(f"Change from {NOMINAL_SUPPLY} V, {NOMINAL_PIN} V (%)", fontsize=9)
        right.tick_params(labelsize=8)
    return fig


def draw_mismatch(data):
    pct = pair_pct(data["sink0"], data["sink3"])
    sigma = np.std(pct, ddof=1)
    mean = np.mean(pct)

    fig, (ax,) = figure()
    reach = max(np.max(np.abs(pct)), 3 * sigma) * 1.1
    bins = np.linspace(-reach, reach, 21)
    counts, _, _ = ax.hist(pct, bins=bins, color="tab:blue", alpha=0.6, edgecolor="white",
                           label="samples per bin")
    # each sample as a tick below the bars
    ax.plot(pct, np.full(pct.size, -0.4), linestyle="none", marker="|", markersize=10,
            color="black", label="each sample")
    ax.axvspan(mean - sigma, mean + sigma, color="tab:orange", alpha=0.15,
               label=f"mean ± σ: {mean:+.2f} ± {sigma:.2f} %")
    ax.set_xlim(-reach, reach)
    ax.set_ylim(-0.9, counts.max() * 1.6)
    ax.set_yticks(range(0, int(counts.max()) + 1))
    ax.set_xlabel("(IOUT0 − IOUT3) / mean (%)", fontsize=9)
    ax.set_ylabel("Samples", fontsize=9)
    ax.set_title(f"Output 0 against output 3 at {data['corner']}, {pct.size} samples, "
                 f"σ = {sigma:.2f} %", fontsize=10)
    ax.legend(fontsize=8, loc="upper right", frameon=False)
    return fig


def draw_loop_gain(data):
    fig, (top, bottom) = figure(2)
    for corner, curve in data.items():
        gain = curve["gain"]
        margin = loopgain.stability(curve["freq"], gain)["phase_margin_deg"]
        colour = COLOURS.get(corner)
        top.semilogx(curve["freq"], 20 * np.log10(np.abs(gain)), color=colour,
                     label=f"{label(corner, curve['conditions'])}: PM {margin:.0f}°")
        bottom.semilogx(curve["freq"], np.degrees(np.unwrap(np.angle(gain))), color=colour)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("Gain (dB)", fontsize=9)
    top.set_title("Core loop gain (Tian's method) and phase margin", fontsize=10)
    top.legend(fontsize=7, loc="lower left", ncol=2, frameon=False)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("Phase (°)", fontsize=9)
    bottom.set_xlabel("Frequency (Hz)", fontsize=9)
    return fig


def draw_model(data):
    error = (data["model"] - data["macro"]) / data["macro"] * 100
    fig, (top, bottom) = figure(2)
    top.plot(data["temp"], data["macro"][0] * 1e6, color="black", label="transistors, every block extracted")
    top.plot(data["temp"], data["model"][0] * 1e6, color="tab:red", linestyle="--",
             label="Verilog-A model")
    top.set_ylabel("IOUT0 (µA)", fontsize=9)
    top.set_title(f"Model against the transistors at {data['corner']}", fontsize=10)
    top.legend(fontsize=8, frameon=False)
    for k in range(OUTPUTS):
        bottom.plot(data["temp"], error[k], label=f"IOUT{k}")
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("Error (%)", fontsize=9)
    bottom.set_xlabel("Temperature (°C)", fontsize=9)
    bottom.legend(fontsize=7, ncol=4, frameon=False)
    return fig


def draw_trim_transfer(data):
    fig, (ax,) = figure()
    aim_ua = next(iter(data.values()))["aim"] * 1e6
    for corner, curve in data.items():
        colour = COLOURS.get(corner)
        found = curve["code"]
        level = curve["mean"][found - curve["codes"][0]] * 1e6
        ax.plot(curve["codes"], curve["mean"] * 1e6, color=colour, linewidth=1,
                label=f"{corner}: code {found:+d}, {level:.3f} µA")
        ax.plot([found], [level], marker="o", markersize=5, color=colour,
                markerfacecolor="white")
    ax.axhline(aim_ua, color="grey", linestyle="--", linewidth=0.8)
    ax.text(trim_post.CODES[0], aim_ua, f" aim {aim_ua:g} µA", fontsize=7, color="dimgrey",
            ha="left", va="bottom")
    supply = next(iter(data.values()))["supply"]
    ax.set_xlim(trim_post.CODES[0] - 2, trim_post.CODES[-1] + 2)
    ax.set_xticks(range(-64, 65, 16))
    ax.set_xlabel("Trim code", fontsize=9)
    ax.set_ylabel("Mean of IOUT0..3 (µA)", fontsize=9)
    ax.set_title(f"Trim transfer at {TRIM_TEMP:.0f} °C and {supply:.1f} V, "
                 "found code circled", fontsize=10)
    ax.legend(fontsize=8, loc="upper left", frameon=False)
    return fig


def draw_trim_window(data):
    fig, (ax,) = figure()
    styles = ("-", "--", "-.", ":")
    for corner, curve in data.items():
        colour = COLOURS.get(corner)
        low, high = curve["window_ua"]
        for k in range(OUTPUTS):
            ax.plot(curve["temp"], curve["iout"][k] * 1e6, color=colour, linestyle=styles[k],
                    linewidth=1, label=(f"{label(corner, curve['conditions'], temperature=False)}, "
                                        f"code {curve['code']:+d}: {low:.2f} to {high:.2f} µA"
                                        if k == 0 else None))
    for limit in trim_post.WINDOW:
        ax.axhline(limit * 1e6, color="tab:red", linewidth=0.8)
        ax.text(125, limit * 1e6, f"limit {limit * 1e6:g} µA ", fontsize=7, color="tab:red",
                ha="right", va="bottom")
    ax.set_ylim(trim_post.WINDOW[0] * 1e6 - 0.15, trim_post.WINDOW[1] * 1e6 + 0.45)
    ax.set_xlabel("Temperature (°C)", fontsize=9)
    ax.set_ylabel("IOUT0..3 (µA)", fontsize=9)
    ax.set_title("Trimmed outputs at the found code and the corner's supply", fontsize=10)
    ax.legend(fontsize=7, ncol=2, loc="upper center", frameon=False)
    return fig


def draw_noise(data):
    fig, (ax,) = figure()
    freq, density = data["freq"], data["density"] * 1e12
    ax.loglog(freq, density, color="black")
    for spot in SPOT_FREQUENCIES:
        value = np.interp(np.log10(spot), np.log10(freq), density)
        ax.plot([spot], [value], marker="o", markersize=4, color="tab:red")
        ax.annotate(f"{value:.3g} pA/√Hz", (spot, value), textcoords="offset points",
                    xytext=(4, 4), fontsize=7, color="tab:red")
    # room above the 10 Hz label
    ax.set_ylim(density.min() / 1.5, density.max() * 2)
    ax.set_xlabel("Frequency (Hz)", fontsize=9)
    ax.set_ylabel("IOUT0 noise (pA/√Hz)", fontsize=9)
    ax.set_title("Output current noise density at "
                 f"{label(data['corner'], data['conditions'])}, pin at 0.9 V", fontsize=10)
    return fig


def draw_rejection(data):
    fig, (ax,) = figure()
    for corner, curve in data["curves"].items():
        worst = " (worst to 100 kHz)" if corner == data["worst"] else ""
        ax.loglog(curve["freq"], curve["rejection"], color=COLOURS.get(corner),
                  label=f"{label(corner, curve['conditions'])}{worst}: "
                        f"{curve['peak']:.3g} %/V up to 100 kHz")
    ax.axvline(REJECTION_BAND, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("Frequency (Hz)", fontsize=9)
    ax.set_ylabel("IOUT0 change (%/V)", fontsize=9)
    ax.set_title("Output current change for a small signal on VDD, pin at 0.9 V",
                 fontsize=10)
    ax.legend(fontsize=8, loc="upper left", frameon=False)
    return fig


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plot:
    name: str                      # the PNG is OUT/NAME.png
    records: str                   # records read, relative to SPEC, for the footer
    read: Callable[[Path], object]
    draw: Callable[[object], "matplotlib.figure.Figure"]


PLOTS = [
    Plot("iout_temperature", f"drift/{corner_list(CORNERS)}/sweep.txt",
         read_drift, draw_iout_temperature),
    Plot("wakeup", "wakeup/tt/wakeup.dat", read_wakeup, draw_wakeup),
    Plot("regulation",
         "regulation/tt/pin_sweep_{" + ",".join(f"{s:.1f}" for s in SUPPLIES) + "}.txt",
         read_regulation, draw_regulation),
    Plot("mismatch", f"mismatch/{MISMATCH_CORNER}_sample_*/settled.txt",
         read_mismatch, draw_mismatch),
    Plot("loop_gain", f"stability/{corner_list(CORNERS)}/{{voltage,current}}.txt",
         read_loop_gain, draw_loop_gain),
    Plot("model", "model/tt/compare.txt", read_model, draw_model),
    Plot("trim_transfer",
         f"trim/{TRIM_FOLDER.format(corner=corner_list(TRIM_CORNERS))}/{{codes,search}}.txt",
         read_trim_transfer, draw_trim_transfer),
    Plot("trim_window",
         f"trim/{TRIM_FOLDER.format(corner=corner_list(CORNERS))}/{{window,search}}.txt",
         read_trim_window, draw_trim_window),
    Plot("noise", f"noise/{NOISE_CORNER}/noise_density.txt", read_noise, draw_noise),
    Plot("rejection", f"rejection/{corner_list(CORNERS)}/rejection.txt",
         read_rejection, draw_rejection),
]


def footer_text(run, plot, spec):
    records = f"drawn by doc/plots.py from records {plot.records} in {spec}"
    return f"{run}, {records}" if run else records


def add_footer(fig, text):
    lines = textwrap.wrap(text, 130)
    fig.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=FOOTER, color="dimgrey",
             ha="left", va="bottom")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's typical curves "
                                                 "from the records of a signoff run.")
    parser.add_argument("spec", nargs="?", type=Path, default=DEFAULT_SPEC,
                        help=f"spec folder of the run (default {DEFAULT_SPEC})")
    parser.add_argument("out", nargs="?", type=Path, default=DEFAULT_OUT,
                        help=f"folder for the PNGs (default {DEFAULT_OUT})")
    parser.add_argument("--only", help="these plots, with commas between them: "
                                       + ", ".join(plot.name for plot in PLOTS))
    parser.add_argument("--run", help="the command that made the records, for the footers "
                                      f"(default '{DEFAULT_RUN}' for {DEFAULT_SPEC}, "
                                      "else the spec folder alone)")
    return parser.parse_args(argv)


def selected(only):
    if not only:
        return PLOTS
    names = [name.strip() for name in only.split(",") if name.strip()]
    known = {plot.name: plot for plot in PLOTS}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"no plot {', '.join(unknown)}; there are {', '.join(known)}")
    return [known[name] for name in names]


def main(argv=None):
    args = arguments(argv)
    run = args.run
    if run is None:
        run = DEFAULT_RUN if args.spec == DEFAULT_SPEC else ""
    try:
        plots = selected(args.only)
        if not args.spec.is_dir():
            raise BenchError(f"no spec folder {args.spec}")
        # every record first, so that a bad one leaves no PNG half renewed
        data = {plot.name: plot.read(args.spec) for plot in plots}
        figures = {plot.name: plot.draw(data[plot.name]) for plot in plots}
    except (BenchError, OSError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for plot in plots:
        fig = figures[plot.name]
        add_footer(fig, footer_text(run, plot, args.spec))
        path = args.out / f"{plot.name}.png"
        fig.savefig(path, dpi=DPI)
        plt.close(fig)
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
