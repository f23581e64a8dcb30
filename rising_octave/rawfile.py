import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "version", "variables", "binary"}
REQUIRED_KEYS = ["title", "plotname", "flags", "no. variables", "no. points"]
BLANK = re.compile(rb"\s*")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    """One analysis; vectors maps lower-case names to arrays, in file order."""

    title: str
    name: str
    flags: str
    vectors: dict
    path: str = ""


def read(path):
    path = str(path)
    data = Path(path).read_bytes()
    plots = []
    position = BLANK.match(data).end()
    while position < len(data):
        plot, position = _read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
        position = BLANK.match(data, position).end()

    if not plots:
        raise RawFileError(f"{path}: no plots")
    return plots


def vector(plots, name):
    key = name.lower()
    for plot in plots:
        if key in plot.vectors:
            return plot.vectors[key]
    names = sorted({variable for plot in plots for variable in plot.vectors})
    raise RawFileError(f"{plots[0].path}: no vector '{name}' (has {', '.join(names)})")


def write(path, plots):
    """Binary plots as ngspice writes them, every vector as long as the plot."""
    with open(path, "wb") as out:
        for plot in plots:
            points = len(next(iter(plot.vectors.values())))
            lines = [f"Title: {plot.title}", f"Date: {time.asctime()}", f"Plotname: {plot.name}",
                     f"Flags: {plot.flags}", f"No. Variables: {len(plot.vectors)}", f"No. Points: {points}",
                     "Variables:"]
            for index, name in enumerate(plot.vectors):
                kind = name if name in ("time", "frequency") else {"v(": "voltage", "i(": "current"}.get(name[:2])
                lines.append(f"\t{index}\t{name}\t{kind or 'notype'}")
            out.write(("\n".join(lines) + "\nBinary:\n").encode("latin-1"))
            table = np.column_stack(list(plot.vectors.values()))
            out.write(table.astype("<c16" if plot.flags == "complex" else "<f8").tobytes())


# READING

# The decks write binary files whose vectors all run the length of their plot, so the
# ascii and unpadded forms and a vector with dims= are refused.
def _read_plot(data, position, path, number):
    where = f"{path}: plot {number}"
    header, names = {}, []
    line_number = 1
    while True:
        line, position = _line(data, position, where)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{where}: header line {line_number}: cannot read {_quote(line)}")
        line_number += 1
        if key == "binary":
            break
        if key != "variables":
            header[key] = value.strip()
            continue
        for index in range(_header_int(header, "no. variables", where)):
            line, position = _line(data, position, where)
            fields = line.split()
            if len(fields) != 3 or fields[0] != str(index):
                raise RawFileError(f"{where}: header line {line_number}: "
                                   f"cannot read variable {index} from {_quote(line)}")
            names.append(fields[1].lower())
            line_number += 1

    missing = [key for key in REQUIRED_KEYS if key not in header] + ([] if names else ["variables"])
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: repeated variable name")
    flags = header["flags"].lower()
    if flags not in ("real", "complex"):
        raise RawFileError(f"{where}: cannot read flags {_quote(header['flags'])}")

    # data
    points = _header_int(header, "no. points", where)
    width = 16 if flags == "complex" else 8
    needed = width * points * len(names)
    available = len(data) - position
    if available < needed:
        raise RawFileError(f"{where}: truncated: header promises {points} points "
                           f"({needed} data bytes), file holds {available}")
    table = np.frombuffer(data, "<c16" if width == 16 else "<f8", points * len(names), position)
    table = table.reshape(points, len(names))
    vectors = {name: table[:, slot].copy() for slot, name in enumerate(names)}
    return Plot(header["title"], header["plotname"], flags, vectors, path), position + needed


def _line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{where}: truncated: header ends before 'Binary:'")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header_int(header, key, where):
    if key not in header:
        raise RawFileError(f"{where}: header lacks {key}")
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{where}: cannot read {key} {_quote(header[key])}") from None
    if value < 1:
        raise RawFileError(f"{where}: {key} is {value}")
    return value


def _quote(text):
    return repr(text if len(text) <= 60 else text[:60] + "...")
