"""Gain and imbalance of the core's two extracted forms, single fingers and fingers merged, side by side."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from rising_octave.crossings import (VALUES_COLUMNS, CrossingError, cell_views, json_number, limit_text, meets, number,
                                     paragraph, printed_figures, read_json, record_field, run_folder, spec_rows, table,
                                     values_lines, write_together)

COMMAND = "make merged"
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
DRIVES = (-3.0, 0.0, 3.0)
FORMS = ("single", "merged")
# figure in the table: row at 0 dBm, row at -3 and +3 dBm
ROWS = {"gain": ("conversion_gain", "conversion_gain_drive"),
        "imbalance": ("amplitude_imbalance", "amplitude_imbalance_drive")}
RATIO = "outp_over_outn_db"
PLACE = re.compile(r"^(?P<corner>\w+)(?P<settings>( \w+=\S+)*)$")
MOS_LINE = re.compile(r"^x\S*( \S+){4} sg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)
CORE = "doubler_core"
GENERATOR = f"{COMMAND} (rising_octave/merged.py)"
FIGURES = [f"{figure}_{form}_db" for figure in ("gain", "imbalance") for form in FORMS]


class MergedError(CrossingError):
    pass


def place_drive(where, path):
    """(corner, input power) of a place such as 'typical band=0.0 pin=-3.0'; no pin is 0 dBm."""
    match = PLACE.match(where)
    if not match:
        raise MergedError(f"{path}: place '{where}' not understood")
    settings = dict(word.split("=", 1) for word in match["settings"].split())
    unknown = set(settings) - {"band", "pin"}
    if unknown:
        raise MergedError(f"{path}: place '{where}' sets {', '.join(sorted(unknown))}")
    return match["corner"], number(settings.get("pin", "0"), f"{path}: pin of '{where}'", MergedError)


def read_values(folder):
    """{(row, corner, pin): [(value, where)]} from signoff sim's spec/values.csv."""
    path, lines = values_lines(folder, MergedError)
    found = {}
    for line_number, line in enumerate(lines, 2):
        where = f"{path}:{line_number}"
        if None in line or any(line[column] is None for column in VALUES_COLUMNS):
            raise MergedError(f"{where}: not {len(VALUES_COLUMNS)} columns")
        corner, pin = place_drive(line["where"], where)
        found.setdefault((line["row"], corner, pin), []).append(
            (number(line["value"], where, MergedError), line["where"]))
    return found


def core_form(folder, where):
    """'single' or 'merged', from the MOS lines of the core that the run simulated."""
    path = Path(folder) / "spec" / "cg" / run_folder(where) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MergedError(f"{path}: {error}") from None
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CORE]]
    comments = []
    if len(starts) == 1:
        index = starts[0] - 1
        while index >= 0 and lines[index].startswith("*"):
            comments.append(lines[index])
            index -= 1
    if not any(line.startswith(f"* {CORE}, extracted by") for line in comments):
        raise MergedError(f"{path}: {CORE} is not there once as an extracted netlist")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    devices = [line for line in body if MOS_LINE.match(line)]
    if not devices:
        raise MergedError(f"{path}: no MOS device in {CORE}")
    fingers = [re.search(r" ng=(\S+)", line) for line in devices]
    # A netlist that the project extracted has signoff's header two lines above its .subckt,
    # which cell_views does not read, so the core's view is the one found here.
    try:
        cells = {**cell_views(path), CORE: "extracted"}
    except CrossingError as error:
        raise MergedError(str(error)) from None
    return "merged" if any(found and found[1] != "1" for found in fingers) else "single", cells


def ratio(folder, where):
    path = Path(folder) / "spec" / "cg" / run_folder(where) / "post.log"
    printed = printed_figures(path, MergedError)
    if RATIO not in printed:
        raise MergedError(f"{path}: {RATIO} is missing")
    return number(printed[RATIO], f"{path}: {RATIO}", MergedError)


def form_figures(folder, form, rows):
    """{(corner, pin): {gain, imbalance, ratio}} and the cells' views of one form, refusing the other form."""
    values = read_values(folder)
    figures, views = {}, set()
    for corner in CORNERS:
        for pin in DRIVES:
            entry = {}
            for figure, names in ROWS.items():
                name = names[0] if pin == 0 else names[1]
                found = values.get((name, corner, pin))
                if not found:
                    raise MergedError(f"{folder}: no {name} at {corner}, {pin:+g} dBm")
                value, where = (max if "max" in rows[name] else min)(found)
                entry[figure] = value
                entry[f"{figure}_row"] = rows[name]
                if figure == "imbalance":
                    entry["ratio"] = ratio(folder, where)
                    if abs(abs(entry["ratio"]) - value) > 0.002:
                        raise MergedError(f"{folder}: {RATIO} {entry['ratio']} at {where} does not match "
                                          f"imbalance {value}")
                simulated, cells = core_form(folder, where)
                views.add(tuple(sorted(cells.items())))
                if simulated != form:
                    raise MergedError(f"{folder}: {corner}, {pin:+g} dBm simulated the {simulated} form, "
                                      f"not the {form} one")
            figures[(corner, pin)] = entry
    if len(views) != 1:
        raise MergedError(f"{folder}: the runs simulated different views of the cells")
    return figures, dict(views.pop())


# RECORD
# doc/merged.json holds the figures, and both doc/merged.rst and the datasheet are made from it.

def record(forms, views, rows, config, merged_config):
    names = [name for names in ROWS.values() for name in names]
    figures = []
    for corner in CORNERS:
        for pin in DRIVES:
            entry = {"corner": corner, "pin_dbm": pin}
            for form in FORMS:
                entry[f"gain_{form}_db"] = forms[form][(corner, pin)]["gain"]
                entry[f"imbalance_{form}_db"] = forms[form][(corner, pin)]["ratio"]
            figures.append(entry)
    return {"generator": GENERATOR, "config": config, "merged_config": merged_config,
            "corners": list(CORNERS), "pin_dbm": list(DRIVES), "cells": views,
            "rows": {name: {key: rows[name][key] for key in ("min", "max", "unit") if key in rows[name]}
                     for name in names},
            "figures": figures}


def text_field(data, key, where):
    value = record_field(data, key, where, MergedError)
    if not isinstance(value, str) or not value.strip():
        raise MergedError(f"{where}: '{key}' is not a text")
    return value


def check_record(data, where):
    """The record with its figures by (corner, pin), or MergedError for anything missing or garbled.

    Imbalance is the signed outp over outn ratio in dB, as the table gives it.
    """
    for key in ("generator", "config", "merged_config"):
        text_field(data, key, where)
    corners = record_field(data, "corners", where, MergedError)
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise MergedError(f"{where}: 'corners' is not a list of corners")
    pins = record_field(data, "pin_dbm", where, MergedError)
    if not isinstance(pins, list) or not pins:
        raise MergedError(f"{where}: 'pin_dbm' is not a list of powers")
    pins = [json_number(pin, f"{where}: pin_dbm", MergedError) for pin in pins]
    if 0 not in pins:
        raise MergedError(f"{where}: no figures at 0 dBm")

    cells = record_field(data, "cells", where, MergedError)
    for form in FORMS:
        views = record_field(cells, form, f"{where}: cells", MergedError)
        core = record_field(views, CORE, f"{where}: cells {form}", MergedError)
        if core != "extracted":
            raise MergedError(f"{where}: the {form} form does not simulate {CORE} extracted")
        if any(view not in ("extracted", "schematic") for view in views.values()):
            raise MergedError(f"{where}: cells {form}: a view is neither extracted nor schematic")

    rows = record_field(data, "rows", where, MergedError)
    for names in ROWS.values():
        for name in names:
            row = record_field(rows, name, f"{where}: rows", MergedError)
            if not isinstance(row, dict) or not ({"min", "max"} & set(row)):
                raise MergedError(f"{where}: row {name} has no limit")
            for key in {"min", "max"} & set(row):
                json_number(row[key], f"{where}: row {name} {key}", MergedError)

    entries = record_field(data, "figures", where, MergedError)
    if not isinstance(entries, list):
        raise MergedError(f"{where}: 'figures' is not a list")
    found = {}
    for index, entry in enumerate(entries):
        place = f"{where}: figures[{index}]"
        key = (record_field(entry, "corner", place, MergedError),
               json_number(record_field(entry, "pin_dbm", place, MergedError), f"{place}: pin_dbm", MergedError))
        if key[0] not in corners or key[1] not in pins:
            raise MergedError(f"{place}: {key[0]}, {key[1]:+g} dBm is not a corner and drive of the record")
        if key in found:
            raise MergedError(f"{place}: {key[0]}, {key[1]:+g} dBm given twice")
        found[key] = {name: json_number(record_field(entry, name, place, MergedError), f"{place}: {name}",
                                        MergedError) for name in FIGURES}
    missing = [f"{corner} {pin:+g} dBm" for corner in corners for pin in pins if (corner, pin) not in found]
    if missing:
        raise MergedError(f"{where}: no figures at {', '.join(missing)}")
    return {**data, "corners": corners, "pin_dbm": pins, "figures": found}


def read_record(path):
    return check_record(read_json(path, MergedError), path)


def views_text(cells):
    return ", ".join(f"{name} {view}" for name, view in sorted(cells.items(), key=lambda item: item[0] != CORE))


def row_of(record, figure, pin):
    names = ROWS[figure]
    return record["rows"][names[0] if pin == 0 else names[1]]


def render(record):
    corners, pins = record["corners"], record["pin_dbm"]
    config, merged_config = record["config"], record["merged_config"]
    gain_row = row_of(record, "gain", 0)
    imbalance_row = row_of(record, "imbalance", 0)
    lines = []
    misses = []
    for corner in corners:
        for pin in pins:
            cells = [corner, f"{pin:+g}"]
            entry = record["figures"][(corner, pin)]
            for figure, text in (("gain", "{:.2f}"), ("imbalance", "{:+.2f}")):
                row = row_of(record, figure, pin)
                for form in FORMS:
                    value = entry[f"{figure}_{form}_db"]
                    met = meets(value if figure == "gain" else abs(value), row)
                    if not met:
                        misses.append(f"{form} fingers, {corner}, {pin:+g} dBm: {figure} {value:.2f} dB "
                                      f"against {limit_text(row)}")
                    cells.append(text.format(value) + ("" if met else " (missed)"))
            lines.append(cells)

    worst = {form: max(abs(entry[f"imbalance_{form}_db"]) for entry in record["figures"].values())
             for form in FORMS}
    out = [f".. Generated by {COMMAND} with rising_octave/merged.py. Do not edit by hand.", "",
           "Imbalance with the fingers merged", "=================================", "",
           *paragraph("Magic extracts each finger of the core as its own device, and the kit's MOS model "
                      "gives a multi-finger device 1/ng of the outer fringe capacitance of that many single "
                      "fingers. The device capacitance of the drawn core therefore lies between Magic's "
                      "netlist of single fingers, which the sign-off simulates, and the same netlist with "
                      "each set of parallel fingers merged back into the schematic's multi-finger device "
                      "(same total width, ng the number of fingers, the schematic's junction areas and "
                      "perimeters, every wiring capacitor kept). C10 is chosen so that both forms hold."),
           *paragraph(f"Every figure comes from the cg bench, three tones at 0 dBm and the centre tone at "
                      f"-3 and +3 dBm, as its rows run in the sign-off. The single fingers run as "
                      f"``signoff sim {config} cg`` and the merged form as ``signoff sim {merged_config} cg``, "
                      f"each with ``--corner {','.join(corners)}``, and ``{COMMAND}`` runs both and "
                      "regenerates this page. Gain is the worst tone at 0 dBm and the centre tone at the "
                      "other drives. Imbalance is 20 log10 of the outp amplitude over the outn amplitude at "
                      "24.12 GHz, so a negative figure means outn is the larger."),
           *paragraph(f"The single fingers ran with {views_text(record['cells']['single'])}, and the merged form "
                      f"with {views_text(record['cells']['merged'])}."),
           f"Limits: gain {limit_text(gain_row)}, imbalance magnitude {limit_text(imbalance_row)}.", ""]
    out += table(["Corner", "Drive (dBm)", "Gain, single (dB)", "Gain, merged (dB)",
                  "Imbalance, single (dB)", "Imbalance, merged (dB)"], lines)
    out += ["", f"The worst imbalance is {worst['single']:.2f} dB with single fingers and "
                f"{worst['merged']:.2f} dB with the fingers merged.", ""]
    if misses:
        out += [f"{len(misses)} figures are missed:", "", *(f"- {miss}" for miss in misses)]
    else:
        out += ["Every figure is met in both forms."]
    return "\n".join(out) + "\n"



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.merged")
    parser.add_argument("--single", required=True, help="signoff sim --out folder of the single fingers")
    parser.add_argument("--merged", required=True, help="signoff sim --out folder of the merged form")
    parser.add_argument("--config", required=True, help="configuration of the single fingers")
    parser.add_argument("--merged-config", required=True)
    parser.add_argument("--record", required=True, help="JSON record of the figures")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        rows = spec_rows(arguments.config)
        missing = [name for names in ROWS.values() for name in names if name not in rows]
        if missing:
            raise MergedError(f"{arguments.config}: no row {', '.join(missing)}")
        forms, views = {}, {}
        for form in FORMS:
            forms[form], views[form] = form_figures(getattr(arguments, form), form, rows)
        data = json.dumps(record(forms, views, rows, arguments.config, arguments.merged_config), indent=1) + "\n"
        text = render(check_record(json.loads(data), arguments.record))
    except CrossingError as error:
        print(f"merged: {error}; no table written", file=sys.stderr)
        return 1

    write_together({arguments.record: data, arguments.output: text})
    return 0


if __name__ == "__main__":
    sys.exit(main())
