#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loopgain.py  Core loop gain and step response
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice

BREAK_NET     = "dgate"
BROKEN_DRAINS = ("pin", "pcb")
NOMINAL       = 10e-6
ALIVE_CURRENT = 0.1 * NOMINAL
ALIVE_STRING  = 0.3

STEP_TIME     = 10e-6
STOP_TIME     = 25e-6
STEP_CURRENT  = 0.2e-6
SETTLE_WINDOW = 1e-6

# phase never reaches -180 degrees inside the sweep, so no gain margin is defined
NO_GAIN_MARGIN = 100.0

DEAD = {"phase_margin_deg": 0.0, "overshoot_pct": 100.0}


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def alive(iout0, v_string):
    return iout0 >= ALIVE_CURRENT and v_string >= ALIVE_STRING


def loop_gain(v_return, v_forward, i_probe):
    """Loop gain from Tian's two injections at one break point.

    The probe is a 0 V source from the forward side (gates of M_F) to the
    return side (D) and a 1 A source into the return side. Voltage run (1 V):
    Tv = -v_return / v_forward. Current run (1 A): Ti = i_return / i_forward,
    with i_forward = -i_probe and i_return = 1 + i_probe. Middlebrook's
    combination of the two gives the return ratio, positive at DC for a
    negative feedback loop.
    """
    tv = -np.asarray(v_return) / np.asarray(v_forward)
    i_probe = np.asarray(i_probe)
    ti = (1 + i_probe) / -i_probe
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(x, y, level):
    """Indices i where y passes LEVEL between x[i] and x[i + 1], and the x found by interpolation."""
    above = y >= level
    found = np.nonzero(above[:-1] != above[1:])[0]
    places = [x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]) for i in found]
    return found, np.array(places)


def stability(freq, gain):
    """Phase margin, unity-gain frequency, gain margin and DC gain of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop sits near 0 degrees. Phase margin is 180 + phase where |T|
    passes 1, taking the worst crossing. A loop with positive feedback at DC
    or no crossing gets a phase margin of 0.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    log_freq = np.log10(freq)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    result = {"phase_margin_deg": 0.0, "ugf_mhz": 0.0,
              "gain_margin_db": NO_GAIN_MARGIN, "dc_gain_db": magnitude_db[0]}
    if gain[0].real <= 0 or magnitude_db[0] <= 0:
        return result

    unity, unity_log_freq = crossing(log_freq, magnitude_db, 0.0)
    if unity.size == 0:
        return result
    unity_phase = [np.interp(place, log_freq[i:i + 2], phase[i:i + 2])
                   for i, place in zip(unity, unity_log_freq)]
    result["phase_margin_deg"] = 180 + min(unity_phase)
    result["ugf_mhz"] = 10 ** unity_log_freq[-1] / 1e6

    flip, flip_log_freq = crossing(log_freq, phase, -180.0)
    if flip.size:
        i, place = flip[0], flip_log_freq[0]
        result["gain_margin_db"] = -np.interp(place, log_freq[i:i + 2], magnitude_db[i:i + 2])
    return result


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def overshoot_pct(time, current, step_time, window=SETTLE_WINDOW, least_step=2e-3):
    """Peak excess beyond the final value, in % of the step from initial to final.

    Initial and final are averages over WINDOW before the step and at the end.
    A step under LEAST_STEP of the initial value means the loop did not answer.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    before = (time > step_time - window) & (time <= step_time)
    end = time >= time[-1] - window
    after = time > step_time
    if not before.any() or not after.any() or time[-1] - window <= step_time:
        raise spice.BenchError("the transient does not cover the step and its settling")

    initial = current[before].mean()
    final = current[end].mean()
    step = final - initial
    if abs(initial) == 0 or abs(step) < least_step * abs(initial):
        raise spice.BenchError("no response to the step")

    excess = np.max(np.sign(step) * (current[after] - final))
    return max(excess, 0.0) / abs(step) * 100


# ------------------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------------------

def broken_netlist(netlist):
    """The netlist with the gates of M_F and M_FB moved to BREAK_NET and the probe placed.

    M_F and M_FB are the nfets with their gates on D and a diffusion on PIN or
    PCB. They are found by their nets, since the extracted netlist renames
    every instance and may write source before drain. The probe is bench
    stimulus in the run folder's copy, never in the cell.
    """
    first, last = spice.subckt_span(netlist, "ztc_core")
    lines = netlist.splitlines()
    moved = []
    for index in range(first + 1, last):
        tokens = lines[index].split()
        if (len(tokens) > 5 and tokens[5].lower() == "sky130_fd_pr__nfet_01v8"
                and tokens[2].lower() == "d"):
            ends = {tokens[1].lower(), tokens[3].lower()} & set(BROKEN_DRAINS)
            if ends:
                tokens[2] = BREAK_NET
                lines[index] = " ".join(tokens)
                moved.extend(ends)
    if sorted(moved) != sorted(BROKEN_DRAINS):
        raise spice.BenchError("ztc_core needs one nfet from D to each of PIN and PCB, found "
                               + (", ".join(sorted(moved)) or "none"))
    probe = [
        f"vprobe {BREAK_NET} D dc 0 ac 1",
        "iprobe 0 D dc 0 ac 0",
    ]
    lines[last:last] = probe
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(settings, netlist_path, top_path, vdd):
    pwl = f"0 0 1u 0 1.002u {vdd}"
    return f"""ztcbias core loop gain and step response
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
.include {top_path}

{spice.surroundings(f'dc {vdd} pwl(0 {vdd} 1 {vdd})', spice.trim_code())}
* string step, drawn from T
istep  xdut.xcore.t  0  dc 0 pwl(0 0 {STEP_TIME} 0 {STEP_TIME + 10e-9} {STEP_CURRENT})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let iout0 = -vout0#branch
let v_t = v(xdut.xcore.t)
wrdata op.txt iout0 v_t

* voltage injection
ac dec 40 1 1g
let v_return = v(xdut.xcore.d)
let v_forward = v(xdut.xcore.{BREAK_NET})
wrdata voltage.txt v_return v_forward

* current injection
alter @v.xdut.xcore.vprobe[acmag] = 0
alter @i.xdut.xcore.iprobe[acmag] = 1
ac dec 40 1 1g
let i_probe = v.xdut.xcore.vprobe#branch
wrdata current.txt i_probe

* step response, EN raised at 1 us
alter @ven[pwl] = [ {pwl} ]
save vout0#branch
tran 5n {STOP_TIME} 0 10n
let iout0 = -vout0#branch
wrdata step.txt iout0
.endc

.end
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings, folder, vdd, netlist = spice.bench_inputs()
    netlist_path = folder / "cells_broken.sp"
    netlist_path.write_text(broken_netlist(netlist))

    # The probe carries 0 V and 0 A outside the AC runs, so the transient in the
    # same session sees the intact loop with the same mismatch draw.
    spice.run(folder, "loopgain", deck(settings, netlist_path.name, "top.sp", vdd))

    point = spice.read_table(folder / "op.txt")
    if not alive(spice.column(point, "iout0")[0], spice.column(point, "v_t")[0]):
        spice.emit(DEAD)
        return 0

    voltage = spice.read_table(folder / "voltage.txt")
    current = spice.read_table(folder / "current.txt")
    gain = loop_gain(spice.column(voltage, "v_return"), spice.column(voltage, "v_forward"),
                     spice.column(current, "i_probe"))
    figures = stability(spice.column(voltage, "frequency"), gain)

    step = spice.read_table(folder / "step.txt")
    time, iout0 = spice.column(step, "time"), spice.column(step, "iout0")
    if np.interp(STEP_TIME, time, iout0) < ALIVE_CURRENT:
        raise spice.BenchError("the loop did not start in the transient")
    figures["overshoot_pct"] = overshoot_pct(time, iout0, STEP_TIME)

    spice.emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("loopgain", main))
