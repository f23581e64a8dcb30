"""Supply drop between the cells: the record of make supply-drop for the datasheet."""

import argparse
import json
import sys
from pathlib import Path

from rising_octave.crossings import CrossingError, number, printed_figures

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
FIGURES = ("vss_drop_5pct_mv", "vdd_drop_5pct_mv")
DEVICES = ("m1", "m3", "m9", "m5")
GENERATOR = "make supply-drop (rising_octave/supply_drop.py)"


class SupplyDropError(CrossingError):
    pass


def corner_row(log, corner):
    figures = printed_figures(log, SupplyDropError)
    names = [*FIGURES, *(f"{device}_{rail}_pct_mv" for device in DEVICES for rail in ("vss", "vdd"))]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SupplyDropError(f"{log}: no {', '.join(missing)}")
    row = {"corner": corner}
    row.update({name: number(figures[name], f"{log}: {name}", SupplyDropError) for name in names})
    return row


def record(folder, command):
    rows = [corner_row(Path(folder) / "spec" / "supply_drop" / corner / "run.log", corner) for corner in CORNERS]
    return {"generator": GENERATOR, "command": command, "floorplan": "floorplan.png",
            "cells": {"doubler_core": "schematic", "replica_bias": "schematic"}, "rows": rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the supply_drop runs")
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        data = record(args.folder, args.command)
    except SupplyDropError as failure:
        print(f"supply_drop: {failure}", file=sys.stderr)
        return 1
    Path(args.output).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
