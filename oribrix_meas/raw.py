import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasError


class RawError(MeasError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    scale: str
    vectors: dict
    types: dict = field(default_factory=dict)
    dimensions: str = ""

    @property
    def is_complex(self):
        return "complex" in self.flags


SINGLE_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions"}
REPEATED_KEYS = {"command", "option"}
NEXT_PLOT = re.compile(rb"^Title:", re.MULTILINE)


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as exc:
        raise RawError(f"{path}: cannot read raw file ({exc.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        where = f"{path}: plot {len(plots) + 1}"
        plot, position = _read_plot(data, position, where)
        plots.append(plot)

        rest = data[position:]
        if not rest.startswith(b"Title:"):
            if rest.strip():
                raise RawError(f"{where}: trailing data after the last point ({len(rest)} bytes)")
            break
    return plots


def vector(plot, name):
    key = name.lower()
    if key not in plot.vectors:
        raise MeasError(
            f"vector {name} not found in plot '{plot.name}', which holds: {', '.join(plot.vectors)}"
        )
    return plot.vectors[key]


def _read_plot(data, position, where):
    header = {}
    names = []
    types = []
    lengths = []

    # header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{where}: header ends without a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        key, colon, value = line.partition(":")
        key = " ".join(key.lower().split())
        value = value.strip()
        if not header and key != "title":
            raise RawError(f"{where}: plot does not start with a Title: line, found {line[:60]!r}")
        if not colon:
            raise RawError(f"{where}: garbled header line {line[:40]!r}")

        if key in ("binary", "values"):
            section = key
            break
        if key == "variables":
            if names:
                raise RawError(f"{where}: second Variables: line")
            count = _header_int(header, "no. variables", where)
            if count < 1:
                raise RawError(f"{where}: No. Variables is {count}")
            position = _read_variables(data, position, count, names, types, lengths, where)
        elif key in REPEATED_KEYS:
            header.setdefault(key, []).append(value)
        elif key in SINGLE_KEYS:
            if key in header:
                raise RawError(f"{where}: header line {key!r} given twice")
            header[key] = value
        else:
            raise RawError(f"{where}: garbled header line {line[:40]!r}")

    if not names:
        raise RawError(f"{where}: header has no Variables: section")
    for required in ("plotname", "flags", "no. points"):
        if required not in header:
            raise RawError(f"{where}: header has no {required!r} line")
    points = _header_int(header, "no. points", where)
    if points < 0:
        raise RawError(f"{where}: No. Points is {points}")

    flags = tuple(header["flags"].lower().split())
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded raw files are not supported")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{where}: Flags must give exactly one of real and complex, not {header['flags']!r}")
    is_complex = "complex" in flags

    # data section
    if section == "binary":
        table, position = _read_binary(data, position, points, len(names), is_complex, where)
    else:
        table, position = _read_ascii(data, position, points, len(names), is_complex, where)

    vectors = {}
    for column, (name, length) in enumerate(zip(names, lengths)):
        if length is not None and length > points:
            raise RawError(f"{where}: vector {name} has dims={length} beyond {points} points")
        vectors[name] = table[: points if length is None else length, column].copy()

    plot = Plot(
        title=header["title"],
        name=header["plotname"],
        flags=flags,
        scale=names[0],
        vectors=vectors,
        types=dict(zip(names, types)),
        dimensions=header.get("dimensions", ""),
    )
    return plot, position


def _header_int(header, key, where):
    if key not in header:
        raise RawError(f"{where}: header has no {key!r} line before Variables:")
    try:
        return int(header[key])
    except ValueError:
        raise RawError(f"{where}: {key!r} is not an integer: {header[key]!r}") from None


def _read_variables(data, position, count, names, types, lengths, where):
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{where}: Variables: section ends after {index} of {count} lines")
        line = data[position:end].decode("latin-1")
        position = end + 1

        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{where}: garbled variable line {line.strip()[:60]!r}, expected index {index}")
        name = fields[1].lower()
        if name in names:
            raise RawError(f"{where}: vector {name} is listed twice")

        # ngspice pads shorter vectors to the plot length and gives their own length as dims=
        length = None
        for option in fields[3:]:
            if option.lower().startswith("dims="):
                try:
                    length = int(np.prod([int(size) for size in option[5:].split(",")]))
                except ValueError:
                    raise RawError(f"{where}: garbled {option!r} on vector {name}") from None

        names.append(name)
        types.append(fields[2].lower())
        lengths.append(length)
    return position


def _read_binary(data, position, points, count, is_complex, where):
    width = 2 if is_complex else 1
    row_bytes = 8 * width * count
    need = points * row_bytes
    have = len(data) - position
    if have < need:
        raise RawError(
            f"{where}: truncated, {points} points declared but the data holds {have // row_bytes}"
        )

    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values.reshape(points, count, 2)
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values.reshape(points, count)
    return table, position + need


def _read_ascii(data, position, points, count, is_complex, where):
    match = NEXT_PLOT.search(data, position)
    end = match.start() if match else len(data)
    tokens = data[position:end].split()

    per_point = count + 1
    if len(tokens) < points * per_point:
        raise RawError(
            f"{where}: truncated, {points} points declared but the data holds {len(tokens) // per_point}"
        )
    if len(tokens) > points * per_point:
        raise RawError(f"{where}: trailing data after point {points - 1}")
    if points == 0:
        return np.zeros((0, count), dtype=complex if is_complex else float), end

    grid = np.array(tokens, dtype=object).reshape(points, per_point)
    try:
        indices = np.array([int(token) for token in grid[:, 0]])
    except ValueError:
        indices = None
    if indices is None or not np.array_equal(indices, np.arange(points)):
        raise RawError(f"{where}: point indices of the Values: section are out of sequence")

    try:
        if is_complex:
            table = np.array([[_complex(token) for token in row] for row in grid[:, 1:]])
        else:
            table = np.array([[float(token) for token in row] for row in grid[:, 1:]])
    except ValueError as exc:
        raise RawError(f"{where}: unreadable value in the Values: section ({exc})") from None
    return table, end


def _complex(token):
    real, comma, imaginary = token.partition(b",")
    if not comma:
        raise ValueError(f"no comma in complex value {token!r}")
    return complex(float(real), float(imaginary))
