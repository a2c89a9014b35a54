"""Settling times read from traces that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np

from cdac.measure import MeasureError


def read_trace(path):
    """Columns of a wrdata file by name, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} starts with {lines[0].strip()!r}, not a header of distinct names from time on")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} samples, too few for a trace")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} holds {len(fields)} fields, not {len(names)}: {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(row)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        number = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise MeasureError(f"{path} line {number}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(trace, name):
    if name not in trace:
        shown = ", ".join(trace)
        raise MeasureError(f"the trace holds no {name}, only {shown}")
    values = trace[name]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def value_at(trace, name, at):
    """A column's value at a time inside the trace, interpolated."""
    time = trace["time"]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns is outside the trace, {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    return float(np.interp(at, time, column(trace, name)))


def rising_edge(trace, name, level):
    """Time at which a column rises through level, interpolated; it must do so exactly once."""
    time, values = trace["time"], column(trace, name)
    crossings = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if len(crossings) != 1:
        raise MeasureError(f"{name} rises through {level:g} V {len(crossings)} times, not once")
    index = crossings[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settle_time(trace, name, edge, band, window, target=None):
    """Time from edge to the last moment a column is more than band from its final value.

    The final value is the column's value at edge + window, or target when given.
    The last crossing back into the band is interpolated between samples.
    """
    time, values = trace["time"], column(trace, name)
    end = edge + window
    if end > time[-1]:
        raise MeasureError(f"the {window * 1e9:g} ns window after {edge * 1e9:.3f} ns runs past "
                           f"the trace's end at {time[-1] * 1e9:.3f} ns")
    if edge < time[0]:
        raise MeasureError(f"the edge at {edge * 1e9:.3f} ns is before the trace starts")
    final = value_at(trace, name, end) if target is None else target

    # the window's samples, with the edge and the window's end added
    inside = (time > edge) & (time < end)
    points = np.concatenate(([edge], time[inside], [end]))
    levels = np.concatenate(([value_at(trace, name, edge)], values[inside], [value_at(trace, name, end)]))
    outside = np.flatnonzero(np.abs(levels - final) > band)
    if len(outside) == 0:
        raise MeasureError(f"{name} never leaves the {band * 1e3:.3f} mV band after the edge at {edge * 1e9:.3f} ns")
    last = outside[-1]
    if last == len(points) - 1:
        raise MeasureError(f"{name} is still {abs(levels[last] - final) * 1e3:.3f} mV from {final:.6f} V "
                           f"at the window's end")

    boundary = final + band if levels[last] > final else final - band
    share = (levels[last] - boundary) / (levels[last] - levels[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - edge)
