"""Routing budget of the outputs: imbalance per fF added at outp or outn, and the fF that keeps it within its limit."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from rising_octave.crossings import (VALUES_COLUMNS, CrossingError, cell_views, json_number, number, paragraph,
                                     printed_figures, read_json, record_field, run_folder, spec_rows, table,
                                     values_lines, write_together)

COMMAND = "make routing"
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
DRIVES = (-3.0, 0.0, 3.0)
OUTPUTS = {"outp": "cextp", "outn": "cextn"}
ROW = "amplitude_imbalance"
RATIO = "outp_over_outn_db"
PLACE = re.compile(r"^(?P<corner>\w+)(?P<settings>( \w+=\S+)*)$")
FEMTO = 1e-15
CORE = "doubler_core"
GENERATOR = f"{COMMAND} (rising_octave/routing.py)"


class RoutingError(CrossingError):
    pass


def places(folder):
    """Every place of the cg runs in signoff sim's spec/values.csv, with its settings."""
    path, lines = values_lines(folder, RoutingError)
    found = {}
    for line_number, line in enumerate(lines, 2):
        where = f"{path}:{line_number}"
        if None in line or any(line[column] is None for column in VALUES_COLUMNS):
            raise RoutingError(f"{where}: not {len(VALUES_COLUMNS)} columns")
        if line["row"] != ROW:
            continue
        match = PLACE.match(line["where"])
        if not match:
            raise RoutingError(f"{where}: place '{line['where']}' not understood")
        settings = dict(word.split("=", 1) for word in match["settings"].split())
        unknown = set(settings) - {"band", "pin", *OUTPUTS.values()}
        if unknown or number(settings.get("band", "1"), where, RoutingError) != 0:
            raise RoutingError(f"{where}: '{line['where']}' is not the centre tone with pin and the output "
                               "capacitors alone")
        found[line["where"]] = {"corner": match["corner"],
                                "pin": number(settings.get("pin", "0"), where, RoutingError),
                                "imbalance": number(line["value"], where, RoutingError),
                                **{name: number(settings.get(name, "0"), where, RoutingError) / FEMTO
                                   for name in OUTPUTS.values()}}
    if not found:
        raise RoutingError(f"{path}: no {ROW} row")
    return found


def ratios(folder, views=None):
    """{(corner, pin, cextp fF, cextn fF): outp over outn in dB} of one signoff sim folder.

    The views of the cells that each run simulated are added to views.
    """
    found = {}
    for where, place in places(folder).items():
        run = Path(folder) / "spec" / "cg" / run_folder(where)
        try:
            cells = cell_views(run / "cells.spice")
        except OSError as error:
            raise RoutingError(f"{run / 'cells.spice'}: {error}") from None
        if views is not None:
            views.add(tuple(sorted(cells.items())))
        path = run / "post.log"
        printed = printed_figures(path, RoutingError)
        if RATIO not in printed:
            raise RoutingError(f"{path}: {RATIO} is missing")
        value = number(printed[RATIO], f"{path}: {RATIO}", RoutingError)
        if abs(abs(value) - place["imbalance"]) > 0.002:
            raise RoutingError(f"{path}: {RATIO} {value} does not match the imbalance {place['imbalance']}")
        key = (place["corner"], place["pin"], round(place["cextp"], 6), round(place["cextn"], 6))
        if key in found:
            raise RoutingError(f"{folder}: two runs at {where}")
        found[key] = value
    return found


def sweep(found, output):
    """{(corner, pin): [(fF, ratio)]} of the added capacitance at one output, the other at none."""
    curves = {}
    for (corner, pin, cextp, cextn), value in found.items():
        added, other = (cextp, cextn) if output == "outp" else (cextn, cextp)
        if other == 0:
            curves.setdefault((corner, pin), {})[added] = value
    complete(curves, output, CORNERS, DRIVES, "runs")
    return {key: sorted(points.items()) for key, points in curves.items() if key[0] in CORNERS and key[1] in DRIVES}


def complete(curves, where, corners, pins, kind):
    """Refuses a curve without a point at 0 fF and one with added capacitance."""
    for corner in corners:
        for pin in pins:
            points = curves.get((corner, pin), {})
            if 0 not in points or len(points) < 2:
                raise RoutingError(f"{where} at {corner}, {pin:+g} dBm needs {kind} without added capacitance "
                                   f"and at least one with, found {sorted(points)} fF")


def slope(points):
    """dB per fF, the least-squares line through the points."""
    capacitances, values = np.array(points).T
    return float(np.polyfit(capacitances, values, 1)[0])


def reach(points, limit):
    """The added fF at which the imbalance magnitude first reaches limit, and whether that lies past the sweep.

    Linear between the swept points and along the last step beyond them. A curve that never
    reaches the limit gives infinity; one already past it at none gives 0.
    """
    if abs(points[0][1]) >= limit:
        return 0.0, False
    for (c0, r0), (c1, r1) in zip(points, points[1:]):
        for bound in (limit, -limit):
            if (r0 - bound) * (r1 - bound) <= 0 and r1 != r0:
                return c0 + (bound - r0) * (c1 - c0) / (r1 - r0), False
    (c0, r0), (c1, r1) = points[-2], points[-1]
    step = (r1 - r0) / (c1 - c0)
    if step == 0:
        return float("inf"), True
    bound = limit if step > 0 else -limit
    return c1 + (bound - r1) / step, True


def budget(curves, limit):
    """The worst place of one output: (fF, corner, pin, past the sweep)."""
    worst = None
    for (corner, pin), points in curves.items():
        capacitance, beyond = reach(points, limit)
        if worst is None or capacitance < worst[0]:
            worst = (capacitance, corner, pin, beyond)
    return worst


# RECORD
# doc/routing_budget.json holds every swept point, and the slopes, reaches and budget of both
# doc/routing_budget.rst and the datasheet are worked out from it by check_record.

def record(found, views, limit, config):
    points = []
    for output in OUTPUTS:
        for (corner, pin), curve in sorted(sweep(found, output).items()):
            points += [{"output": output, "corner": corner, "pin_dbm": pin, "added_ff": capacitance,
                        "imbalance_db": value} for capacitance, value in curve]
    return {"generator": GENERATOR, "config": config, "row": ROW, "limit_db": limit,
            "corners": list(CORNERS), "pin_dbm": list(DRIVES), "cells": views, "points": points}


def check_record(data, where):
    """The record with its curves, slopes, reaches and budgets, or RoutingError for anything missing or garbled."""
    for key in ("generator", "config"):
        value = record_field(data, key, where, RoutingError)
        if not isinstance(value, str) or not value.strip():
            raise RoutingError(f"{where}: '{key}' is not a text")
    if record_field(data, "row", where, RoutingError) != ROW:
        raise RoutingError(f"{where}: row '{data['row']}', expected {ROW}")
    limit = json_number(record_field(data, "limit_db", where, RoutingError), f"{where}: limit_db", RoutingError)
    if limit <= 0:
        raise RoutingError(f"{where}: limit {limit:g} dB is not positive")
    corners = record_field(data, "corners", where, RoutingError)
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise RoutingError(f"{where}: 'corners' is not a list of corners")
    pins = record_field(data, "pin_dbm", where, RoutingError)
    if not isinstance(pins, list) or not pins:
        raise RoutingError(f"{where}: 'pin_dbm' is not a list of powers")
    pins = [json_number(pin, f"{where}: pin_dbm", RoutingError) for pin in pins]
    if 0 not in pins:
        raise RoutingError(f"{where}: no sweep at 0 dBm")
    cells = record_field(data, "cells", where, RoutingError)
    if (not isinstance(cells, dict) or record_field(cells, CORE, f"{where}: cells", RoutingError) != "extracted"
            or any(view not in ("extracted", "schematic") for view in cells.values())):
        raise RoutingError(f"{where}: cells {cells!r} do not hold {CORE} extracted")

    entries = record_field(data, "points", where, RoutingError)
    if not isinstance(entries, list):
        raise RoutingError(f"{where}: 'points' is not a list")
    curves = {output: {} for output in OUTPUTS}
    for index, entry in enumerate(entries):
        place = f"{where}: points[{index}]"
        output = record_field(entry, "output", place, RoutingError)
        corner = record_field(entry, "corner", place, RoutingError)
        pin = json_number(record_field(entry, "pin_dbm", place, RoutingError), f"{place}: pin_dbm", RoutingError)
        if output not in OUTPUTS or corner not in corners or pin not in pins:
            raise RoutingError(f"{place}: {output} at {corner}, {pin:+g} dBm is not an output, corner and drive "
                               "of the record")
        added = json_number(record_field(entry, "added_ff", place, RoutingError), f"{place}: added_ff",
                            RoutingError)
        value = json_number(record_field(entry, "imbalance_db", place, RoutingError), f"{place}: imbalance_db",
                            RoutingError)
        curve = curves[output].setdefault((corner, pin), {})
        if added in curve:
            raise RoutingError(f"{place}: {output} at {corner}, {pin:+g} dBm and {added:g} fF given twice")
        curve[added] = value
    for output, found in curves.items():
        complete(found, f"{where}: {output}", corners, pins, "a point")
        found.update({key: sorted(points.items()) for key, points in found.items()})
    for corner in corners:
        for pin in pins:
            if curves["outp"][(corner, pin)][0][1] != curves["outn"][(corner, pin)][0][1]:
                raise RoutingError(f"{where}: outp and outn disagree without added capacitance at {corner}, "
                                   f"{pin:+g} dBm")

    places = []
    for corner in corners:
        for pin in pins:
            entry = {"corner": corner, "pin_dbm": pin, "imbalance_db": curves["outp"][(corner, pin)][0][1]}
            for output in OUTPUTS:
                points = curves[output][(corner, pin)]
                reached, beyond = reach(points, limit)
                entry[output] = {"slope_db_per_ff": slope(points), "reach_ff": reached, "past_sweep": beyond}
            places.append(entry)
    budgets = {output: budget(curves[output], limit) for output in OUTPUTS}
    centre = min(budget({key: points for key, points in curves[output].items() if key[1] == 0}, limit)[0]
                 for output in OUTPUTS)
    swept = sorted({capacitance for output in OUTPUTS for points in curves[output].values()
                    for capacitance, _ in points})
    return {"generator": data["generator"], "config": data["config"], "limit_db": limit, "corners": corners,
            "pin_dbm": pins, "cells": cells, "swept_ff": swept, "places": places,
            "budgets": {output: dict(zip(("ff", "corner", "pin_dbm", "past_sweep"), budgets[output]))
                        for output in OUTPUTS},
            "budget_ff": min(budgets[output][0] for output in OUTPUTS), "centre_budget_ff": centre}


def read_record(path):
    return check_record(read_json(path, RoutingError), path)


def views_text(cells):
    return ", ".join(f"{name} {view}" for name, view in sorted(cells.items(), key=lambda item: item[0] != CORE))


def reach_text(figures):
    if math.isinf(figures["reach_ff"]):
        return "never"
    return f"{figures['reach_ff']:.0f}" + (" (past the sweep)" if figures["past_sweep"] else "")


def render(result):
    limit, config = result["limit_db"], result["config"]
    lines = []
    for place in result["places"]:
        cells = [place["corner"], f"{place['pin_dbm']:+g}", f"{place['imbalance_db']:+.2f}"]
        for output in OUTPUTS:
            cells += [f"{place[output]['slope_db_per_ff']:+.4f}", reach_text(place[output])]
        lines.append(cells)

    def summary(output):
        found = result["budgets"][output]
        return (f"{found['ff']:.0f} fF on {output} alone (reached at {found['corner']}, {found['pin_dbm']:+g} dBm"
                + (", past the sweep" if found["past_sweep"] else "") + ")")

    typical = next(place for place in result["places"] if place["corner"] == "typical" and place["pin_dbm"] == 0)
    drives = [f"{pin:+g}" if pin else "0" for pin in result["pin_dbm"]]
    drives = ", ".join(drives[:-1]) + f" and {drives[-1]}"
    swept = [f"{value:g}" for value in result["swept_ff"] if value]
    swept = ", ".join(swept[:-1]) + f" and {swept[-1]}" if len(swept) > 1 else swept[0]
    count = {4: "four"}.get(len(result["corners"]), str(len(result["corners"])))
    out = [f".. Generated by {COMMAND} with rising_octave/routing.py. Do not edit by hand.", "",
           "Routing budget of the outputs", "=============================", "",
           *paragraph("The doubler is balanced with its own output wiring, so any capacitance that the "
                      "macro's user adds to one output and not the other unbalances it. The cg bench takes "
                      "a capacitor from each output to ground (parameters cextp and cextn, 0 in every "
                      f"sign-off row). The centre tone is run at the {count} corners and at "
                      f"{drives} dBm, with {swept} fF "
                      f"at one output and none at the other, with {views_text(result['cells'])}, by ``signoff "
                      f"sim {config} cg --at band=0 --at pin=-3,0,3`` with ``--at cextp`` or ``--at cextn``. "
                      f"``{COMMAND}`` runs them again and regenerates this page."),
           *paragraph(f"At typical and 0 dBm the imbalance (outp over outn, in dB) moves by "
                      f"{typical['outp']['slope_db_per_ff']:+.4f} dB per fF on outp and "
                      f"{typical['outn']['slope_db_per_ff']:+.4f} dB per fF on outn. "
                      f"It stays within {limit:g} dB at every corner and drive up to {summary('outp')} and "
                      f"{summary('outn')}. The routing budget is therefore {result['budget_ff']:.0f} fF, the "
                      "capacitance that either output's route, up to the next stage's input, may carry beyond "
                      f"the other's. At 0 dBm alone it would be {result['centre_budget_ff']:.0f} fF. Capacitance "
                      "added equally to both outputs was not run."),
           *paragraph("Each slope is the least-squares line over the swept points. Each reach is the added "
                      f"capacitance at which the imbalance magnitude reaches {limit:g} dB, linear between the "
                      "swept points and along the last step past them.")]
    out += table(["Corner", "Drive (dBm)", "Imbalance (dB)", "outp (dB/fF)", "outp reach (fF)",
                  "outn (dB/fF)", "outn reach (fF)"], lines)
    return "\n".join(out) + "\n"



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.routing")
    parser.add_argument("--outp", required=True, help="signoff sim --out folder of the sweep at outp")
    parser.add_argument("--outn", required=True, help="signoff sim --out folder of the sweep at outn")
    parser.add_argument("--config", required=True)
    parser.add_argument("--record", required=True, help="JSON record of the swept points")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        row = spec_rows(arguments.config).get(ROW)
        if row is None or "max" not in row:
            raise RoutingError(f"{arguments.config}: no row {ROW} with a max")
        views = set()
        found = ratios(arguments.outp, views)
        for key, value in ratios(arguments.outn, views).items():
            if key in found and abs(found[key] - value) > 1e-9:
                raise RoutingError(f"{key}: the two sweeps disagree without added capacitance")
            found[key] = value
        if len(views) != 1:
            raise RoutingError("the runs simulated different views of the cells")
        data = json.dumps(record(found, dict(views.pop()), row["max"], arguments.config), indent=1) + "\n"
        text = render(check_record(json.loads(data), arguments.record))
    except CrossingError as error:
        print(f"routing: {error}; no budget written", file=sys.stderr)
        return 1

    write_together({arguments.record: data, arguments.output: text})
    return 0


if __name__ == "__main__":
    sys.exit(main())
