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
SEGMENTS    = 4
BITS        = 7
PIN         = 0.9
COMPLIANCE  = 0.5
ENABLE_AT   = 2e-6
WAKE_END    = 22e-6
READY_END   = 40e-6
SWEEP       = "-40 125 5"
TRIM_SWEEP  = "27 27 1"
STEP_TEMP   = 27
STEP_VDD    = 1.8

# codes of the model's comparison with the macro, code 0 on the finer sweep
COMPARED = (-64, -1, 0, 1, 63)

# The replica's gate is pulled below NGATE by up to this share of IBANK,
# which at 0.45 MOhm takes the replica well below the threshold.
PULL_SPAN = 0.004
PULL_STEP = 1e-5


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


def ready_devices(netlist):
    """Instances of the ready detector's replica sink (gate on RG) and threshold copy (gate on NGATE).

    They are found by their nets, since an extracted netlist renumbers its
    devices. The lag capacitor also has its gate on RG, but both its
    diffusions are on VSS.
    """
    first, last = spice.subckt_span(netlist, "ready_det")
    replica, copy = [], []
    for line in netlist.splitlines()[first + 1:last]:
        tokens = [token.lower() for token in line.split()]
        if len(tokens) < 6 or tokens[5] != "sky130_fd_pr__nfet_01v8":
            continue
        drain, gate, source = tokens[1:4]
        if "vss" not in (drain, source) or drain == source:
            continue
        if gate == "rg":
            replica.append(tokens[0])
        elif gate == "ngate":
            copy.append(tokens[0])
    if len(replica) != 1 or len(copy) != 1:
        raise spice.BenchError("ready_det needs one replica sink on RG and one threshold copy on NGATE")
    return (f"@m.xready.{replica[0]}.msky130_fd_pr__nfet_01v8[id]",
            f"@m.xready.{copy[0]}.msky130_fd_pr__nfet_01v8[id]")


# ------------------------------------------------------------------------------
# Macro wiring
# ------------------------------------------------------------------------------

def joined_lines(text):
    """Lines of a netlist with every continuation line joined to the one it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text):
    """{cell: [port]} of every subcircuit in TEXT."""
    ports = {}
    for line in joined_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt":
            ports[tokens[1].lower()] = [token.upper() for token in tokens[2:] if "=" not in token]
    return ports


def macro_wiring(top_text, netlist):
    """{instance: (cell, [(port, net)])} of the macro's top cell.

    The ports come from the leaves' own subcircuits, in the netlist or in the
    files that the top cell includes, so every fixture below follows the
    macro's wiring as its ports change.
    """
    texts = [netlist]
    for line in top_text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".include":
            texts.append(Path(tokens[1]).read_text())
    ports = subckt_ports("\n".join(texts))
    first, last = spice.subckt_span("\n".join(joined_lines(top_text)), "ztcbias")
    wiring = {}
    for line in joined_lines(top_text)[first + 1:last]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        cell = tokens[-1].lower()
        if cell not in ports or len(ports[cell]) != len(tokens) - 2:
            raise spice.BenchError(f"{tokens[0]} of the top cell does not match the ports of {cell}")
        wiring[tokens[0].lower()] = (cell, list(zip(ports[cell], (net.upper() for net in tokens[1:-1]))))
    return wiring


def placed(wiring, instance, renamed=None):
    """The instance line of one block of the macro, its ports on RENAMED nets where given, VSS as 0."""
    if instance not in wiring:
        raise spice.BenchError(f"the top cell has no instance {instance}")
    cell, pairs = wiring[instance]
    renamed = renamed or {}
    unknown = set(renamed) - {port for port, _ in pairs}
    if unknown:
        raise spice.BenchError(f"{cell} has no port {', '.join(sorted(unknown))}")
    nets = [renamed.get(port, net) for port, net in pairs]
    return f"{instance} " + " ".join("0" if net == "VSS" else net for net in nets) + f" {cell}"


# ------------------------------------------------------------------------------
# TRIM pins
# ------------------------------------------------------------------------------

def code_pins():
    """TRIM6..TRIM0 at supply levels from the code on node CODE, each through 1 kOhm.

    The half offset keeps floor() away from its jumps at whole codes.
    """
    lines = []
    for bit in range(BITS - 1, -1, -1):
        shifted = "(v(CODE) + 128.5)" if bit == 0 else f"(v(CODE) + 128.5) / {2 ** bit}"
        lines.append(f"btrim{bit} TDRV{bit}  0  v = v(VDD) * (floor({shifted}) "
                     f"- 2 * floor((v(CODE) + 128.5) / {2 ** (bit + 1)}))")
    lines += [f"rtrim{bit} TDRV{bit}  TRIM{bit} 1k" for bit in range(BITS - 1, -1, -1)]
    return "\n".join(lines) + "\n"


def coded(surroundings):
    """The bench surroundings with the TRIM sources replaced by the code on node CODE, set by vcode."""
    lines = surroundings.splitlines()
    drives = [index for index, line in enumerate(lines)
              if re.match(r"(vtrim|rtrim)\d\s", line)]
    if len(drives) != 2 * BITS:
        raise spice.BenchError("the bench surroundings lack the TRIM sources")
    kept = [line for index, line in enumerate(lines) if index not in drives]
    at = drives[0]
    return "\n".join(kept[:at] + ["vcode  CODE   0      0"] + code_pins().splitlines()
                     + kept[at:]) + "\n"


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def header(settings, netlist_path, title):
    # top.sp brings in the leaves that the bench's netlist lacks, the DAC among them
    return f"""{title}
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
.include top.sp
"""


CORE_OUTPUTS = {"IBASE": "IBASE", "ICASC": "ICASC", **{f"ISEG{k}": f"ISEG{k}" for k in range(SEGMENTS)}}


def core_fixture(wiring, enable=None):
    """The core into the whole bank at code 0, pins at 0.9 V, every output read by a source.

    Without ENABLE, EN is tied to VDD through 1 kOhm, so that it follows a supply sweep.
    """
    drive = ["ren    VDD    EN     1k"] if enable is None else [
        f"ven    ENDRV  0      {enable}",
        "ren    ENDRV  EN     1k",
    ]
    lines = [
        "vdd    VDD    0      {vdd}",
        *drive,
        placed(wiring, "xbuf"),
        placed(wiring, "xcore", CORE_OUTPUTS),
        "",
        "* base and segments 0 and 1 into the bank, as at code 0",
        "vbase  IBASE  NGATE  0",
        "vseg0  ISEG0  NGATE  0",
        "vseg1  ISEG1  NGATE  0",
        "",
        "* segments 2 and 3 into a copy of the DAC's dump, two sink units as a diode",
        "vseg2  ISEG2  DUMP   0",
        "vseg3  ISEG3  DUMP   0",
        "xmdp0  DUMP   DUMP   0  0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38",
        "xmdp1  DUMP   DUMP   0  0 sky130_fd_pr__nfet_01v8 w=7.9 l=8.6 ad=2.291 as=2.291 pd=16.38 ps=16.38",
        "",
        "vcasc  ICASC  NCASC  0",
        placed(wiring, "xbank"),
    ]
    lines += [f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS)]
    return "\n".join(lines) + "\n"


IBANK = "vbase#branch + vseg0#branch + vseg1#branch"


def core_sweep_deck(settings, netlist_path, wiring, high, low):
    tap = low[0][1]
    return header(settings, netlist_path, "ztc_core alone over temperature and supply") + f"""
{core_fixture(wiring)}
* more iterations per sweep point, as in the drift bench
.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply at the run's temperature
save vbase#branch vseg0#branch vseg1#branch
dc vdd 1.6 2.0 0.05
let ibank = {IBANK}
wrdata supply.txt ibank

* temperature at the run's supply
save vbase#branch vseg0#branch vseg1#branch vcasc#branch v(xcore.t) v(xcore.{tap}) {drain_current(high[0])} {drain_current(low[0])}
dc temp {SWEEP}
let ibank = {IBANK}
let icasc = vcasc#branch
let v_top = v(xcore.t)
let v_tap = v(xcore.{tap})
let i_high = {drain_current(high[0])}
let i_low = {drain_current(low[0])}
wrdata core.txt ibank icasc v_top v_tap i_high i_low
.endc

.end
"""


def core_wake_deck(settings, netlist_path, wiring):
    enable = f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})"
    return header(settings, netlist_path, "ztc_core alone, wake-up into the bank") + f"""
{core_fixture(wiring, enable)}
* The trapezoidal rule rings from sample to sample on the current read
* through vbase, by 0.4%, so the wake-up is integrated by Gear's method.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbase#branch vseg0#branch vseg1#branch vdd#branch
tran 10n {WAKE_END} 0 10n
let ibank = {IBANK}
let supply = -vdd#branch
wrdata wake.txt ibank supply
.endc

.end
"""


def trim_deck(settings, netlist_path, wiring):
    """The core and the DAC into the bank, at each code of the fit, latches held open."""
    selector = ", ".join(f"{index}, {code}" for index, code in enumerate(fit.TRIM_CODES))
    outputs = "\n".join(f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS))
    segments = "\n".join(f"vseg{k}  CSEG{k}  ISEG{k}  0" for k in range(SEGMENTS))
    core = placed(wiring, "xcore", dict(CORE_OUTPUTS, **{f"ISEG{k}": f"CSEG{k}" for k in range(SEGMENTS)}))
    dac = placed(wiring, "xdac", {"NGATE": "DACOUT", **{f"ISEG{k}": f"ISEG{k}" for k in range(SEGMENTS)}})
    reads = " ".join(f"vseg{k}#branch" for k in range(SEGMENTS))
    lets = "\n".join(f"let iseg{k} = vseg{k}#branch" for k in range(SEGMENTS))
    columns = " ".join(f"iseg{k}" for k in range(SEGMENTS))
    return header(settings, netlist_path, "ztc_core and trim_dac into the bank") + f"""
vdd    VDD    0      {{vdd}}
ren    VDD    EN     1k
{placed(wiring, "xbuf")}
{core}
{dac}
{placed(wiring, "xbank")}
{outputs}

* every output of the core and the DAC read on its way
vbase  IBASE  NGATE  0
{segments}
vdac   DACOUT NGATE  0
vcasc  ICASC  NCASC  0

* A closed latch has two DC solutions, so the latches are held open and
* take the code from the pins.
vopen  xdac.open 0 {{vdd}}

* code by step of the selector
vselect SELECT 0     0
bcode  CODE   0      v = pwl(v(SELECT), {selector})
{code_pins()}
.options itl1=500 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) vbase#branch vdac#branch {reads}
dc vselect 0 {len(fit.TRIM_CODES) - 1} 1
let code = v(code)
let ibase = vbase#branch
let idac = vdac#branch
{lets}
wrdata trim.txt code ibase idac {columns}
.endc

.end
"""


def bank_deck(settings, netlist_path, wiring, ibank, icasc, vdd):
    outputs = "\n".join(f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(OUTPUTS))
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))
    return header(settings, netlist_path, "out_bank alone") + f"""
vdd    VDD    0      {{vdd}}
venb   ENB    0      0
iin    VDD    NGATE  {ibank:.6e}
icasc  VDD    NCASC  {icasc:.6e}
{placed(wiring, "xbank")}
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


def ready_deck(settings, netlist_path, wiring, enable, bank_in, cascode_in, extra, control):
    outputs = "\n".join(f"vout{k}  IOUT{k}  0      {PIN}" for k in range(OUTPUTS))
    return header(settings, netlist_path, "ready_det alone, fed by the bank") + f"""
vdd    VDD    0      {{vdd}}
ven    ENDRV  0      {enable}
ren    ENDRV  EN     1k
{placed(wiring, "xbuf")}
iin    VDD    NGATE  {bank_in}
icasc  VDD    NCASC  {cascode_in}
{placed(wiring, "xbank")}
{placed(wiring, "xready")}
{outputs}
{extra}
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


def ready_threshold_deck(settings, netlist_path, wiring, ibank, icasc, replica, copy):
    pull = """
* pulls the replica's gate below NGATE, so that the replica falls under the copy
ipull  xready.rg  0  0
"""
    control = f"""save v(ready) {replica} {copy}
dc ipull {PULL_SPAN * ibank:.6e} 0 {-PULL_STEP * ibank:.6e}
let ready = v(ready)
let replica = {replica}
let copy = {copy}
wrdata threshold.txt ready replica copy"""
    return ready_deck(settings, netlist_path, wiring, "{vdd}", f"{ibank:.6e}", f"{icasc:.6e}", pull,
                      control)


def ready_lag_deck(settings, netlist_path, wiring, ibank, icasc):
    def step(value):
        return f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-9} {value:.6e})"

    control = f"""save v(ready)
tran 10n {READY_END} 0 20n
let ready = v(ready)
wrdata lag.txt ready"""
    return ready_deck(settings, netlist_path, wiring, f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})",
                      step(ibank), step(icasc), "", control)


# ------------------------------------------------------------------------------
# Model against the macro
# ------------------------------------------------------------------------------

def output_lets():
    return "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(OUTPUTS))


def output_names():
    return " ".join(f"iout{k}" for k in range(OUTPUTS))


def output_branches():
    return " ".join(f"vout{k}#branch" for k in range(OUTPUTS))


def compared_codes_control(side):
    """Code 0 over SWEEP into SIDE.txt, the other compared codes at 27 C into SIDE_code_N.txt.

    Each DC point of the macro costs a new operating point in the sign-off's
    HSPICE mode, so the other codes are compared at the trim temperature only.
    """
    lines = [
        f"save {output_branches()}",
        f"dc temp {SWEEP}",
        output_lets(),
        f"wrdata {side}.txt {output_names()}",
    ]
    for code in COMPARED:
        if code == 0:
            continue
        lines += [
            f"alter vcode dc = {code}",
            f"dc temp {TRIM_SWEEP}",
            output_lets(),
            f"wrdata {side}_code_{code}.txt {output_names()}",
        ]
    return "\n".join(lines)


def macro_deck(settings, netlist_path, top_path):
    return f"""ztcbias transistors over temperature at the compared codes
.include {settings['SIGNOFF_HEADER']}
.include {netlist_path}
.include {top_path}
.options itl2=200

{coded(spice.surroundings('{vdd}'))}
* gmin stepping straight away, since every sweep point starts anew
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{compared_codes_control('macro')}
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


def model_decks(settings):
    """The model over temperature at the compared codes, over every code, and at wake-up."""
    pins = " ".join(f"TRIM{bit}" for bit in range(BITS - 1, -1, -1))
    surroundings = coded(replaced(spice.surroundings("{vdd}", held_open=False),
                                  f"xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 {pins} ztcbias",
                                  f"ndut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 {pins} {fit.MODEL_NAME}"))
    wake = replaced(surroundings, "ven    ENDRV  0      {vdd}",
                    f"ven    ENDRV  0      pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {{vdd}})")
    sweep = model_run(settings, "ztcbias Verilog-A model over temperature", surroundings,
                      compared_codes_control("model"))
    codes = model_run(settings, "ztcbias Verilog-A model over every code", surroundings, f"""\
alter vdd dc = {STEP_VDD}
alter ven dc = {STEP_VDD}
option temp = {STEP_TEMP}
save {output_branches()}
dc vcode {fit.CODE_LOW} {fit.CODE_HIGH} 1
{output_lets()}
wrdata codes.txt {output_names()}""")
    wake_up = model_run(settings, "ztcbias Verilog-A model at wake-up", wake, f"""\
save v(en) v(ready) {output_branches()}
tran 10n {READY_END} 0 20n
let en = v(en)
let ready = v(ready)
{output_lets()}
wrdata model_wake.txt en ready {output_names()}""")
    return sweep, codes, wake_up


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


def compared_currents(folder, side):
    """{code: (temperatures, outputs by temperature)} of one side's compared sweeps."""
    found = {}
    for code in COMPARED:
        name = f"{side}.txt" if code == 0 else f"{side}_code_{code}.txt"
        table = fit.load(Path(folder) / name, ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
        found[code] = (table["temp-sweep"], np.array([table[f"iout{k}"] for k in range(OUTPUTS)]))
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings, folder, vdd, netlist = spice.bench_inputs()
    netlist_path = folder / "blocks.sp"
    netlist_path.write_text(netlist)
    high, low = ztc_devices(netlist)
    wiring = macro_wiring((folder / "top.sp").read_text(), netlist)

    # core alone
    spice.run(folder, "core_sweep", core_sweep_deck(settings, netlist_path.name, wiring, high, low))
    spice.run(folder, "core_wake", core_wake_deck(settings, netlist_path.name, wiring))
    core = fit.load(folder / "core.txt",
                    ["temp-sweep", "ibank", "icasc", "v_top", "v_tap", "i_high", "i_low"])
    core["temp"] = core.pop("temp-sweep")
    params = fit.fit_core(core, len(high), len(low))
    core_pct = fit.core_error_pct(params, core)

    supply = fit.load(folder / "supply.txt", ["v-sweep", "ibank"])
    params.update(fit.fit_supply(supply["v-sweep"], supply["ibank"], vdd))

    wake = fit.load(folder / "wake.txt", ["time", "ibank", "supply"])
    params.update(fit.fit_wake(wake["time"], wake["ibank"], ENABLE_AT))
    params.update(fit.fit_supply_current(wake["time"], wake["supply"], ENABLE_AT, WAKE_END))

    # core and trim DAC into the bank reference
    spice.run(folder, "trim", trim_deck(settings, netlist_path.name, wiring))
    trim = fit.load(folder / "trim.txt",
                    ["code", "ibase", "idac"] + [f"iseg{k}" for k in range(SEGMENTS)])
    weights = fit.fit_trim(trim)
    params.update(weights)
    trim_pct = fit.trim_fit_pct(weights, trim)

    # bank alone, fed with the core's currents at the run's temperature
    temp = float(os.environ["SIGNOFF_TEMP"])
    ibank = float(np.interp(temp, core["temp"], core["ibank"]))
    icasc = float(np.interp(temp, core["temp"], core["icasc"]))
    if min(ibank, icasc) <= 0:
        raise spice.BenchError("the core sources no IBANK or ICASC current")
    spice.run(folder, "bank", bank_deck(settings, netlist_path.name, wiring, ibank, icasc, vdd))
    bank = fit.load(folder / "bank.txt", ["temp-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
    mean = np.mean([bank[f"iout{k}"] for k in range(OUTPUTS)], axis=0)
    params.update(fit.fit_bank_temperature(bank["temp-sweep"], mean, ibank))
    pin = fit.load(folder / "pin.txt", ["v-sweep", "iout0"])
    params.update(fit.fit_bank_pin(pin["v-sweep"], pin["iout0"], PIN, COMPLIANCE))

    # ready detector alone, fed by the bank
    spice.run(folder, "ready_threshold",
              ready_threshold_deck(settings, netlist_path.name, wiring, ibank, icasc,
                                   *ready_devices(netlist)))
    threshold = fit.load(folder / "threshold.txt", ["ready", "replica", "copy"])
    params.update(fit.fit_ready_threshold(threshold["replica"], threshold["copy"],
                                          threshold["ready"], vdd))
    spice.run(folder, "ready_lag", ready_lag_deck(settings, netlist_path.name, wiring, ibank, icasc))
    lag = fit.load(folder / "lag.txt", ["time", "ready"])
    params.update(fit.fit_ready_lag(lag["time"], lag["ready"], ENABLE_AT, vdd,
                                    params["ready_threshold"]))

    # model
    (folder / CARD).write_text(fit.card(params))
    compile_model(folder)
    sweep_deck, codes_deck, wake_deck = model_decks(settings)
    spice.run(folder, "model", sweep_deck)
    spice.run(folder, "model_codes", codes_deck)
    spice.run(folder, "model_wake", wake_deck)
    model = compared_currents(folder, "model")
    codes = fit.load(folder / "codes.txt", ["v-sweep"] + [f"iout{k}" for k in range(OUTPUTS)])
    model_wake = spice.read_table(folder / "model_wake.txt")

    # whole macro
    spice.run(folder, "macro", macro_deck(settings, netlist_path.name, "top.sp"))
    macro = compared_currents(folder, "macro")
    for code in COMPARED:
        if model[code][0].shape != macro[code][0].shape or not np.allclose(model[code][0], macro[code][0]):
            raise spice.BenchError(f"the model's and the transistors' temperatures differ at code {code}")

    temps, model_currents = model[0]
    macro_currents = macro[0][1]
    np.savetxt(folder / "compare.txt",
               np.column_stack([temps, macro_currents.T, model_currents.T]),
               header=" ".join(["temp"] + [f"macro{k}" for k in range(OUTPUTS)]
                               + [f"model{k}" for k in range(OUTPUTS)]), comments="")
    rows = [np.column_stack([np.full(model[code][0].size, code), model[code][0],
                             macro[code][1].mean(axis=0), model[code][1].mean(axis=0)])
            for code in COMPARED]
    np.savetxt(folder / "trim_compare.txt", np.vstack(rows), header="code temp macro model",
               comments="")

    settle_us, ready_us = wake_figures(model_wake, vdd)
    low_ua, high_ua = drift.current_range_ua(model_currents)
    step_max, step_min = fit.step_pct(codes["v-sweep"],
                                      np.mean([codes[f"iout{k}"] for k in range(OUTPUTS)], axis=0))
    spice.emit({
        "error_pct":      fit.error_pct(model_currents, macro_currents),
        "trim_error_pct": max(fit.error_pct(model[code][1], macro[code][1]) for code in COMPARED),
        "step_max_pct":   step_max,
        "step_min_pct":   step_min,
        "core_fit_pct":   core_pct,
        "trim_fit_pct":   trim_pct,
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
