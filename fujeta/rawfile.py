# -----------------------------------------------------------------------------
# rawfile.py                           ngspice raw file reader
# -----------------------------------------------------------------------------

import mmap
import os
import re
from dataclasses import dataclass, field

import numpy as np
from spicelib import RawRead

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
    source = str(path)
    try:
        with open(path, "rb") as stream:
            if os.fstat(stream.fileno()).st_size == 0:
                raise RawFileError(f"{source}: raw file is empty")
            with mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ) as content:
                return _read_mapped(path, content, source)
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from error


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


# ---- plots from spicelib ----------------------------------------------------

_BLANK = re.compile(rb"\s*")


def _read_mapped(path, content, source):
    if _BLANK.match(content, 0).end() == len(content):
        raise RawFileError(f"{source}: raw file is empty")

    # Any exception from spicelib is reported as a garbled file, because it
    # raises whatever its parsing meets (KeyError, ValueError, IndexError).
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = [_plot(data, source) for data in raw.plots]
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{source}: garbled or truncated raw file ({error})") from error
    if not plots:
        raise RawFileError(f"{source}: no plot with a complete header")
    _check_extent(content, raw.plots, source)
    return plots


def _plot(data, source):
    properties = data.get_raw_properties()
    names = data.get_trace_names()
    flags = " ".join(data.flags).lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{source}: unpadded raw files are not read")
    if len(names) != data.nVariables or data.nPoints < 1:
        raise RawFileError(
            f"{source}: {len(names)} variable lines and {data.nPoints} points for "
            f"'No. Variables: {data.nVariables}'")

    vectors = Vectors(source, properties["Plotname"])
    for index, name in enumerate(names):
        column = np.array(data.get_wave(name))
        if column.size != data.nPoints:
            raise RawFileError(
                f"{source}: vector '{name}' has {column.size} of {data.nPoints} points")
        if index == 0 and np.iscomplexobj(column) and not np.any(column.imag):
            column = column.real.copy()
        name = name.lower()
        vectors.setdefault(name, column)
        for alias in _aliases(name):
            vectors.setdefault(alias, column)
    return Plot(properties.get("Title", ""), properties["Plotname"], " ".join(flags),
                data.nPoints, vectors)


def _aliases(name):
    if name.startswith("v(") and name.endswith(")"):
        return [name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name[2:-1] + "#branch"]
    if name.endswith("#branch"):
        return ["i(" + name[:-len("#branch")] + ")"]
    return []


# ---- extent check -----------------------------------------------------------

def _check_extent(content, plots, source):
    """Raise unless the plots that spicelib kept span the whole file.

    spicelib drops a plot whose header lacks its 'Binary:' or 'Values:' line and
    ignores up to 20 trailing bytes, so a file cut short in a later header would
    otherwise yield the earlier plots alone.
    """
    offset = 0
    for number, plot in enumerate(plots):
        offset = _BLANK.match(content, offset).end()
        header = ("\n".join(plot.header) + "\n").encode("utf-8")
        if content[offset:offset + len(header)] != header:
            raise RawFileError(f"{source}: header of plot {number} is garbled")
        offset += len(header)
        if plot.raw_type == "binary:":
            width = 16 if "complex" in " ".join(plot.flags).lower() else 8
            offset += plot.nPoints * plot.nVariables * width
            continue
        end = content.find(b"\nTitle:", offset)
        end = len(content) if end < 0 else end + 1
        tokens = content[offset:end].split()
        if len(tokens) != plot.nPoints * (plot.nVariables + 1):
            raise RawFileError(
                f"{source}: plot {number} holds {len(tokens)} ASCII values, "
                f"{plot.nPoints * (plot.nVariables + 1)} expected (garbled file)")
        offset = end
    if offset > len(content):
        raise RawFileError(f"{source}: binary data ends early (truncated file)")
    rest = content[offset:]
    if rest.strip():
        raise RawFileError(
            f"{source}: {len(rest)} bytes after the last complete plot (truncated or garbled file)")
