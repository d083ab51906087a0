# ---------------------------------------------------------------------------
# junex/raw.py  ngspice raw file reader
# ---------------------------------------------------------------------------
"""Read every plot of an ngspice raw file, binary or ascii.

A short reader of our own: spicelib decodes ngspice's values correctly, but
it drops a truncated trailing plot and reads a number cut short without a
word, and a measurement must never run on half a file.
"""

from pathlib import Path

import numpy as np

from junex.errors import MeasureError

KINDS = {
    "transient analysis": "tran",
    "ac analysis": "ac",
    "operating point": "op",
    "dc transfer characteristic": "dc",
    "noise spectral density curves": "noise",
}


class Plot(dict):
    """One plot: numpy vectors keyed by lowercase name, plus name and kind."""

    def __init__(self, name, flags, vectors):
        super().__init__(vectors)
        self.name = name
        self.flags = flags
        self.kind = KINDS.get(name.lower(), name.lower())

    def __getitem__(self, key):
        return super().__getitem__(key.lower())

    def __contains__(self, key):
        return super().__contains__(key.lower())

    def __missing__(self, key):
        raise MeasureError(f"no vector {key!r} in plot {self.name!r} "
                           f"(has {', '.join(self)})")

    def __repr__(self):
        return f"Plot({self.name!r}, {list(self)})"


def read_raw(path):
    """All plots of the raw file at path, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: empty raw file")

    plots = []
    position = 0
    while data[position:].strip():
        try:
            plot, position = _read_plot(data, position)
        except MeasureError as error:
            raise MeasureError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)
    return plots


def select(plots, kind):
    """The one plot of a kind ('tran', 'ac', 'op', ...)."""
    chosen = [plot for plot in plots if plot.kind == kind]
    if len(chosen) != 1:
        raise MeasureError(f"expected one {kind} plot, found {len(chosen)}")
    return chosen[0]


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError("truncated: line without end")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError("garbled: bytes that are not text") from None
    return text.rstrip("\r"), end + 1


def _read_plot(data, position):

    # header
    while data[position:position + 1] in (b"\n", b"\r", b" "):
        position += 1
    header = {}
    names = []
    while True:
        line, position = _line(data, position)
        if not header and not line.startswith("Title:"):
            raise MeasureError("garbled: header does not start with 'Title:'")
        key, colon, value = line.partition(":")
        if not colon or key.startswith(("\t", " ")):
            raise MeasureError(f"garbled header line {line[:40]!r}")
        if key in ("Binary", "Values"):
            layout = key
            break
        if key == "Variables":
            names, position = _variables(data, position, header)
            continue
        header[key] = value.strip()

    # sizes
    for field in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if field not in header:
            raise MeasureError(f"garbled: header has no {field!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise MeasureError("garbled: variable or point count") from None
    if points <= 0:
        raise MeasureError("no points")
    if count <= 0 or len(names) != count:
        raise MeasureError("garbled: variable list does not match its count")
    complex_values = "complex" in header["Flags"].split()

    # values
    if layout == "Binary":
        width = count * (16 if complex_values else 8)
        if position + points * width > len(data):
            raise MeasureError("truncated: binary data shorter than declared")
        values = np.frombuffer(data, "<f8", points * width // 8, position)
        position += points * width
        if complex_values:
            values = values.reshape(points, count, 2)
            values = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            values = values.reshape(points, count)
    else:
        values, position = _ascii_values(data, position, points, count,
                                         complex_values)

    # vectors
    vectors = {}
    for index, name in enumerate(names):
        vector = np.array(values[:, index])
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"NaN or inf in vector {name!r}")
        if index == 0 and complex_values and not np.any(vector.imag):
            vector = vector.real
        vectors[name] = vector
    return Plot(header["Plotname"], header["Flags"], vectors), position


def _variables(data, position, header):
    try:
        count = int(header.get("No. Variables", ""))
    except ValueError:
        raise MeasureError("garbled: 'Variables:' before its count") from None
    names = []
    for index in range(count):
        line, position = _line(data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"garbled variable line {line[:40]!r}")
        name = fields[1].lower()
        if name in names:
            raise MeasureError(f"vector {name!r} appears twice")
        names.append(name)
    return names, position


def _ascii_values(data, position, points, count, complex_values):
    values = np.empty((points, count), complex if complex_values else float)
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                line, position = _line(data, position)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasureError(f"garbled: point {point} out of sequence")
                fields = fields[1:]
            if len(fields) != 1:
                raise MeasureError(f"garbled value line {line[:40]!r}")
            try:
                if complex_values:
                    real, imaginary = fields[0].split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(fields[0])
            except ValueError:
                raise MeasureError(f"garbled value {fields[0][:40]!r}") from None
    return values, position
