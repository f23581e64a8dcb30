import argparse
import collections
import csv
import functools
import hashlib
import itertools
import json
import math
import os
import re
import shlex
import string
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


# READING

FIGURE_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
CELL_HEADER = re.compile(r"^\* (?P<name>\w+)(?P<extracted>, extracted by .+)?$")
CPU_LINE = re.compile(r"^ngspice CPU time \(seconds\) = (?P<seconds>\S+)\s*$")
NGSPICE_FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|[Tt]imestep too small")
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# signoff writes "configured" once more than one cell has its layout
NETLISTS = {"schematic", "layout", "configured"}


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not a finite figure")
    return value


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    """A figure with SPICE's scale letters (0.2n, 2meg)."""
    match = re.fullmatch(r"(.*?\d\.?)(meg|[fpnumkg])", text.lower())
    return number(match[1], where) * SCALES[match[2]] if match else number(text, where)


def json_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: {value!r} is not a number")
    return number(value, where)


def read_json(path):
    def refuse(constant):
        raise RecordError(f"{path}: {constant} is not a finite figure")
    try:
        data = json.loads(Path(path).read_text(), parse_constant=refuse)
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, ValueError) as failure:
        raise RecordError(f"{path}: {failure}") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: not a JSON object")
    return data


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise RecordError(f"{where}: no '{key}'")
    return data[key]


def changed_inputs(report, root):
    """The inputs of a sign-off run whose files now differ from the run's digests."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        try:
            now = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(os.path.normpath(name))
    return changed


def printed_figures(path):
    """{name: [text, ...]} of the 'name = value' lines of a log, nothing if there is no log."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        return {}
    except OSError as failure:
        raise RecordError(f"{path}: {failure}") from None
    figures = {}
    for match in filter(None, map(FIGURE_LINE.match, text.splitlines())):
        figures.setdefault(match["name"], []).append(match["value"])
    return figures


def configuration(config, root="."):
    rows, corners = {}, []
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads((Path(root) / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise RecordError(f"{path}: {failure}") from None
        includes = data.get("include", [])
        pending.extend(Path(name) for name in ([includes] if isinstance(includes, str) else includes))
        rows.update((row["name"], row) for row in data.get("spec", []))
        corners += data.get("corner", [])
    if not corners:
        raise RecordError(f"{config}: no corners")
    return rows, corners


def cell_views(path):
    """{cell: "extracted" or "schematic"}, from the header lines above each .subckt of a sign-off netlist."""
    lines = Path(path).read_text().splitlines()
    found = {}
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        name, above = line.split()[1], index
        while above and lines[above - 1].startswith("*"):
            above -= 1
        headers = [match for match in map(CELL_HEADER.match, lines[above:index]) if match and match["name"] == name]
        if not headers:
            raise RecordError(f"{path}:{index + 1}: no header line names the view of {name}")
        found[name] = "extracted" if any(match["extracted"] for match in headers) else "schematic"
    return found


def log_seconds(path):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as failure:
        raise RecordError(f"{path}: {failure}") from None
    found = [match["seconds"] for match in map(CPU_LINE.match, lines) if match]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines 'ngspice CPU time', one expected; the deck must end its "
                          ".control with 'shell sh $ROOT/benches/cpu_time.sh', and a run cut short prints none")
    seconds = number(found[0], f"{path}: CPU time")
    if seconds < 0:
        raise RecordError(f"{path}: CPU time {found[0]} is not a time")
    return seconds


def run_seconds(directory):
    """CPU seconds of a deck bench's run.log, or of the logs of the decks that a command bench wrote."""
    directory = Path(directory)
    logs = ([directory / "run.log"] if (directory / "run.sp").is_file()
            else [deck.with_suffix(".log") for deck in sorted(directory.glob("*.sp"))])
    if not logs:
        raise RecordError(f"{directory}: no ngspice deck, so no time")
    return sum(log_seconds(log) for log in logs)


def run_place(name, corners):
    """Corner, settings and sample of a run folder such as typical_band_0_tank_lead_0.2n or fast_cold_sample_10018."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            settings, words = {}, []
            for word in name[len(corner) + 1:].split("_") if name != corner else []:
                if words and re.match(r"-?[0-9.]", word):
                    settings["_".join(words)], words = spice_number(word, name), []
                else:
                    words.append(word)
            if words:
                break
            sample = settings.pop("sample", None)
            return corner, settings, None if sample is None else int(sample)
    raise RecordError(f"run folder '{name}' is at no corner of the specification")


def values_lines(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        reader = csv.DictReader(path.read_text().splitlines())
    except OSError as failure:
        raise RecordError(f"{path}: {failure}") from None
    if reader.fieldnames != VALUES_COLUMNS:
        raise RecordError(f"{path}: columns {reader.fieldnames}, expected {VALUES_COLUMNS}")
    found = []
    for index, line in enumerate(reader, 2):
        place = f"{path}:{index}"
        if None in line or None in line.values():
            raise RecordError(f"{place}: not {len(VALUES_COLUMNS)} columns")
        if line["netlist"] not in NETLISTS:
            raise RecordError(f"{place}: netlist '{line['netlist']}' is not one that signoff writes")
        found.append((place, {**line, "value": number(line["value"], place)}))
    return found


# RUNS

class Point:
    def __init__(self, bench, directory, corners):
        self.bench, self.directory = bench, directory
        self.corner, self.settings, self.sample = run_place(directory.name, corners)
        self.rows = {}

    @functools.cached_property
    def printed(self):
        log = self.directory / "run.log"
        if not log.is_file():
            raise RecordError(f"{log}: no such file, so the run did not finish")
        failure = next(filter(NGSPICE_FAILURE.search, log.read_text(errors="replace").splitlines()), None)
        if failure:
            raise RecordError(f"{log}: ngspice failed: {failure.strip()[:120]}")
        printed = printed_figures(log)
        for name, texts in printed_figures(self.directory / "post.log").items():
            printed.setdefault(name, []).extend(texts)
        return printed

    def figure(self, name):
        texts = self.printed.get(name, [])
        if len(texts) != 1:
            raise RecordError(f"{self.directory}: {name} printed {len(texts)} times, once expected")
        return number(texts[0], f"{self.directory}: {name}")

    def row(self, name):
        values = self.rows.get(name, [])
        if len(values) != 1:
            raise RecordError(f"{self.directory}: {len(values)} values of {name} in spec/values.csv, one expected")
        return values[0]


# signoff sim's command line, of which a record reads the benches, --corner, --at, --samples and --out
SIM = argparse.ArgumentParser(prog="signoff sim", add_help=False, allow_abbrev=False, exit_on_error=False)
SIM.add_argument("words", nargs="*")
SIM.add_argument("--at", action="append", default=[])
SIM.add_argument("--samples", type=int, default=0)
SIM.add_argument("--out", type=Path)
SIM.add_argument("--schematic", action="store_true")
for option in ("--corner", "--seed", "-j", "-D"):
    SIM.add_argument(option)


class Run:
    def __init__(self, command, root="."):
        self.command = " ".join(command.split())
        try:
            options, unknown = SIM.parse_known_args(shlex.split(command))
        except argparse.ArgumentError as failure:
            raise RecordError(f"'{self.command}': {failure}") from None
        if unknown:
            raise RecordError(f"'{self.command}': option {unknown[0]} not understood")
        if options.words[:2] != ["signoff", "sim"] or len(options.words) < 4 or options.out is None:
            raise RecordError(f"'{self.command}' is not a signoff sim command with a configuration, a bench and --out")
        self.config, self.benches, self.samples = options.words[2], options.words[3:], options.samples
        self.out, self.name, self.root = options.out, options.out.name, root
        self.at = {name: [spice_number(text, f"--at {name}={values}") for text in values.split(",")]
                   for name, _, values in (value.partition("=") for value in options.at)}
        self.rows, corners = configuration(self.config, root)
        self.corners = options.corner.split(",") if options.corner else [corner["name"] for corner in corners]

        # the run folders of each bench, with their lines of values.csv
        folder, points = Path(root) / self.out, {}
        for bench in self.benches:
            for directory in sorted((folder / "spec" / bench).glob("*/")):
                points.setdefault(directory.name, []).append(Point(bench, directory, self.corners))
        # the place 'fast_cold temp=105.0' is the run folder fast_cold_temp_105.0
        for _, line in values_lines(folder):
            for point in points.get(re.sub(r"[ =]", "_", line["where"]), []):
                point.rows.setdefault(line["row"], []).append(line["value"])
        order = {corner: index for index, corner in enumerate(self.corners)}
        self.points = sorted((point for found in points.values() for point in found),
                             key=lambda point: (order[point.corner], sorted(point.settings.items()), point.sample or 0))
        for bench in self.benches:
            self.grid(bench)

    def grid(self, bench):
        """(corner, settings, runs) of bench at each place of the command, without the runs that a row's own at adds."""
        names, found = sorted(self.at), []
        for corner in self.corners:
            for values in itertools.product(*(self.at[name] for name in names)):
                settings = dict(zip(names, values))
                points = [point for point in self.points if point.bench == bench and point.corner == corner
                          and point.settings == settings and (point.sample is not None) == bool(self.samples)]
                if len(points) != (self.samples or 1):
                    place = " ".join([corner, *(f"{name}={value:g}" for name, value in settings.items())])
                    raise RecordError(f"{self.out}: {len(points)} runs of {bench} at {place}, "
                                      f"{self.samples or 'one'} expected")
                found.append((corner, settings, points))
        return found

    def cells(self):
        found = {tuple(sorted(cell_views(point.directory / "cells.spice").items())) for point in self.points}
        if len(found) != 1:
            raise RecordError(f"{self.out}: the runs simulated different views of the cells")
        return dict(found.pop())


# LIMITS

def meets(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def worst(values, row):
    return max(values) if "max" in row else min(values)


def limit_text(row):
    parts = [f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row]
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def judged(line, key, row, magnitude=False):
    if "min" not in row and "max" not in row:
        raise RecordError(f"row {row.get('name')} has no limit")
    if not meets(abs(line[key]) if magnitude else line[key], row):
        line.setdefault("missed", []).append(key)
    return line


# TABLES

def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    texts = ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in [header, *lines]]
    return [rule, texts[0], rule, *texts[1:], rule]


def paragraph(text):
    # keep each ``literal`` on one line
    protected = re.sub(r"``[^`]+``", lambda match: match[0].replace(" ", "\0"), text)
    lines = textwrap.wrap(protected, 90, break_on_hyphens=False, break_long_words=False)
    return [*(line.replace("\0", " ") for line in lines), ""]


def cell(line, column, where):
    try:
        if callable(column):
            return column(line)
        text = column.format(**line)
    except (KeyError, TypeError, ValueError) as failure:
        raise RecordError(f"{where}: {failure!r} in the column {column!r}") from None
    names = {name for _, name, _, _ in string.Formatter().parse(column) if name}
    return text + " (missed)" * bool(names & set(line.get("missed", [])))


def table_lines(data, columns, lines=None, where="record"):
    lines = data["lines"] if lines is None else lines
    return table([header for header, _ in columns],
                 [[cell(line, column, f"{where}: lines[{index}]") for _, column in columns]
                  for index, line in enumerate(lines)])


def and_list(texts):
    texts = list(texts)
    return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + f" and {texts[-1]}"


def views_text(cells, first="doubler_core"):
    return ", ".join(f"{name} {view}" for name, view in sorted(cells.items(), key=lambda item: item[0] != first))


def drive_text(pin):
    return f"{pin:+g}" if pin else "0"


# SUPPLY DROP

SUPPLY_DROP = ["vss_drop_5pct_mv", "vdd_drop_5pct_mv",
               *(f"{device}_{rail}_pct_mv" for device in ("m1", "m3", "m9", "m5") for rail in ("vss", "vdd"))]


def supply_drop(runs):
    (run,) = runs.values()
    lines = [{"corner": corner, **{name: point.figure(name) for name in SUPPLY_DROP}}
             for corner, _, (point,) in run.grid("supply_drop")]
    return lines, {"allowed_mv": min(min(line[name] for name in SUPPLY_DROP[:2]) for line in lines)}


# DRIVE RANGE

DEVICES = [f"m{index}" for index in range(1, 9)]
PEAKS = [f"{kind}_peak_{device}_v" for device in DEVICES for kind in ("vgs", "vgd", "vds")]
# Gate oxide rating of sg13_lv MOS in the kit's process specification. It gives no drain
# rating below breakdown, so Vgd and Vds are held to the same figure.
RATING_V = 1.65


def drive_rejection(runs):
    (run,), lines = runs.values(), []
    for corner, settings, points in run.grid("fr"):
        line = {"corner": corner, "pin_dbm": settings["pin"], "samples": len(points)}
        for key, name in (("fr", "fr_db"), ("fr_port", "fr_port_min_db")):
            value, sample = min((point.figure(name), point.sample) for point in points)
            line.update({f"{key}_db": value, f"{key}_sample": sample})
        lines.append(line)
    return lines, {}


def drive_peaks(runs):
    (run,), lines = runs.values(), []
    for corner, settings, (point,) in run.grid("cg"):
        peaks = {name: point.figure(name) for name in PEAKS}
        lines.append({"corner": corner, "pin_dbm": settings["pin"], "cg_db": point.figure("cg_db_2"), **peaks,
                      "worst_v": max(peaks.values())})
    exceeded = min((line["pin_dbm"] for line in lines if line["worst_v"] > RATING_V), default=math.inf)
    within = [line["pin_dbm"] for line in lines if line["pin_dbm"] < exceeded]
    if not within:
        raise RecordError(f"every power exceeds the {RATING_V:g} V rating somewhere")
    return lines, {"rating_v": RATING_V, "absolute_maximum_dbm": max(within)}


# CORNER CROSSINGS

DECK_TITLE = re.compile(r"^\* run at (?P<process>tt|ss|ff|sf|fs), (?P<vdd>-?[0-9.]+) V, (?P<temp>-?[0-9.]+) C, "
                        r"res (?P<res>bcs|wcs|typ), cap (?P<cap>bcs|wcs|typ)\b")
# key, bench, specification row of its value, row of its limit
# cg_db is the centre tone, so it takes the limit of the band's worst, conversion_gain.
CROSSING_FIGURES = [("cg_min_db", "cg", "conversion_gain", "conversion_gain"),
                    ("cg_db", "cg", None, "conversion_gain"),
                    ("imbalance_db", "cg", "amplitude_imbalance", "amplitude_imbalance"),
                    ("residual_dbm", "kick", "kick_decay", "kick_decay"),
                    ("pdc_mw", "cg", "dc_power", "dc_power"),
                    ("cg_min_drive_db", "cg", "conversion_gain_drive", "conversion_gain_drive"),
                    ("imbalance_drive_db", "cg", "amplitude_imbalance_drive", "amplitude_imbalance_drive")]


def crossings(runs):
    lines = []
    for name, run in runs.items():
        ((corner, settings, (cg,)),), ((_, _, (kick,)),) = run.grid("cg"), run.grid("kick")
        line = {"crossing": name, "options": " ".join([f"--corner {corner}"] + [
            f"--at {key}={value:g}" for key, value in settings.items()])}
        titles = [DECK_TITLE.match((point.directory / "run.sp").read_text()) for point in (cg, kick)]
        if not all(titles) or titles[0].groupdict() != titles[1].groupdict():
            raise RecordError(f"{run.out}: the title lines of cg's and kick's decks are not one understood place")
        line.update(titles[0].groupdict())
        for key, bench, row, limit in CROSSING_FIGURES:
            if row is None:
                line[key] = cg.figure(key)
            else:
                # with the runs that rows with their own at add to the crossing
                values = [value for point in run.points if point.bench == bench for value in point.rows.get(row, [])]
                if not values:
                    raise RecordError(f"{run.out}: no {row} in spec/values.csv")
                line[key] = worst(values, run.rows[row])
            judged(line, key, run.rows[limit])
        lines.append(line)
    return lines, {"limits": {key: limit_text(run.rows[limit]) for key, _, _, limit in CROSSING_FIGURES}}


# MERGED FINGERS

def merged(runs):
    found = {}
    for form, run in runs.items():
        for point in run.points:
            netlist = (point.directory / "cells.spice").read_text()
            core = re.search(r"^\.subckt doubler_core\b.*?^\.ends", netlist, re.M | re.S | re.I)
            if not core or cell_views(point.directory / "cells.spice")["doubler_core"] != "extracted":
                raise RecordError(f"{point.directory}: doubler_core is not there as an extracted netlist")
            fingers = re.findall(r" sg13_[lh]v_[np]mos\b.* ng=(\S+)", core[0])
            if ("merged" if any(count != "1" for count in fingers) else "single") != form:
                raise RecordError(f"{point.directory}: not the {form} fingers of doubler_core")
            pin = point.settings.get("pin", 0.0)
            suffix = "" if pin == 0 else "_drive"
            ratio = point.figure("outp_over_outn_db")
            if abs(abs(ratio) - point.row("amplitude_imbalance" + suffix)) > 0.002:
                raise RecordError(f"{point.directory}: outp_over_outn_db {ratio} is not the imbalance row's")
            line = found.setdefault((point.corner, pin), {"corner": point.corner, "pin_dbm": pin})
            line.update({f"gain_{form}_db": point.row("conversion_gain" + suffix), f"imbalance_{form}_db": ratio})
            judged(line, f"gain_{form}_db", run.rows["conversion_gain" + suffix])
            judged(line, f"imbalance_{form}_db", run.rows["amplitude_imbalance" + suffix], magnitude=True)
    corners = runs["single"].corners
    lines = [found[key] for key in sorted(found, key=lambda key: (corners.index(key[0]), key[1]))]
    drives = {corner: {line["pin_dbm"] for line in lines if line["corner"] == corner} for corner in corners}
    if len({frozenset(found) for found in drives.values()}) != 1 or any(
            f"{figure}_{form}_db" not in line for line in lines for figure in ("gain", "imbalance") for form in runs):
        raise RecordError("the two forms did not run at the same corners and drives")
    return lines, {"worst_db": {form: max(abs(line[f"imbalance_{form}_db"]) for line in lines) for form in runs}}


# ROUTING BUDGET

OUTPUTS = {"outp": "cextp", "outn": "cextn"}


def reach(points, limit):
    """The added fF at which the imbalance magnitude first reaches limit, and whether that lies past the sweep.

    Linear between the swept points and along the last step beyond them. A curve that never
    reaches the limit gives None; one already past it at none gives 0.
    """
    if abs(points[0][1]) >= limit:
        return 0.0, False
    for (c0, r0), (c1, r1) in zip(points, points[1:]):
        for bound in (limit, -limit):
            if (r0 - bound) * (r1 - bound) <= 0 and r1 != r0:
                return c0 + (bound - r0) * (c1 - c0) / (r1 - r0), False
    (c0, r0), (c1, r1) = points[-2:]
    step = (r1 - r0) / (c1 - c0)
    if step == 0:
        return None, True
    return c1 + ((limit if step > 0 else -limit) - r1) / step, True


def routing_budget(runs):
    curves = {}
    for run in runs.values():
        for corner, settings, (point,) in run.grid("cg"):
            added = {output: settings.get(name, 0.0) * 1e15 for output, name in OUTPUTS.items()}
            # the run without added capacitance starts both curves
            for output, other in (("outp", "outn"), ("outn", "outp")):
                if added[other] == 0:
                    curve = curves.setdefault((corner, settings["pin"]), {}).setdefault(output, {})
                    curve[round(added[output], 6)] = point.figure("outp_over_outn_db")
    return budget(curves, run.rows["amplitude_imbalance"]["max"])


def budget(curves, limit):
    lines, budgets = [], {}
    for (corner, pin), found in curves.items():
        line = {"corner": corner, "pin_dbm": pin}
        for output in OUTPUTS:
            points = sorted(found.get(output, {}).items())
            if len(points) < 2 or points[0][0] != 0:
                raise RecordError(f"{output} at {corner}, {pin:+g} dBm needs runs without added capacitance "
                                  f"and with, found {[added for added, _ in points]} fF")
            reached, beyond = reach(points, limit)
            line.update({"imbalance_db": points[0][1], f"{output}_db_per_ff": float(np.polyfit(*zip(*points), 1)[0]),
                         f"{output}_reach_ff": reached, f"{output}_past_sweep": beyond, f"{output}_curve": points})
            key = math.inf if reached is None else reached
            for name in (output, f"{output} at 0 dBm") if pin == 0 else (output,):
                if name not in budgets or key < budgets[name]["ff"]:
                    budgets[name] = {"ff": key, "corner": corner, "pin_dbm": pin, "past_sweep": beyond}
        lines.append(line)
    swept = sorted({added for line in lines for output in OUTPUTS for added, _ in line[f"{output}_curve"]})
    return lines, {"limit_db": limit, "swept_ff": swept, "budgets": {output: budgets[output] for output in OUTPUTS},
                   "budget_ff": min(budgets[output]["ff"] for output in OUTPUTS),
                   "centre_budget_ff": min(budgets[f"{output} at 0 dBm"]["ff"] for output in OUTPUTS)}


def reach_text(line, output):
    reached = line[f"{output}_reach_ff"]
    return "never" if reached is None else f"{reached:.0f}" + " (past the sweep)" * line[f"{output}_past_sweep"]


# COIL TOLERANCE

# line key, printed figure, which end is the worse, and the row that judges it
COIL_FIGURES = {"cg": [("gain_db", "cg_min_db", min, "conversion_gain"),
                       ("imbalance_db", "imbalance_max_db", max, "amplitude_imbalance")],
                "fr": [("fr_db", "fr_db", min, "fundamental_rejection"), ("fr_port_db", "fr_port_min_db", min, None)]}


def coils(runs):
    lines = []
    for name, run in runs.items():
        for bench in run.benches:
            for corner, settings, points in run.grid(bench):
                place = " ".join(f"{key}={value:g}" for key, value in settings.items() if key != "band")
                for key, figure, worse, row in COIL_FIGURES[bench]:
                    line = {"sweep": name, "point": place or "nominal", "corner": corner, "figure": key,
                            "samples": run.samples, "value": worse(point.figure(figure) for point in points)}
                    lines.append(judged(line, "value", run.rows[row]) if row else line)
    return lines, {}


# RF FORM OF THE MOS MODEL

# figure, bench, unit, decimals (None: three significant figures, for residuals that span many decades)
RF_FIGURES = [("cg_min_db", "cg", "dB", 2), ("cg_db", "cg", "dB", 2), ("imbalance_db", "cg", "dB", 2),
              ("pdc_mw", "cg", "mW", 2), ("gate_swing_v", "cg", "V", 3),
              ("residual_mvpp", "stability", "mV", None), ("residual_dbm", "stability", "dBm", 1)]
LV_MOS = re.compile(r"^x\S*\s.*\ssg13_lv_[np]mos(\s.*)?$", re.I | re.M)


def applies(row, figure, corner, settings, corners):
    at = {name: values if isinstance(values, list) else [values] for name, values in row.get("at", {}).items()}
    return (row.get("figure") == figure and not row.get("stretch") and corner in row.get("corners", corners)
            and set(at) == set(settings) and all(settings[name] in at[name] for name in at))


def rf_figure_text(value, figure, sign=""):
    digits = {name: digits for name, _, _, digits in RF_FIGURES}[figure.split(".")[1]]
    return f"{value:{sign}.3g}" if digits is None else f"{value:{sign}.{digits}f}"


def rfmode(runs):
    points, mos, settings = {}, {}, {}
    for label, run in runs.items():
        form, bench = label.split("_", 1)
        for corner, place, (point,) in run.grid(bench):
            devices = [found[0] for found in LV_MOS.finditer((point.directory / "cells.spice").read_text())]
            forms = {" rfmode=1" in device.lower() for device in devices}
            views = set(cell_views(point.directory / "cells.spice").values())
            if not devices or forms != {form == "rf"} or views != {"schematic"}:
                raise RecordError(f"{point.directory}: not the schematic in the {form} form of every sg13_lv MOS")
            if mos.setdefault(bench, len(devices)) != len(devices) or settings.setdefault(bench, place) != place:
                raise RecordError(f"{point.directory}: ran differently from the other form")
            points[form, bench, corner] = point

    corners, lines = runs["plain_cg"].corners, []
    if any(run.corners != corners for run in runs.values()):
        raise RecordError("the four runs are not at the same corners")
    rows, _ = configuration("signoff/doubler.toml", runs["plain_cg"].root)
    for corner in corners:
        for name, bench, unit, _ in RF_FIGURES:
            values = {form: points[form, bench, corner].figure(name) for form in ("plain", "rf")}
            judging = [row for row in rows.values()
                       if applies(row, f"{bench}.{name}", corner, settings[bench], corners)]
            limits = dict.fromkeys(limit_text(row).rsplit(" ", 1)[0] for row in judging)
            results = {f"{form}_result": ("met" if all(meets(value, row) for row in judging) else "missed")
                       if judging else "-" for form, value in values.items()}
            lines.append({"corner": corner, "figure": f"{bench}.{name}", "unit": unit, **values,
                          "limit": " and ".join(limits) or "none", **results})
    return lines, {"mos": mos["cg"], "settings": settings, "summary": rf_summary(lines, corners)}


def rf_summary(lines, corners):
    gains = [line for line in lines if line["figure"] == "cg.cg_min_db"]
    low = min(gains, key=lambda line: line["rf"])
    moves = [line["rf"] - line["plain"] for line in gains]
    new = [f"{line['figure']} at {line['corner']} ({rf_figure_text(line['rf'], line['figure'])} {line['unit']})"
           for line in lines if line["rf_result"] == "missed" and line["plain_result"] == "met"]
    missed = [line for line in lines if line["plain_result"] == "missed"]
    old = [f"{figure} at " + " and ".join(line["corner"] for line in missed if line["figure"] == figure)
           for figure in dict.fromkeys(line["figure"] for line in missed)]
    residuals = [line for line in lines if line["figure"] == "stability.residual_mvpp"]
    spans = {}
    for form in ("plain", "rf"):
        low_mv, high_mv = (rf_figure_text(pick(line[form] for line in residuals), "stability.residual_mvpp")
                           for pick in (min, max))
        spans[form] = f"{low_mv} mV at every corner" if low_mv == high_mv else f"{low_mv} to {high_mv} mV"
    return " ".join([
        f"With rfmode=1 the worst gain over the band moves by {min(moves):+.2f} to {max(moves):+.2f} dB over the "
        f"{len(corners)} corners, and its lowest figure is {low['rf']:.2f} dB at {low['corner']}.",
        f"The RF form puts {', '.join(new)} outside its limit where the plain form meets it." if new
        else "The RF form puts no figure outside a limit that the plain form meets.",
        *([f"The plain form already misses {', '.join(old)} on the schematic."] if old else []),
        f"The open-load residual is {spans['plain']} in the plain form and {spans['rf']} in the RF form."])


RF_COLUMNS = [("Corner", "{corner}"), ("Figure", "{figure}"), ("Unit", "{unit}"),
              ("Plain", lambda line: rf_figure_text(line["plain"], line["figure"])),
              ("RF", lambda line: rf_figure_text(line["rf"], line["figure"])),
              ("RF - plain", lambda line: rf_figure_text(line["rf"] - line["plain"], line["figure"], "+")),
              ("Limit", "{limit}"), ("Plain result", "{plain_result}"), ("RF result", "{rf_result}")]


def macro_budget_text(summary):
    """The budget's standing on the placed macro, at the output and place that set it."""
    output, found = min(summary["budgets"].items(), key=lambda item: item[1]["ff"])
    return (f"The budget was found with the two cells extracted apart. On the placed macro the joining wiring adds "
            f"imbalance, and {summary['budget_ff']:.0f} fF more on {output} fails the {summary['limit_db']:g} dB at "
            f"{found['corner']} and {drive_text(found['pin_dbm'])} dBm, so the macro's budget is smaller.")


# RECORDS
# lines makes the lines and the summary from the runs by name, text the page's paragraphs
# from the record, and each table is a list of (header, format of a line) columns.

Record = collections.namedtuple("Record", "target title lines text tables")
DRIVE = ("Drive (dBm)", lambda line: drive_text(line["pin_dbm"]))
RECORDS = {
    "supply_drop": Record("supply-drop", "Supply drop between the cells", supply_drop, lambda data: [
        "The offset between the ground (or the supply) of replica_bias and that of doubler_core which moves the "
        "current of the most sensitive core device by 5 %, in mV, and the shift of each device's current for "
        f"1 mV, in percent. This floorplan allows {data['summary']['allowed_mv']:.1f} mV."],
        [[("Corner", "{corner}"), ("vss for 5 %", "{vss_drop_5pct_mv:.1f}"), ("vdd for 5 %", "{vdd_drop_5pct_mv:.1f}"),
          *((f"{device.upper()} {rail} (%/mV)", f"{{{device}_{rail}_pct_mv:.2f}}")
            for device in ("m1", "m3", "m9", "m5") for rail in ("vss", "vdd"))]]),
    "drive_rejection": Record("drive-fr", "Fundamental rejection at the ends of the drive range", drive_rejection,
                        lambda data: [
        "The worst of the mismatch samples at each corner and drive, at the differential output (fr) and at the "
        "worse single port (port), with the sample that gives it."],
        [[("Corner", "{corner}"), DRIVE, ("Samples", "{samples}"), ("fr (dB)", "{fr_db:.1f}"),
          ("Sample", "{fr_sample}"), ("port (dB)", "{fr_port_db:.1f}"), ("Sample", "{fr_port_sample}")]]),
    "drive_peaks": Record("drive-peaks", "Device voltages at the absolute maximum drive", drive_peaks, lambda data: [
        f"The peak Vgs, Vgd and Vds of M1 to M8 on cg's centre tone, against the {RATING_V:g} V rating of the "
        f"kit's process specification. The absolute maximum drive is {data['summary']['absolute_maximum_dbm']:+g} "
        "dBm, the highest drive at which every peak stays within the rating at every corner."],
        [[("Corner", "{corner}"), DRIVE, ("Gain (dB)", "{cg_db:.2f}"),
          *((device.upper(), f"{{vgs_peak_{device}_v:.2f}} / {{vgd_peak_{device}_v:.2f}} / {{vds_peak_{device}_v:.2f}}")
            for device in DEVICES), ("Worst (V)", "{worst_v:.2f}")]]),
    "crossings": Record("crossings", "Corner crossings", crossings, lambda data: [
        "The doubler's shortest benches, cg at its three tones and kick, are run once outside CI at each crossing "
        "below. Fast MOS runs hot at the low supply and slow MOS runs cold at the high supply, keeping the "
        "resistor and capacitor corners of the nearest locked corner. Each MOS corner also runs against the "
        "opposite resistor and capacitor corners, which the crossings' configuration adds to the locked ones.",
        "cg_db is the centre tone (24.12 GHz out) and is held to the conversion_gain limit. The specification "
        "bounds DC power at the typical corner only, and pdc_mw is shown against that limit for reference. The "
        "drive figures run the centre tone alone at -3 and +3 dBm. Where a run gives a figure more than once, "
        "the table gives the worst. The limits are " + and_list(
            f"{key} {limit}" for key, limit in data["summary"]["limits"].items()) + "."],
        [[("Crossing", "{crossing}"), ("Options", "{options}"), ("MOS", "{process}"), ("Supply (V)", "{vdd}"),
          ("Temp (C)", "{temp}"), ("res", "{res}"), ("cap", "{cap}")],
         [("Crossing", "{crossing}"), *((key, f"{{{key}:.2f}}") for key, *_ in CROSSING_FIGURES)]]),
    "merged": Record("merged", "Imbalance with the fingers merged", merged, lambda data: [
        "Magic extracts each finger of the core as its own device, and the kit's MOS model gives a multi-finger "
        "device 1/ng of the outer fringe capacitance of that many single fingers. The device capacitance of the "
        "drawn core therefore lies between Magic's netlist of single fingers, which the sign-off simulates, and the "
        "same netlist with each set of parallel fingers merged back into the schematic's multi-finger device.",
        "Gain is the worst tone at 0 dBm and the centre tone at the other drives. Imbalance is 20 log10 of the "
        "outp amplitude over the outn amplitude at 24.12 GHz, so a negative figure means outn is the larger. The "
        f"worst imbalance is {data['summary']['worst_db']['single']:.2f} dB with single fingers and "
        f"{data['summary']['worst_db']['merged']:.2f} dB with the fingers merged."],
        [[("Corner", "{corner}"), DRIVE, ("Gain, single (dB)", "{gain_single_db:.2f}"),
          ("Gain, merged (dB)", "{gain_merged_db:.2f}"), ("Imbalance, single (dB)", "{imbalance_single_db:+.2f}"),
          ("Imbalance, merged (dB)", "{imbalance_merged_db:+.2f}")]]),
    "routing_budget": Record("routing", "Routing budget of the outputs", routing_budget, lambda data: [
        "The doubler is balanced with its own output wiring, so any capacitance that the macro's user adds to one "
        "output and not the other unbalances it. The cg bench takes a capacitor from each output to ground "
        "(parameters cextp and cextn, 0 in every sign-off row), and its centre tone is run with "
        f"{and_list(f'{value:g}' for value in data['summary']['swept_ff'] if value)} fF at one output and none at "
        "the other.",
        f"The imbalance stays within {data['summary']['limit_db']:g} dB at every corner and drive up to "
        + and_list(f"{found['ff']:.0f} fF on {output} alone (at {found['corner']}, {drive_text(found['pin_dbm'])} "
                   f"dBm{', past the sweep' * found['past_sweep']})"
                   for output, found in data["summary"]["budgets"].items())
        + f". The routing budget is therefore {data['summary']['budget_ff']:.0f} fF, the capacitance that either "
        "output's route, up to the next stage's input, may carry beyond the other's. At 0 dBm alone it would be "
        f"{data['summary']['centre_budget_ff']:.0f} fF. Each slope is the least-squares line over the swept points, "
        "and each reach is the added capacitance at which the imbalance magnitude reaches the limit, linear between "
        "the swept points and along the last step past them.", macro_budget_text(data["summary"])],
        [[("Corner", "{corner}"), DRIVE, ("Imbalance (dB)", "{imbalance_db:+.2f}"),
          ("outp (dB/fF)", "{outp_db_per_ff:+.4f}"), ("outp reach (fF)", lambda line: reach_text(line, "outp")),
          ("outn (dB/fF)", "{outn_db_per_ff:+.4f}"), ("outn reach (fF)", lambda line: reach_text(line, "outn"))]]),
    "coils": Record("coils", "Coil tolerance", coils, lambda data: [
        "L1 to L3 are drawn on the chip, so each quantity of the coils is moved alone from the nominal circuit: "
        "cg's centre tone for gain and imbalance (all three tones in tank_scale_band, where the worst tone is "
        "given), and fr for the rejection. No sweep runs rl, so the record holds no input return loss. "
        "Where a sweep runs mismatch samples, the value is the worst of them. Gain, imbalance and fr are held to the specification's conversion_gain, "
        "amplitude_imbalance and fundamental_rejection limits, and the figures that miss are listed below the table. "
        "fr_port_db, the worse single port, has no limit of its own."],
        [[("Sweep", "{sweep}"), ("Point", "{point}"), ("Corner", "{corner}"), ("Samples", "{samples}"),
          ("Figure", "{figure}"), ("Value (dB)", "{value:.2f}")]]),
    "rfmode": Record("rfmode", "RF form of the MOS model", rfmode, lambda data: [
        "cg at its three tones and the open-load stability bench, with rfmode=1 on every sg13_lv MOS beside the "
        f"plain form that the sign-off uses, on the schematics, with {data['summary']['mos']} MOS in each run. "
        "The RF form describes the kit's RF PCells as whole multi-finger devices, which the schematic has and "
        "Magic's single fingers do not.", data["summary"]["summary"]], [RF_COLUMNS]),
}


def write(name, commands, output, page, root="."):
    runs = {run.name: run for run in (Run(command, root) for command in commands)}
    if len(runs) != len(commands):
        raise RecordError(f"two runs have one name among {', '.join(runs)}")
    lines, summary = RECORDS[name].lines(runs)
    try:
        seconds = round(sum(round(sum(run_seconds(point.directory) for point in run.points), 1)
                            for run in runs.values()), 1)
    except RecordError:
        seconds = None
    data = {"record": name, "generator": f"make {RECORDS[name].target} (rising_octave/record.py {name})",
            "runs": {label: run.command for label, run in runs.items()},
            "cells": {label: run.cells() for label, run in runs.items()},
            "cpu_s": seconds, "summary": summary, "lines": lines}
    text = json.dumps(data, indent=1, allow_nan=False) + "\n"
    write_files({output: text.encode(), page: render(check(json.loads(text), name, output)).encode()})
    return data


def write_files(files):
    """Every file beside its target first, so that a failure leaves the old ones whole."""
    partials = []
    for path, content in files.items():
        partial = Path(path).with_name(Path(path).name + ".partial")
        partial.write_bytes(content)
        partials.append((partial, path))
    for partial, path in partials:
        os.replace(partial, path)


def check(data, name, where):
    if data.get("record") != name:
        raise RecordError(f"{where}: a record of {data.get('record')!r}, expected {name}")
    for key in ("generator", "runs", "cells", "cpu_s", "summary", "lines"):
        field(data, key, where)
    if not isinstance(data["lines"], list) or not data["lines"]:
        raise RecordError(f"{where}: no lines")
    try:
        render(data, where)
    except (KeyError, TypeError, ValueError, AttributeError) as failure:
        raise RecordError(f"{where}: summary {failure!r}") from None
    return data


def load(path, name):
    return check(read_json(path), name, path)


def render(data, where="record"):
    target, title, _, text, tables = RECORDS[data["record"]]
    out = [f".. Generated by make {target} with rising_octave/record.py. Do not edit by hand.", "",
           title, "=" * len(title), ""]
    for paragraph_text in text(data):
        out += paragraph(paragraph_text)
    runs = and_list(f"``{command}``" for command in data["runs"].values())
    out += paragraph(f"The runs are {runs}, and ``make {target}`` runs them again and regenerates this page. They "
                     "simulated " + "; ".join(sorted({views_text(cells) for cells in data["cells"].values()})) + "."
                     + (f" They took {data['cpu_s']:.0f} CPU seconds of ngspice." if data["cpu_s"] else ""))
    for columns in tables:
        out += table_lines(data, columns, where=where) + [""]
    place_keys = ("crossing", "sweep", "point", "corner", "pin_dbm", "figure")
    misses = [f"{' '.join(str(value) for key, value in line.items() if key in place_keys)}: "
              f"{key} {line[key]:.3f}" for line in data["lines"] for key in line.get("missed", [])]
    if misses:
        out += [f"{len(misses)} figures are missed:", "", *(f"- {miss}" for miss in misses), ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.record")
    parser.add_argument("name", choices=sorted(RECORDS))
    parser.add_argument("--run", action="append", required=True, help="a signoff sim command with its --out folder")
    parser.add_argument("--output", required=True, help="the JSON record")
    parser.add_argument("--page", required=True, help="the RST page")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        data = write(arguments.name, arguments.run, arguments.output, arguments.page, arguments.root)
    except (RecordError, OSError) as error:
        print(f"record {arguments.name}: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {len(data['lines'])} lines" + (f", {data['cpu_s']:.0f} CPU s" if data["cpu_s"] else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
