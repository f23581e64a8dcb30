"""Routing budget of the outputs: imbalance per fF added at outp or outn, and the fF that keeps it within its limit."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from rising_octave.crossings import (VALUES_COLUMNS, CrossingError, number, paragraph, printed_figures, run_folder,
                                     spec_rows, table)

COMMAND = "make routing"
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
DRIVES = (-3.0, 0.0, 3.0)
OUTPUTS = {"outp": "cextp", "outn": "cextn"}
ROW = "amplitude_imbalance"
RATIO = "outp_over_outn_db"
PLACE = re.compile(r"^(?P<corner>\w+)(?P<settings>( \w+=\S+)*)$")
FEMTO = 1e-15


class RoutingError(CrossingError):
    pass


def places(folder):
    """Every place of the cg runs in signoff sim's spec/values.csv, with its settings."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_COLUMNS:
                raise RoutingError(f"{path}: columns {reader.fieldnames}, expected {VALUES_COLUMNS}")
            lines = list(reader)
    except OSError as error:
        raise RoutingError(f"{path}: {error}") from None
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


def ratios(folder):
    """{(corner, pin, cextp fF, cextn fF): outp over outn in dB} of one signoff sim folder."""
    found = {}
    for where, place in places(folder).items():
        path = Path(folder) / "spec" / "cg" / run_folder(where) / "post.log"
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
    for corner in CORNERS:
        for pin in DRIVES:
            points = curves.get((corner, pin), {})
            if 0 not in points or len(points) < 2:
                raise RoutingError(f"{output}: {corner} at {pin:+g} dBm needs a run without added capacitance "
                                   f"and at least one with, found {sorted(points)} fF")
    return {key: sorted(points.items()) for key, points in curves.items() if key[0] in CORNERS and key[1] in DRIVES}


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


def render(found, limit, config):
    curves = {output: sweep(found, output) for output in OUTPUTS}
    budgets = {output: budget(curves[output], limit) for output in OUTPUTS}
    swept = sorted({capacitance for output in OUTPUTS for points in curves[output].values()
                    for capacitance, _ in points})
    lines = []
    for corner in CORNERS:
        for pin in DRIVES:
            cells = [corner, f"{pin:+g}", f"{curves['outp'][(corner, pin)][0][1]:+.2f}"]
            for output in OUTPUTS:
                points = curves[output][(corner, pin)]
                capacitance, beyond = reach(points, limit)
                cells += [f"{slope(points):+.4f}", f"{capacitance:.0f}" + (" (past the sweep)" if beyond else "")]
            lines.append(cells)

    def summary(output):
        capacitance, corner, pin, beyond = budgets[output]
        return (f"{capacitance:.0f} fF on {output} alone (reached at {corner}, {pin:+g} dBm"
                + (", past the sweep" if beyond else "") + ")")

    overall = min(budgets[output][0] for output in OUTPUTS)
    centre = min(budget({key: points for key, points in curves[output].items() if key[1] == 0}, limit)[0]
                 for output in OUTPUTS)
    typical = {output: slope(curves[output][("typical", 0.0)]) for output in OUTPUTS}
    out = [f".. Generated by {COMMAND} with rising_octave/routing.py. Do not edit by hand.", "",
           "Routing budget of the outputs", "=============================", "",
           *paragraph("The doubler is balanced with its own output wiring, so any capacitance that the "
                      "macro's user adds to one output and not the other unbalances it. The cg bench takes "
                      "a capacitor from each output to ground (parameters cextp and cextn, 0 in every "
                      "sign-off row). The centre tone is run at the four corners and at -3, 0 and +3 dBm, "
                      f"with {', '.join(f'{value:g}' for value in swept if value)} fF at one output and "
                      f"none at the other, on the core as the sign-off extracts it, by ``signoff sim "
                      f"{config} cg --at band=0 --at pin=-3,0,3`` with ``--at cextp`` or ``--at cextn``. "
                      f"``{COMMAND}`` runs them again and regenerates this page."),
           *paragraph(f"At typical and 0 dBm the imbalance (outp over outn, in dB) moves by "
                      f"{typical['outp']:+.4f} dB per fF on outp and {typical['outn']:+.4f} dB per fF on outn. "
                      f"It stays within {limit:g} dB at every corner and drive up to {summary('outp')} and "
                      f"{summary('outn')}. The routing budget is therefore {overall:.0f} fF, the capacitance "
                      "that either output's route, up to the next stage's input, may carry beyond the other's. "
                      f"At 0 dBm alone it would be {centre:.0f} fF. Capacitance added equally to both "
                      "outputs was not run."),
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
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        row = spec_rows(arguments.config).get(ROW)
        if row is None or "max" not in row:
            raise RoutingError(f"{arguments.config}: no row {ROW} with a max")
        found = ratios(arguments.outp)
        for key, value in ratios(arguments.outn).items():
            if key in found and abs(found[key] - value) > 1e-9:
                raise RoutingError(f"{key}: the two sweeps disagree without added capacitance")
            found[key] = value
        text = render(found, row["max"], arguments.config)
    except CrossingError as error:
        print(f"routing: {error}; no budget written", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
