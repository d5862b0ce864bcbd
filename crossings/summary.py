#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# summary.py  Table of the crossing runs' figures and rows
# ------------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) (\S+): (.*)$")
PAIR        = re.compile(r"^(\w+)=(\S+)$")
ROW_LINE    = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S*) \(([^)]*)\) at (\S+)")
CLOSING     = "Not a sign-off."


class SummaryError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read {path}: {error}") from error


def own_cases(config_path):
    """Names of the corners written in the file itself, not in its includes."""
    names = [corner["name"] for corner in load(config_path).get("corner", [])]
    if not names:
        raise SummaryError(f"{config_path} has no corner of its own")
    return names


def stretch_rows(config_path, root):
    config = load(config_path)
    rows = list(config.get("spec", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load(Path(root) / include).get("spec", [])
    return {row["name"] for row in rows if row.get("stretch")}


# ------------------------------------------------------------------------------
# Log of one case
# ------------------------------------------------------------------------------

def number(text, path, line):
    try:
        return float(text)
    except ValueError as error:
        raise SummaryError(f"{path}: no number in: {line}") from error


def read_log(path, case):
    """Figures as (bench, name, value) and rows as dicts, from one signoff sim log."""
    try:
        lines = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"cannot read {path}: {error}") from error
    if not lines or not lines[-1].startswith(CLOSING):
        raise SummaryError(f"{path} does not end with the closing line of signoff sim")

    figures, rows = [], []
    for line in lines[:-1]:
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise SummaryError(f"{path}: row not measured or unreadable: {line}")
            name, status, value, unit, limit, where = match.groups()
            if where != case:
                raise SummaryError(f"{path}: row {name} judged at {where}, not {case}")
            if not status.startswith(("met", "missed")):
                raise SummaryError(f"{path}: row {name} is {status}")
            rows.append({"row": name, "met": status.startswith("met"),
                         "value": number(value, path, line), "unit": unit, "limit": limit})
            continue

        match = FIGURE_LINE.match(line)
        if not match or match.group(2) != case:
            raise SummaryError(f"{path}: unexpected line: {line}")
        bench, _, text = match.groups()
        pairs = [PAIR.match(item.strip()) for item in text.split(",")]
        if not all(pairs):
            raise SummaryError(f"{path}: bench {bench} gave no figures: {line}")
        figures += [(bench, pair.group(1), number(pair.group(2), path, line)) for pair in pairs]

    if not rows:
        raise SummaryError(f"{path} holds no row")
    return figures, rows


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summarize(cases, folder, benches, stretch):
    """The summary text and the number of binding rows missed."""
    row_lines, figure_lines, misses = [], [], []
    for case in cases:
        figures, rows = read_log(Path(folder) / f"{case}.log", case)
        missing = set(benches) - {bench for bench, _, _ in figures}
        if missing:
            raise SummaryError(f"{case}: no figures from {', '.join(sorted(missing))}")

        for row in rows:
            status = "met" if row["met"] else "MISSED"
            if row["row"] in stretch:
                status += " (stretch)"
            elif not row["met"]:
                misses.append(f"{case} {row['row']} {row['value']:g} {row['unit']} ({row['limit']})")
            row_lines.append(f"{case:<16}{row['row']:<16}{row['value']:>12.5g} {row['unit']:<6}"
                             f"{row['limit']:<24}{status}")
        figure_lines += [f"{case:<16}{bench:<12}{name:<20}{value:>12.5g}"
                         for bench, name, value in figures]

    text = ["Rows", f"{'case':<16}{'row':<16}{'value':>12} {'unit':<6}{'limit':<24}status"]
    text += row_lines
    text += ["", "Figures", f"{'case':<16}{'bench':<12}{'figure':<20}{'value':>12}"]
    text += figure_lines
    text += ["", "Binding rows missed: " + (str(len(misses)) if misses else "none")]
    text += [f"  {miss}" for miss in misses]
    return "\n".join(text) + "\n", len(misses)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

USAGE = "usage: summary.py cases CONFIG | summary.py table CONFIG FOLDER BENCH..."


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "cases":
            print(" ".join(own_cases(arguments[1])))
            return 0
        if len(arguments) >= 4 and arguments[0] == "table":
            config, folder, benches = arguments[1], arguments[2], arguments[3:]
            text, misses = summarize(own_cases(config), folder, benches,
                                     stretch_rows(config, Path.cwd()))
            print(text, end="")
            return 1 if misses else 0
    except SummaryError as error:
        print(f"summary.py: {error}", file=sys.stderr)
        return 2
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
