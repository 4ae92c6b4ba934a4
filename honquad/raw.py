"""ngspice raw files."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
VECTOR_TYPES = {"time": "time", "frequency": "frequency", "v": "voltage", "i": "current"}


class RawError(Exception):
    """A raw file that cannot be read in full, or a vector that it lacks."""


@dataclass
class Plot:
    """One plot of a raw file, its vectors keyed by name as ngspice wrote them."""

    title: str
    plotname: str
    flags: str
    vectors: dict = field(default_factory=dict)
    source: str = ""

    def __getitem__(self, name):
        if name not in self.vectors:
            raise RawError(f"{self.source}: no vector {name!r} (it holds {', '.join(self.vectors)})")
        return self.vectors[name]

    def require(self, names):
        """Raise RawError unless every named vector is present."""
        missing = [name for name in names if name not in self.vectors]
        if missing:
            raise RawError(
                f"{self.source}: no vector {', '.join(repr(name) for name in missing)}"
                f" (it holds {', '.join(self.vectors)})"
            )


def read(path, names=()):
    """Read a raw file that holds exactly one plot, and check that the named vectors are in it."""
    plots = read_all(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots where one was expected")
    plots[0].require(names)
    return plots[0]


def read_all(path):
    """Read every plot of a binary or ASCII raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from error
    if not data:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, str(path))
        plots.append(plot)
    return plots


def _read_plot(data, position, source):
    header, variables, body_kind, position = _read_header(data, position, source)
    title = header["Title"]
    flags = header["Flags"].split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawError(f"{source}: garbled header, unknown flags {header['Flags']!r}")
    complex_data = flags[0] == "complex"
    count = _header_int(header, "No. Variables", source)
    points = _header_int(header, "No. Points", source)
    if count < 1 or points < 0:
        raise RawError(f"{source}: garbled header, {count} variables and {points} points")
    if len(variables) != count:
        raise RawError(f"{source}: garbled header, {len(variables)} variables listed where {count} are declared")

    # Read the values
    if body_kind == "Binary":
        table, position = _read_binary(data, position, count, points, complex_data, source)
    else:
        table, position = _read_ascii(data, position, count, points, complex_data, source)

    vectors = {name: np.ascontiguousarray(table[:, index]) for index, name in enumerate(variables)}
    plot = Plot(title=title, plotname=header["Plotname"], flags=header["Flags"], vectors=vectors, source=source)
    return plot, position


def _read_header(data, position, source):
    header = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: header ends before its Binary: or Values: line")
        try:
            line = data[position:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError as error:
            raise RawError(f"{source}: garbled header, undecodable bytes at offset {position}") from error
        position = end + 1

        if line in ("Binary:", "Values:"):
            break

        # Variables follow their heading, indented, one per line
        if in_variables and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise RawError(f"{source}: garbled variable line {line!r}")
            if fields[1] in variables:
                raise RawError(f"{source}: garbled header, vector {fields[1]!r} listed twice")
            variables.append(fields[1])
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon or not key or key != key.strip():
            raise RawError(f"{source}: garbled header line {line!r}")
        if key == "Variables":
            if value.strip():
                raise RawError(f"{source}: garbled header line {line!r}")
            in_variables = True
            continue
        header[key] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RawError(f"{source}: garbled header, no {', '.join(missing)} line")
    if not variables:
        raise RawError(f"{source}: garbled header, no variables listed")
    return header, variables, line.rstrip(":"), position


def _header_int(header, key, source):
    try:
        return int(header[key])
    except ValueError as error:
        raise RawError(f"{source}: garbled header, {key} is {header[key]!r}") from error


def _read_binary(data, position, count, points, complex_data, source):
    width = 16 if complex_data else 8
    size = count * points * width
    available = len(data) - position
    if available < size:
        raise RawError(
            f"{source}: truncated, {available} data bytes where {count} vectors of {points} points need {size}"
        )

    # Anything after the data must be another plot
    end = position + size
    if end < len(data) and not data.startswith(b"Title:", end):
        raise RawError(f"{source}: {len(data) - end} stray bytes after the declared data")

    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), end


def _read_ascii(data, position, count, points, complex_data, source):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1

    # A cut inside the last number would still parse, so the values must end a line
    if not data[position:end].endswith(b"\n"):
        raise RawError(f"{source}: truncated, the values do not end with a line break")
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError as error:
        raise RawError(f"{source}: garbled values, undecodable bytes") from error

    stride = count + 1
    if len(tokens) < points * stride:
        raise RawError(f"{source}: truncated, {len(tokens)} values where {count} vectors of {points} points need {points * stride}")
    if len(tokens) > points * stride:
        raise RawError(f"{source}: {len(tokens) - points * stride} stray values after the declared data")

    # Check the point numbers, then convert the values
    indices = tokens[0::stride]
    if indices != [str(index) for index in range(points)]:
        raise RawError(f"{source}: garbled values, point numbers out of sequence")
    cells = [token for index, token in enumerate(tokens) if index % stride]
    try:
        if complex_data:
            pairs = [cell.split(",") for cell in cells]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("a complex value is not a pair")
            values = np.array([complex(float(re), float(im)) for re, im in pairs])
        else:
            values = np.array([float(cell) for cell in cells])
    except ValueError as error:
        raise RawError(f"{source}: garbled values ({error})") from error
    return values.reshape(points, count), end


def write(path, vectors, title, plotname="Transient Analysis", binary=True):
    """Write vectors (the first is the scale) as an ngspice raw file."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    if any(column.shape != (points,) for column in columns):
        raise ValueError("every vector must be one-dimensional and of one length")
    complex_data = any(np.iscomplexobj(column) for column in columns)

    # Header
    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = VECTOR_TYPES.get(name.split("(")[0].lower(), "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("utf-8")

    # Values, point by point
    if complex_data:
        table = np.stack([column.astype(complex) for column in columns], axis=1)
    else:
        table = np.stack([column.astype(float) for column in columns], axis=1)
    if binary:
        if complex_data:
            table = np.stack([table.real, table.imag], axis=2)
        body = np.ascontiguousarray(table, dtype="<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            cells = [_ascii_value(value, complex_data) for value in row]
            rows.append(f" {index}\t" + "\n\t".join(cells) + "\n\n")
        body = "".join(rows).encode("ascii")
    Path(path).write_bytes(header + body)


def _ascii_value(value, complex_data):
    if complex_data:
        return f"{value.real:.15e},{value.imag:.15e}"
    return f"{value:.15e}"
