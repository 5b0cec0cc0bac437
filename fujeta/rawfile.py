# -----------------------------------------------------------------------------
# rawfile.py                           ngspice raw file reader
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np

from fujeta import MeasurementError


class RawFileError(MeasurementError):
    """A raw file is missing, truncated, garbled or lacks a vector."""


class Vectors(dict):
    """Vectors of one plot keyed by lower-case name; a missing one raises RawFileError."""

    def __init__(self, source="", plotname=""):
        super().__init__()
        self.source = source
        self.plotname = plotname

    def __missing__(self, key):
        name = str(key).lower()
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else f"v({name})"
        for other in (name, node):
            if other != key and other in self:
                return self[other]
        raise RawFileError(f"{self.source}: plot '{self.plotname}' has no vector '{key}'")


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    points: int
    vectors: Vectors = field(repr=False)


# ---- public interface -------------------------------------------------------

def read(path, plot=None):
    """Read one plot of an ngspice raw file (the last unless told) as Vectors."""
    plots = read_plots(path)
    return select(plots, plot, str(path)).vectors


def read_plots(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from error
    offset = _BLANK.match(content, 0).end()
    if offset == len(content):
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    while offset < len(content):
        plot, offset = _read_plot(content, offset, str(path))
        plots.append(plot)
        offset = _BLANK.match(content, offset).end()
    return plots


def select(plots, plot, source=""):
    """Pick a plot by index, by name (case-insensitive substring) or the last one."""
    if not plots:
        raise RawFileError(f"{source}: no plot")
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawFileError(f"{source}: no plot {plot} among {len(plots)}") from None
    matches = [p for p in plots if str(plot).lower() in p.name.lower()]
    if not matches:
        names = ", ".join(repr(p.name) for p in plots)
        raise RawFileError(f"{source}: no plot named '{plot}' (plots: {names})")
    return matches[-1]


def require(vectors, name, minimum_length=1):
    """Return a vector as a real float array after checking length and finiteness."""
    values = vectors[name]
    source = getattr(vectors, "source", "")
    if np.iscomplexobj(values):
        raise RawFileError(f"{source}: vector '{name}' is complex")
    values = np.asarray(values, dtype=float)
    if values.size < minimum_length:
        raise RawFileError(
            f"{source}: vector '{name}' has {values.size} points, {minimum_length} needed")
    bad = ~np.isfinite(values)
    if bad.any():
        raise RawFileError(
            f"{source}: vector '{name}' holds {int(bad.sum())} non-finite values "
            f"(first at point {int(np.argmax(bad))})")
    return values


# ---- parsing ----------------------------------------------------------------

_BLANK = re.compile(rb"\s*")


def _next_line(content, offset, source):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{source}: header ends before its data (truncated file)")
    try:
        line = content[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{source}: header holds non-text bytes at {offset}") from None
    return line, end + 1


def _count(header, key, source):
    if key not in header:
        raise RawFileError(f"{source}: header lacks '{key}:'")
    text = header[key].split()[0] if header[key].split() else ""
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{source}: '{key}: {header[key]}' is not a count") from None
    if value < 0:
        raise RawFileError(f"{source}: '{key}: {value}' is negative")
    return value


def _read_plot(content, offset, source):
    header = {}
    names = []
    variables = None
    while True:
        line, offset = _next_line(content, offset, source)
        if variables is not None and len(names) < variables and line.startswith(("\t", " ")):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawFileError(f"{source}: garbled variable line '{line.strip()}'")
            names.append(fields[1].lower())
            continue
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        if not colon:
            raise RawFileError(f"{source}: garbled header line '{line}'")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            variables = _count(header, "No. Variables", source)
            if rest.strip():
                raise RawFileError(f"{source}: unexpected text after 'Variables:'")
            continue
        header[key] = rest.strip()

    if "Plotname" not in header:
        raise RawFileError(f"{source}: header lacks 'Plotname:'")
    variables = _count(header, "No. Variables", source)
    points = _count(header, "No. Points", source)
    if len(names) != variables or variables == 0:
        raise RawFileError(
            f"{source}: {len(names)} variable lines for 'No. Variables: {variables}'")
    flags = header.get("Flags", "real").lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{source}: unpadded raw files are not read")
    complex_data = "complex" in flags

    if key == "Binary":
        data, offset = _binary_values(content, offset, variables, points, complex_data, source)
    else:
        data, offset = _ascii_values(content, offset, variables, points, complex_data, source)

    vectors = Vectors(source, header["Plotname"])
    for index, name in enumerate(names):
        column = data[:, index]
        if complex_data and index == 0 and not np.any(column.imag):
            column = column.real
        column = np.ascontiguousarray(column)
        vectors.setdefault(name, column)
        for alias in _aliases(name):
            vectors.setdefault(alias, column)
    plot = Plot(header.get("Title", ""), header["Plotname"], " ".join(flags), points, vectors)
    return plot, offset


def _aliases(name):
    if name.startswith("v(") and name.endswith(")"):
        return [name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name[2:-1] + "#branch"]
    if name.endswith("#branch"):
        return ["i(" + name[:-len("#branch")] + ")"]
    return []


def _binary_values(content, offset, variables, points, complex_data, source):
    width = 16 if complex_data else 8
    size = points * variables * width
    if len(content) - offset < size:
        raise RawFileError(
            f"{source}: binary data holds {len(content) - offset} bytes, "
            f"{size} expected for {points} points of {variables} vectors (truncated file)")
    raw = np.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    if complex_data:
        raw = raw[0::2] + 1j * raw[1::2]
    return raw.reshape(points, variables), offset + size


def _ascii_values(content, offset, variables, points, complex_data, source):
    end = content.find(b"\nTitle:", offset)
    end = len(content) if end < 0 else end + 1
    try:
        tokens = content[offset:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{source}: ASCII values hold non-text bytes") from None
    needed = points * (variables + 1)
    if len(tokens) != needed:
        raise RawFileError(
            f"{source}: {len(tokens)} ASCII values, {needed} expected for {points} points "
            f"of {variables} vectors (truncated or garbled file)")
    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    for index, token in enumerate(table[:, 0]):
        if token != str(index):
            raise RawFileError(f"{source}: ASCII point {index} is labelled '{token}'")
    try:
        if complex_data:
            data = np.array([[_complex(value) for value in row] for row in table[:, 1:]])
        else:
            data = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{source}: garbled ASCII value ({error})") from None
    return data.reshape(points, variables), end


def _complex(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(f"'{token}' is not a complex pair")
    return complex(float(real), float(imaginary))
