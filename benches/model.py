#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Verilog-A model fitted to blocks, against the macro
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import drift  # noqa: E402

SOURCE      = ROOT / "model" / "ztcbias.va"
OSDI        = "ztcbias.osdi"
CARD        = "ztcbias_fit.model"
OUTPUTS     = 4
PIN         = 0.9
COMPLIANCE  = 0.5
ENABLE_AT   = 2e-6
WAKE_END    = 22e-6
READY_END   = 40e-6
SWEEP       = "-40 125 5"


# ------------------------------------------------------------------------------
# ZTC devices
# ------------------------------------------------------------------------------

def ztc_devices(netlist):
    """Instances of M_HI (gate on T) and M_LO (gate on a string tap), each with a diffusion on D.

    Returns the two lists of (instance, gate, model). Every M_LO must sit on
    the same tap, since the model has one.
    """
    first, last = spice.subckt_span(netlist, "ztc_core")
    high, low = [], []
    for line in netlist.splitlines()[first + 1:last]:
        tokens = line.split()
        if len(tokens) < 6 or tokens[5].lower() != "sky130_fd_pr__nfet_01v8":
            continue
        if "d" not in (tokens[1].lower(), tokens[3].lower()):
            continue
        gate = tokens[2].lower()
        device = (tokens[0].lower(), gate, tokens[5].lower())
        if gate == "t":
            high.append(device)
        elif re.fullmatch(r"s\d+", gate):
            low.append(device)
    if not high or not low:
        raise spice.BenchError("ztc_core needs an nfet from D with its gate on T and one on a tap")
    if len({gate for _, gate, _ in low}) != 1:
        raise spice.BenchError("the M_LO devices sit on more than one tap")
    return high, low


def drain_current(device):
    instance, _, model = device
    return f"@m.xcore.{instance}.m{model}[id]"


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def header(settings, netlist_path, title):
    return f"""{title}
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
"""


def core_fixture(enable=None):
    """The core into the whole bank, pins at 0.9 V, with IBANK, ICASC and ITHR read by sources.

    Without ENABLE, EN is tied to VDD through 1 kOhm, so that it follows a supply sweep.
    """
    drive = ["ren    VDD    EN     1k"] if enable is None else [
        f"ven    ENDRV  0      {enable}",
        "ren    ENDRV  EN     1k",
    ]
    lines = [
        "vdd    VDD    0      {vdd}",
        *drive,
        "xbuf   VDD 0 EN ENI ENB                   en_buf",
        "xcore  VDD 0 ENI ENB IBANK ICASC ITHR     ztc_core",
        "vbank  IBANK  NGATE  0",
        "vcasc  ICASC  NCASC  0",
        f"vthr   ITHR   0      {PIN}",
        "xbank  VDD 0 ENB NGATE NCASC IOUT0 IOUT1 IOUT2 IOUT3 out_bank",
    ]
    lines += [f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS)]
    return "\n".join(lines) + "\n"


def core_sweep_deck(settings, netlist_path, high, low):
    tap = low[0][1]
    return header(settings, netlist_path, "ztc_core alone over temperature and supply") + f"""
{core_fixture()}
* more iterations per sweep point, as in the drift bench
.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply at the run's temperature
save vbank#branch
dc vdd 1.6 2.0 0.05
let ibank = vbank#branch
wrdata supply.txt ibank

* temperature at the run's supply
save vbank#branch vcasc#branch vthr#branch v(xcore.t) v(xcore.{tap}) {drain_current(high[0])} {drain_current(low[0])}
dc temp {SWEEP}
let ibank = vbank#branch
let icasc = vcasc#branch
let ithr = vthr#branch
let v_top = v(xcore.t)
let v_tap = v(xcore.{tap})
let i_high = {drain_current(high[0])}
let i_low = {drain_current(low[0])}
wrdata core.txt ibank icasc ithr v_top v_tap i_high i_low
.endc

.end
"""


def core_wake_deck(settings, netlist_path):
    enable = f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})"
    return header(settings, netlist_path, "ztc_core alone, wake-up into the bank") + f"""
{core_fixture(enable)}
* The trapezoidal rule rings from sample to sample on the current read
* through vbank, by 0.4%, so the wake-up is integrated by Gear's method.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbank#branch vdd#branch
tran 10n {WAKE_END} 0 10n
let ibank = vbank#branch
let supply = -vdd#branch
wrdata wake.txt ibank supply
.endc

.end
"""


def bank_deck(settings, netlist_path, ibank, icasc, vdd):
    outputs = "\n".join(f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(OUTPUTS))
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))
    return header(settings, netlist_path, "out_bank alone") + f"""
vdd    VDD    0      {{vdd}}
venb   ENB    0      0
iin    VDD    NGATE  {ibank:.6e}
icasc  VDD    NCASC  {icasc:.6e}
xbank  VDD 0 ENB NGATE NCASC IOUT0 IOUT1 IOUT2 IOUT3 out_bank
{outputs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout0#branch vout1#branch vout2#branch vout3#branch
dc vout0 0 {vdd} 0.01
let iout0 = -vout0#branch
wrdata pin.txt iout0

dc temp {SWEEP}
{lets}
wrdata bank.txt {currents}
.endc

.end
"""


def ready_deck(settings, netlist_path, enable, bank_in, cascode_in, threshold_in, control):
    outputs = "\n".join(f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS))
    return header(settings, netlist_path, "ready_det alone, fed by the bank") + f"""
vdd    VDD    0      {{vdd}}
ven    ENDRV  0      {enable}
ren    ENDRV  EN     1k
xbuf   VDD 0 EN ENI ENB en_buf
iin    VDD    NGATE  {bank_in}
icasc  VDD    NCASC  {cascode_in}
ithr   VDD    CMP    {threshold_in}
xbank  VDD 0 ENB NGATE NCASC IOUT0 IOUT1 IOUT2 IOUT3 out_bank
xready VDD 0 ENI ENB CMP NGATE NCASC READY ready_det
{outputs}

* Gear's method, as in the core's wake-up
.options method=gear

* READY's load
xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc

.end
"""


def ready_threshold_deck(settings, netlist_path, ibank, icasc, ithr):
    control = f"""save v(ready)
dc iin {0.5 * ibank:.6e} {1.2 * ibank:.6e} {0.002 * ibank:.6e}
let ready = v(ready)
wrdata threshold.txt ready"""
    return ready_deck(settings, netlist_path, "{vdd}", f"{ibank:.6e}", f"{icasc:.6e}",
                      f"{ithr:.6e}", control)


def ready_lag_deck(settings, netlist_path, ibank, icasc, ithr):
    def step(value):
        return f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-9} {value:.6e})"

    control = f"""save v(ready)
tran 10n {READY_END} 0 20n
let ready = v(ready)
wrdata lag.txt ready"""
    return ready_deck(settings, netlist_path, f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})",
                      step(ibank), step(icasc), step(ithr), control)


# ------------------------------------------------------------------------------
# Model against the macro
# ------------------------------------------------------------------------------

def macro_deck(settings, netlist_path, top_path):
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(OUTPUTS))
    branches = " ".join(f"vout{k}#branch" for k in range(OUTPUTS))
    return f"""ztcbias transistors over temperature
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
.include {top_path}
.options itl2=200

{spice.surroundings('{vdd}')}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {branches}
dc temp {SWEEP}
{lets}
wrdata macro.txt {currents}
.endc

.end
"""


def replaced(text, old, new):
    """TEXT with OLD replaced, failing where OLD is missing, so no deck keeps the macro silently."""
    if old not in text:
        raise spice.BenchError(f"the bench surroundings lack the line: {old}")
    return text.replace(old, new)


def model_run(settings, title, circuit, control):
    return f"""{title}
.include {settings['SIGNOFF_HEADER']}
.include {CARD}

{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {OSDI}
{control}
.endc

.end
"""


def model_deck(settings):
    """The model's temperature sweep and its wake-up, in the macro's surroundings."""
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(OUTPUTS))
    surroundings = replaced(spice.surroundings("{vdd}"),
                            "xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 ztcbias",
                            f"ndut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 {fit.MODEL_NAME}")
    wake = replaced(surroundings, "ven    ENDRV  0      {vdd}",
                    f"ven    ENDRV  0      pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})")
    sweep = model_run(settings, "ztcbias Verilog-A model over temperature", surroundings, f"""save vout0#branch vout1#branch vout2#branch vout3#branch
dc temp {SWEEP}
{lets}
wrdata model.txt {currents}""")
    wake_up = model_run(settings, "ztcbias Verilog-A model at wake-up", wake, f"""save v(en) v(ready) vout0#branch vout1#branch vout2#branch vout3#branch
tran 10n {READY_END} 0 20n
let en = v(en)
let ready = v(ready)
{lets}
wrdata model_wake.txt en ready {currents}""")
    return sweep, wake_up


def compile_model(folder):
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(Path(folder) / OSDI)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    if done.returncode != 0 or not (Path(folder) / OSDI).is_file():
        raise spice.BenchError(f"openvaf failed: {done.stdout.strip()[-400:]}")


def wake_figures(table, vdd):
    """Settling of the slowest output and READY's rise, in us after the enable edge."""
    time = spice.column(table, "time")
    settle = max(fit.settle_time(time, spice.column(table, f"iout{k}"), ENABLE_AT)
                 for k in range(OUTPUTS))
    ready = spice.column(table, "ready")
    rise = np.nonzero((time > ENABLE_AT) & (ready > vdd / 2))[0]
    ready_us = (time[rise[0]] - ENABLE_AT) * 1e6 if rise.size else 1000.0
    return settle * 1e6, ready_us


def error_pct(model, macro):
    """Largest difference of any output at any temperature, in % of the transistors'."""
    model, macro = np.asarray(model, dtype=float), np.asarray(macro, dtype=float)
    if model.shape != macro.shape or model.size == 0:
        raise spice.BenchError("the model's and the transistors' sweeps differ")
    if np.any(macro <= 0):
        raise spice.BenchError("the transistors sink no current")
    return float(np.max(np.abs(model - macro) / macro) * 100)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings, folder, vdd, netlist = spice.bench_inputs()
    netlist_path = folder / "blocks.sp"
    netlist_path.write_text(netlist)
    high, low = ztc_devices(netlist)

    # core alone
    spice.run(folder, "core_sweep", core_sweep_deck(settings, netlist_path.name, high, low))
    spice.run(folder, "core_wake", core_wake_deck(settings, netlist_path.name))
    core = fit.load(folder / "core.txt",
                    ["temp-sweep", "ibank", "icasc", "ithr", "v_top", "v_tap", "i_high", "i_low"])
    core["temp"] = core.pop("temp-sweep")
    params = fit.fit_core(core, len(high), len(low))
    core_pct = fit.core_error_pct(params, core)

    supply = fit.load(folder / "supply.txt", ["v-sweep", "ibank"])
    params.update(fit.fit_supply(supply["v-sweep"], supply["ibank"], vdd))

    wake = fit.load(folder / "wake.txt", ["time", "ibank", "supply"])
    params.update(fit.fit_wake(wake["time"], wake["ibank"], ENABLE_AT))
    params.update(fit.fit_supply_current(wake["time"], wake["supply"], ENABLE_AT, WAKE_END))

    # bank alone, fed with the core's currents at the run's temperature
    temp = float(os.environ["SIGNOFF_TEMP"])
    ibank = float(np.interp(temp, core["temp"], core["ibank"]))
    icasc = float(np.interp(temp, core["temp"], core["icasc"]))
    ithr = float(np.interp(temp, core["temp"], core["ithr"]))
    if min(ibank, icasc, ithr) <= 0:
        raise spice.BenchError("the core sources no IBANK, ICASC or ITHR current")
    spice.run(folder, "bank", bank_deck(settings, netlist_path.name, ibank, icasc, vdd))
    bank = fit.load(folder / "bank.txt", ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
    mean = np.mean([bank[f"iout{k}"] for k in range(OUTPUTS)], axis=0)
    params.update(fit.fit_bank_temperature(bank["temp-sweep"], mean, ibank))
    pin = fit.load(folder / "pin.txt", ["v-sweep", "iout0"])
    params.update(fit.fit_bank_pin(pin["v-sweep"], pin["iout0"], PIN, COMPLIANCE))

    # ready detector alone, fed by the bank
    spice.run(folder, "ready_threshold",
              ready_threshold_deck(settings, netlist_path.name, ibank, icasc, ithr))
    threshold = fit.load(folder / "threshold.txt", ["i-sweep", "ready"])
    params.update(fit.fit_ready_threshold(threshold["i-sweep"], threshold["ready"], ibank, vdd))
    spice.run(folder, "ready_lag",
              ready_lag_deck(settings, netlist_path.name, ibank, icasc, ithr))
    lag = fit.load(folder / "lag.txt", ["time", "ready"])
    params.update(fit.fit_ready_lag(lag["time"], lag["ready"], ENABLE_AT, vdd,
                                    params["ready_threshold"]))

    # model
    (folder / CARD).write_text(fit.card(params))
    compile_model(folder)
    sweep_deck, wake_deck = model_deck(settings)
    spice.run(folder, "model", sweep_deck)
    spice.run(folder, "model_wake", wake_deck)
    model = fit.load(folder / "model.txt", ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
    model_wake = spice.read_table(folder / "model_wake.txt")

    # whole macro
    spice.run(folder, "macro", macro_deck(settings, netlist_path.name, "top.sp"))
    macro = fit.load(folder / "macro.txt", ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
    if not np.allclose(macro["temp-sweep"], model["temp-sweep"]):
        raise spice.BenchError("the model's and the transistors' temperatures differ")

    temps = model["temp-sweep"]
    model_currents = np.array([model[f"iout{k}"] for k in range(OUTPUTS)])
    macro_currents = np.array([macro[f"iout{k}"] for k in range(OUTPUTS)])
    np.savetxt(folder / "compare.txt",
               np.column_stack([temps, macro_currents.T, model_currents.T]),
               header=" ".join(["temp"] + [f"macro{k}" for k in range(OUTPUTS)]
                               + [f"model{k}" for k in range(OUTPUTS)]), comments="")

    settle_us, ready_us = wake_figures(model_wake, vdd)
    low_ua, high_ua = drift.current_range_ua(model_currents)
    spice.emit({
        "error_pct":      error_pct(model_currents, macro_currents),
        "core_fit_pct":   core_pct,
        "drift_pct":      drift.drift_pct(temps, model_currents),
        "iout_ua":        float(np.interp(drift.ROOM, temps, model_currents[0])) * 1e6,
        "iout_min_ua":    low_ua,
        "iout_max_ua":    high_ua,
        "settle_us":      settle_us,
        "ready_us":       ready_us,
    })
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("model", main))
