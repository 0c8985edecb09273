"""Reader for ngspice raw files, binary or ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.names)})")
        return self.data[key]

    def __len__(self):
        return len(self.scale)


def _header(blob, start):
    """Parse one plot header from start; return fields, variable names and data offset."""
    fields = {}
    names = []
    position = start
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header cut short")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                if len(names) == fields["variables"]:
                    in_variables = False
                continue
            raise RawError(f"garbled variable line: {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "title":
            fields["title"] = value
        elif key == "plotname":
            fields["plotname"] = value
        elif key == "flags":
            fields["flags"] = value.lower()
        elif key in ("no. variables", "no. points"):
            try:
                fields[key[4:]] = int(value)
            except ValueError:
                raise RawError(f"garbled header line: {line!r}") from None
        elif key == "variables":
            if "variables" not in fields or fields["variables"] < 1:
                raise RawError("variable list before its count")
            in_variables = True
        elif key in ("binary", "values"):
            fields["format"] = key
            break
    for needed in ("plotname", "flags", "variables", "points", "format"):
        if needed not in fields:
            raise RawError(f"header lacks '{needed}'")
    if len(names) != fields["variables"]:
        raise RawError("variable list shorter than its count")
    return fields, names, position


def _binary(blob, position, fields):
    count = fields["variables"]
    points = fields["points"]
    width = 2 * count if "complex" in fields["flags"] else count
    size = 8 * width * points
    if len(blob) - position < size:
        whole = (len(blob) - position) // (8 * width)
        raise RawError(f"binary data cut short: {whole} of {points} points")
    values = np.frombuffer(blob, dtype="<f8", count=width * points, offset=position)
    values = values.reshape(points, width)
    if "complex" in fields["flags"]:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + size


def _ascii(blob, position, fields):
    count = fields["variables"]
    points = fields["points"]
    is_complex = "complex" in fields["flags"]
    rows = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[position:].split(b"\n")
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawError(f"ASCII data cut short: {point} of {points} points")
            tokens = lines[index].split()
            index += 1
            text = tokens[-1].decode() if variable else tokens[1].decode() if len(tokens) > 1 else ""
            try:
                if is_complex:
                    real, _, imag = text.partition(",")
                    rows[point, variable] = complex(float(real), float(imag))
                else:
                    rows[point, variable] = float(text)
            except ValueError:
                raise RawError(f"garbled ASCII value {text!r}") from None
    consumed = sum(len(line) + 1 for line in lines[:index])
    return rows, position + consumed


def read(path, stop=None, rtol=1e-6):
    """Read every plot of a raw file.

    stop is the planned last value of the first plot's scale (stop time or sweep end); a run
    that ended short of it is refused, because a simulator that gave up early still writes a
    well-formed file.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path}: empty file")
    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        fields, names, position = _header(blob, position)
        if fields["points"] < 1:
            raise RawError(f"{path}: plot '{fields['plotname']}' has no points")
        reader = _binary if fields["format"] == "binary" else _ascii
        values, position = reader(blob, position, fields)
        plot = Plot(fields.get("title", ""), fields["plotname"], "complex" in fields["flags"], names)
        for column, name in enumerate(names):
            plot.data[name] = values[:, column]
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    if stop is not None:
        last = np.real(plots[0].scale[-1])
        step = np.abs(np.diff(np.real(plots[0].scale))).max() if len(plots[0]) > 1 else 0.0
        if abs(last - stop) > rtol * max(abs(stop), step):
            raise RawError(f"{path}: run ended at {last:.6g}, short of its planned end {stop:.6g}")
    return plots


def read_one(path, stop=None):
    plots = read(path, stop=stop)
    if len(plots) != 1:
        raise RawError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]
