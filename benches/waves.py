"""Waveform reading and edge timing for the benches' post scripts.

The decks write their vectors with ngspice's wrdata after `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names, then one row a time point, the scale (time) first. Every reader here
fails loudly (WaveError) on a missing, empty, ragged or non-numeric file, and every timing function fails
where it cannot find the edges that it needs: a post script never turns a bad record into a figure.
"""
import math
import pathlib

import numpy as np


class WaveError(RuntimeError):
    """A record that can't be read or measured."""


def read_table(path):
    """Read a wrdata file (header of names, then numeric rows) into {name: numpy array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such record (did the simulation run?)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: {len(lines)} lines, too short to be a record")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveError(f"{path}: the first line has no vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    data = np.array(rows)
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveError(f"{path}: the scale ({names[0]}) runs backwards")
    return table


def column(table, name):
    """One vector of a table, by name (case-insensitive), or a WaveError naming what is there."""
    key = name.lower()
    if key not in table:
        raise WaveError(f"no vector {name} in the record; it has {', '.join(sorted(table))}")
    return table[key]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, interpolated linearly between points."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise WaveError("time and value vectors differ in shape")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[hits], v[hits + 1]
    return t[hits] + (t[hits + 1] - t[hits]) * (-v0) / (v1 - v0)


def frequency(t, v, level, t_start, t_stop, edge="rise", least_cycles=3):
    """Mean frequency of v between t_start and t_stop from its edges at level: cycles over time."""
    if t_stop <= t_start:
        raise WaveError(f"empty window {t_start:g} to {t_stop:g} s")
    t = np.asarray(t, dtype=float)
    if t[0] > t_start or t[-1] < t_stop:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s lies outside the record "
                        f"({t[0]:g} to {t[-1]:g} s)")
    edges = crossings(t, v, level, edge)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < least_cycles + 1:
        raise WaveError(f"{len(edges)} {edge} edges at {level:g} between {t_start:g} and {t_stop:g} s: "
                        f"fewer than the {least_cycles + 1} needed (is it oscillating?)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean_over(t, v, t_start, t_stop):
    """Time average of v over a window, by the trapezoid rule on the record's own points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_stop <= t_start or t[0] > t_start or t[-1] < t_stop:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s not inside the record")
    inside = (t >= t_start) & (t <= t_stop)
    ts = np.concatenate(([t_start], t[inside], [t_stop]))
    vs = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (t_stop - t_start))


def print_figure(name, value, digits=6):
    """Print one figure as signoff reads it: `name = number`."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
