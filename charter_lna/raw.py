from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError

HEADER_END = (b"Binary:", b"Values:")


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict  # lower-case name to array, the scale first
    source: str = ""

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise MeasureError(
                f"{self.source}: plot '{self.name}' lacks vector {name} "
                f"(it holds {', '.join(self.vectors)})")
        return self.vectors[key]

    def _key(self, name):
        # ngspice writes a node voltage as v(node) whether it was asked for as node or v(node)
        name = name.lower()
        keys = [name, f"v({name})"]
        if name.startswith("v(") and name.endswith(")"):
            keys.append(name[2:-1])
        return next((key for key in keys if key in self.vectors), None)


# READING

def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: can't be read ({error.strerror})") from None
    if not data.strip():
        raise MeasureError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, str(path))
        plots.append(plot)
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


def find(plots, names, source=""):
    matches = [plot for plot in plots if all(name in plot for name in names)]
    if len(matches) == 1:
        return matches[0]
    if matches:
        raise MeasureError(f"{source}: {len(matches)} plots hold {', '.join(names)}, so the one to judge is unclear")
    closest = max(plots, key=lambda plot: sum(name in plot for name in names))
    missing = [name for name in names if name not in closest]
    raise MeasureError(
        f"{source}: plot '{closest.name}' lacks vector {', '.join(missing)} "
        f"(it holds {', '.join(closest.vectors)})")


def load(path, names):
    return find(read(path), names, str(path))


def _next_line(data, position, source):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise MeasureError(f"{source}: garbled header at byte {position}, not an ngspice raw file") from None
    return line, end + 1


def _read_plot(data, position, source):
    header = {}
    names = []
    while True:
        if position >= len(data):
            raise MeasureError(f"{source}: header ends before its data, the file is truncated or garbled")
        if data.startswith(HEADER_END, position):
            break
        line, position = _next_line(data, position, source)
        if not header and not line.startswith("Title:"):
            raise MeasureError(f"{source}: does not begin with 'Title:', not an ngspice raw file")
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{source}: garbled header line '{line[:60]}'")
        header[key.strip()] = value.strip()
        if key == "Variables":
            names, position = _read_variables(data, position, header, source)

    binary = data.startswith(b"Binary:", position)
    _, position = _next_line(data, position, source)

    flags = header.get("Flags", "").split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise MeasureError(f"{source}: header gives no real or complex flag")
    if not names:
        raise MeasureError(f"{source}: header lists no variables")
    points = _header_count(header, "No. Points", source)
    if points == 0:
        raise MeasureError(f"{source}: plot '{header.get('Plotname', '')}' holds no points")

    if binary:
        values, position = _binary_values(data, position, points, len(names), is_complex, source)
    else:
        values, position = _ascii_values(data, position, points, len(names), is_complex, source)

    vectors = {name: values[:, index] for index, name in enumerate(names)}
    return Plot(header["Title"], header.get("Plotname", ""), vectors, source), position


def _header_count(header, key, source):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{source}: header lacks a valid '{key}:' line") from None
    if count < 0:
        raise MeasureError(f"{source}: negative '{key}:'")
    return count


def _read_variables(data, position, header, source):
    count = _header_count(header, "No. Variables", source)
    names = []
    for index in range(count):
        line, position = _next_line(data, position, source)
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(index):
            raise MeasureError(f"{source}: garbled variable line '{line[:60]}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{source}: a variable name is repeated")
    return names, position


def _binary_values(data, position, points, variables, is_complex, source):
    width = 2 if is_complex else 1
    count = points * variables * width
    if len(data) - position < 8 * count:
        raise MeasureError(
            f"{source}: {points} points need {8 * count} bytes of data, "
            f"only {len(data) - position} are present (truncated)")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position).reshape(points, variables, width)
    position += 8 * count
    if is_complex:
        return values[..., 0] + 1j * values[..., 1], position
    return values[..., 0].copy(), position


def _ascii_values(data, position, points, variables, is_complex, source):
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(variables):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise MeasureError(f"{source}: data ends at point {point} of {points} (truncated)")
                line, position = _next_line(data, position, source)
            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasureError(f"{source}: garbled data line '{line[:60]}' at point {point}")
                fields = fields[1:]
            if len(fields) != 1:
                raise MeasureError(f"{source}: garbled data line '{line[:60]}' at point {point}")
            values[point, variable] = _number(fields[0], is_complex, source)
    return values, position


def _number(text, is_complex, source):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasureError(f"{source}: garbled number '{text[:40]}'") from None


# WRITING

def write(path, plotname, vectors, title="charter-lna", binary=True):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    if any(column.shape != (points,) for column in columns):
        raise ValueError("every vector must be one-dimensional and of the same length")
    is_complex = any(np.iscomplexobj(column) for column in columns)
    table = np.stack([column.astype(complex if is_complex else float) for column in columns], axis=1)

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    kinds = {"frequency": "frequency grid=3", "time": "time"}
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n"

    if binary:
        body = table.view(float) if is_complex else table
        payload = header.encode("ascii") + b"Binary:\n" + np.ascontiguousarray(body, dtype="<f8").tobytes()
    else:
        rows = []
        for point, row in enumerate(table):
            cells = [f"{value.real:.16e},{value.imag:.16e}" if is_complex else f"{value:.16e}" for value in row]
            rows.append(f" {point}\t" + "\n\t".join(cells) + "\n")
        payload = (header + "Values:\n" + "\n".join(rows)).encode("ascii")
    Path(path).write_bytes(payload)
