import argparse
import io
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from rising_octave import integration, record  # noqa: E402
from rising_octave.model import CENTRE_IN_HZ  # noqa: E402
from rising_octave.record import (DEVICES, RATING_V, RecordError, and_list, cell_views, configuration,  # noqa: E402
                                  drive_text, field, json_number, limit_text, meets, number, paragraph, read_json,
                                  table, views_text, worst)
from rising_octave.model_bench import coils  # noqa: E402

COMMAND = "make datasheet"
CONFIG = "signoff/doubler.toml"
CORE_CONFIG = "signoff/doubler_core.toml"
CORE = "doubler_core"
CROSSING = {"vdd", "temp"}

RATING_SOURCE = ("the kit's SG13G2 Process Specification, Rev. 1.2, sections 2.1 (NMOS) and 2.2 (PMOS), "
                 "which state VGS <= 1.65 V at 125 C for the thin-oxide devices (sg13_lv)")
LETTER = ("the IEICE Electronics Express letter of 2017 on a 48 GHz frequency doubler in 65 nm CMOS with a "
          "complementary push-push structure and negative resistance")

# cg's three tones, input offsets from the centre
TONE_OFFSETS_HZ = {1: -185e6, 2: 0.0, 3: 190e6}

PARAMETERS = ["kn_a_per_v2", "kp_a_per_v2", "vtn_v", "vtp_v", "rds_ohm", "cp_ff", "cn_ff", "rn_ohm",
              "rn_driven_ohm", "rp_ohm", "rl_ohm", "gate_swing_n_v", "gate_swing_p_v"]
CURRENTS = ["nmos_pair_idle", "pmos_pair_idle", "tail"]
MARGINS = ["idle", "driven", "unloaded_idle", "unloaded_driven"]
MARGIN_TOLERANCE = 0.01
MODEL_SAMPLES = 200
TRANSISTOR_SAMPLES = 20
TRANSISTOR_POWERS = 5

PLOT_SIZE = (6, 4)
PLOT_DPI = 100
PLOTS = {"frequency": "datasheet_gain_frequency.png", "power": "datasheet_gain_power.png",
         "rejection": "datasheet_rejection.png"}
LAYOUT_PICTURE = "layout.png"
FLOORPLAN_PICTURE = "floorplan.png"


# READING

def numbers(data, name, where, length=None):
    values = field(data, name, where)
    if not isinstance(values, list) or not values:
        raise RecordError(f"{where}: {name}: expected a list of numbers")
    if length is not None and len(values) != length:
        raise RecordError(f"{where}: {name}: {len(values)} values, expected {length}")
    return [json_number(value, f"{where}: {name}[{index}]") for index, value in enumerate(values)]


def numbers_in(data, names, where, label=""):
    return {name: json_number(field(data, name, where), f"{where}: {label}{name}") for name in names}


def read_at(path, corner):
    data = read_json(path)
    if field(data, "corner", path) != corner:
        raise RecordError(f"{path}: corner '{data['corner']}', expected '{corner}'")
    return data


# A supply or temperature after the corner is a crossing, not a corner of the
# specification, unless crossing is set for a row that asks for it.
def place(name, corners, where, crossing=False):
    try:
        corner, settings, _ = record.run_place(re.sub(r"[ =]", "_", name), corners)
    except RecordError:
        corner = None
    if corner is None or (CROSSING & set(settings) and not crossing):
        raise RecordError(f"{where}: '{name}' is not a corner of the specification")
    return corner, settings


class Run:
    """The figures and bench runs of a signoff run of the configuration expected, or of a signoff sim folder."""

    def __init__(self, folder, corners, key, crossing_rows=None, expected=None):
        # rows whose own supply or temperature is a crossing of their corner, and their benches
        crossing_rows = crossing_rows or {}
        self.folder, self.key = Path(folder), key
        self.values, self.benches = {}, {}
        for where, line in record.values_lines(self.folder):
            corner, settings = place(line["where"], corners, where, line["row"] in crossing_rows)
            self.values.setdefault((line["row"], corner), []).append((settings, line["value"]))
        for bench in sorted(path for path in (self.folder / "spec").iterdir() if path.is_dir()):
            for directory in sorted(path for path in bench.iterdir() if path.is_dir()):
                corner, settings = place(directory.name, corners, directory, bench.name in crossing_rows.values())
                self.benches.setdefault((bench.name, corner), []).append((settings, directory))

        if expected is None:
            benches = sorted({bench for bench, _ in self.benches})
            ran = [corner for corner in corners if any(key[1] == corner for key in self.benches)]
            self.report, self.label = None, f"signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(ran)}"
            return
        self.report = read_json(self.folder / "report.json")
        name, verdict, skipped = (field(self.report, key, self.folder / "report.json")
                                  for key in ("name", "verdict", "not_run"))
        if name != expected:
            raise RecordError(f"{self.folder}: a run of {name}, expected {expected}")
        self.label = f"signoff run signoff/{name}.toml, verdict {verdict}"
        if skipped:
            self.label += f", partial (not run: {', '.join(skipped)})"


# each figure from the last run that holds its bench and corner
class Records:
    def __init__(self, signoff, core, sims, model_folder, long_corners, folder, root):
        self.root, self.folder, self.model_folder = root, Path(folder), Path(model_folder)
        self.rows, self.corner_list = configuration(CONFIG, root)
        self.core_rows, _ = configuration(CORE_CONFIG, root)
        self.corners = [corner["name"] for corner in self.corner_list]
        crossing_rows = {name: row["figure"].split(".")[0] for name, row in self.rows.items()
                         if CROSSING & set(row.get("at", {}))}
        self.signoff = Run(signoff, self.corners, "R1", crossing_rows, "doubler")
        self.core = Run(core, self.corners, "R2", expected=CORE)
        self.sims = [Run(folder, self.corners, f"R{index}", crossing_rows) for index, folder in enumerate(sims, 3)]

        if not long_corners or not set(long_corners) <= set(self.corners):
            raise RecordError(f"long records at '{','.join(long_corners)}', which are not corners of the "
                              "specification")
        self.long = {corner: LongRecords(self.model_folder / corner, corner, f"R{len(sims) + 3 + index}")
                     for index, corner in enumerate(long_corners)}

    def source(self, bench, corner):
        runs = [self.signoff, *self.sims]
        for run in reversed(runs):
            if (bench, corner) in run.benches:
                return run
        raise RecordError(f"no run of bench {bench} at {corner} in {', '.join(str(run.folder) for run in runs)}")

    # a row's values at a corner, over its samples and, unless at names them, the settings of its own
    def values(self, name, corner, run=None, at=None):
        run = run or self.source(self.rows[name]["figure"].split(".")[0], corner)
        found = [value for settings, value in run.values.get((name, corner), []) if at in (None, settings)]
        if not found:
            raise RecordError(f"{run.folder / 'spec' / 'values.csv'}: no {name} at {corner}")
        return found, run

    # the one run of a bench at a corner with the settings at, the deck's own where at is not given
    def directory(self, bench, corner, at=None):
        run = self.source(bench, corner)
        found = [directory for settings, directory in run.benches[(bench, corner)] if settings == (at or {})]
        if not found:
            raise RecordError(f"{run.folder}: no run of {bench} at {corner}"
                              + "".join(f" with {name}={value:g}" for name, value in (at or {}).items()))
        if len(found) > 1:
            raise RecordError(f"{run.folder}: {bench} ran more than once at {corner}")
        return found[0], run

    def post(self, bench, corner, names, log="post.log", at=None):
        directory, run = self.directory(bench, corner, at)
        path = directory / log
        printed = record.printed_figures(path)
        for name in names:
            if len(printed.get(name, [])) != 1:
                raise RecordError(f"{path}: {name} is missing or printed more than once")
        return {name: number(printed[name][0], f"{path}: {name}") for name in names}, run

    # every run of the bench at the corner, samples and settings of its own included
    def views(self, bench, corner):
        run = self.source(bench, corner)
        found = set()
        for _, directory in run.benches[(bench, corner)]:
            path = directory / "cells.spice"
            try:
                cells = cell_views(path)
            except OSError as error:
                raise RecordError(f"{path}: {error}") from None
            if CORE not in cells:
                raise RecordError(f"{path}: no {CORE}")
            found.add(tuple(sorted(cells.items())))
        if len(found) != 1:
            raise RecordError(f"{run.folder}: the runs of {bench} at {corner} simulated different views")
        return dict(found.pop())

    def model(self, corner):
        directory, run = self.directory("model", corner)
        return ModelRecord(directory / "model.json", corner), run


class ModelRecord:
    def __init__(self, path, corner):
        data, where = read_at(path, corner), str(path)
        pin = json_number(field(data, "pin_dbm", where), f"{where}: pin_dbm")
        if pin != 0:
            raise RecordError(f"{where}: model at {pin:g} dBm, the datasheet's figures are at 0 dBm")
        self.netlist = field(data, "netlist", where)
        if self.netlist not in ("extracted", "schematic"):
            raise RecordError(f"{where}: netlist '{self.netlist}' is neither extracted nor schematic")
        self.parameters = numbers_in(field(data, "parameters", where), PARAMETERS, where)
        self.margin = numbers_in(field(data, "margin", where), MARGINS, where, "margin ")
        self.currents = numbers_in(field(data, "currents_ma", where), CURRENTS, where)
        numbers_in(data, ("cg_model_db", "cg_transistor_db", "cg_error_db"), where)
        if not self.margin["idle"] > 0:
            raise RecordError(f"{where}: idle margin {self.margin['idle']:.4g} is not positive")

        # RDS is recorded under drive only, so only the driven margins can be checked
        for key, loaded, load in (("driven", True, "(RDS || RP || RL)"), ("unloaded_driven", False, "(RDS || RP)")):
            expected = abs(self.parameters["rn_driven_ohm"]) / self.load_ohms(loaded)
            if abs(self.margin[key] - expected) > MARGIN_TOLERANCE * expected:
                raise RecordError(f"{where}: {key.replace('_', ' ')} margin {self.margin[key]:.4g} is not "
                                  f"abs(RN) / {load} = {expected:.4g}")
        curve = field(data, "gain_vs_output_frequency", where)
        self.frequency_hz = numbers(curve, "frequency_hz", where)
        self.gain_db = numbers(curve, "gain_db", where, len(self.frequency_hz))

    # RDS || RP || RL, or RDS || RP with the outputs open
    def load_ohms(self, loaded=True):
        values = [self.parameters[name] for name in ("rds_ohm", "rp_ohm", "rl_ohm")]
        if min(values) <= 0:
            raise RecordError(f"RDS, RP and RL must be positive, got {values}")
        return 1 / sum(1 / value for value in values[:3 if loaded else 2])


# gain_vs_pin.json and rejection.json of make model
class LongRecords:
    def __init__(self, folder, corner, key):
        self.key = key
        power, rejection = folder / "gain_vs_pin.json", folder / "rejection.json"
        data = {path: read_at(path, corner) for path in (power, rejection)}
        self.pin_dbm = numbers(data[power], "pin_dbm", power)
        self.model_db = numbers(data[power], "model_db", power, len(self.pin_dbm))
        self.transistor_pin_dbm = numbers(data[power], "transistor_pin_dbm", power, TRANSISTOR_POWERS)
        self.transistor_db = numbers(data[power], "transistor_db", power, TRANSISTOR_POWERS)
        self.rejection_model_db = numbers(data[rejection], "model_db", rejection, MODEL_SAMPLES)
        self.rejection_transistor_db = numbers(data[rejection], "transistor_db", rejection, TRANSISTOR_SAMPLES)
        self.seed = field(data[rejection], "seed", rejection)
        if isinstance(self.seed, bool) or not isinstance(self.seed, int):
            raise RecordError(f"{rejection}: seed {self.seed!r} is not a whole number")

        runs = {path: field(data[path], "transistor_run", path) for path in data}
        for path, run in runs.items():
            if not isinstance(run, str) or not run.strip():
                raise RecordError(f"{path}: 'transistor_run' is not a run")
        self.power_run, self.rejection_run = (run.strip() for run in runs.values())


# FIGURES

def place_text(corner, row):
    at = row.get("at", {})
    return ", ".join([corner] + [f"{at[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in at])


def format_value(value, unit):
    text = f"{value:.2g}" if 0 < abs(value) < 0.005 else f"{value:.2f}"
    return f"{text} {unit}".rstrip()


def specification_lines(records):
    lines = []
    for name, row in records.rows.items():
        bench = row["figure"].split(".")[0]
        samples = row.get("samples")
        for corner in row.get("corners", records.corners):
            values, run = records.values(name, corner)
            if samples and len(values) != samples:
                raise RecordError(f"{run.folder}: {len(values)} samples of {name} at {corner}, "
                                  f"the specification asks for {samples}")
            value = worst(values, row)
            met = meets(value, row)
            cells = None if bench == "model" else records.views(bench, corner)
            view = f"model against {records.model(corner)[0].netlist}" if cells is None else cells[CORE]
            lines.append({"row": name, "corner": corner, "place": place_text(corner, row)
                          + (f", {samples} samples" if samples else ""), "value": value,
                          "text": format_value(value, row.get("unit", "")), "limit": limit_text(row), "met": met,
                          "result": ("met" if met else "missed") + " (stretch)" * row.get("stretch", False),
                          "cells": cells, "view": view, "run": run.key})
    return lines


# PLOTS

def plot(axes, labels, note, columns=1):
    figure = axes.figure
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(labels[2])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=columns)
    lines = textwrap.wrap(note, 120)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.03 + 0.03 * len(lines), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()


def frequency_plot(records, axes):
    runs = set()
    for index, corner in enumerate(records.corners):
        model, model_run = records.model(corner)
        cg, cg_run = records.post("cg", corner, ["cg_db_1", "cg_db_2", "cg_db_3"])
        runs |= {model_run.key, cg_run.key}
        axes.plot([value / 1e9 for value in model.frequency_hz], model.gain_db, color=f"C{index}",
                  label=f"{corner}, model")
        axes.plot([2 * (CENTRE_IN_HZ + TONE_OFFSETS_HZ[tone]) / 1e9 for tone in (1, 2, 3)],
                  [cg[f"cg_db_{tone}"] for tone in (1, 2, 3)], "o", color=f"C{index}", label=f"{corner}, extracted")
    axes.axvspan(24.0, 24.25, color="0.9", zorder=0)
    return plot(axes, ("output frequency (GHz)", "conversion gain (dB)", "Conversion gain at 0 dBm input"),
                "Lines: model. Points: transistors with doubler_core and replica_bias extracted, the cg bench's "
                f"three tones. Runs {', '.join(sorted(runs))}. Shaded: the 24.0 to 24.25 GHz carrier.", columns=2)


def power_plot(records, axes):
    for index, (corner, long) in enumerate(records.long.items()):
        axes.plot(long.pin_dbm, long.model_db, color=f"C{index}", label=f"{corner}, model")
        axes.plot(long.transistor_pin_dbm, long.transistor_db, "o", color=f"C{index}", label=f"{corner}, extracted")
    return plot(axes, ("available input power, differential (dBm)", "conversion gain at 24.12 GHz (dB)",
                       "Conversion gain against input power"),
                "Lines: model, " + "; ".join(f"{long.key}; points: {long.power_run}"
                                             for long in records.long.values()) + ".")


def rejection_plot(records, axes):
    for index, (corner, long) in enumerate(records.long.items()):
        axes.hist(long.rejection_model_db, bins=25, color=f"C{index}", alpha=0.5,
                  label=f"{corner}, model, {MODEL_SAMPLES} samples")
        axes.plot(long.rejection_transistor_db, [-0.6 - index * 0.6] * TRANSISTOR_SAMPLES, "|", color=f"C{index}",
                  markersize=12, label=f"{corner}, extracted, {TRANSISTOR_SAMPLES} samples")
    limit = records.rows["fundamental_rejection"].get("min")
    if limit is not None:
        axes.axvline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    return plot(axes, ("fundamental rejection at the differential output (dB)", "model samples",
                       "Fundamental rejection under mismatch, 0 dBm at 12.06 GHz"),
                "Histogram: model, " + "; ".join(f"{long.key} (seed {long.seed}); marks: {long.rejection_run}"
                                                 for long in records.long.values()) + ".")


# DOCUMENT

DIAGRAM = r"""           L1 {l1} nH              doubler_core                         C5
 inp ----mmm---- xp --C1--> M1 (vbn via R1)     M3/M4 drains = dp --||-- outp -> 50 ohm
              '----C3--> M3 (vbp via R3)                |
                                                        L3 {l3} nH, tank at 24 GHz
 inn ----mmm---- xn --C2--> M2 (vbn via R2)             |
           L2 {l2} nH   '--C4--> M4 (vbp via R4)  M1/M2 drains = dn --||-- outn -> 50 ohm
                                                                       C6
        M5..M8 cross-coupled across dp/dn, M9 tail    replica_bias: iref -> vbn, vbp, vbnr, vtail
        M10/M11 pull dp, dn to vdd while en is low    en --> MIP/MIN -> enb: iref open, bias off"""

PINS = [
    ["inp, inn", "input", "12.0 to 12.125 GHz differential, 0 dBm available from 100 ohm"],
    ["outp, outn", "output", "24.0 to 24.25 GHz, AC-coupled, each into 50 ohm to ground"],
    ["iref", "input", "50 uA reference current into the replica bias"],
    ["en", "input", "power-down, CMOS level on vdd: high operates, low turns the doubler off"],
    ["vdd", "supply", "1.08 to 1.32 V"],
    ["vss", "supply", "ground"],
]

CONDITIONS = [
    ["supply vdd", "1.08 to 1.32 V, 1.2 V nominal"],
    ["junction temperature", "-40 to 105 C"],
    ["input frequency", "12.0 to 12.125 GHz"],
    ["input drive", "-3 to +3 dBm available (0 dBm nominal), differential, from 100 ohm"],
    ["reference current", "50 uA, from the chip's bias block"],
    ["loads", "50 ohm from each output to ground for the rows, and stable with each output open, "
              "into 0.2 pF, 25 ohm or 200 ohm"],
]


# as the schematic writes it (2.0, 0.5)
def nanohenry(name):
    return str(round(coils()[name][0] * 1e9, 2))


def bullet(text):
    lines = paragraph(text)[:-1]
    return ["- " + lines[0], *("  " + line for line in lines[1:]), ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def introduction(records):
    out = heading("rising-octave datasheet", "=")
    out += paragraph("rising-octave is a fully differential frequency doubler for the 24 GHz FMCW radar on "
                     "IHP SG13G2. It takes the chip's 12.0 to 12.125 GHz VCO and delivers the 24.0 to 24.25 GHz "
                     "carrier into two 50 ohm loads. The core is a complementary push-push pair in sg13_lv MOS "
                     "(M1 to M4) loaded by a complementary cross-coupled negative resistance (M5 to M8), whose "
                     "current is bounded by the tail M9. A replica bias sets the core near threshold from a 50 uA "
                     "reference. doubler_core and replica_bias are drawn in Magic and placed as one hard macro, "
                     "doubler_macro, and the coils L1 to L3 lie outside it as lumped coils of Q = 12.")
    diagram = DIAGRAM.format(l1=nanohenry("XL1"), l2=nanohenry("XL2"), l3=nanohenry("XL3"))
    out += ["::", "", *("    " + line for line in diagram.splitlines()), ""]
    out += heading("Pins", "-") + [*table(["Pin", "Direction", "Function"], PINS), ""]
    out += heading("Operating conditions", "-") + [*table(["Condition", "Range"], CONDITIONS), ""]
    out += heading("Corners", "-")
    out += paragraph("The specification holds every row at these four corners unless it names fewer.")
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typ"), corner.get("cap", "typ")] for corner in records.corner_list]
    return out + table(["Corner", "MOS", "Supply (V)", "Temp (C)", "res", "cap"], lines) + [""]


def specification_section(records, lines):
    out = heading("Performance", "-")
    simulated = sorted({views_text(line["cells"]) for line in lines if line["cells"]})
    rl_views = sorted({views_text(records.views("rl", corner)) for corner in records.corners})
    out += paragraph("Every row of the specification is listed at each corner where it holds. The netlist "
                     "column gives the view of doubler_core that was simulated, and the runs simulated "
                     f"{'; '.join(simulated)}. Where a row takes mismatch samples, the value is the worst sample "
                     "at that corner. Run keys refer to the list of runs at the end.")
    out += record.table_lines(None, [("Row", "{row}"), ("Corner", "{place}"), ("Value", "{text}"), ("Limit", "{limit}"),
                                     ("Result", "{result}"), ("Netlist", "{view}"), ("Run", "{run}")], lines) + [""]
    out += paragraph("The specification states return loss on the schematic with estimated wire loads. The "
                     f"return loss figures above come from rl runs with {'; '.join(rl_views)}.")
    misses = [line for line in lines if not line["met"]]
    if not misses:
        return out + paragraph(f"All {len(lines)} figures meet their limits.")
    out += [f"{len(misses)} of {len(lines)} figures miss their limit:", ""]
    out += [f"- {line['row']} at {line['corner']}: {line['text']} against {line['limit']}" for line in misses]
    return out + [""]


def core_section(records):
    core, report = records.core, records.core.folder / "report.json"
    lines = []
    for name, row in records.core_rows.items():
        for corner in row.get("corners", records.corners):
            value = worst(records.values(name, corner, core)[0], row)
            lines.append([name, corner, format_value(value, row.get("unit", "")), limit_text(row),
                          "met" if meets(value, row) else "missed", core.key])
    checks, drawn = field(core.report, "checks", report), []
    for check in ("drc", "lvs"):
        if check in core.report["not_run"]:
            drawn.append([check.upper(), f"not run in {core.key}"])
            continue
        entry = field(checks, check, report)
        status = field(entry, "status", report)
        texts = "; ".join(item["text"] for item in entry.get("items", []) if item.get("text"))
        drawn.append([check.upper(), f"{status}, {texts}" if texts else status])

    out = heading("Drawn core", "-")
    out += paragraph("doubler_core has a sign-off configuration of its own, which judges its layout and the "
                     "whole doubler's gain with the core extracted.")
    out += [*table(["Check", "Result"], drawn), ""]
    out += [*table(["Row", "Corner", "Value", "Limit", "Result", "Run"], lines), ""]
    for picture, alt in ((LAYOUT_PICTURE, "doubler_core as drawn"), (FLOORPLAN_PICTURE, "floorplan of the doubler")):
        out += [f".. image:: {picture}", "   :width: 600", f"   :alt: {alt}", ""]
    return out


MARGIN_COLUMNS = [("Corner", "{corner}"), ("RP (ohm)", "{rp_ohm:.0f}"), ("RL (ohm)", "{rl_ohm:.0f}"),
                  ("abs(RN) idle", "{rn:.0f}"), ("R0 idle", "{load:.1f}"), ("Margin idle", "{idle:.2f}"),
                  ("RDS driven", "{rds_ohm:.0f}"), ("abs(RN) driven", "{rn_driven:.0f}"),
                  ("R0 driven", "{load_driven:.1f}"), ("Margin driven", "{driven:.2f}"),
                  ("Unloaded idle", "{unloaded_idle:.2f}"), ("Unloaded driven", "{unloaded_driven:.2f}"),
                  ("Netlist", "{netlist}"), ("Run", "{run}")]


def margin_section(records):
    lines = []
    for corner in records.corners:
        model, run = records.model(corner)
        rn = abs(model.parameters["rn_ohm"])
        lines.append({**model.parameters, **model.margin, "corner": corner, "rn": rn, "load": rn / model.margin["idle"],
                      "load_driven": model.load_ohms(), "rn_driven": abs(model.parameters["rn_driven_ohm"]),
                      "netlist": model.netlist, "run": run.key})

    out = heading("Negative-resistance margin", "-")
    out += paragraph("The load must not oscillate, so abs(RN) must stay above R0 = RDS || RP || RL, where RL is "
                     "the 100 ohm differential load and RP the parallel loss of L3. The margin is abs(RN) / R0, "
                     "idle (input off) and driven (0 dBm), from the model's .ac benches with the drains held. "
                     "The model records RDS under drive only, so the idle R0 is given as abs(RN) over the idle "
                     "margin. With both outputs open R0 falls to RDS || RP, and the unloaded margins are "
                     "abs(RN) / (RDS || RP).")
    out += record.table_lines(None, MARGIN_COLUMNS, lines) + [""]
    for prefix, text in (("", "The smallest margin is"), ("unloaded_", "With the outputs open the smallest margin is")):
        least = min(lines, key=lambda line: min(line[prefix + "idle"], line[prefix + "driven"]))
        state = "idle" if least[prefix + "idle"] <= least[prefix + "driven"] else "driven"
        out += paragraph(f"{text} {least[prefix + state]:.2f}, {state} at {least['corner']}.")
    return out


CURRENT_COLUMNS = [("Corner", "{corner}"), ("NMOS pair idle (mA)", "{nmos_pair_idle:.3f}"),
                   ("PMOS pair idle (mA)", "{pmos_pair_idle:.3f}"), ("Tail (mA)", "{tail:.3f}"),
                   ("I_N - I_P (mA)", "{in_minus_ip_ma:.3f}"), ("DC power (mW)", "{pdc_mw:.2f}"),
                   ("Settling (ns)", "{settle_ns:.1f}"), ("Netlist", "{netlist}"), ("Runs", "{runs}")]


def currents_section(records):
    lines = []
    for corner in records.corners:
        model, model_run = records.model(corner)
        cg, cg_run = records.post("cg", corner, ["pdc_mw", "in_minus_ip_ma"])
        function, function_run = records.post("function", corner, ["settle_ns"])
        netlists = [model.netlist, records.views("cg", corner)[CORE], records.views("function", corner)[CORE]]
        lines.append({"corner": corner, **model.currents, **cg, **function,
                      "runs": ", ".join(sorted({model_run.key, cg_run.key, function_run.key})),
                      "netlist": netlists[0] if len(set(netlists)) == 1 else
                      "model {}, cg {}, function {}".format(*netlists)})

    out = heading("Currents, power and bias settling", "-")
    out += paragraph("Idle currents and the tail current are from the model's operating points. DC power and "
                     "I_N - I_P (the NMOS pair's average current less the PMOS pair's) are from the cg bench "
                     "under 0 dBm drive. Settling is the time from the end of a 5 ns supply and reference ramp "
                     "until the 2f output stays within 0.5 dB of its final amplitude, from the function bench.")
    return out + record.table_lines(None, CURRENT_COLUMNS, lines) + [""]


def voltages_section(records):
    devices = [*((f"_{device}", device.upper()) for device in DEVICES), ("", "worst")]
    peaks, runs = {}, set()
    for corner in records.corners:
        peaks[corner], run = records.post("cg", corner, [f"{kind}_peak{device}_v" for device, _ in devices
                                                          for kind in ("vgs", "vgd")])
        runs.add(f"doubler_core {records.views('cg', corner)[CORE]}, {run.key}")
    peak = max(max(found["vgs_peak_v"], found["vgd_peak_v"]) for found in peaks.values())

    out = heading("Device voltages", "-")
    out += paragraph("The cg bench takes the peak magnitude of each gate-source and gate-drain voltage of M1 to M8 "
                     "over its 16-period window at 12.06 GHz and 0 dBm, from the core's inner nets. The rating is "
                     f"{RATING_V:g} V, from {RATING_SOURCE}. No separate gate-drain rating is given there, so we hold "
                     "Vgd to the same oxide limit.")
    out += table(["Device", *(f"{corner} (V)" for corner in peaks)],
                 [[name, *(f"{found[f'vgs_peak{device}_v']:.2f} / {found[f'vgd_peak{device}_v']:.2f}"
                           for found in peaks.values())] for device, name in devices]) + [""]
    return out + paragraph(f"Each cell gives Vgs / Vgd from the cg bench ({'; '.join(sorted(runs))}). The largest is "
                           f"{peak:.2f} V, {'within' if peak <= RATING_V else 'above'} the {RATING_V:g} V rating.")


# POWER-DOWN

POWER_DOWN_ROWS = ["off_current", "wake_up", "gain_after_wake_up", "en_threshold", "en_input_current"]
HOT_ROW = "off_current_hot"
MUTE_ROW = "mute_output"
MUTE_FIGURES = ["mute_outp_dbm", "mute_outn_dbm", "mute_dbm", "mute_supply_ua"]
MUTE_COLUMNS = [("Corner", "{corner}"), ("Drive (dBm)", lambda line: drive_text(line["pin"])),
                ("outp (dBm)", "{mute_outp_dbm:.1f}"), ("outn (dBm)", "{mute_outn_dbm:.1f}"),
                ("Worse (dBm)", "{mute_dbm:.1f}"), ("Supply (uA)", "{mute_supply_ua:.1f}"), ("Netlist", "{view}"),
                ("Run", "{run}")]


def power_down_section(records):
    rows, cells, missed, off = records.rows, [], [], []
    for corner in records.corners:
        line, runs = {}, set()
        for name in POWER_DOWN_ROWS:
            values, run = records.values(name, corner)
            line[name] = worst(values, rows[name])
            runs.add(run.key)
            if not meets(line[name], rows[name]):
                missed.append(f"{name} at {corner}")
        settling, run = records.post("off_current", corner, ["off_settle_ns"], log="run.log")
        threshold, _ = records.post("en_input", corner, ["en_threshold_v"], log="run.log")
        views = {records.views(bench, corner)[CORE] for bench in ("off_current", "wake_up", "en_input")}
        cells.append([corner, f"{line['off_current']:.2g}", f"{settling['off_settle_ns']:.0f}",
                      f"{line['wake_up']:.1f}", f"{line['gain_after_wake_up']:.2f}",
                      f"{line['en_threshold']:.3f} ({threshold['en_threshold_v']:.3f} V)",
                      f"{line['en_input_current']:.3g}", ", ".join(sorted(views)), ", ".join(sorted(runs | {run.key}))])
        off.append(line["off_current"])

    row = rows[HOT_ROW]
    for corner in row.get("corners", records.corners):
        values, run = records.values(HOT_ROW, corner)
        settling, _ = records.post("off_current", corner, ["off_settle_ns"], log="run.log", at=row["at"])
        cells.append([place_text(corner, row), f"{worst(values, row):.2g}", f"{settling['off_settle_ns']:.0f}",
                      *["not run"] * 4, records.views("off_current", corner)[CORE], run.key])
        if not meets(worst(values, row), row):
            missed.append(f"{HOT_ROW} at {place_text(corner, row)}")

    mute = []
    pins = records.rows[MUTE_ROW].get("at", {}).get("pin")
    if not pins:
        raise RecordError(f"{CONFIG}: row {MUTE_ROW} names no input powers")
    for corner in records.corners:
        for pin in pins:
            found, run = records.post("mute", corner, MUTE_FIGURES, at={"pin": pin})
            if abs(found["mute_dbm"] - max(found["mute_outp_dbm"], found["mute_outn_dbm"])) > 0.01:
                raise RecordError(f"{run.folder}: mute at {corner}, {pin:+g} dBm: mute_dbm "
                                  f"{found['mute_dbm']} is not the worse port")
            for value in records.values(MUTE_ROW, corner, at={"pin": pin})[0]:
                if abs(found["mute_dbm"] - value) > 0.01:
                    raise RecordError(f"{run.folder}: mute at {corner}, {pin:+g} dBm: mute_dbm {found['mute_dbm']} "
                                      f"is not the {MUTE_ROW} row's {value}")
            mute.append({"corner": corner, "pin": pin, **found, "run": run.key,
                         "view": records.views("mute", corner)[CORE]})

    out = heading("Power-down", "-")
    out += paragraph("en is a CMOS-level input on vdd, high for operation and low for power-down. With en low, "
                     "the inverter MIP/MIN in replica_bias drives enb high. The PMOS switch MSI then opens the "
                     "reference path from iref, so the pin rises to the rail of the chip's reference mirror, and "
                     "small switches pull ir, vbn, vtail and vbnr to vss and gp, gs and vbp to vdd, which turns "
                     "off every mirror, the replicas and the core's tail. In doubler_core, M10 and M11 pull dp and "
                     "dn to vdd, so the tank and the output capacitors do not float. When en rises, the replica "
                     "currents recharge the bias capacitors, and that sets the wake-up time.")
    out += paragraph("The off current is the supply current plus the current into iref with the tone off, read at "
                     "the end of a 3 us run after en falls, where it has stayed within 10 % of its final value "
                     "over the last microsecond. Its settling time runs from en's fall until it stays within "
                     "those 10 %. The power-down benches take iref from a PMOS mirror on a supply of its own, as "
                     "on the chip. Wake-up runs from the end of en's 100 ps rise, with the 0 dBm tone on, until "
                     "the 24.12 GHz amplitude stays within 0.5 dB of its final value, and the gain after wake-up "
                     "is taken over the last 16 periods of the 40 ns record. The en threshold is the voltage at "
                     "the pin where enb crosses vdd/2, with en swept from vss to vdd through 1 kohm and the tone "
                     "off, and the input current is the largest DC current into en over that sweep.")
    out += table(["Corner", "Off current (uA)", "Off settling (ns)", "Wake-up (ns)", "Gain after wake-up (dB)",
                  "en threshold (vdd)", "en input current (nA)", "Netlist", "Runs"], cells) + [""]
    limits = {name: limit_text(rows[name]) for name in [*POWER_DOWN_ROWS, HOT_ROW, MUTE_ROW]}
    out += paragraph(f"The limits are {limits['off_current']} off current at every corner and at ff, 1.32 V and "
                     f"105 C, the corner of the most leakage ({HOT_ROW}), {limits['wake_up']} wake-up, "
                     f"{limits['gain_after_wake_up']} gain after wake-up, a threshold {limits['en_threshold']} "
                     f"(the window of VIL and VIH) and {limits['en_input_current']} into en. "
                     + (f"Missed: {', '.join(missed)}." if missed else "All are met."))

    out += paragraph("With en low and the tone on, the 24.12 GHz power into each 50 ohm load and the supply "
                     "current are taken over the last 16 periods of a 6 ns run:")
    out += record.table_lines(None, MUTE_COLUMNS, mute) + [""]
    supply = [line["mute_supply_ua"] for line in mute]
    out += paragraph(f"With the tone on the supply draws {min(supply):.3g} to {max(supply):.3g} uA while en is low, "
                     f"against at most {max(off):.2g} uA with the tone off at the "
                     "four corners, so the off current holds only while the VCO is stopped.")
    row = rows[MUTE_ROW]
    failing = [line for line in mute if not meets(line["mute_dbm"], row)]
    goal = "stretch row" if row.get("stretch") else "row"
    if not failing:
        return out + paragraph(f"The mute {goal} ({MUTE_ROW}, {limit_text(row)}) is met at every corner and drive.")
    worse = {"outn" if line["mute_outn_dbm"] >= line["mute_outp_dbm"] else "outp" for line in mute}
    port = (f"{worse.pop()} is the worse port everywhere" if len(worse) == 1
            else "the worse port changes with corner and drive")
    highest = [max((line for line in failing if line["pin"] == pin), key=lambda line: line["mute_dbm"])
               for pin in sorted({line["pin"] for line in failing})]
    highest = and_list([f"{line['mute_dbm']:.1f} dBm at {drive_text(line['pin'])} dBm drive ({line['corner']})"
                        for line in highest])
    return out + paragraph(f"The mute {goal} ({MUTE_ROW}, {limit_text(row)}) is not met. {len(failing)} of {len(mute)} "
                     f"figures miss it, the worst being {highest}, and {port}. As the design notes explain (section "
                     "Power-down), the gates still swing about 0.7 V past the rails under drive with the bias "
                     "off, and M1 and M2 conduct on the peaks into dn. What remains is not a difference between "
                     "dp and dn, so a switch across the tank cannot short it. An 8 um PMOS across dp and dn on "
                     "en, tried on the schematic at typical and 0 dBm, moved the worse port by 1.2 dB and "
                     "was not built. The row gates nothing.")


# RECORDS BESIDE THE DATASHEET

# in the order of the list
BESIDE = ["drive_rejection", "drive_peaks", "merged", "routing_budget", "supply_drop", "rfmode", "crossings", "coils"]


def headline(name, data):
    lines, summary = data["lines"], data["summary"]
    if name == "drive_rejection":
        drives = and_list([drive_text(pin) for pin in sorted({line["pin_dbm"] for line in lines})])
        return (f"the worst fundamental rejection at {drives} dBm is {min(line['fr_db'] for line in lines):.1f} dB at "
                f"the differential output and {min(line['fr_port_db'] for line in lines):.1f} dB at the worse single "
                "port")
    if name == "drive_peaks":
        if summary["rating_v"] != RATING_V:
            raise RecordError(f"drive_peaks.json: rating {summary['rating_v']} V, the datasheet's is {RATING_V:g} V")
        peak = max(line["worst_v"] for line in lines if line["pin_dbm"] == summary["absolute_maximum_dbm"])
        return (f"the absolute maximum drive is {summary['absolute_maximum_dbm']:+g} dBm available, where the largest "
                f"peak Vgs, Vgd or Vds is {peak:.2f} V against the {summary['rating_v']:g} V rating")
    if name == "merged":
        return (f"the largest imbalance is {summary['worst_db']['single']:.2f} dB with the single fingers that the "
                f"sign-off simulates and {summary['worst_db']['merged']:.2f} dB with the fingers merged")
    if name == "routing_budget":
        return (f"either output's route may carry {summary['budget_ff']:.0f} fF more than the other's before the "
                f"imbalance leaves {summary['limit_db']:g} dB. {record.macro_budget_text(summary).rstrip('.')}")
    if name == "supply_drop":
        return (f"the floorplan allows {summary['allowed_mv']:.1f} mV between the grounds, or the supplies, of "
                "replica_bias and doubler_core")
    if name == "rfmode":
        moves = [line["rf"] - line["plain"] for line in lines if line["figure"] == "cg.cg_min_db"]
        return ("the sign-off simulates the kit's plain MOS form (rfmode=0), and with the RF form the worst gain over "
                f"the band moves by {min(moves):+.2f} to {max(moves):+.2f} dB")
    if name == "crossings":
        return (f"{len(lines)} crossings of process, supply and temperature, where the worst gain over the band is "
                f"{min(line['cg_min_db'] for line in lines):.2f} dB at 0 dBm and "
                f"{min(line['cg_min_drive_db'] for line in lines):.2f} dB at the ends of the drive range")
    return f"{len({line['sweep'] for line in lines})} sweeps that move one quantity of L1 to L3 at a time"


def beside_section(records):
    out = heading("Records beside the datasheet", "-")
    out += paragraph("These figures come from runs outside the sign-off. Each is kept as a record with a page of "
                     "its own, named here by its title and the make target that writes it, which gives the runs "
                     "and the whole tables.")
    for name in BESIDE:
        # a record whose lines are by corner covers every corner of the specification
        data = record.load(records.folder / f"{name}.json", name)
        corners = {line.get("corner") for line in data["lines"]}
        missing = [corner for corner in records.corners if corner not in corners]
        if None not in corners and missing:
            raise RecordError(f"{records.folder / name}.json: no lines at {', '.join(missing)}")
        misses = sum(len(line.get("missed", [])) for line in data["lines"])
        target = data["generator"].split(" (")[0]
        try:
            text = f"{record.RECORDS[name].title} ({target}): {headline(name, data)}"
        except (KeyError, TypeError, ValueError) as failure:
            raise RecordError(f"{records.folder / name}.json: {failure!r}") from None
        out += bullet(text + (f". {misses} figures miss their limit there." if misses else "."))
    return out


def curves_section(records):
    out = heading("Curves", "-")
    out += paragraph("Lines are the model and points the transistors with doubler_core and replica_bias extracted. Each plot names "
                     "the runs that made it.")
    captions = {"frequency": "Conversion gain against output frequency at each corner.",
                "power": f"Conversion gain against input power at {', '.join(records.long)}.",
                "rejection": (f"Fundamental rejection of {MODEL_SAMPLES} model samples against "
                              f"{TRANSISTOR_SAMPLES} transistor samples at {', '.join(records.long)}.")}
    for name, picture in PLOTS.items():
        out += [f".. figure:: {picture}", "   :width: 600", "", f"   {captions[name]}", ""]
    return out


def porting_section(records, specification):
    typical, _ = records.model("typical")
    gains = {line["corner"]: line["value"] for line in specification if line["row"] == "conversion_gain"}
    rejections = [line["value"] for line in specification if line["row"] == "fundamental_rejection"]
    power = next(line["value"] for line in specification if line["row"] == "dc_power")
    losses = [line["value"] for line in specification if line["row"] == "return_loss"]
    worst_corner = min(gains, key=gains.get)
    idle = [records.model(corner)[0].currents["nmos_pair_idle"] for corner in records.corners]

    # letter's eq. (10): gain goes as R0 RN / (RN - R0), here with the coil's loss taken away
    rds, rp, rl = (typical.parameters[name] for name in ("rds_ohm", "rp_ohm", "rl_ohm"))
    rn = abs(typical.parameters["rn_driven_ohm"])
    load = typical.load_ohms()
    lossless = 1 / (1 / rds + 1 / rl)
    if rn > lossless:
        boost = 20 * math.log10((lossless * rn / (rn - lossless)) / (load * rn / (rn - load)))
        coil = (f"Without that loss R0 would be {lossless:.0f} ohm and the margin {rn / lossless:.2f}, and the "
                f"letter's peak-gain equation (section 2.2, eq. (10)) puts the gain {boost:.1f} dB higher. This is "
                f"a calculation from the typical model parameters, not a simulation.")
    else:
        coil = (f"Without that loss R0 would be {lossless:.0f} ohm, above abs(RN) = {rn:.0f} ohm, and the load "
                f"would oscillate at typical under drive (letter, section 2.2), so the coil's loss is part of the "
                f"stability margin. This is a calculation from the typical model parameters, not a simulation.")

    out = heading("Porting note", "-")
    out += paragraph(f"The technique comes from {LETTER}. That design doubles to 48 GHz in 65 nm CMOS. The letter "
                     "reports -6.1 dB of measured conversion gain (-5.2 dB simulated), fundamental rejection above "
                     "29.5 dB, and 16 mW from 1.2 V with 11.5 mA in the core and 1.8 mA in the negative resistance "
                     "(section 3). Figures called ours below come from the runs of this datasheet. We ran no "
                     "version of rising-octave without each change, so the effect of each change is argued from "
                     "our figures and the letter's equations, not measured.")
    out += [*bullet("The lower fT of the 0.13 um sg13_lv devices sets 24 GHz, half the letter's output frequency, so "
            f"the doubler works from a 12 GHz VCO and L3 ({nanohenry('XL3')} nH) tunes out a larger drain, gate and load "
            f"capacitance. Our worst gain over the band is {gains[worst_corner]:.1f} dB ({worst_corner}, extracted) "
            f"and {gains['typical']:.1f} dB at typical, against the letter's -6.1 dB at 48 GHz."),
            *bullet("The bias is near threshold from a replica, in place of the letter's fixed subthreshold gate "
            "voltages (VBN 0.4 V and VBP 0.8 V, section 2.3). The replica follows process and temperature, and "
            f"our NMOS pair idles at {min(idle):.3f} to {max(idle):.3f} mA over the four corners (model, "
            f"{typical.netlist} core). Our gain spreads by {max(gains.values()) - min(gains.values()):.1f} dB over "
            f"the corners, and our DC power at typical is {power:.1f} mW against the letter's 16 mW. The core is "
            "sized for about 3 mA, which keeps each input leg light enough for a series coil to match. Our worst "
            f"rejection over 20 mismatch samples at each corner is {min(rejections):.1f} dB, against the letter's "
            "29.5 dB measured on its chip. No run separates the bias scheme's share of it."),
            *bullet("Lumped coils of Q = 12 take the place of the letter's slow-wave shielded lines (section 2.3). "
            f"At typical under drive the loss of L3 appears as RP = {rp:.0f} ohm in R0 = {load:.0f} ohm "
            f"(model). {coil} "
            f"The input coils L1 and L2 set the input match, and our worst return loss is {max(losses):.1f} dB. "
            "make coils moves the coils' Q from 8 to 15 for gain and imbalance, and runs no rejection at "
            "another Q.")]
    return out


def render(records, command, integration):
    specification = specification_lines(records)
    runs = [(run.key, f"{run.label} ({run.folder})") for run in [records.signoff, records.core, *records.sims]]
    runs += [(long.key, f"make model CORNER={corner} ({records.model_folder / corner})")
             for corner, long in records.long.items()]
    out = [f".. Generated by {COMMAND} ({command}) with rising_octave/datasheet.py.", ".. Do not edit by hand. Runs:",
           *(f"..   {key} {text}" for key, text in runs), ""]
    out += introduction(records)
    out += specification_section(records, specification)
    out += core_section(records)
    out += integration
    out += margin_section(records)
    out += currents_section(records)
    out += voltages_section(records)
    out += power_down_section(records)
    out += beside_section(records)
    out += curves_section(records)
    out += porting_section(records, specification)

    # built files are made again from the inputs, so they are not named
    out += heading("Runs", "-") + [f"- {key}: {text}" for key, text in runs]
    for run in (records.signoff, records.core):
        field(run.report, "inputs", run.folder / "report.json")
        changed = [name for name in record.changed_inputs(run.report, records.root) if Path(name).parts[0] != "build"]
        out.append(f"- Files changed since {run.key}: {', '.join(changed)}." if changed
                   else f"- {run.key}'s inputs, built files aside, are the files this datasheet was made with.")
    out += [f"- {long.key} runs its transistor points as {long.power_run} and {long.rejection_run}."
            for long in records.long.values()]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.datasheet")
    parser.add_argument("--signoff", default="build/signoff/doubler", help=f"signoff run {CONFIG} folder")
    parser.add_argument("--core", default="build/signoff/doubler_core", help=f"signoff run {CORE_CONFIG} folder")
    parser.add_argument("--sim", action="append", default=[],
                        help="signoff sim folder whose bench runs replace the same bench and corner")
    parser.add_argument("--model", default="build/model", help="make model folder")
    parser.add_argument("--macro", default="build/signoff/doubler_macro", help="signoff run of doubler_macro")
    parser.add_argument("--lef", default="build/lef/doubler_macro.lef", help="the macro's abstract")
    parser.add_argument("--long-corners", default="typical")
    parser.add_argument("--output", default="doc/datasheet.rst")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m rising_octave.datasheet", *(argv if argv is not None else sys.argv[1:])])

    output = Path(arguments.output)
    try:
        long_corners = [corner for corner in arguments.long_corners.split(",") if corner]
        records = Records(arguments.signoff, arguments.core, arguments.sim, arguments.model, long_corners,
                          output.parent, arguments.root)
        for picture in (LAYOUT_PICTURE, FLOORPLAN_PICTURE, integration.MACRO_PICTURE):
            if not output.with_name(picture).is_file():
                raise RecordError(f"{output.with_name(picture)}: no such file")
        section = integration.integration_section(arguments.lef, arguments.macro, arguments.signoff, output.parent)
        files = {output: render(records, command, section).encode()}
        for name, draw in (("frequency", frequency_plot), ("power", power_plot), ("rejection", rejection_plot)):
            _, axes = pyplot.subplots(figsize=PLOT_SIZE)
            files[output.with_name(PLOTS[name])] = draw(records, axes)
    except RecordError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    record.write_files(files)
    return 0


if __name__ == "__main__":
    sys.exit(main())
