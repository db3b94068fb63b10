"""Reading vectors from ngspice raw files."""

import os
import re

import numpy as np
from spicelib import RawRead

from sarp import MeasurementError

SCALES = ("time", "frequency")


def read_raw(path, names, plot=None):
    """Named vectors of one plot, keyed as asked, plus its time or frequency scale."""
    path = os.fspath(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasurementError(f"{path}: no vectors asked for")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such raw file")

    # spicelib raises many exception types on damaged files. The header is read
    # first, so that a file of hundreds of vectors loads only the ones asked for.
    try:
        header = _select_plot(RawRead(path, traces_to_read=[], verbose=False, dialect="ngspice"), path, plot)
        known = {name.lower(): name for name in header.get_trace_names()}
        exact = [_find_trace(name, known, path, header.get_plot_name()) for name in names]
        raw = RawRead(path, traces_to_read=exact, verbose=False, dialect="ngspice")
        data = _select_plot(raw, path, plot)
        traces = {name.lower(): name for name in data.get_trace_names()}
        complex_data = "complex" in [flag.lower() for flag in data.flags]
        points = data.get_len()
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable raw file ({error})") from None
    if points == 0:
        raise MeasurementError(f"{path}: plot {data.get_plot_name()!r} holds no points")

    wanted = {}
    first = data.get_trace_names()[0].lower()
    if first in SCALES:
        wanted[first] = traces[first]
    for name in names:
        wanted[name] = _find_trace(name, traces, path, data.get_plot_name())

    vectors = {}
    for key, trace in wanted.items():
        try:
            values = np.asarray(data.get_wave(trace))
        except Exception as error:
            raise MeasurementError(f"{path}: can't read {trace} ({error})") from None
        if key in SCALES or not complex_data:
            values = values.real.astype(float)
        if values.size == 0:
            raise MeasurementError(f"{path}: {trace} is empty")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasurementError(f"{path}: {trace} is not finite at point {bad[0]}")
        vectors[key] = values
    return vectors


def _select_plot(raw, path, plot):
    plots = raw.plots
    if not plots:
        raise MeasurementError(f"{path}: holds no plot")
    if plot is None:
        return plots[0]

    titles = [data.get_plot_name() for data in plots]
    key = plot.lower()
    found = [i for i, title in enumerate(titles) if title.lower() == key]
    if not found:
        found = [i for i, title in enumerate(titles) if key in title.lower()]
    if not found:
        raise MeasurementError(f"{path}: no plot matches {plot!r} (plots: {titles})")
    if len({titles[i].lower() for i in found}) > 1:
        raise MeasurementError(
            f"{path}: {plot!r} matches several plots ({[titles[i] for i in found]})")
    return plots[found[0]]


def _find_trace(name, traces, path, plot_name):
    for spelling in _spellings(name):
        if spelling in traces:
            return traces[spelling]
    listed = list(traces.values())
    shown = ", ".join(listed[:20]) + (f" and {len(listed) - 20} more" if len(listed) > 20 else "")
    raise MeasurementError(f"{path}: plot {plot_name!r} has no vector {name!r} (vectors: {shown})")


def _spellings(name):
    key = "".join(name.split()).lower()
    current = re.fullmatch(r"i\((.+)\)", key)
    if current:
        return [key, f"{current.group(1)}#branch"]
    if key.endswith("#branch"):
        return [key, f"i({key[:-len('#branch')]})"]
    voltage = re.fullmatch(r"v\((.+)\)", key)
    node = voltage.group(1) if voltage else key
    return [spelling for each in _flattened(node) for spelling in (f"v({each})", each)]


def _flattened(node):
    """The node's name, then its names once a subcircuit above it is extracted flat (x1.n becomes x1_n)."""
    parts = node.split(".")
    return [".".join(parts[:cut] + ["_".join(parts[cut:])]) for cut in range(len(parts) - 1, 0, -1)] or [node]
