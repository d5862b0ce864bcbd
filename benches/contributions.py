#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# contributions.py  Output current mismatch by device group
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import drift
import spice

# the sign-off's mismatch samples 1 to 30, each drawn with its own number as seed
MISMATCH_SEEDS = tuple(range(1, 31))
WORKERS        = 4

# In the kit's nfet_01v8, pfet_01v8 and res_high_po models (models_fet.spice,
# models_resistors.spice and the fixed-width wrappers of
# sky130_fd_pr__model__res.model.spice), every mismatch term is
# AGAUSS(0,1,1)/sqrt(l*w*mult), or /sqrt(w*mult) for the resistor head, and
# mult appears nowhere else. A device given this mult keeps its nominal
# behaviour and loses its mismatch. Its AGAUSS is still drawn, so the devices
# left alone see the same draws as in the full sample.
DETACHED = "1e12"

NFET            = "sky130_fd_pr__nfet_01v8"
PFET            = "sky130_fd_pr__pfet_01v8"
RESISTOR        = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?")
SOURCE_RESISTOR = "sky130_fd_pr__res_high_po_0p69"
RAILS           = ("vdd", "vss")
MIRROR_GATE     = "pin"
CASCODE_GATE    = "pcb"

# mirror branches by the drain net of their cascode
BRANCHES = {
    "pin":   "mirror_input",
    "d":     "mirror_d_load",
    "t":     "mirror_string",
    "ibank": "mirror_bank",
    "icasc": "mirror_casc_bias",
    "ithr":  "mirror_threshold",
}

GROUPS = (*BRANCHES.values(), "cascodes", "ztc_pair", "string", "core_other",
          "out_bank", "other_blocks")
ALL    = "all"
SUM    = "sum"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    line: int
    cell: str
    name: str
    nets: tuple
    model: str

    @property
    def gate(self):
        return self.nets[1]

    @property
    def diffusions(self):
        return (self.nets[0], self.nets[2])

    @property
    def ends(self):
        return tuple(self.nets[:2])


def kit_model(word):
    word = word.lower()
    return word in (NFET, PFET) or bool(RESISTOR.fullmatch(word))


def joined(text):
    """The netlist with continuation lines folded into the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def macro_text(netlist, top=spice.TOP_CELL):
    """The core's netlist, the other leaves from their schematics and the top cell, in one text."""
    parts = [netlist]
    for line in spice.top_subckt(netlist, top).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            parts.append(Path(tokens[1]).read_text())
        else:
            parts.append(line)
    return joined("\n".join(parts))


def devices(text):
    """Every kit device of every subcircuit, with its nets in lower case."""
    found = []
    cell = None
    for index, line in enumerate(text.splitlines()):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            cell = tokens[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith("."):
            models = [position for position, word in enumerate(tokens[1:], 1)
                      if "=" not in word and kit_model(word)]
            if models:
                position = models[0]
                found.append(Device(index, cell, tokens[0].lower(),
                                    tuple(word.lower() for word in tokens[1:position]),
                                    tokens[position].lower()))
    return found


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def dummy(device):
    return all(net in RAILS for net in device.nets)


def supply_chain(start, resistors, touches):
    """Source resistors in series from START up to VDD, or None where there is no such chain."""
    chain, net = [], start
    while net != "vdd":
        steps = [resistor for resistor in resistors if net in resistor.ends and resistor not in chain]
        if len(steps) != 1:
            return None
        chain.append(steps[0])
        net = next(end for end in steps[0].ends if end != net)
        if net != "vdd" and touches.get(net, 0) != 2:
            return None
    return chain


def unit_source(unit, resistors, touches):
    """(source, drain, source resistors) of a mirror unit, the source being VDD or a chain to it."""
    for source, drain in (unit.diffusions, unit.diffusions[::-1]):
        if source == "vdd":
            return source, drain, []
        chain = supply_chain(source, resistors, touches)
        if chain:
            return source, drain, chain
    raise spice.BenchError(f"mirror unit {unit.name} has no source on VDD")


def core_groups(core):
    """Group of every kit device of ztc_core, found by its nets."""
    touches = {}
    for device in core:
        for net in device.nets:
            touches[net] = touches.get(net, 0) + 1
    resistors = [device for device in core if device.model == SOURCE_RESISTOR and not dummy(device)]
    pfets = [device for device in core if device.model == PFET and not dummy(device)]
    cascodes = [device for device in pfets if device.gate == CASCODE_GATE]
    group = {}

    # mirror units and their source resistors, by the branch of their cascode
    for unit in pfets:
        if unit.gate != MIRROR_GATE or unit.diffusions[0] == unit.diffusions[1]:
            continue
        _, drain, chain = unit_source(unit, resistors, touches)
        branches = {net for cascode in cascodes if drain in cascode.diffusions
                    for net in cascode.diffusions if net != drain}
        if len(branches) != 1:
            raise spice.BenchError(f"mirror unit {unit.name} drives {len(branches)} cascodes")
        branch = branches.pop()
        if branch not in BRANCHES:
            raise spice.BenchError(f"mirror unit {unit.name} feeds an unknown branch {branch}")
        for device in [unit, *chain]:
            group[device] = BRANCHES[branch]

    # cascodes, with the source resistors of the PCB diode
    for cascode in cascodes:
        group[cascode] = "cascodes"
        if CASCODE_GATE in cascode.diffusions:
            source = next(net for net in cascode.diffusions if net != CASCODE_GATE)
            for resistor in supply_chain(source, resistors, touches) or []:
                group[resistor] = "cascodes"

    # ZTC pair and string
    for device in core:
        if device in group or dummy(device):
            continue
        if (device.model == NFET and sorted(device.diffusions) == ["d", "vss"]
                and re.fullmatch(r"t|s\d+", device.gate)):
            group[device] = "ztc_pair"
        elif drift.string_device([device.name, *device.nets, device.model]):
            group[device] = "string"

    return {device: group.get(device, "core_other") for device in core}


def device_groups(text):
    """Group of every kit device in the macro's text."""
    found = devices(text)
    group = core_groups([device for device in found if device.cell == "ztc_core"])
    for device in found:
        if device.cell == "out_bank":
            group[device] = "out_bank"
        elif device.cell != "ztc_core":
            group[device] = "other_blocks"
    empty = [name for name in GROUPS if name not in group.values()]
    if empty:
        raise spice.BenchError("no device in " + ", ".join(empty))
    return group


def detached(text, group, kept):
    """TEXT with mult=DETACHED on every kit device outside the group KEPT."""
    lines = text.splitlines()
    for device, name in group.items():
        if name == kept:
            continue
        if re.search(r"\bmult\s*=", lines[device.line], re.IGNORECASE):
            raise spice.BenchError(f"{device.name} in {device.cell} already sets mult")
        lines[device.line] += f" mult={DETACHED}"
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Header and statistics
# ------------------------------------------------------------------------------

SWITCH = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
SEED   = re.compile(r"^(\s*\.options?\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)


def mismatch_on(header):
    return any(float(value) != 0 for _, value in SWITCH.findall(header))


def sample_header(header, seed):
    """The run's header with mismatch switched on and the sample's seed set."""
    if not SWITCH.search(header):
        raise spice.BenchError("the header sets no MC_MM_SWITCH")
    text = SWITCH.sub(r"\g<1>1", header)
    if SEED.search(text):
        return SEED.sub(rf"\g<1>{seed}", text)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def sigma_pct(values):
    """Sample standard deviation in % of the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise spice.BenchError("a sigma needs two samples")
    return float(np.std(values, ddof=1) / np.mean(values) * 100)


def figures(results):
    """Sigmas of the highest and lowest current for every group, for ALL and their root sum of squares.

    RESULTS holds a list of (highest, lowest) over the seeds for every group and for ALL.
    """
    found = {}
    for name in (*GROUPS, ALL):
        found[f"{name}_high_pct"] = sigma_pct([high for high, _ in results[name]])
        found[f"{name}_low_pct"] = sigma_pct([low for _, low in results[name]])
    for side in ("high", "low"):
        found[f"{SUM}_{side}_pct"] = float(np.sqrt(sum(found[f"{name}_{side}_pct"] ** 2
                                                       for name in GROUPS)))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The decks draw the sign-off's samples only under its start-up file
# (SPICE_USERINIT_DIR, with ngbehavior=hsa). Run by hand without it, a seed
# gives another sample.
def deck(group, macro_path):
    lets = "\n".join(f"let iout{k} = -vout{k}#branch" for k in range(drift.OUTPUTS))
    currents = " ".join(f"iout{k}" for k in range(drift.OUTPUTS))
    branches = " ".join(f"vout{k}#branch" for k in range(drift.OUTPUTS))
    return f"""ztcbias output current over temperature, mismatch of {group}
.include header.spice
.include {macro_path}

* more iterations per sweep point, as in the drift bench
.options itl2=200

{spice.surroundings('{vdd}')}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* temperature sweep
save {branches}
dc temp -40 125 5
{lets}
wrdata sweep.txt {currents}
.endc

.end
"""


def simulate(folder, group, seed, header, macro_path):
    """(highest, lowest) output current in uA over temperature for one group and seed."""
    run_folder = folder / group / f"seed_{seed}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "header.spice").write_text(sample_header(header, seed))
    spice.run(run_folder, "sweep", deck(group, macro_path))
    sweep = spice.read_table(run_folder / "sweep.txt")
    currents = np.array([spice.column(sweep, f"iout{k}") for k in range(drift.OUTPUTS)])
    if not drift.alive(currents):
        raise spice.BenchError(f"{group}, seed {seed}: an output left 1 to 100 uA")
    low, high = drift.current_range_ua(currents)
    return high, low


def run_all(jobs):
    """Runs every job through the worker pool and stops at the first failure."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception():
                raise future.exception()
    return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings, folder, _, netlist = spice.bench_inputs()
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    if mismatch_on(header):
        raise spice.BenchError("run with --samples 0, since the bench draws its own samples")

    macro = macro_text(netlist)
    group = device_groups(macro)
    jobs = []
    for name in (ALL, *GROUPS):
        (folder / name).mkdir(exist_ok=True)
        macro_path = (folder / name / "macro.sp").resolve()
        macro_path.write_text(macro if name == ALL else detached(macro, group, name))
        jobs += [(folder, name, seed, header, macro_path) for seed in MISMATCH_SEEDS]

    outcomes = run_all(jobs)
    results = {}
    for job, outcome in zip(jobs, outcomes):
        results.setdefault(job[1], []).append(outcome)
    spice.emit(figures(results))
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("contributions", main))
