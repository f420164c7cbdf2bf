# ----------------------------------------------------------------------
# measure/raw.py
# Reader for ngspice raw files
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    points: int
    data: dict = field(default_factory=dict)

    def __getitem__(self, key):
        key = key.lower()
        for name in (key, f"v({key})", f"i({key})"):
            if name in self.data:
                return self.data[name]
        if key not in self.data:
            raise RawFileError(f"plot '{self.name}' has no vector '{key}' "
                               f"(it has {', '.join(self.names)})")
        return self.data[key]

    @property
    def scale(self):
        return self.data[self.names[0]]


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

def _header(blob, pos):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawFileError("header ends before its data section")
        line = blob[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            count = _count(fields, "No. Variables")
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawFileError("variable list is cut off")
                parts = blob[pos:end].decode("ascii").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawFileError(f"unreadable variable line: {parts}")
                names.append(parts[1].lower())
            continue
        if line in ("Binary:", "Values:"):
            return fields, names, line[:-1].lower(), pos
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"unreadable header line: {line!r}")
        fields[key.strip()] = value.strip()


def _count(fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"header has no valid '{key}'") from None


# ----------------------------------------------------------------------
# Data sections
# ----------------------------------------------------------------------

def _binary(blob, pos, rows, width, complex_):
    per_value = 16 if complex_ else 8
    size = rows * width * per_value
    if pos + size > len(blob):
        raise RawFileError(f"binary data is cut off: {len(blob) - pos} of "
                           f"{size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
    if complex_:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(rows, width), pos + size


def _ascii(blob, pos, rows, width, complex_):
    values = np.zeros((rows, width), dtype=complex if complex_ else float)
    lines = blob[pos:].split(b"\n")
    index = 0
    for row in range(rows):
        for column in range(width):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawFileError(f"ASCII data is cut off at point {row}")
            parts = lines[index].split()
            index += 1
            text = parts[-1] if parts else b""
            if column == 0 and len(parts) != 2:
                raise RawFileError(f"unreadable data line at point {row}")
            try:
                if complex_:
                    real, imag = text.split(b",")
                    values[row, column] = complex(float(real), float(imag))
                else:
                    values[row, column] = float(text)
            except ValueError:
                raise RawFileError(f"unreadable value {text!r} at point "
                                   f"{row}") from None
    consumed = sum(len(line) + 1 for line in lines[:index])
    return values, pos + consumed


# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

def read_raw(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from None
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path} is not an ngspice raw file")

    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        fields, names, kind, pos = _header(blob, pos)
        width = _count(fields, "No. Variables")
        rows = _count(fields, "No. Points")
        if len(names) != width:
            raise RawFileError("variable count disagrees with the list")
        flags = fields.get("Flags", "").lower().split()
        complex_ = "complex" in flags
        reader = _binary if kind == "binary" else _ascii
        values, pos = reader(blob, pos, rows, width, complex_)
        plot = Plot(fields.get("Title", ""), fields.get("Plotname", ""),
                    complex_, names, rows)
        for column, name in enumerate(names):
            plot.data[name] = values[:, column]
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def find_plot(plots, prefix):
    for plot in plots:
        if plot.name.lower().startswith(prefix.lower()):
            return plot
    raise RawFileError(f"no plot named '{prefix}...' "
                       f"(found {[plot.name for plot in plots]})")
