"""Sensitivity of the doubler to the kit's RF form of the MOS model, plain form against rfmode=1."""

import argparse
import functools
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from rising_octave import crossings
from rising_octave.crossings import FIGURE_LINE, CrossingError, cell_views, limit_text, meets, paragraph, table

COMMAND = "make rfmode"
FORMS = ("plain", "rf")
FORM_NAMES = {"plain": "plain", "rf": "RF"}
BENCHES = ("cg", "stability")
NETLISTS = "netlists"

LOGS = ("run.log", "post.log")

# figure, bench, unit, decimals (None: three significant figures, for residuals that span
# many decades)
FIGURES = [
    ("cg_min_db", "cg", "dB", 2),
    ("cg_db", "cg", "dB", 2),
    ("imbalance_db", "cg", "dB", 2),
    ("pdc_mw", "cg", "mW", 2),
    ("gate_swing_v", "cg", "V", 3),
    ("residual_mvpp", "stability", "mV", None),
    ("residual_dbm", "stability", "dBm", 1),
]

INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)
LV_MOS = re.compile(r"\ssg13_lv_(nmos|pmos)(\s|$)", re.IGNORECASE)
OTHER_MOS = re.compile(r"\s(sg13_hv_(nmos|pmos)|rfn?p?mos\w*)(\s|$)", re.IGNORECASE)
RF_PARAMETER = re.compile(r"\srfmode\s*=\s*(\S+)", re.IGNORECASE)
NGSPICE_FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|[Tt]imestep too small")
SETTING = re.compile(r"_(?P<name>[a-z]\w*?)_(?P<value>-?[0-9][0-9.e+-]*)(?=_[a-z]|$)")


class RfModeError(Exception):
    pass


number = functools.partial(crossings.number, error=RfModeError)


# NETLIST VARIANT

def statements(lines):
    """Index ranges of each SPICE statement, a first line and its '+' continuations."""
    spans, start = [], None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            spans.append((start, index))
        start = index
    if start is not None:
        spans.append((start, len(lines)))
    return spans


def rf_variant(text, where):
    """The netlist with rfmode=1 on every sg13_lv MOS instance, and how many were changed."""
    lines = text.splitlines()
    count = 0
    for start, stop in statements(lines):
        statement = " ".join(lines[start:stop])
        if not INSTANCE.match(statement):
            continue
        if OTHER_MOS.search(statement):
            raise RfModeError(f"{where}:{start + 1}: a MOS other than sg13_lv, which has no RF form here")
        if not LV_MOS.search(statement):
            continue
        if RF_PARAMETER.search(statement):
            raise RfModeError(f"{where}:{start + 1}: rfmode is already set")
        lines[stop - 1] += " rfmode=1"
        count += 1
    if not count:
        raise RfModeError(f"{where}: no sg13_lv MOS instance")
    return "\n".join(lines) + "\n", count


def model_forms(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RfModeError(f"{path}: {error}") from None
    return model_forms_text(text, path)


def model_forms_text(text, where="netlist"):
    """{"plain": n, "rf": n} over the sg13_lv MOS instances of a netlist."""
    lines = text.splitlines()
    found = {"plain": 0, "rf": 0}
    for start, stop in statements(lines):
        statement = " ".join(lines[start:stop])
        if not INSTANCE.match(statement) or not LV_MOS.search(statement):
            continue
        setting = RF_PARAMETER.search(statement)
        if setting is None or setting[1] == "0":
            found["plain"] += 1
        elif setting[1] == "1":
            found["rf"] += 1
        else:
            raise RfModeError(f"{where}:{start + 1}: rfmode={setting[1]} is neither 0 nor 1")
    return found


# SCRATCH CONFIGURATIONS

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise RfModeError(f"cannot write {value!r} into a configuration")


def toml_table(header, entries):
    lines = [header]
    for key, value in entries.items():
        if isinstance(value, dict):
            raise RfModeError(f"{header} {key}: a nested table cannot be copied")
        lines.append(f"{key} = {toml_value(value)}")
    return lines + [""]


def configure(config, out, root="."):
    """Write out/plain.toml and out/rf.toml, which differ only in the MOS model form of their cells.

    Both take the corners and rows of config's own include, its cells as schematics, its
    [spice] settings and its cg and stability benches.
    """
    root, out = Path(root), Path(out)
    try:
        with open(root / config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RfModeError(f"{config}: {error}") from None

    include = data.get("include")
    if not include:
        raise RfModeError(f"{config}: no include, so no corners")
    cells = data.get("cell", [])
    if not cells:
        raise RfModeError(f"{config}: no cells")
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise RfModeError(f"{config}: no bench {', '.join(missing)}")

    (out / NETLISTS).mkdir(parents=True, exist_ok=True)
    schematics = {"plain": {}, "rf": {}}
    counts = {}
    for cell in cells:
        name, schematic = cell.get("name"), cell.get("schematic")
        if not name or not schematic:
            raise RfModeError(f"{config}: a cell without a name or a schematic")
        try:
            text = (root / schematic).read_text()
        except OSError as error:
            raise RfModeError(f"{schematic}: {error}") from None
        variant, counts[name] = rf_variant(text, schematic)
        path = out / NETLISTS / f"{name}.spice"
        path.write_text(variant)
        schematics["plain"][name] = schematic
        schematics["rf"][name] = os.path.relpath(root / path, root)

    for form in FORMS:
        lines = [f"include = {toml_value(include)}", ""]
        for name, schematic in schematics[form].items():
            lines += toml_table("[[cell]]", {"name": name, "schematic": schematic})
        if "spice" in data:
            lines += toml_table("[spice]", data["spice"])
        for name in BENCHES:
            lines += toml_table("[[bench]]", benches[name])
        (out / f"{form}.toml").write_text("\n".join(lines))
    return counts


# RUN FOLDERS

def run_place(name, corners):
    """Corner and settings of a run folder such as typical_rload_1000000.0."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            settings = {match["name"]: match["value"] for match in SETTING.finditer(rest)}
            if "".join(match[0] for match in SETTING.finditer(rest)) != rest:
                raise RfModeError(f"run folder '{name}': settings '{rest}' not understood")
            return corner, settings
    raise RfModeError(f"run folder '{name}' is at no corner of the specification")


def printed(folder):
    """{name: [values]} of every 'name = value' line in the run's logs.

    A bench prints its figures into run.log from the deck or into post.log from its post
    script. A run whose ngspice log holds an error, or that has no log at all, is refused.
    """
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise RfModeError(f"{folder / 'run.log'}: no such file, so the run did not finish")
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise RfModeError(f"{path}: {error}") from None
        for line in text.splitlines():
            if name == "run.log" and NGSPICE_FAILURE.search(line):
                raise RfModeError(f"{path}: ngspice failed: {line.strip()[:120]}")
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match["name"], []).append(match["value"])
    return figures


def read_form(folder, form, corners):
    """{(bench, corner): run} of one form, each run with its figures, settings and cells."""
    runs = {}
    for bench in BENCHES:
        spec = Path(folder) / form / bench / "spec" / bench
        if not spec.is_dir():
            raise RfModeError(f"{spec}: no runs of {bench}")
        for directory in sorted(path for path in spec.iterdir() if path.is_dir()):
            corner, settings = run_place(directory.name, corners)
            if (bench, corner) in runs:
                raise RfModeError(f"{spec}: {bench} ran more than once at {corner}")
            try:
                cells = cell_views(directory / "cells.spice")
            except (OSError, CrossingError) as error:
                raise RfModeError(str(error)) from None
            forms = model_forms(directory / "cells.spice")
            other = "plain" if form == "rf" else "rf"
            if not forms[form] or forms[other]:
                raise RfModeError(f"{directory / 'cells.spice'}: {forms['rf']} MOS in the RF form and "
                                  f"{forms['plain']} in the plain form, in a run of the {form} form")
            if any(view != "schematic" for view in cells.values()):
                raise RfModeError(f"{directory / 'cells.spice'}: a cell was not simulated as its schematic")
            values = printed(directory)
            figures = {}
            for figure, figure_bench, _, _ in FIGURES:
                if figure_bench != bench:
                    continue
                if figure not in values:
                    raise RfModeError(f"{directory}: {figure} is missing")
                if len(values[figure]) != 1:
                    raise RfModeError(f"{directory}: {figure} printed {len(values[figure])} times")
                figures[figure] = number(values[figure][0], f"{directory}: {figure}")
            runs[(bench, corner)] = {"figures": figures, "settings": settings, "cells": cells,
                                     "mos": sum(forms.values()), "folder": directory}
    return runs


def configuration_rows(config, root="."):
    rows, corners = [], []
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(Path(root) / path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RfModeError(f"{path}: {error}") from None
        includes = data.get("include", [])
        pending.extend(Path(name) for name in ([includes] if isinstance(includes, str) else includes))
        rows += data.get("spec", [])
        corners += [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise RfModeError(f"{config}: no corners")
    return rows, corners


def same_setting(wanted, value):
    try:
        return float(wanted) == float(value)
    except (TypeError, ValueError):
        return str(wanted) == str(value)


def applies(row, figure, corner, settings, corners):
    """Whether a row judges figure at this corner and exactly these --at settings."""
    if row.get("figure") != figure or row.get("stretch"):
        return False
    if corner not in row.get("corners", corners):
        return False
    at = row.get("at", {})
    if set(at) != set(settings):
        return False
    for name, values in at.items():
        values = values if isinstance(values, list) else [values]
        if not any(same_setting(value, settings[name]) for value in values):
            return False
    return True


def sensitivity(folder, config, root=".", wanted=None):
    """Both forms' figures at each corner, with the limits of the rows that judge them there.

    wanted names the corners that were run, all of the specification's by default, and each
    must have both benches in both forms.
    """
    rows, corners = configuration_rows(config, root)
    wanted = list(wanted or corners)
    unknown = [corner for corner in wanted if corner not in corners]
    if unknown:
        raise RfModeError(f"{', '.join(unknown)}: no corner of the specification")
    runs = {form: read_form(folder, form, corners) for form in FORMS}
    for form in FORMS:
        missing = [f"{bench} at {corner}" for corner in wanted for bench in BENCHES if (bench, corner) not in runs[form]]
        if missing:
            raise RfModeError(f"{folder}: no {FORM_NAMES[form]} run of {', '.join(missing)}")
    if set(runs["plain"]) != set(runs["rf"]):
        raise RfModeError(f"{folder}: the plain and RF runs cover different benches or corners")
    ran = [corner for corner in corners if all((bench, corner) in runs["plain"] for bench in BENCHES)]
    for key in runs["plain"]:
        plain, rf = runs["plain"][key], runs["rf"][key]
        if plain["settings"] != rf["settings"] or plain["mos"] != rf["mos"] or plain["cells"] != rf["cells"]:
            raise RfModeError(f"{folder}: {key[0]} at {key[1]} ran differently in the two forms")
    if any(corner not in ran for _, corner in runs["plain"]):
        raise RfModeError(f"{folder}: a corner with cg or stability alone")

    lines = []
    for corner in ran:
        for figure, bench, unit, digits in FIGURES:
            plain, rf = (runs[form][(bench, corner)] for form in FORMS)
            judging = [row for row in rows
                       if applies(row, f"{bench}.{figure}", corner, plain["settings"], corners)]
            lines.append({"corner": corner, "figure": f"{bench}.{figure}", "unit": unit, "digits": digits,
                          "plain": plain["figures"][figure], "rf": rf["figures"][figure],
                          "rows": judging, "settings": plain["settings"]})
    first = next(iter(runs["plain"].values()))
    return {"lines": lines, "corners": ran, "cells": first["cells"],
            "mos": {bench: next(run["mos"] for key, run in runs["plain"].items() if key[0] == bench)
                    for bench in BENCHES},
            "settings": {bench: next(run["settings"] for key, run in runs["plain"].items() if key[0] == bench)
                         for bench in BENCHES}}


# TABLE

def result(line, form):
    if not line["rows"]:
        return ""
    return "met" if all(meets(line[form], row) for row in line["rows"]) else "missed"


def figure_text(value, digits, sign=""):
    return f"{value:{sign}.3g}" if digits is None else f"{value:{sign}.{digits}f}"


def table_rows(record):
    header = ["Corner", "Figure", "Unit", "Plain", "RF", "RF - plain", "Limit", "Plain result", "RF result"]
    body = []
    for line in record["lines"]:
        digits = line["digits"]
        limits = " and ".join(dict.fromkeys(limit_text(row).rsplit(" ", 1)[0] for row in line["rows"])) or "none"
        body.append([line["corner"], line["figure"], line["unit"], figure_text(line["plain"], digits),
                     figure_text(line["rf"], digits), figure_text(line["rf"] - line["plain"], digits, "+"), limits,
                     result(line, "plain") or "-", result(line, "rf") or "-"])
    return header, body


def table_lines(record):
    return table(*table_rows(record))


def settings_text(settings):
    return ", ".join(f"{name}={float(value):g}" for name, value in settings.items()) or "the deck's defaults"


def places(lines):
    """"a at c1 and c2, b at c3", grouping the corners of each figure."""
    figures = {}
    for line in lines:
        figures.setdefault(line["figure"], []).append(line["corner"])
    return ", ".join(f"{figure} at {' and '.join(corners)}" for figure, corners in figures.items())


def span(lines, form):
    values = [line[form] for line in lines]
    digits, unit = lines[0]["digits"], lines[0]["unit"]
    low, high = figure_text(min(values), digits), figure_text(max(values), digits)
    return f"{low} {unit} at every corner" if low == high else f"{low} to {high} {unit}"


def misses(record, form):
    return [line for line in record["lines"] if result(line, form) == "missed"]


def summary(record):
    """Sentences on what the RF form moves and which limits it crosses."""
    corners = record["corners"]
    gains = {line["corner"]: line for line in record["lines"] if line["figure"] == "cg.cg_min_db"}
    low = min(gains.values(), key=lambda line: line["rf"])
    moves = [line["rf"] - line["plain"] for line in gains.values()]
    text = (f"With rfmode=1 the worst gain over the band moves by {min(moves):+.2f} to {max(moves):+.2f} dB "
            f"over the {len(corners)} corners, and its lowest figure is {low['rf']:.2f} dB at {low['corner']}.")
    new = [line for line in misses(record, "rf") if result(line, "plain") == "met"]
    old = misses(record, "plain")
    residuals = [line for line in record["lines"] if line["figure"] == "stability.residual_mvpp"]
    if new:
        text += " The RF form puts " + ", ".join(
            f"{line['figure']} at {line['corner']} ({figure_text(line['rf'], line['digits'])} {line['unit']})"
            for line in new) + " outside its limit where the plain form meets it."
    else:
        text += " The RF form puts no figure outside a limit that the plain form meets."
    if old:
        text += f" The plain form already misses {places(old)} on the schematic."
    text += (f" The open-load residual is {span(residuals, 'plain')} in the plain form and "
             f"{span(residuals, 'rf')} in the RF form.")
    return text


def render(record, folder):
    cells = " and ".join(record["cells"])
    out = [f"The RF form of the MOS model against the plain form, from ``{COMMAND}`` ({folder}).", ""]
    out += paragraph(f"Both forms ran cg (three tones) with {settings_text(record['settings']['cg'])} and the "
                     f"stability bench with {settings_text(record['settings']['stability'])}, on the schematics "
                     f"of {cells}, with {record['mos']['cg']} MOS in each run.")
    out += table_lines(record) + [""]
    out += paragraph(summary(record))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.rfmode")
    commands = parser.add_subparsers(dest="command", required=True)
    setup = commands.add_parser("configure", help="write the variant netlists and the two scratch configurations")
    setup.add_argument("--config", required=True)
    setup.add_argument("--out", required=True)
    setup.add_argument("--root", default=".")
    report = commands.add_parser("table", help="print the sensitivity table from the runs of both forms")
    report.add_argument("folder")
    report.add_argument("--config", required=True, help="the configuration whose rows give the limits")
    report.add_argument("--corners", help="the corners that were run, with commas; all of the specification's "
                        "by default")
    report.add_argument("--output", help="also write the table here")
    report.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)

    if arguments.command == "configure":
        try:
            counts = configure(arguments.config, arguments.out, arguments.root)
        except RfModeError as error:
            print(f"rfmode: {error}; no configuration written", file=sys.stderr)
            return 1
        for name, count in counts.items():
            print(f"rfmode: {name}, rfmode=1 on {count} MOS")
        return 0

    try:
        wanted = arguments.corners.split(",") if arguments.corners else None
        text = render(sensitivity(arguments.folder, arguments.config, arguments.root, wanted), arguments.folder)
    except RfModeError as error:
        print(f"rfmode: {error}; no table written", file=sys.stderr)
        return 1

    print(text)
    if arguments.output:
        Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
