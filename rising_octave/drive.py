"""Records of the drive range: rejection at its two ends and device voltages at the absolute maximum."""

import argparse
import functools
import json
import re
import sys
from pathlib import Path

from rising_octave import crossings
from rising_octave.crossings import CrossingError, cell_views

DEVICES = [f"m{index}" for index in range(1, 9)]
KINDS = ("vgs", "vgd", "vds")
REJECTION_FIGURES = ("fr_db", "fr_port_min_db")

# Gate rating of sg13_lv MOS in the kit's process specification. It gives no drain
# rating below breakdown, so Vgd and Vds are held to the same figure.
RATING_V = 1.65

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)(?:_band_(?P<band>-?[0-9.]+))?_pin_(?P<pin>-?[0-9.]+)"
                        r"(?:_sample_(?P<sample>\d+))?$")


class DriveError(Exception):
    pass


# READING

number = functools.partial(crossings.number, error=DriveError)


def printed_figures(path):
    """name = value lines of a post script's log, as numbers."""
    return {name: number(text, f"{path}: {name}")
            for name, text in crossings.printed_figures(path, DriveError).items()}


def runs(folder, bench):
    """(corner, pin, sample, directory) of every run of bench under a signoff sim folder."""
    spec = Path(folder) / "spec" / bench
    if not spec.is_dir():
        raise DriveError(f"{spec}: no runs of {bench}")
    found = []
    for directory in sorted(path for path in spec.iterdir() if path.is_dir()):
        match = RUN_FOLDER.match(directory.name)
        if not match:
            raise DriveError(f"{directory}: the folder name gives no corner and input power")
        sample = int(match["sample"]) if match["sample"] else None
        found.append((match["corner"], number(match["pin"], directory), sample, directory))
    if not found:
        raise DriveError(f"{spec}: no runs of {bench}")
    return found


def view(directories):
    """Each cell's view, which must be the same in every run."""
    found = set()
    for directory in directories:
        try:
            found.add(tuple(sorted(cell_views(directory / "cells.spice").items())))
        except OSError as error:
            raise DriveError(f"{directory / 'cells.spice'}: {error}") from None
        except CrossingError as error:
            raise DriveError(str(error)) from None
    if len(found) != 1:
        raise DriveError("the runs simulated different views of the cells")
    return dict(found.pop())


def times(path):
    """(wall, cpu) seconds from a file that /usr/bin/time -f '%e %U %S' wrote."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DriveError(f"{path}: {error}") from None
    if not lines:
        raise DriveError(f"{path}: empty")
    fields = lines[-1].split()
    if len(fields) != 3:
        raise DriveError(f"{path}: expected wall, user and system seconds, found '{lines[-1]}'")
    wall, user, system = (number(field, path) for field in fields)
    return wall, user + system


def grid(found, corners, pins, where):
    """The runs of found by (corner, pin), refusing any corner or power that was not asked for or is missing."""
    table = {(corner, pin): [] for corner in corners for pin in pins}
    for corner, pin, sample, directory in found:
        if (corner, pin) not in table:
            raise DriveError(f"{directory}: {corner} at {pin:g} dBm was not asked for")
        table[(corner, pin)].append((sample, directory))
    for (corner, pin), entries in table.items():
        if not entries:
            raise DriveError(f"{where}: no run at {corner} and {pin:g} dBm")
    return table


# RECORDS

def rejection(folder, corners, pins, samples):
    """Worst differential and worst single-port rejection of the samples at each corner and power."""
    found = runs(folder, "fr")
    table = grid(found, corners, pins, folder)
    rows = []
    for (corner, pin), entries in table.items():
        numbers = sorted(sample for sample, _ in entries if sample is not None)
        if len(numbers) != len(entries) or len(entries) != samples:
            raise DriveError(f"{folder}: {len(entries)} runs at {corner} and {pin:g} dBm, "
                             f"expected {samples} mismatch samples")
        figures = {}
        for sample, directory in entries:
            printed = printed_figures(directory / "post.log")
            for name in REJECTION_FIGURES:
                if name not in printed:
                    raise DriveError(f"{directory / 'post.log'}: {name} is missing")
            figures[sample] = printed
        worst = min(figures, key=lambda sample: (figures[sample]["fr_db"], sample))
        port = min(figures, key=lambda sample: (figures[sample]["fr_port_min_db"], sample))
        rows.append({"corner": corner, "pin_dbm": pin, "samples": samples,
                     "fr_db": figures[worst]["fr_db"], "fr_sample": worst,
                     "fr_port_db": figures[port]["fr_port_min_db"], "fr_port_sample": port})
    return rows, [directory for *_, directory in found]


def peaks(folder, corners, pins):
    """Peak Vgs, Vgd and Vds of each device at each corner and power, from cg runs of one tone."""
    found = runs(folder, "cg")
    table = grid(found, corners, pins, folder)
    rows = []
    for (corner, pin), entries in table.items():
        if len(entries) != 1 or entries[0][0] is not None:
            raise DriveError(f"{folder}: {len(entries)} runs at {corner} and {pin:g} dBm, expected one "
                             "without mismatch")
        directory = entries[0][1]
        printed = printed_figures(directory / "post.log")
        if printed.get("cg_db_1") is not None or "cg_db_2" not in printed:
            raise DriveError(f"{directory / 'post.log'}: not a run of the centre tone alone")
        values = {}
        for device in DEVICES:
            for kind in KINDS:
                name = f"{kind}_peak_{device}_v"
                if name not in printed:
                    raise DriveError(f"{directory / 'post.log'}: {name} is missing")
                values[name] = printed[name]
        rows.append({"corner": corner, "pin_dbm": pin, "cg_db": printed["cg_db_2"], "peaks_v": values,
                     "worst_v": max(values.values())})
    return rows, [directory for *_, directory in found]


def maximum_drive(rows, pins, rating=RATING_V):
    """The highest power at or below which every peak of every corner stays within rating."""
    allowed = None
    for pin in sorted(pins):
        worst = max(row["worst_v"] for row in rows if row["pin_dbm"] == pin)
        if worst > rating:
            break
        allowed = pin
    if allowed is None:
        raise DriveError(f"every power exceeds the {rating:g} V rating somewhere")
    return allowed


def record(kind, folder, corners, pins, samples, time_file, command, generator):
    wall, cpu = times(time_file)
    if kind == "rejection":
        rows, directories = rejection(folder, corners, pins, samples)
        extra = {}
    else:
        rows, directories = peaks(folder, corners, pins)
        extra = {"rating_v": RATING_V, "absolute_maximum_dbm": maximum_drive(rows, pins)}
    return {"generator": generator, "command": command, "folder": str(folder),
            "cells": view(directories), "corners": corners, "pin_dbm": pins,
            "cpu_s": round(cpu, 1), "wall_s": round(wall, 1), **extra, "rows": rows}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.drive")
    parser.add_argument("kind", choices=["rejection", "peaks"])
    parser.add_argument("--folder", required=True, help="signoff sim folder")
    parser.add_argument("--corners", required=True, help="comma-separated")
    parser.add_argument("--pins", required=True, help="comma-separated input powers in dBm")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--time", required=True, help="output of /usr/bin/time -f '%%e %%U %%S'")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    parser.add_argument("--generator", required=True, help="the make target that ran this")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        pins = [number(pin, "--pins") for pin in arguments.pins.split(",") if pin]
        if not corners or not pins:
            raise DriveError("no corner or no input power")
        if arguments.kind == "rejection" and arguments.samples < 1:
            raise DriveError("rejection needs --samples")
        data = record(arguments.kind, Path(arguments.folder), corners, pins, arguments.samples,
                      arguments.time, arguments.command,
                      f"{arguments.generator} (rising_octave/drive.py {arguments.kind})")
    except DriveError as error:
        print(f"drive: {error}; nothing written", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{arguments.output}: {len(data['rows'])} rows, {data['cpu_s']:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
