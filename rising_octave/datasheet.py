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

CG_FIGURES = (["pdc_mw", "in_minus_ip_ma", "cg_db_1", "cg_db_2", "cg_db_3", "vgs_peak_v", "vgd_peak_v"]
              + [f"{kind}_peak_{device}_v" for device in DEVICES for kind in ("vgs", "vgd")])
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


class DatasheetError(RecordError):
    pass


# READING


def numbers(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise DatasheetError(f"{where}: expected a list of numbers")
    if length is not None and len(values) != length:
        raise DatasheetError(f"{where}: {len(values)} values, expected {length}")
    return [json_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def numbers_in(data, names, where, label=""):
    return {name: json_number(field(data, name, where), f"{where}: {label}{name}") for name in names}


# RUN FOLDERS

class Run:
    """The records of one signoff run or signoff sim folder."""

    def __init__(self, folder, corners, simulation=False, crossing_rows=None):
        self.folder = Path(folder)
        self.corners = corners
        self.simulation = simulation
        # rows whose own supply or temperature is a crossing of their corner, and their benches
        self.crossing_rows = dict(crossing_rows or {})
        self.settings = {}
        self.values = self.read_values()
        self.benches = self.read_benches()
        self.report = None if simulation else read_json(self.folder / "report.json")
        self.key = ""

    # A supply or temperature after the corner is a crossing, not a corner of the
    # specification, unless crossing is set for a row that asks for it.
    def place(self, name, where, crossing=False):
        try:
            corner, settings, _ = record.run_place(re.sub(r"[ =]", "_", name), self.corners)
        except RecordError:
            corner = None
        if corner is None or (CROSSING & set(settings) and not crossing):
            raise DatasheetError(f"{where}: '{name}' is not a corner of the specification")
        return corner, settings

    def read_values(self):
        values = {}
        self.places = {}
        for place, line in record.values_lines(self.folder):
            corner, settings = self.place(line["where"], place, line["row"] in self.crossing_rows)
            values.setdefault((line["row"], corner), []).append(line["value"])
            self.places.setdefault((line["row"], corner), []).append((settings, line["value"]))
        if not values:
            raise DatasheetError(f"{self.folder / 'spec' / 'values.csv'}: no figures")
        return values

    def read_benches(self):
        benches = {}
        spec = self.folder / "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                corner, self.settings[run] = self.place(run.name, run, bench.name in self.crossing_rows.values())
                benches.setdefault((bench.name, corner), []).append(run)
        return benches

    def label(self):
        if self.simulation:
            benches = sorted({bench for bench, _ in self.benches})
            corners = [corner for corner in self.corners if any(key[1] == corner for key in self.benches)]
            return f"signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(corners)}"
        name = field(self.report, "name", self.folder / "report.json")
        verdict = field(self.report, "verdict", self.folder / "report.json")
        skipped = field(self.report, "not_run", self.folder / "report.json")
        text = f"signoff run signoff/{name}.toml, verdict {verdict}"
        if skipped:
            text += f", partial (not run: {', '.join(skipped)})"
        return text

    # built files are made again from the inputs, so they are not named
    def changed_inputs(self, root):
        field(self.report, "inputs", self.folder / "report.json")
        return [name for name in record.changed_inputs(self.report, root) if Path(name).parts[0] != "build"]


def views(directories):
    found = set()
    for directory in directories:
        path = directory / "cells.spice"
        try:
            cells = cell_views(path)
        except OSError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if CORE not in cells:
            raise DatasheetError(f"{path}: no {CORE}")
        found.add(tuple(sorted(cells.items())))
    if len(found) != 1:
        raise DatasheetError(f"{directories[0].parent}: the runs simulated different views")
    return dict(found.pop())


def view_mark(cells):
    return "extracted" if cells[CORE] == "extracted" else "schematic"


# each record from the last run that holds it
class Records:
    def __init__(self, signoff, core, sims, model_folder, long_corners, folder, root):
        self.root = root
        self.rows, corner_list = configuration(CONFIG, root)
        self.core_rows, _ = configuration(CORE_CONFIG, root)
        self.corner_list = corner_list
        self.corners = [corner["name"] for corner in corner_list]
        crossing_rows = {name: row["figure"].split(".")[0] for name, row in self.rows.items()
                         if {"vdd", "temp"} & set(row.get("at", {}))}
        self.signoff = Run(signoff, self.corners, crossing_rows=crossing_rows)
        self.core = Run(core, self.corners)
        self.sims = [Run(folder, self.corners, simulation=True, crossing_rows=crossing_rows) for folder in sims]
        self.runs = [self.signoff, *self.sims]
        for index, run in enumerate([self.signoff, self.core, *self.sims], 1):
            run.key = f"R{index}"
        for run, name in ((self.signoff, "doubler"), (self.core, CORE)):
            if field(run.report, "name", run.folder / "report.json") != name:
                raise DatasheetError(f"{run.folder}: a run of {run.report['name']}, expected {name}")
        self.model_folder = Path(model_folder)
        self.long = {corner: LongRecords(self.model_folder / corner, corner, f"R{len(self.runs) + 2 + index}")
                     for index, corner in enumerate(long_corners)}
        self.folder = Path(folder)
        self.beside = {name: self.record_beside(name) for name in HEADLINES}

    # a record whose lines are by corner covers every corner of the specification
    def record_beside(self, name):
        data = record.load(self.folder / f"{name}.json", name)
        corners = {line.get("corner") for line in data["lines"]}
        missing = [corner for corner in self.corners if corner not in corners]
        if None not in corners and missing:
            raise DatasheetError(f"{self.folder / name}.json: no lines at {', '.join(missing)}")
        return data

    def source(self, bench, corner):
        for run in reversed(self.runs):
            if (bench, corner) in run.benches:
                return run
        raise DatasheetError(f"no run of bench {bench} at {corner} in "
                             f"{', '.join(str(run.folder) for run in self.runs)}")

    def row_values(self, name, corner):
        bench = self.rows[name]["figure"].split(".")[0]
        run = self.source(bench, corner)
        if (name, corner) not in run.values:
            raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no {name} at {corner}")
        return run.values[(name, corner)], run

    def bench_views(self, bench, corner):
        run = self.source(bench, corner)
        return views(run.benches[(bench, corner)])

    # Rows with their own parameters (pin=3) add runs at the same corner. The figures here
    # are those of the deck's own settings, or with crossing of a row's own supply or temperature.
    def post(self, bench, corner, names, log="post.log", crossing=False):
        run = self.source(bench, corner)
        directories = [directory for directory in run.benches[(bench, corner)]
                       if bool(CROSSING & set(run.settings[directory])) == crossing]
        if not directories:
            raise DatasheetError(f"{run.folder}: no run of {bench} at {corner}"
                                 + (" with a supply or temperature of its own" if crossing else ""))
        chosen = [directory for directory in directories if directory.name == corner] or directories
        (directory, *more) = chosen
        if more:
            raise DatasheetError(f"{run.folder}: {bench} ran more than once at {corner}")
        return printed_numbers(directory / log, names), run

    def post_by_pin(self, bench, corner, names):
        run = self.source(bench, corner)
        found = {}
        for directory in run.benches[(bench, corner)]:
            pin = run.settings[directory].get("pin")
            if pin is None:
                raise DatasheetError(f"{directory}: the run's name gives no input power")
            if pin in found:
                raise DatasheetError(f"{run.folder}: {bench} ran twice at {corner} and {pin:+g} dBm")
            found[pin] = printed_numbers(directory / "post.log", names)
        return found, run

    # 0 dBm where the place sets no input power
    def row_by_pin(self, name, corner):
        _, run = self.row_values(name, corner)
        found = {}
        for settings, value in run.places[(name, corner)]:
            pin = settings.get("pin", 0.0)
            if pin in found:
                raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: {name} twice at {corner}, "
                                     f"{pin:+g} dBm")
            found[pin] = value
        return found, run

    def model(self, corner):
        run = self.source("model", corner)
        (directory, *more) = run.benches[("model", corner)]
        if more:
            raise DatasheetError(f"{run.folder}: model ran more than once at {corner}")
        return ModelRecord(directory / "model.json", corner), run


def printed_numbers(path, names):
    printed = record.printed_figures(path)
    figures = {}
    for name in names:
        if len(printed.get(name, [])) != 1:
            raise DatasheetError(f"{path}: {name} is missing or printed more than once")
        figures[name] = number(printed[name][0], f"{path}: {name}")
    return figures


class ModelRecord:
    def __init__(self, path, corner):
        data = read_json(path)
        where = str(path)
        if field(data, "corner", where) != corner:
            raise DatasheetError(f"{where}: corner '{data['corner']}', expected '{corner}'")
        pin = json_number(field(data, "pin_dbm", where), f"{where}: pin_dbm")
        if pin != 0:
            raise DatasheetError(f"{where}: model at {pin:g} dBm, the datasheet's figures are at 0 dBm")
        self.netlist = field(data, "netlist", where)
        if self.netlist not in ("extracted", "schematic"):
            raise DatasheetError(f"{where}: netlist '{self.netlist}' is neither extracted nor schematic")
        self.parameters = numbers_in(field(data, "parameters", where), PARAMETERS, where)
        self.margin = numbers_in(field(data, "margin", where), MARGINS, where, "margin ")
        self.currents = numbers_in(field(data, "currents_ma", where), CURRENTS, where)
        numbers_in(data, ("cg_model_db", "cg_transistor_db", "cg_error_db"), where)
        if not self.margin["idle"] > 0:
            raise DatasheetError(f"{where}: idle margin {self.margin['idle']:.4g} is not positive")

        # RDS is recorded under drive only, so only the driven margins can be checked
        for key, loaded, load in (("driven", True, "(RDS || RP || RL)"), ("unloaded_driven", False, "(RDS || RP)")):
            expected = abs(self.parameters["rn_driven_ohm"]) / self.load_ohms(loaded)
            if abs(self.margin[key] - expected) > MARGIN_TOLERANCE * expected:
                raise DatasheetError(f"{where}: {key.replace('_', ' ')} margin {self.margin[key]:.4g} is not "
                                     f"abs(RN) / {load} = {expected:.4g}")
        curve = field(data, "gain_vs_output_frequency", where)
        self.frequency_hz = numbers(field(curve, "frequency_hz", where), f"{where}: frequency_hz")
        self.gain_db = numbers(field(curve, "gain_db", where), f"{where}: gain_db", len(self.frequency_hz))

    # RDS || RP || RL, or RDS || RP with the outputs open
    def load_ohms(self, loaded=True):
        values = [self.parameters[name] for name in ("rds_ohm", "rp_ohm", "rl_ohm")]
        if min(values) <= 0:
            raise DatasheetError(f"RDS, RP and RL must be positive, got {values}")
        if not loaded:
            values = values[:2]
        return 1 / sum(1 / value for value in values)


# gain_vs_pin.json and rejection.json of make model
class LongRecords:
    def __init__(self, folder, corner, key):
        self.corner, self.key = corner, key
        data, path = self.read(folder / "gain_vs_pin.json")
        self.pin_dbm = numbers(field(data, "pin_dbm", path), f"{path}: pin_dbm")
        self.model_db = numbers(field(data, "model_db", path), f"{path}: model_db", len(self.pin_dbm))
        self.transistor_pin_dbm, self.transistor_db = (numbers(field(data, name, path), f"{path}: {name}",
                                                               TRANSISTOR_POWERS)
                                                       for name in ("transistor_pin_dbm", "transistor_db"))
        self.power_run = self.text(data, path)

        data, path = self.read(folder / "rejection.json")
        self.rejection_model_db = numbers(field(data, "model_db", path), f"{path}: model_db", MODEL_SAMPLES)
        self.rejection_transistor_db = numbers(field(data, "transistor_db", path), f"{path}: transistor_db",
                                               TRANSISTOR_SAMPLES)
        self.seed = field(data, "seed", path)
        if isinstance(self.seed, bool) or not isinstance(self.seed, int):
            raise DatasheetError(f"{path}: seed {self.seed!r} is not a whole number")
        self.rejection_run = self.text(data, path)

    def read(self, path):
        data = read_json(path)
        if field(data, "corner", path) != self.corner:
            raise DatasheetError(f"{path}: corner '{data['corner']}', expected '{self.corner}'")
        return data, path

    @staticmethod
    def text(data, path):
        value = field(data, "transistor_run", path)
        if not isinstance(value, str) or not value.strip():
            raise DatasheetError(f"{path}: 'transistor_run' is not a run")
        return value.strip()


# FIGURES

def place_text(corner, row):
    at = row.get("at", {})
    return ", ".join([corner] + [f"{at[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in at])


def specification_lines(records):
    lines = []
    for name, row in records.rows.items():
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", records.corners):
            values, run = records.row_values(name, corner)
            samples = row.get("samples")
            if samples and len(values) != samples:
                raise DatasheetError(f"{run.folder}: {len(values)} samples of {name} at {corner}, "
                                     f"the specification asks for {samples}")
            value = worst(values, row)
            if bench == "model":
                model, _ = records.model(corner)
                view = f"model against {model.netlist}"
            else:
                view = view_mark(records.bench_views(bench, corner))
            lines.append({"row": name, "corner": corner, "place": place_text(corner, row), "value": value,
                          "unit": row.get("unit", ""), "limit": limit_text(row), "met": meets(value, row),
                          "stretch": row.get("stretch", False), "samples": len(values) if samples else None,
                          "view": view, "run": run.key})
    return lines


def format_value(value, unit):
    text = f"{value:.2g}" if 0 < abs(value) < 0.005 else f"{value:.2f}"
    return f"{text} {unit}".rstrip()


def core_lines(records):
    lines = []
    for name, row in records.core_rows.items():
        for corner in row.get("corners", records.corners):
            if (name, corner) not in records.core.values:
                raise DatasheetError(f"{records.core.folder / 'spec' / 'values.csv'}: no {name} at {corner}")
            value = worst(records.core.values[(name, corner)], row)
            lines.append([name, corner, format_value(value, row.get("unit", "")), limit_text(row),
                          "met" if meets(value, row) else "missed", records.core.key])
    checks = field(records.core.report, "checks", records.core.folder / "report.json")
    skipped = records.core.report["not_run"]
    drawn = []
    for check in ("drc", "lvs"):
        if check in skipped:
            drawn.append([check.upper(), f"not run in {records.core.key}"])
            continue
        entry = field(checks, check, records.core.folder / "report.json")
        status = field(entry, "status", records.core.folder / "report.json")
        texts = "; ".join(item["text"] for item in entry.get("items", []) if item.get("text"))
        drawn.append([check.upper(), f"{status}, {texts}" if texts else status])
    return lines, drawn


def margin_lines(records):
    lines = []
    for corner in records.corners:
        model, run = records.model(corner)
        rn, rn_driven = abs(model.parameters["rn_ohm"]), abs(model.parameters["rn_driven_ohm"])
        lines.append({"corner": corner, "rp": model.parameters["rp_ohm"], "rl": model.parameters["rl_ohm"],
                      "rn": rn, "load": rn / model.margin["idle"], "rds": model.parameters["rds_ohm"],
                      "load_driven": model.load_ohms(), "rn_driven": rn_driven, **model.margin,
                      "netlist": model.netlist, "run": run.key})
    return lines


def current_lines(records):
    lines = []
    for corner in records.corners:
        model, model_run = records.model(corner)
        cg, cg_run = records.post("cg", corner, ["pdc_mw", "in_minus_ip_ma"])
        function, function_run = records.post("function", corner, ["settle_ns"])
        lines.append({"corner": corner, **model.currents, **cg, **function,
                      "runs": sorted({model_run.key, cg_run.key, function_run.key}),
                      "model_netlist": model.netlist,
                      "cg_view": view_mark(records.bench_views("cg", corner)),
                      "function_view": view_mark(records.bench_views("function", corner))})
    return lines


def voltage_lines(records):
    lines = []
    for corner in records.corners:
        figures, run = records.post("cg", corner, CG_FIGURES)
        lines.append({"corner": corner, "figures": figures, "run": run.key,
                      "view": view_mark(records.bench_views("cg", corner))})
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


def frequency_plot(records):
    _, axes = pyplot.subplots(figsize=PLOT_SIZE)
    runs = set()
    for index, corner in enumerate(records.corners):
        model, model_run = records.model(corner)
        cg, cg_run = records.post("cg", corner, ["cg_db_1", "cg_db_2", "cg_db_3"])
        runs |= {model_run.key, cg_run.key}
        colour = f"C{index}"
        axes.plot([value / 1e9 for value in model.frequency_hz], model.gain_db, color=colour,
                  label=f"{corner}, model")
        axes.plot([2 * (CENTRE_IN_HZ + TONE_OFFSETS_HZ[tone]) / 1e9 for tone in (1, 2, 3)],
                  [cg[f"cg_db_{tone}"] for tone in (1, 2, 3)], "o", color=colour,
                  label=f"{corner}, extracted")
    axes.axvspan(24.0, 24.25, color="0.9", zorder=0)
    return plot(axes, ("output frequency (GHz)", "conversion gain (dB)", "Conversion gain at 0 dBm input"),
                "Lines: model. Points: transistors with doubler_core and replica_bias extracted, the cg bench's "
                f"three tones. Runs {', '.join(sorted(runs))}. Shaded: the 24.0 to 24.25 GHz carrier.", columns=2)


def power_plot(records):
    _, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for index, (corner, long) in enumerate(records.long.items()):
        axes.plot(long.pin_dbm, long.model_db, color=f"C{index}", label=f"{corner}, model")
        axes.plot(long.transistor_pin_dbm, long.transistor_db, "o", color=f"C{index}", label=f"{corner}, extracted")
    return plot(axes, ("available input power, differential (dBm)", "conversion gain at 24.12 GHz (dB)",
                       "Conversion gain against input power"),
                "Lines: model, " + "; ".join(f"{long.key}; points: {long.power_run}"
                                             for long in records.long.values()) + ".")


def rejection_plot(records):
    _, axes = pyplot.subplots(figsize=PLOT_SIZE)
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
    text = f"{coils()[name][0] * 1e9:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def bullet(text):
    lines = paragraph(text)[:-1]
    return ["- " + lines[0], *("  " + line for line in lines[1:]), ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def rows_table(header, lines):
    return [*table(header, lines), ""]


def runs_text(records):
    runs = [(run.key, f"{run.label()} ({run.folder})") for run in [records.signoff, records.core, *records.sims]]
    runs += [(long.key, f"make model CORNER={corner} ({records.model_folder / corner})")
             for corner, long in records.long.items()]
    return runs


def header(records, command):
    lines = [f".. Generated by {COMMAND} ({command}) with rising_octave/datasheet.py.",
             ".. Do not edit by hand. Runs:"]
    lines += [f"..   {key} {text}" for key, text in runs_text(records)]
    return lines + [""]


def introduction():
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
    out += heading("Pins", "-") + rows_table(["Pin", "Direction", "Function"], PINS)
    out += heading("Operating conditions", "-") + rows_table(["Condition", "Range"], CONDITIONS)
    return out


def corners_section(records):
    out = heading("Corners", "-")
    out += paragraph("The specification holds every row at these four corners unless it names fewer.")
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typ"), corner.get("cap", "typ")] for corner in records.corner_list]
    return out + rows_table(["Corner", "MOS", "Supply (V)", "Temp (C)", "res", "cap"], lines)


def bench_corners(records):
    pairs = []
    for row in records.rows.values():
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", records.corners):
            if bench != "model" and (bench, corner) not in pairs:
                pairs.append((bench, corner))
    return pairs


def specification_section(records, lines):
    out = heading("Performance", "-")
    simulated = sorted({views_text(records.bench_views(bench, corner)) for bench, corner in bench_corners(records)})
    rl_views = sorted({views_text(records.bench_views("rl", corner)) for corner in records.corners})
    out += paragraph("Every row of the specification is listed at each corner where it holds. The netlist "
                     "column gives the view of doubler_core that was simulated, and the runs simulated "
                     f"{'; '.join(simulated)}. Where a row takes mismatch samples, the value is the worst sample "
                     "at that corner. Run keys refer to the list of runs at the end.")
    table_lines = []
    for line in lines:
        corner = line["place"] + (f", {line['samples']} samples" if line["samples"] else "")
        table_lines.append([line["row"], corner, format_value(line["value"], line["unit"]), line["limit"],
                            ("met" if line["met"] else "missed") + " (stretch)" * line["stretch"], line["view"],
                            line["run"]])
    out += rows_table(["Row", "Corner", "Value", "Limit", "Result", "Netlist", "Run"], table_lines)
    out += paragraph("The specification states return loss on the schematic with estimated wire loads. The "
                     f"return loss figures above come from rl runs with {'; '.join(rl_views)}.")
    misses = [line for line in lines if not line["met"]]
    if misses:
        out += [f"{len(misses)} of {len(lines)} figures miss their limit:", ""]
        out += [f"- {line['row']} at {line['corner']}: {format_value(line['value'], line['unit'])} against "
                f"{line['limit']}" for line in misses]
        out += [""]
    else:
        out += paragraph(f"All {len(lines)} figures meet their limits.")
    return out


def core_section(records):
    lines, drawn = core_lines(records)
    out = heading("Drawn core", "-")
    out += paragraph("doubler_core has a sign-off configuration of its own, which judges its layout and the "
                     "whole doubler's gain with the core extracted.")
    out += rows_table(["Check", "Result"], drawn)
    out += rows_table(["Row", "Corner", "Value", "Limit", "Result", "Run"], lines)
    for picture, alt in ((LAYOUT_PICTURE, "doubler_core as drawn"), (FLOORPLAN_PICTURE, "floorplan of the doubler")):
        out += [f".. image:: {picture}", "   :width: 600", f"   :alt: {alt}", ""]
    return out


MARGIN_COLUMNS = [("Corner", "{corner}"), ("RP (ohm)", "{rp:.0f}"), ("RL (ohm)", "{rl:.0f}"),
                  ("abs(RN) idle", "{rn:.0f}"), ("R0 idle", "{load:.1f}"), ("Margin idle", "{idle:.2f}"),
                  ("RDS driven", "{rds:.0f}"), ("abs(RN) driven", "{rn_driven:.0f}"),
                  ("R0 driven", "{load_driven:.1f}"), ("Margin driven", "{driven:.2f}"),
                  ("Unloaded idle", "{unloaded_idle:.2f}"), ("Unloaded driven", "{unloaded_driven:.2f}"),
                  ("Netlist", "{netlist}"), ("Run", "{run}")]


def margin_section(lines):
    out = heading("Negative-resistance margin", "-")
    out += paragraph("The load must not oscillate, so abs(RN) must stay above R0 = RDS || RP || RL, where RL is "
                     "the 100 ohm differential load and RP the parallel loss of L3. The margin is abs(RN) / R0, "
                     "idle (input off) and driven (0 dBm), from the model's .ac benches with the drains held. "
                     "The model records RDS under drive only, so the idle R0 is given as abs(RN) over the idle "
                     "margin. With both outputs open R0 falls to RDS || RP, and the unloaded margins are "
                     "abs(RN) / (RDS || RP).")
    out += record_table(lines, MARGIN_COLUMNS)
    least = min(lines, key=lambda line: min(line["idle"], line["driven"]))
    state = "idle" if least["idle"] <= least["driven"] else "driven"
    out += paragraph(f"The smallest margin is {least[state]:.2f}, {state} at {least['corner']}.")
    least = min(lines, key=lambda line: min(line["unloaded_idle"], line["unloaded_driven"]))
    state = "idle" if least["unloaded_idle"] <= least["unloaded_driven"] else "driven"
    out += paragraph(f"With the outputs open the smallest margin is {least['unloaded_' + state]:.2f}, {state} at "
                     f"{least['corner']}.")
    return out


def netlists_text(line):
    netlists = {line["model_netlist"], line["cg_view"], line["function_view"]}
    if len(netlists) == 1:
        return netlists.pop()
    return f"model {line['model_netlist']}, cg {line['cg_view']}, function {line['function_view']}"


CURRENT_COLUMNS = [("Corner", "{corner}"), ("NMOS pair idle (mA)", "{nmos_pair_idle:.3f}"),
                   ("PMOS pair idle (mA)", "{pmos_pair_idle:.3f}"), ("Tail (mA)", "{tail:.3f}"),
                   ("I_N - I_P (mA)", "{in_minus_ip_ma:.3f}"), ("DC power (mW)", "{pdc_mw:.2f}"),
                   ("Settling (ns)", "{settle_ns:.1f}"), ("Netlist", netlists_text),
                   ("Runs", lambda line: ", ".join(line["runs"]))]


def currents_section(lines):
    out = heading("Currents, power and bias settling", "-")
    out += paragraph("Idle currents and the tail current are from the model's operating points. DC power and "
                     "I_N - I_P (the NMOS pair's average current less the PMOS pair's) are from the cg bench "
                     "under 0 dBm drive. Settling is the time from the end of a 5 ns supply and reference ramp "
                     "until the 2f output stays within 0.5 dB of its final amplitude, from the function bench.")
    return out + record_table(lines, CURRENT_COLUMNS)


def voltages_section(lines):
    out = heading("Device voltages", "-")
    out += paragraph("The cg bench takes the peak magnitude of each gate-source and gate-drain voltage of M1 to M8 "
                     "over its 16-period window at 12.06 GHz and 0 dBm, from the core's inner nets. The rating is "
                     f"{RATING_V:g} V, from {RATING_SOURCE}. No separate gate-drain rating is given there, so we hold "
                     "Vgd to the same oxide limit.")
    table_lines = []
    for device in DEVICES:
        cells = [f"{line['figures'][f'vgs_peak_{device}_v']:.2f} / {line['figures'][f'vgd_peak_{device}_v']:.2f}"
                 for line in lines]
        table_lines.append([device.upper(), *cells])
    table_lines.append(["worst", *(f"{line['figures']['vgs_peak_v']:.2f} / {line['figures']['vgd_peak_v']:.2f}"
                                   for line in lines)])
    out += rows_table(["Device", *(f"{line['corner']} (V)" for line in lines)], table_lines)
    peak = max(max(line["figures"]["vgs_peak_v"], line["figures"]["vgd_peak_v"]) for line in lines)
    within = "within" if peak <= RATING_V else "above"
    runs = "; ".join(sorted({f"doubler_core {line['view']}, {line['run']}" for line in lines}))
    out += paragraph(f"Each cell gives Vgs / Vgd from the cg bench ({runs}). The largest is {peak:.2f} V, {within} "
                     f"the {RATING_V:g} V rating.")
    return out


# POWER-DOWN

POWER_DOWN_ROWS = ["off_current", "wake_up", "gain_after_wake_up", "en_threshold", "en_input_current"]
HOT_ROW = "off_current_hot"
MUTE_ROW = "mute_output"
MUTE_FIGURES = ["mute_outp_dbm", "mute_outn_dbm", "mute_dbm", "mute_supply_ua"]


def power_down_lines(records):
    lines = []
    for corner in records.corners:
        line = {"corner": corner, "runs": set(), "views": set()}
        for name in POWER_DOWN_ROWS:
            values, run = records.row_values(name, corner)
            line[name] = worst(values, records.rows[name])
            line["runs"].add(run.key)
        settling, run = records.post("off_current", corner, ["off_settle_ns"], log="run.log")
        threshold, _ = records.post("en_input", corner, ["en_threshold_v"], log="run.log")
        line.update(settling, **threshold)
        line["runs"].add(run.key)
        for bench in ("off_current", "wake_up", "en_input"):
            line["views"].add(view_mark(records.bench_views(bench, corner)))
        lines.append(line)

    row = records.rows[HOT_ROW]
    hot = []
    for corner in row.get("corners", records.corners):
        values, run = records.row_values(HOT_ROW, corner)
        settling, _ = records.post("off_current", corner, ["off_settle_ns"], log="run.log", crossing=True)
        hot.append({"place": place_text(corner, row), "value": worst(values, row), **settling, "run": run.key,
                    "view": view_mark(records.bench_views("off_current", corner))})

    mute = []
    pins = records.rows[MUTE_ROW].get("at", {}).get("pin")
    if not pins:
        raise DatasheetError(f"{CONFIG}: row {MUTE_ROW} names no input powers")
    for corner in records.corners:
        figures, run = records.post_by_pin("mute", corner, MUTE_FIGURES)
        rows, _ = records.row_by_pin(MUTE_ROW, corner)
        for pin in pins:
            if pin not in figures or pin not in rows:
                raise DatasheetError(f"{run.folder}: no mute run or {MUTE_ROW} at {corner}, {pin:+g} dBm")
            found = figures[pin]
            if abs(found["mute_dbm"] - max(found["mute_outp_dbm"], found["mute_outn_dbm"])) > 0.01:
                raise DatasheetError(f"{run.folder}: mute at {corner}, {pin:+g} dBm: mute_dbm "
                                     f"{found['mute_dbm']} is not the worse port")
            if abs(found["mute_dbm"] - rows[pin]) > 0.01:
                raise DatasheetError(f"{run.folder}: mute at {corner}, {pin:+g} dBm: mute_dbm {found['mute_dbm']} "
                                     f"is not the {MUTE_ROW} row's {rows[pin]}")
            mute.append({"corner": corner, "pin": pin, **found, "run": run.key,
                         "view": view_mark(records.bench_views("mute", corner))})
    return lines, hot, mute


MUTE_COLUMNS = [("Corner", "{corner}"), ("Drive (dBm)", lambda line: drive_text(line["pin"])),
                ("outp (dBm)", "{mute_outp_dbm:.1f}"), ("outn (dBm)", "{mute_outn_dbm:.1f}"),
                ("Worse (dBm)", "{mute_dbm:.1f}"), ("Supply (uA)", "{mute_supply_ua:.1f}"), ("Netlist", "{view}"),
                ("Run", "{run}")]


def power_down_section(records):
    lines, hot, mute = power_down_lines(records)
    rows = records.rows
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
    table_lines = []
    for line in lines:
        table_lines.append([line["corner"], f"{line['off_current']:.2g}",
                            f"{line['off_settle_ns']:.0f}", f"{line['wake_up']:.1f}",
                            f"{line['gain_after_wake_up']:.2f}",
                            f"{line['en_threshold']:.3f} ({line['en_threshold_v']:.3f} V)",
                            f"{line['en_input_current']:.3g}", ", ".join(sorted(line["views"])),
                            ", ".join(sorted(line["runs"]))])
    for line in hot:
        table_lines.append([line["place"], f"{line['value']:.2g}", f"{line['off_settle_ns']:.0f}",
                            "not run", "not run", "not run", "not run", line["view"], line["run"]])
    out += rows_table(["Corner", "Off current (uA)", "Off settling (ns)", "Wake-up (ns)", "Gain after wake-up (dB)",
                       "en threshold (vdd)", "en input current (nA)", "Netlist", "Runs"], table_lines)
    limits = {name: limit_text(rows[name]) for name in [*POWER_DOWN_ROWS, HOT_ROW, MUTE_ROW]}
    missed = [f"{name} at {line['corner']}" for line in lines for name in POWER_DOWN_ROWS
              if not meets(line[name], rows[name])]
    missed += [f"{HOT_ROW} at {line['place']}" for line in hot if not meets(line["value"], rows[HOT_ROW])]
    out += paragraph(f"The limits are {limits['off_current']} off current at every corner and at ff, 1.32 V and "
                     f"105 C, the corner of the most leakage ({HOT_ROW}), {limits['wake_up']} wake-up, "
                     f"{limits['gain_after_wake_up']} gain after wake-up, a threshold {limits['en_threshold']} "
                     f"(the window of VIL and VIH) and {limits['en_input_current']} into en. "
                     + (f"Missed: {', '.join(missed)}." if missed else "All are met."))

    out += paragraph("With en low and the tone on, the 24.12 GHz power into each 50 ohm load and the supply "
                     "current are taken over the last 16 periods of a 6 ns run:")
    out += record_table(mute, MUTE_COLUMNS)
    supply = [line["mute_supply_ua"] for line in mute]
    out += paragraph(f"With the tone on the supply draws {min(supply):.3g} to {max(supply):.3g} uA while en is low, "
                     f"against at most {max(line['off_current'] for line in lines):.2g} uA with the tone off at the "
                     "four corners, so the off current holds only while the VCO is stopped.")
    out += mute_text(mute, rows[MUTE_ROW])
    return out


def mute_text(mute, row):
    failing = [line for line in mute if not meets(line["mute_dbm"], row)]
    goal = "stretch row" if row.get("stretch") else "row"
    if not failing:
        return paragraph(f"The mute {goal} ({MUTE_ROW}, {limit_text(row)}) is met at every corner and drive.")
    worse = {"outn" if line["mute_outn_dbm"] >= line["mute_outp_dbm"] else "outp" for line in mute}
    port = (f"{worse.pop()} is the worse port everywhere" if len(worse) == 1
            else "the worse port changes with corner and drive")
    by_pin = {}
    for line in failing:
        if line["pin"] not in by_pin or line["mute_dbm"] > by_pin[line["pin"]]["mute_dbm"]:
            by_pin[line["pin"]] = line
    highest = and_list([f"{line['mute_dbm']:.1f} dBm at {drive_text(pin)} dBm drive ({line['corner']})"
                        for pin, line in sorted(by_pin.items())])
    return paragraph(f"The mute {goal} ({MUTE_ROW}, {limit_text(row)}) is not met. {len(failing)} of {len(mute)} "
                     f"figures miss it, the worst being {highest}, and {port}. As the design notes explain (section "
                     "Power-down), the gates still swing about 0.7 V past the rails under drive with the bias "
                     "off, and M1 and M2 conduct on the peaks into dn. What remains is not a difference between "
                     "dp and dn, so a switch across the tank cannot short it. An 8 um PMOS across dp and dn on "
                     "en, tried on the schematic at typical and 0 dBm, moved the worse port by 1.2 dB and "
                     "was not built. The row gates nothing.")


def record_table(lines, columns):
    return [*record.table_lines(None, columns, lines), ""]


# RECORDS BESIDE THE DATASHEET

def worst_line(data, key, pick=min):
    return pick(data["lines"], key=lambda line: line[key])


def drives(data):
    return and_list([drive_text(pin) for pin in sorted({line["pin_dbm"] for line in data["lines"]})])


def rf_moves(data):
    moves = [line["rf"] - line["plain"] for line in data["lines"] if line["figure"] == "cg.cg_min_db"]
    return f"{min(moves):+.2f} to {max(moves):+.2f}"


def peak_at_maximum(data):
    if data["summary"]["rating_v"] != RATING_V:
        raise DatasheetError(f"drive_peaks.json: rating {data['summary']['rating_v']} V, the datasheet's is "
                             f"{RATING_V:g} V")
    maximum = data["summary"]["absolute_maximum_dbm"]
    return max(line["worst_v"] for line in data["lines"] if line["pin_dbm"] == maximum)


# the headline of each record, in the order of the list
HEADLINES = {
    "drive_rejection": lambda data: (
        f"the worst fundamental rejection at {drives(data)} dBm is {worst_line(data, 'fr_db')['fr_db']:.1f} dB at the "
        f"differential output and {worst_line(data, 'fr_port_db')['fr_port_db']:.1f} dB at the worse single port"),
    "drive_peaks": lambda data: (
        f"the absolute maximum drive is {data['summary']['absolute_maximum_dbm']:+g} dBm available, where the largest "
        f"peak Vgs, Vgd or Vds is {peak_at_maximum(data):.2f} V against the {data['summary']['rating_v']:g} V rating"),
    "merged": lambda data: (
        f"the largest imbalance is {data['summary']['worst_db']['single']:.2f} dB with the single fingers that the "
        f"sign-off simulates and {data['summary']['worst_db']['merged']:.2f} dB with the fingers merged"),
    "routing_budget": lambda data: (
        f"either output's route may carry {data['summary']['budget_ff']:.0f} fF more than the other's before the "
        f"imbalance leaves {data['summary']['limit_db']:g} dB"),
    "supply_drop": lambda data: (
        f"the floorplan allows {data['summary']['allowed_mv']:.1f} mV between the grounds, or the supplies, of "
        "replica_bias and doubler_core"),
    "rfmode": lambda data: (
        "the sign-off simulates the kit's plain MOS form (rfmode=0), and with the RF form the worst gain over the "
        f"band moves by {rf_moves(data)} dB"),
    "crossings": lambda data: (
        f"{len(data['lines'])} crossings of process, supply and temperature, where the worst gain over the band is "
        f"{worst_line(data, 'cg_min_db')['cg_min_db']:.2f} dB at 0 dBm and "
        f"{worst_line(data, 'cg_min_drive_db')['cg_min_drive_db']:.2f} dB at the ends of the drive range"),
    "coils": lambda data: (
        f"{len({line['sweep'] for line in data['lines']})} sweeps that move one quantity of L1 to L3 at a time"),
}


def beside_section(records):
    out = heading("Records beside the datasheet", "-")
    out += paragraph("These figures come from runs outside the sign-off. Each is kept as a record with a page of "
                     "its own, named here by its title and the make target that writes it, which gives the runs "
                     "and the whole tables.")
    for name, headline in HEADLINES.items():
        data = records.beside[name]
        misses = sum(len(line.get("missed", [])) for line in data["lines"])
        target = data["generator"].split(" (")[0]
        try:
            text = f"{record.RECORDS[name].title} ({target}): {headline(data)}"
        except (KeyError, TypeError, ValueError) as failure:
            raise DatasheetError(f"{records.folder / name}.json: {failure!r}") from None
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


def runs_section(records):
    out = heading("Runs", "-")
    lines = []
    for key, text in runs_text(records):
        lines.append(f"- {key}: {text}")
    for run in (records.signoff, records.core):
        changed = run.changed_inputs(records.root)
        if changed:
            lines.append(f"- Files changed since {run.key}: {', '.join(changed)}.")
        else:
            lines.append(f"- {run.key}'s inputs, built files aside, are the files this datasheet was made with.")
    for corner, long in records.long.items():
        lines.append(f"- {long.key} runs its transistor points as {long.power_run} and {long.rejection_run}.")
    return out + lines + [""]


def render(records, command, integration=()):
    specification = specification_lines(records)
    out = header(records, command)
    out += introduction()
    out += corners_section(records)
    out += specification_section(records, specification)
    out += core_section(records)
    out += list(integration)
    out += margin_section(margin_lines(records))
    out += currents_section(current_lines(records))
    out += voltages_section(voltage_lines(records))
    out += power_down_section(records)
    out += beside_section(records)
    out += curves_section(records)
    out += porting_section(records, specification)
    out += runs_section(records)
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
        if not long_corners:
            raise DatasheetError("no corner for the long records")
        records = Records(arguments.signoff, arguments.core, arguments.sim, arguments.model, long_corners,
                          output.parent, arguments.root)
        unknown = [corner for corner in long_corners if corner not in records.corners]
        if unknown:
            raise DatasheetError(f"long records at {', '.join(unknown)}, which is no corner of the specification")
        for picture in (output.with_name(LAYOUT_PICTURE), output.with_name(FLOORPLAN_PICTURE),
                        output.with_name(integration.MACRO_PICTURE)):
            if not picture.is_file():
                raise DatasheetError(f"{picture}: no such file")
        section = integration.integration_section(arguments.lef, arguments.macro, arguments.signoff, output.parent)
        files = {output: render(records, command, section).encode()}
        files[output.with_name(PLOTS["frequency"])] = frequency_plot(records)
        files[output.with_name(PLOTS["power"])] = power_plot(records)
        files[output.with_name(PLOTS["rejection"])] = rejection_plot(records)
    except RecordError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    record.write_files(files)
    return 0


if __name__ == "__main__":
    sys.exit(main())
