# ------------------------------------------------------------------------------
# spice.py  ngspice helpers shared by the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TOP_CELL = Path("cells/ztcbias.sp")

FATAL = re.compile(r"error|abort|too small|singular|no convergence|doanalyses|not found",
                   re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} is no file: {settings[name]}")
    settings["SIGNOFF_RES"] = os.environ.get("SIGNOFF_RES", "")
    return settings


def bench_inputs():
    """Settings, run folder, supply and netlist of one run, with the top cell written as top.sp."""
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    (folder / "top.sp").write_text(top_subckt(netlist))
    return settings, folder, vdd, netlist


def entry(name, main):
    """Runs a bench's main, turning its errors into a message and exit code 1."""
    try:
        return main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def top_subckt(netlist, path=TOP_CELL):
    """The top cell, with its leaf files included only where NETLIST lacks the leaf.

    signoff puts only the bench's own cell in its netlist, so the other leaves
    come from their schematics.
    """
    defined = {line.split()[1].lower() for line in netlist.splitlines()
               if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}
    lines = []
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            leaf = Path(tokens[1])
            if leaf.stem.lower() not in defined:
                lines.append(f".include {leaf.resolve()}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def subckt_span(text, name):
    """Line indices (first, last) of one .subckt block."""
    lines = text.splitlines()
    first = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if first is None and keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            first = index
        elif first is not None and keyword == ".ends":
            return first, index
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance_tokens(text, cell, instance):
    first, last = subckt_span(text, cell)
    for line in text.splitlines()[first + 1:last]:
        tokens = line.split()
        if tokens and tokens[0].lower() == instance:
            return tokens
    raise BenchError(f"no instance {instance} in {cell}")


# ------------------------------------------------------------------------------
# Bench surroundings
# ------------------------------------------------------------------------------

def trim_code():
    """The trim code of this run, 0 unless a row sets it with `at`."""
    text = os.environ.get("SIGNOFF_CODE", "0")
    try:
        code = int(float(text))
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE is not a number: {text!r}") from None
    if code != float(text) or not -64 <= code <= 63:
        raise BenchError(f"SIGNOFF_CODE is no seven-bit code: {text!r}")
    return code


def trim_bits(code):
    """TRIM6..TRIM0 of a two's-complement code, TRIM6 first."""
    if not -64 <= code <= 63:
        raise BenchError(f"no seven-bit code: {code}")
    pattern = code % 128
    return [(pattern >> bit) & 1 for bit in range(6, -1, -1)]


def surroundings(enable, code=0, held_open=True):
    """Supply, enable and TRIM through 1 kOhm, the macro, its READY load and four outputs at 0.9 V.

    With HELD_OPEN the trim latches' enable is held high, so that a DC
    solution takes the code from the pins instead of either state of a
    closed latch.
    """
    lines = [
        "vdd    VDD    0      {vdd}",
        f"ven    ENDRV  0      {enable}",
        "ren    ENDRV  EN     1k",
        "",
        "xdut VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 " + " ".join(f"TRIM{bit}" for bit in range(6, -1, -1))
        + " ztcbias",
        "",
    ]
    for bit, level in zip(range(6, -1, -1), trim_bits(code)):
        lines += [
            f"vtrim{bit} TDRV{bit}  0      {{vdd*{level}}}",
            f"rtrim{bit} TDRV{bit}  TRIM{bit}  1k",
        ]
    if held_open:
        lines += ["", "vopen  xdut.xdac.open 0      {vdd}"]
    lines += [
        "",
        "xloadp READYB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xloadn READYB READY 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        "",
    ]
    for k in range(4):
        lines += [
            f"cout{k}  IOUT{k}  0      2p",
            f"rout{k}  IOUT{k}  NOUT{k}  1k",
            f"vout{k}  NOUT{k}  0      0.9",
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run(folder, name, deck):
    """Writes NAME.sp in the run folder, runs it in batch and returns the log text."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                              cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran out of time, see {log_path}") from None
    log = log_path.read_text() if log_path.is_file() else ""
    log += done.stdout
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log_path}")
    check_log(log, log_path)
    return log


def check_log(log, where="log"):
    # ngspice exits 0 after most analysis errors, so the log is read for them
    for line in log.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{where}: {line.strip()}")


# ------------------------------------------------------------------------------
# Reading wrdata tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector comes as two columns under one name (real, imaginary) and
    is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"empty table {path}")

    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise BenchError(f"garbled table {path}: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"garbled table {path}: rows and header differ in width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"table {path} holds a value that is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise BenchError(f"no column {name} among {', '.join(table)}")
    return table[name]


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
