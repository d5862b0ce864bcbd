#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py  Output current over temperature, whole macro
# ------------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

import spice

OUTPUTS     = 4
ALIVE_LOW   = 1e-6
ALIVE_HIGH  = 100e-6
ROOM        = 27.0
STRING_STEP = 0.02
FLAT        = 1e-9   # %/K^2, a least-squares curvature below it is a straight line

# The kit's res_high_po is one head of 345.8 Ohm/sq across w + 0.156 in series
# with a body of (l + 0.247)/w squares.
HEAD_SHEET   = 345.8
BODY_SHEET   = {"high": 370.0, "low": 277.0}
NOMINAL_BODY = 325.0

DEAD = {"drift_pct": 100.0, "iout_min_ua": 0.0, "iout_max_ua": 1000.0}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def alive(currents):
    currents = np.asarray(currents)
    return bool(np.all((currents >= ALIVE_LOW) & (currents <= ALIVE_HIGH)))


def output_drifts(temps, currents):
    """Peak-to-peak of every output over temperature, in % of its value at 27 C."""
    temps = np.asarray(temps, dtype=float)
    if temps.size < 2 or not temps.min() <= ROOM <= temps.max():
        raise spice.BenchError("the sweep does not span 27 C")
    order = np.argsort(temps)
    drifts = []
    for current in np.atleast_2d(currents):
        current = np.asarray(current, dtype=float)[order]
        room = np.interp(ROOM, temps[order], current)
        if room <= 0:
            raise spice.BenchError("no output current at 27 C")
        drifts.append((current.max() - current.min()) / room * 100)
    return drifts


def drift_pct(temps, currents):
    """Worst output's peak-to-peak over temperature, in % of its value at 27 C."""
    return max(output_drifts(temps, currents))


def vertex_c(temps, currents):
    """Temperature of the worst output's extreme on the side its curvature points to.

    A curve that bows up is judged by its maximum, one that bows down by its
    minimum, the sign coming from a least-squares parabola over the sweep. A
    straight line counts as bowing up, so it gives its maximum. The
    extreme sample is refined by a parabola through it and its two neighbours.
    An extreme at either end of the sweep, as in a monotonic curve, gives that
    end's temperature.
    """
    drifts = output_drifts(temps, currents)
    worst = int(np.argmax(drifts))
    temps = np.asarray(temps, dtype=float)
    order = np.argsort(temps)
    temps = temps[order]
    current = np.asarray(np.atleast_2d(currents)[worst], dtype=float)[order]
    if temps.size < 3:
        raise spice.BenchError("the sweep needs three temperatures for a vertex")

    # judged on the current in % of its mean, so that the fit is well scaled
    scaled = current / current.mean() * 100
    curvature = np.polyfit(temps, scaled, 2)[0]
    index = int(np.argmin(scaled) if curvature > FLAT else np.argmax(scaled))
    if index in (0, temps.size - 1):
        return float(temps[index])

    near = slice(index - 1, index + 2)
    square, linear, _ = np.polyfit(temps[near], scaled[near], 2)
    if square == 0:
        return float(temps[index])
    return float(np.clip(-linear / (2 * square), temps[index - 1], temps[index + 1]))


def current_range_ua(currents):
    currents = np.asarray(currents, dtype=float)
    return currents.min() * 1e6, currents.max() * 1e6


def window_margins(vdd, v_d, v_gate, vth):
    """D's distance to the top (VDD - 0.3 V) and bottom (Vov of M_HI + 0.1 V) of its window."""
    v_d, v_gate, vth = (np.asarray(values, dtype=float) for values in (v_d, v_gate, vth))
    high = np.min(vdd - 0.3 - v_d)
    low = np.min(v_d - (v_gate - vth) - 0.1)
    return high, low


def mirror_input_v(v_pin):
    """Lowest voltage of the mirror input (M_F's drain) over the sweep."""
    v_pin = np.asarray(v_pin, dtype=float)
    if v_pin.size == 0:
        raise spice.BenchError("no mirror input voltage in the sweep")
    return float(v_pin.min())


def string_resistance(segments, scale, body_sheet):
    """Whole string from (w, l) of every segment, lengths scaled by SCALE."""
    return sum(HEAD_SHEET / (w + 0.156) + body_sheet * (scale * l + 0.247) / w
               for w, l in segments)


def sensitivity(current_up, current_down, resistance_up, resistance_down):
    """S = -d ln I / d ln R from two points."""
    return -math.log(current_up / current_down) / math.log(resistance_up / resistance_down)


# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------

NUMBER = r"([0-9.]+(?:[eE][-+]?[0-9]+)?)"


STRING_WIDTHS = {"sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_0p35": 0.35,
                 "sky130_fd_pr__res_high_po": None}


def string_device(tokens):
    """True for a res_high_po between two of the string's nets (taps, T, VSS).

    The degeneration resistors have other nets, and the dummy segments of the
    drawn string have both ends on VSS.
    """
    if len(tokens) < 5 or tokens[4].lower() not in ("sky130_fd_pr__res_high_po_1p41",
                                                     "sky130_fd_pr__res_high_po"):
        return False
    ends = {tokens[1].lower(), tokens[2].lower()}
    return len(ends) == 2 and all(re.fullmatch(r"s\d+|t|vss", end) for end in ends)


def string_segments(netlist):
    """(w, l) of every string segment in ztc_core, found by its nets.

    The width comes from w= or from the kit's fixed-width device name, since
    the extracted netlist renames every instance and gives no w.
    """
    first, last = spice.subckt_span(netlist, "ztc_core")
    segments = []
    for line in netlist.splitlines()[first + 1:last]:
        tokens = line.split()
        if not string_device(tokens):
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*" + NUMBER + r"(?=\s|$)", line, re.IGNORECASE))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if "w" not in sizes and STRING_WIDTHS.get(tokens[4].lower()):
            sizes["w"] = STRING_WIDTHS[tokens[4].lower()]
        if set(sizes) != {"w", "l"}:
            raise spice.BenchError(f"string segment without numeric w and l: {line.strip()}")
        segments.append((sizes["w"], sizes["l"]))
    if not segments:
        raise spice.BenchError("no string segment in ztc_core")
    return segments


def scalable_string(netlist):
    """The netlist with every string segment's length multiplied by the parameter string_scale."""
    first, last = spice.subckt_span(netlist, "ztc_core")
    lines = netlist.splitlines()
    for index in range(first + 1, last):
        if string_device(lines[index].split()):
            lines[index] = re.sub(r"\bl\s*=\s*" + NUMBER + r"(?=\s|$)", r"l={\1*string_scale}",
                                  lines[index], flags=re.IGNORECASE)
    return "\n".join(lines) + "\n"


def high_device(netlist):
    """Instance name, gate net and model of M_HI, the nfet on D with its gate on T.

    Either diffusion may come first, since extraction does not keep the order.
    """
    first, last = spice.subckt_span(netlist, "ztc_core")
    for line in netlist.splitlines()[first + 1:last]:
        tokens = line.split()
        if (len(tokens) > 5 and tokens[5].lower() == "sky130_fd_pr__nfet_01v8"
                and "d" in (tokens[1].lower(), tokens[3].lower()) and tokens[2].lower() == "t"):
            return tokens[0].lower(), tokens[2].lower(), tokens[5].lower()
    raise spice.BenchError("no nfet from D with its gate on T in ztc_core")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(settings, netlist_path, top_path, high, gate, model):
    vth = f"@m.xdut.xcore.{high}.m{model}[vth]"
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(OUTPUTS))
    branches = " ".join(f"vout{k}#branch" for k in range(OUTPUTS))
    return f"""ztcbias output current over temperature
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
.include {top_path}

.param string_scale = 1

* more iterations per sweep point, so that no point falls back to a
* transient operating point, and gmin stepping straight away, since every
* point starts anew in the sign-off's HSPICE mode
.options itl2=200 noopiter

{spice.surroundings('{vdd}', spice.trim_code())}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* temperature sweep
save {branches} v(xdut.xcore.d) v(xdut.xcore.pin) v(xdut.xcore.{gate}) {vth}
dc temp -40 125 5
{lets}
let v_d = v(xdut.xcore.d)
let v_pin = v(xdut.xcore.pin)
let v_gate = v(xdut.xcore.{gate})
let vth_hi = {vth}
wrdata sweep.txt {currents} v_d v_pin v_gate vth_hi

* string lengths +2% and -2% at 27 C
alterparam string_scale = {1 + STRING_STEP}
reset
save {branches}
dc temp 27 27 1
{lets}
wrdata longer.txt {currents}
alterparam string_scale = {1 - STRING_STEP}
reset
save {branches}
dc temp 27 27 1
{lets}
wrdata shorter.txt {currents}
.endc

.end
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings, folder, vdd, netlist = spice.bench_inputs()
    segments = string_segments(netlist)
    high, gate, model = high_device(netlist)

    netlist_path = folder / "cells_scaled.sp"
    netlist_path.write_text(scalable_string(netlist))

    spice.run(folder, "drift", deck(settings, netlist_path.name, "top.sp", high, gate, model))

    sweep = spice.read_table(folder / "sweep.txt")
    temps = spice.column(sweep, "temp-sweep")
    currents = np.array([spice.column(sweep, f"iout{k}") for k in range(OUTPUTS)])
    if not alive(currents):
        spice.emit(DEAD)
        return 0

    low_ua, high_ua = current_range_ua(currents)
    margin_high, margin_low = window_margins(vdd, spice.column(sweep, "v_d"),
                                             spice.column(sweep, "v_gate"),
                                             spice.column(sweep, "vth_hi"))

    longer = spice.read_table(folder / "longer.txt")
    shorter = spice.read_table(folder / "shorter.txt")
    current_up = np.mean([spice.column(longer, f"iout{k}")[0] for k in range(OUTPUTS)])
    current_down = np.mean([spice.column(shorter, f"iout{k}")[0] for k in range(OUTPUTS)])
    if not alive([current_up, current_down]):
        raise spice.BenchError("the loop is dead with the string scaled by 2%")
    body = BODY_SHEET.get(settings["SIGNOFF_RES"].lower(), NOMINAL_BODY)
    s_string = sensitivity(current_up, current_down,
                           string_resistance(segments, 1 + STRING_STEP, body),
                           string_resistance(segments, 1 - STRING_STEP, body))

    spice.emit({
        "drift_pct":       drift_pct(temps, currents),
        "vertex_c":        vertex_c(temps, currents),
        "iout_min_ua":     low_ua,
        "iout_max_ua":     high_ua,
        "s_string":        s_string,
        "d_margin_high_v": margin_high,
        "d_margin_low_v":  margin_low,
        "mirror_input_v":  mirror_input_v(spice.column(sweep, "v_pin")),
    })
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("drift", main))
