#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_post.py  Share of the poly resistors in the output noise
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

import spice
from spice import BenchError

RECORD    = "contributions_1k.raw"
NETLIST   = "cells.spice"
FREQUENCY = 1e3
TOTAL     = "onoise_spectrum"

# Every resistor inside the macro is a res_high_po, which ngspice reports as
# onoise_r.xdut.<instance>.x0.rbody and .rhead. The thermal and 1/f parts
# carry a suffix and are left out, since the whole is listed too.
RESISTOR   = re.compile(r"^onoise_r\.xdut\.(?P<instance>.+)\.x0\.(rbody|rhead)$")
DEVICE     = re.compile(r"^onoise[._](?!spectrum$)")
PART       = re.compile(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bsd]|\.rb[a-z]{2}|\.r[dgs])$")
HIGH_PO    = re.compile(r"^\s*x\S+\s.*\bsky130_fd_pr__res_high_po\w*", re.IGNORECASE)
SUM_RTOL   = 1e-3


# ------------------------------------------------------------------------------
# ASCII raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no record {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} is no ASCII raw file") from None
    if header.get("Flags") != "real":
        raise BenchError(f"{path} holds a plot that is not real")
    if count < 1 or points < 1 or index >= len(lines) or lines[index] != "Variables:":
        raise BenchError(f"{path} holds no vectors")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise BenchError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise BenchError(f"{path}: the variable list is cut short")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise BenchError(f"{path} holds {len(words)} values, "
                         f"{points * (count + 1)} expected")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError as error:
        raise BenchError(f"{path}: garbled value: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path}: points are not numbered from 0")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def high_po_count(netlist):
    """res_high_po instances in the macro's netlist, each cell being placed once."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    return sum(1 for line in path.read_text().splitlines() if HIGH_PO.match(line))


def resistor_share(vectors, expected):
    """Share (%) of the res_high_po resistors in the output noise power, and their count.

    The device densities must add up in power to the total, so that a record
    that lost a device cannot pass.
    """
    for name in ("frequency", TOTAL):
        if name not in vectors:
            raise BenchError(f"no vector {name}")
    if vectors["frequency"].size != 1 or abs(vectors["frequency"][0] / FREQUENCY - 1) > 1e-6:
        raise BenchError(f"the record is not one point at {FREQUENCY:g} Hz")
    total = vectors[TOTAL][0] ** 2
    if total <= 0:
        raise BenchError("the output noise is zero")

    devices = [name for name in vectors if DEVICE.match(name) and not PART.search(name)]
    power = sum(vectors[name][0] ** 2 for name in devices)
    if not devices or abs(power / total - 1) > SUM_RTOL:
        raise BenchError(f"the device contributions add up to {power / total:.4g} of the total")

    resistors = {}
    for name in devices:
        found = RESISTOR.match(name)
        if found:
            instance = found.group("instance")
            resistors[instance] = resistors.get(instance, 0.0) + vectors[name][0] ** 2
    if not resistors:
        raise BenchError("no res_high_po contribution in the record")
    if len(resistors) != expected:
        raise BenchError(f"{len(resistors)} resistors in the record, "
                         f"{expected} res_high_po in the netlist")
    return 100 * sum(resistors.values()) / total, len(resistors)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    share, count = resistor_share(read_raw(folder / RECORD), high_po_count(folder / NETLIST))
    spice.emit({"resistor_share_pct": share, "resistors": count})
    return 0


if __name__ == "__main__":
    sys.exit(spice.entry("noise_post", main))
