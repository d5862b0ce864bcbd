#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py  Electrical characteristics table of the datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MACRO_SOURCE = "every block extracted"
SOURCES = {
    "ztcbias": MACRO_SOURCE,
    "ztc_core": "extracted core alone",
    "en_buf": "every block extracted, buffer's configuration",
    "out_bank": "every block extracted, bank's configuration",
    "ready_det": "every block extracted, detector's configuration",
    "trim_dac": "every block extracted, DAC's configuration",
    "macro": "whole macro extracted as one cell",
}
MODEL_SOURCE = "model"
AGREEMENT_SOURCE = "model against extracted core"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rows and records
# ------------------------------------------------------------------------------

def rows(config, root=ROOT):
    """Every [[spec]] of CONFIG and of the files it includes, included ones first."""
    path = root / config
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = table.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += rows(name, root)
    return found + table.get("spec", [])


def records(path):
    """Figures of values.csv by row name, each a list of (where, value)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no records {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        found = {}
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    if not found:
        raise TableError(f"{path} holds no figure")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def margin(value, row):
    """Distance to the nearest limit, relative to it; negative when missed.

    A limit of 0 (a code error, say) has no scale, so the distance to it is
    taken in the row's own unit.
    """
    margins = []
    if "min" in row:
        margins.append((value - row["min"]) / (abs(row["min"]) or 1))
    if "max" in row:
        margins.append((row["max"] - value) / (abs(row["max"]) or 1))
    if not margins:
        raise TableError(f"row {row['name']} has no limit")
    return min(margins)


def at_tt(where):
    """True for a figure of tt itself, not of a sample, such as 'tt temp=27.0'."""
    return where == "tt" or where.startswith("tt, ") or \
        (where.startswith("tt ") and "sample" not in where)


def summary(row, figures):
    """Least, typical, worst and where the worst is, for one row."""
    if not figures:
        raise TableError(f"row {row['name']} has no figure")
    values = [value for _, value in figures]
    # a row held at several codes has more than one figure at tt, and no typical
    typical = [value for where, value in figures if at_tt(where)]
    where, worst = min(figures, key=lambda figure: margin(figure[1], row))
    return {
        "least": min(values),
        "greatest": max(values),
        "typical": typical[0] if len(typical) == 1 else None,
        "worst": worst,
        "where": where,
        "met": margin(worst, row) >= 0,
    }


def source(config, row):
    if row["figure"].startswith("model."):
        return AGREEMENT_SOURCE if row["figure"] == "model.error_pct" else MODEL_SOURCE
    return SOURCES.get(Path(config).stem, MACRO_SOURCE)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    return f"≤ {row['max']:g}"


def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def status(row, result):
    if result["met"]:
        return "met"
    return "missed (stretch)" if row.get("stretch") else "missed"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(configs, run):
    lines = preamble("characteristics.rst  Electrical characteristics, generated", run,
                     "24 11 9 9 9 14 6 18 10")
    header = ["Row", "Limit", "Least", "Typical", "Worst", "Worst at", "Unit", "Source", "Status"]
    lines += cells(header)
    for config, values in configs:
        for row in rows(config):
            result = summary(row, values.get(row["name"], []))
            about = row.get("about", "")
            lines += cells([
                f"{row['name']} ({about})" if about else row["name"],
                limit_text(row) + (" (stretch)" if row.get("stretch") else ""),
                number(result["least"]),
                number(result["typical"]),
                number(result["worst"]),
                result["where"],
                row.get("unit", ""),
                source(config, row),
                status(row, result),
            ])
    return "\n".join(lines) + "\n"


def preamble(banner, run, widths=None):
    """Banner, origin and list-table head of a generated table."""
    rule = ".. " + "-" * 76
    lines = [rule, f".. {banner}", rule, "",
             f".. Generated by doc/characteristics.py from the records of {run}.",
             ".. Edit the generator or rerun it, never this file.", "",
             ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    return lines + [""]


def cells(values):
    first, *rest = values
    return [f"   * - {first}"] + [f"     - {value}" for value in rest]


# ------------------------------------------------------------------------------
# Figures by corner
# ------------------------------------------------------------------------------

def corner_table(configs, names, run):
    """One line per corner of the rows NAMES, each row held at every corner."""
    found = {}
    for config, values in configs:
        for row in rows(config):
            if row["name"] in names:
                found[row["name"]] = (row, dict(values.get(row["name"], [])))
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError("no row " + ", ".join(missing))
    corners = list(found[names[0]][1])
    if not corners:
        raise TableError(f"row {names[0]} has no figure")
    for name in names:
        lacking = [corner for corner in corners if corner not in found[name][1]]
        if lacking:
            raise TableError(f"row {name} has no figure at {', '.join(lacking)}")

    lines = preamble("corners.rst  Figures at every corner, generated", run)
    header = ["Corner"]
    for name in names:
        row = found[name][0]
        header.append(f"{name} ({row['unit']})" if row.get("unit") else name)
    lines += cells(header)
    for corner in corners:
        lines += cells([corner] + [number(found[name][1][corner]) for name in names])
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

DECLARATION = re.compile(r"^parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)[^;]*;\s*//\s*(.+)$")
CARD_LINE   = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)$")


def declarations(source):
    """(name, default, comment) of every parameter of the Verilog-A source, in order."""
    found = [match.groups() for match in map(DECLARATION.match, Path(source).read_text().splitlines())
             if match]
    if not found:
        raise TableError(f"{source} declares no commented parameter")
    return found


def card_values(card):
    path = Path(card)
    if not path.is_file():
        raise TableError(f"no model card {path}")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        match = CARD_LINE.match(line.strip())
        if not match:
            raise TableError(f"{path}: unread line {line.strip()}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: {match.group(1)} has no number") from None
    if not values:
        raise TableError(f"{path} carries no parameter")
    return values


def parameter_table(source, card, run):
    """Every parameter with its fitted value, or its default where the fit leaves it."""
    values = card_values(card)
    declared = declarations(source)
    unknown = sorted(set(values) - {name for name, _, _ in declared})
    if unknown:
        raise TableError(f"the card sets parameters the model lacks: {', '.join(unknown)}")
    lines = [
        ".. ----------------------------------------------------------------------------",
        ".. model_parameters.rst  Parameters of the Verilog-A model, generated",
        ".. ----------------------------------------------------------------------------",
        "",
        f".. Generated by doc/characteristics.py from the model card of {run}.",
        ".. Edit the generator or rerun it, never this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 16 14 46",
        "",
    ]
    lines += cells(["Parameter", "Value", "Set by", "Unit and meaning"])
    for name, default, comment in declared:
        fitted = name in values
        lines += cells([name, f"{values[name]:.6g}" if fitted else default,
                        "fit" if fitted else "default", comment])
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's table of figures.")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES",
                        help="a configuration and the values.csv of its run")
    parser.add_argument("--run", required=True, help="the run that made the records")
    parser.add_argument("--out", type=Path, required=True, help="the .rst file to write")
    parser.add_argument("--card", type=Path, help="the model card of the run")
    parser.add_argument("--parameters", type=Path, help="the .rst file of the model's parameters")
    parser.add_argument("--corners", help="rows held at every corner, with commas between them")
    parser.add_argument("--corners-out", type=Path, help="the .rst file of those rows by corner")
    arguments = parser.parse_args(argv)
    if (arguments.card is None) != (arguments.parameters is None):
        parser.error("--card and --parameters go together")
    if (arguments.corners is None) != (arguments.corners_out is None):
        parser.error("--corners and --corners-out go together")
    try:
        configs = []
        for pair in arguments.pairs:
            config, separator, values = pair.partition("=")
            if not separator:
                raise TableError(f"{pair} is not CONFIG=VALUES")
            configs.append((config, records(values)))
        text = table(configs, arguments.run)
        if arguments.card:
            parameters = parameter_table(ROOT / "model" / "ztcbias.va", arguments.card, arguments.run)
        if arguments.corners:
            by_corner = corner_table(configs, arguments.corners.split(","), arguments.run)
    except TableError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    if arguments.card:
        arguments.parameters.write_text(parameters)
    if arguments.corners:
        arguments.corners_out.write_text(by_corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
