"""Table of the corner crossings, from the run folders that signoff sim leaves."""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

COMMAND = "make crossings"
BENCHES = ("cg", "kick")

# figure, bench, specification row that sets its limit, file it is read from
# cg_db is the centre tone, so it takes the limit of the band's worst, conversion_gain.
FIGURES = [
    ("cg_min_db", "cg", "conversion_gain", "values"),
    ("cg_db", "cg", "conversion_gain", "post"),
    ("imbalance_db", "cg", "amplitude_imbalance", "values"),
    ("residual_dbm", "kick", "kick_decay", "values"),
    ("pdc_mw", "cg", "dc_power", "values"),
    ("cg_min_db", "cg", "conversion_gain_drive", "values"),
    ("imbalance_db", "cg", "amplitude_imbalance_drive", "values"),
]

# settings that a row's own `at` adds to the crossing's place
ROW_SETTINGS = {"band", "pin"}

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# signoff writes "configured" once more than one cell has its layout; the views come from
# the run's own netlists
NETLISTS = {"schematic", "layout", "configured"}
CELL_HEADER = re.compile(r"^\* (?P<name>\w+)(?P<extracted>, extracted by .+)?$")
DECK_TITLE = re.compile(r"^\* run at (?P<process>tt|ss|ff|sf|fs), (?P<vdd>-?[0-9.]+) V, (?P<temp>-?[0-9.]+) C, "
                        r"res (?P<res>bcs|wcs|typ), cap (?P<cap>bcs|wcs|typ)\b")
FIGURE_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


class CrossingError(Exception):
    pass


def number(text, where, error=CrossingError):
    """A finite figure, or error naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text} is not a finite figure")
    return value


def printed_figures(path, error=CrossingError):
    """{name: text} of the 'name = value' lines of a log, refusing a name printed twice."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: {failure}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if match["name"] in figures:
            raise error(f"{path}: {match['name']} printed twice")
        figures[match["name"]] = match["value"]
    return figures


def json_number(value, where, error=CrossingError):
    """A finite number of a JSON record; a string, a boolean or null is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise error(f"{where}: {value} is not a finite figure")
    return float(value)


def read_json(path, error=CrossingError):
    """The object of a JSON record."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, ValueError) as failure:
        raise error(f"{path}: {failure}") from None
    if not isinstance(data, dict):
        raise error(f"{path}: not a JSON object")
    return data


def record_field(data, key, where, error=CrossingError):
    if not isinstance(data, dict) or key not in data:
        raise error(f"{where}: no '{key}'")
    return data[key]


# SPECIFICATION ROWS

def spec_rows(config, root="."):
    """Every [[spec]] row of config and of the files it includes, by name."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(Path(root) / path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{path}: {error}") from None
        includes = data.get("include", [])
        pending.extend(Path(name) for name in ([includes] if isinstance(includes, str) else includes))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limits(config, root="."):
    """Each figure's specification row, checked against the bench figure it names."""
    rows = spec_rows(config, root)
    chosen = {}
    for figure, bench, name, source in FIGURES:
        row = rows.get(name)
        if row is None:
            raise CrossingError(f"{config}: no specification row {name}")
        if source == "values" and row["figure"] != f"{bench}.{figure}":
            raise CrossingError(f"{config}: row {name} judges {row['figure']}, not {bench}.{figure}")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"{config}: row {name} has no limit")
        chosen[name if source == "values" else figure] = row
    return chosen


def label(figure, bench, row):
    """bench.figure, with the input powers of a row that sets its own: cg.cg_min_db[pin=-3,3]."""
    pins = row.get("at", {}).get("pin")
    if pins is None:
        return f"{bench}.{figure}"
    return f"{bench}.{figure}[pin={','.join(f'{pin:g}' for pin in pins)}]"


def meets(value, row):
    return value >= row.get("min", -math.inf) and value <= row.get("max", math.inf)


def worst(values, row):
    return max(values) if "max" in row else min(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


# RUN FOLDER

def run_folder(place):
    """signoff sim's run folder for a place: 'fast_cold temp=105.0' is fast_cold_temp_105.0."""
    return re.sub(r"[ =]", "_", place)


def one_file(folder, bench, name, place):
    path = Path(folder) / "spec" / bench / run_folder(place) / name
    if not path.is_file():
        raise CrossingError(f"{folder}: no {bench} {name} at {place}")
    return path


def values_lines(folder, error=CrossingError):
    """The path of signoff sim's spec/values.csv in folder and its lines, refusing other columns."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_COLUMNS:
                raise error(f"{path}: columns {reader.fieldnames}, expected {VALUES_COLUMNS}")
            return path, list(reader)
    except OSError as failure:
        raise error(f"{path}: {failure}") from None


def write_together(texts):
    """Writes {path: text}, each beside its path first, and moves them into place only once all are written."""
    partials = []
    for path, text in texts.items():
        partial = Path(path).with_name(Path(path).name + ".partial")
        partial.write_text(text)
        partials.append((partial, path))
    for partial, path in partials:
        os.replace(partial, path)


def read_values(folder):
    path, lines = values_lines(folder)

    entries = []
    for line_number, line in enumerate(lines, 2):
        place = f"{path}:{line_number}"
        if None in line or any(line[column] is None for column in VALUES_COLUMNS):
            raise CrossingError(f"{place}: not {len(VALUES_COLUMNS)} columns")
        if line["netlist"] not in NETLISTS:
            raise CrossingError(f"{place}: netlist '{line['netlist']}' is not one that signoff writes")
        entries.append({**line, "value": number(line["value"], place)})

    # one place, and the same place with the band and pin of a row's own `at`
    places = {entry["where"] for entry in entries}
    bases = {" ".join(word for word in place.split() if word.split("=")[0] not in ROW_SETTINGS)
             for place in places}
    if len(bases) != 1:
        raise CrossingError(f"{path}: expected runs at one place, found {sorted(places) or 'none'}")
    base = bases.pop()
    if base not in places:
        raise CrossingError(f"{path}: no run at {base} itself, only {sorted(places)}")
    return base, entries


def read_post(folder, bench, place):
    path = one_file(folder, bench, "post.log", place)
    return path, printed_figures(path)


def cell_views(path):
    """{cell: "extracted" or "schematic"}, from the header line above each .subckt of a sign-off netlist."""
    lines = Path(path).read_text().splitlines()
    found = {}
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        name = line.split()[1]
        match = CELL_HEADER.match(lines[index - 1]) if index else None
        if not match or match["name"] != name:
            raise CrossingError(f"{path}:{index + 1}: no header line names the view of {name}")
        found[name] = "extracted" if match["extracted"] else "schematic"
    return found


def views(folder, bench, place):
    """Each cell of the bench's run as schematic or extracted.

    signoff's own netlist column says schematic as soon as any one cell is, so it cannot
    tell a run with doubler_core extracted from one without.
    """
    path = one_file(folder, bench, "cells.spice", place)
    found = cell_views(path)
    if not found:
        raise CrossingError(f"{path}: no cell")
    return ", ".join(f"{name} {view}" for name, view in found.items())


def conditions(folder, place):
    """Process, supply, temperature, res and cap from the title line of each bench's run deck."""
    found = {}
    for bench in BENCHES:
        path = one_file(folder, bench, "run.sp", place)
        with open(path) as handle:
            title = handle.readline()
        match = DECK_TITLE.match(title)
        if not match:
            raise CrossingError(f"{path}: title line '{title.strip()}' not understood")
        found[bench] = match.groupdict()
    if found["cg"] != found["kick"]:
        raise CrossingError(f"{folder}: cg ran at {found['cg']}, kick at {found['kick']}")
    return found["cg"]


def crossing(folder, rows):
    """Conditions and figures of one crossing, or CrossingError for anything missing or unparsed."""
    place, entries = read_values(folder)
    simulated = {bench: views(folder, bench, place) for bench in BENCHES}
    results = []
    for figure, bench, name, source in FIGURES:
        row = rows[name if source == "values" else figure]
        matches = [entry for entry in entries if entry["row"] == name]
        if source == "values":
            if not matches:
                raise CrossingError(f"{folder}: no {name} row in spec/values.csv, so {bench}.{figure} is missing")
            value = worst([entry["value"] for entry in matches], row)
        else:
            path, printed = read_post(folder, bench, place)
            if figure not in printed:
                raise CrossingError(f"{path}: {figure} is missing")
            value = number(printed[figure], f"{path}: {figure}")
            if not matches:
                raise CrossingError(f"{folder}: no {name} row in spec/values.csv beside {figure}")
        results.append({"figure": label(figure, bench, row), "value": value, "row": row,
                        "met": meets(value, row), "netlist": simulated[bench]})
    return {"name": Path(folder).name, "where": place, **conditions(folder, place), "figures": results}


# TABLE

def options(where):
    corner, *settings = where.split()
    return " ".join([f"--corner {corner}"] + [f"--at {setting}" for setting in settings])


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(header), rule, *(text(cells) for cells in lines), rule]


def paragraph(text):
    # keep each ``literal`` on one line
    protected = re.sub(r"``[^`]+``", lambda match: match[0].replace(" ", "\0"), text)
    lines = textwrap.wrap(protected, 90, break_on_hyphens=False, break_long_words=False)
    return [*(line.replace("\0", " ") for line in lines), ""]


def render(crossings, config):
    command = f"signoff sim {config} cg kick"
    figures = [result for item in crossings for result in item["figures"]]
    misses = [(item, result) for item in crossings for result in item["figures"] if not result["met"]]
    netlists = sorted({result["netlist"] for result in figures})
    if len(netlists) != 1:
        raise CrossingError(f"the runs simulated different views: {'; '.join(netlists)}")

    out = [f".. Generated by {COMMAND} with rising_octave/crossings.py. Do not edit by hand.", "",
           "Corner crossings", "================", "",
           *paragraph("The doubler's shortest benches, cg at its three tones and kick, are run once outside "
                      "CI at each crossing below. Fast MOS runs hot at the low supply and slow MOS runs cold "
                      "at the high supply, keeping the resistor and capacitor corners of the nearest locked "
                      "corner. Each MOS corner also runs against the opposite resistor and capacitor corners, "
                      f"which {config} adds to the locked ones. Every run is ``{command}`` with the options "
                      f"in the table, and ``{COMMAND}`` runs them all again and regenerates this page."),
           *paragraph(f"Every run simulated {netlists[0]}, as the cells that signoff sim wrote for "
                      "each run say."),
           "Conditions", "----------", ""]
    out += table(["Crossing", "Options", "MOS", "Supply (V)", "Temp (C)", "res", "cap"],
                 [[item["name"], options(item["where"]), item["process"], item["vdd"], item["temp"],
                   item["res"], item["cap"]] for item in crossings])

    out += ["", "Figures", "-------", "",
            *paragraph("cg_db is the centre tone (24.12 GHz out) and is held to the conversion_gain limit. "
                       "The specification bounds DC power at the typical corner only, and pdc_mw is shown "
                       "against that limit for reference. The drive rows run the centre tone alone at the "
                       "two ends of the drive range. Where a run gives a figure more than once, the "
                       "table gives the worst.")]
    out += table(["Crossing", "Figure", "Value", "Limit", "Result"],
                 [[item["name"], result["figure"], f"{result['value']:.2f}", limit_text(result["row"]),
                   "met" if result["met"] else "missed"]
                  for item in crossings for result in item["figures"]])

    out += ["", "Misses", "------", ""]
    if misses:
        out += [f"{len(misses)} of {len(figures)} figures are missed:", ""]
        out += [f"- {item['name']}: {result['figure']} = {result['value']:.2f} against {limit_text(result['row'])}"
                for item, result in misses]
    else:
        out += [f"All {len(figures)} figures are met."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.crossings")
    parser.add_argument("folders", nargs="+", help="one signoff sim --out folder a crossing")
    parser.add_argument("--config", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)

    try:
        rows = limits(arguments.config, arguments.root)
        crossings = [crossing(folder, rows) for folder in arguments.folders]
        text = render(crossings, arguments.config)
    except CrossingError as error:
        print(f"crossings: {error}; no table written", file=sys.stderr)
        return 1

    # write beside the output and rename, so a failed run leaves the old table whole
    output = Path(arguments.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
