import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "version"}
SECTION_KEYS = {"variables", "binary"}
REQUIRED_KEYS = ["title", "plotname", "flags", "no. variables", "no. points"]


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

    @property
    def variables(self):
        return list(self.vectors)


def read(path):
    path = str(path)
    data = Path(path).read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        plot, position = _read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
        position = _skip_blank(data, position)

    if not plots:
        raise RawFileError(f"{path}: no plots")
    return plots


def vector(plots, name):
    key = name.lower()
    for plot in plots:
        if key in plot.vectors:
            return plot.vectors[key]
    path = plots[0].path if plots else "raw file"
    names = sorted({variable for plot in plots for variable in plot.vectors})
    raise RawFileError(f"{path}: no vector '{name}' (has {', '.join(names)})")


def write(path, plots):
    with open(path, "wb") as out:
        for plot in plots:
            out.write(_header_text(plot).encode("latin-1"))
            out.write(_data_bytes(plot))


# reading

def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1].isspace():
        position += 1
    return position


def _read_plot(data, position, path, number):
    where = f"{path}: plot {number}"
    header, names, lengths, position = _read_header(data, position, where)

    # The decks write padded binary files, so an unpadded one is refused.
    flags = header["flags"].lower().split()
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if len(kinds) != 1 or unknown:
        raise RawFileError(f"{where}: cannot read flags {_quote(header['flags'])}")
    width = 2 if kinds[0] == "complex" else 1

    # dims= gives the length of a vector shorter than the plot
    points = _header_int(header, "no. points", where)
    lengths = [points if length is None else length for length in lengths]
    if max(lengths) > points:
        raise RawFileError(f"{where}: a vector is longer than No. Points {points}")
    needed = 8 * width * points * len(names)
    available = len(data) - position
    if available < needed:
        raise RawFileError(f"{where}: truncated: header promises {points} points "
                           f"({needed} data bytes), file holds {available}")
    block = np.frombuffer(data, "<f8", needed // 8, position).reshape(points, len(names), width)

    vectors = {}
    for slot, (name, length) in enumerate(zip(names, lengths)):
        values = block[:length, slot, :]
        vectors[name] = values[:, 0] + 1j * values[:, 1] if width == 2 else values[:, 0].copy()
    return Plot(header["title"], header["plotname"], kinds[0], vectors, path), position + needed


def _read_header(data, position, where):
    header = {}
    names, lengths = [], []
    line_number = 1

    while True:
        line, position = _line(data, position, where)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS | SECTION_KEYS:
            raise RawFileError(f"{where}: header line {line_number}: cannot read {_quote(line)}")
        line_number += 1
        if key == "binary":
            break
        if key != "variables":
            header[key] = value.strip()
            continue
        for index in range(_header_int(header, "no. variables", where)):
            line, position = _line(data, position, where)
            name, length = _variable(line, index, where, line_number)
            names.append(name)
            lengths.append(length)
            line_number += 1

    missing = [key for key in REQUIRED_KEYS if key not in header] + ([] if names else ["variables"])
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: repeated variable name")
    return header, names, lengths, position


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
    if value < (1 if key == "no. variables" else 0):
        raise RawFileError(f"{where}: {key} is {value}")
    return value


def _variable(line, index, where, line_number):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{where}: header line {line_number}: "
                           f"cannot read variable {index} from {_quote(line)}")
    length = None
    for attribute in fields[3:]:
        if attribute.startswith("dims="):
            try:
                length = math.prod(int(size) for size in attribute[5:].split(","))
            except ValueError:
                message = f"{where}: header line {line_number}: cannot read {_quote(attribute)}"
                raise RawFileError(message) from None
    return fields[1].lower(), length


def _quote(text):
    return repr(text if len(text) <= 60 else text[:60] + "...")


# writing

def _variable_type(name):
    if name in ("time", "frequency"):
        return name
    return {"v(": "voltage", "i(": "current"}.get(name[:2], "notype")


def _header_text(plot):
    points = len(next(iter(plot.vectors.values())))
    lines = [f"Title: {plot.title}",
             f"Date: {time.asctime()}",
             f"Plotname: {plot.name}",
             f"Flags: {plot.flags}",
             f"No. Variables: {len(plot.vectors)}",
             f"No. Points: {points}",
             "Variables:"]
    for index, (name, values) in enumerate(plot.vectors.items()):
        dims = "" if len(values) == points else f" dims={len(values)}"
        lines.append(f"\t{index}\t{name}\t{_variable_type(name)}{dims}")
    lines.append("Binary:")
    return "\n".join(lines) + "\n"


def _data_bytes(plot):
    points = len(next(iter(plot.vectors.values())))
    dtype = np.complex128 if plot.flags == "complex" else np.float64
    table = np.zeros((points, len(plot.vectors)), dtype)
    for j, values in enumerate(plot.vectors.values()):
        if len(values) > points:
            raise ValueError(f"vector {j} is longer than the first vector of plot '{plot.name}'")
        table[:len(values), j] = values
    return table.astype("<c16" if plot.flags == "complex" else "<f8").tobytes()
