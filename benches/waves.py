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


# BAND STEPS

SETTLE_HZ = 1e6
SETTLE_CYCLES = 8


def code_segments(t, bits):
    """[(code, t_start, t_stop)] in time order from the BAND pin voltages, bit 0 first."""
    top = max(float(np.max(b)) for b in bits)
    if top < 0.5:
        raise WaveError("the BAND pins never rise: no codes to measure")
    code = sum((np.asarray(b) > top / 2).astype(int) << k for k, b in enumerate(bits))
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(t) - 1]))
    segments = []
    for i0, i1 in zip(starts, stops):
        # the three bits pass their thresholds a few ps apart: skip those slivers
        if t[i1] - t[i0] < 5e-9:
            continue
        segments.append((int(code[i0]), float(t[i0]), float(t[i1])))
    return segments


def settle_time(t, vd, t_start, t_stop, f_final):
    """Time from t_start until the 8-period frequency stays within 1 MHz of f_final."""
    edges = crossings(t, vd, 0.0, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    n = SETTLE_CYCLES
    if len(edges) < n + 2:
        raise WaveError(f"too few cycles after the step at {t_start:g} s to judge settling")
    f = n / (edges[n:] - edges[:-n])
    off = np.nonzero(np.abs(f - f_final) > SETTLE_HZ)[0]
    settled_at = edges[n] if len(off) == 0 else edges[min(off[-1] + 1 + n, len(edges) - 1)]
    return settled_at - t_start


def band_steps(record, sequence, tank="x1", bits=("v(b0)", "v(b1)", "v(b2)"), window=20e-9):
    """One transient stepping the codes in `sequence`: ({code: Hz at its first hold}, [(from, to, settle s)]).

    Each hold's frequency comes from the rising zero crossings of TANKP - TANKN over its last 20 ns."""
    table = read_table(record)
    t = column(table, "time")
    vd = column(table, f"v({tank}.tankp)") - column(table, f"v({tank}.tankn)")
    segments = code_segments(t, [column(table, name) for name in bits])
    codes = tuple(code for code, _, _ in segments)
    if codes != tuple(sequence):
        raise WaveError(f"the record steps through codes {list(codes)}, not {list(sequence)}")
    freqs, steps, previous = {}, [], None
    for code, t0, t1 in segments:
        if t1 - t0 < 2 * window:
            raise WaveError(f"code {code} holds {1e9 * (t1 - t0):.1f} ns, too short to measure")
        f = frequency(t, vd, 0.0, t1 - window, t1 - 0.2e-9)
        freqs.setdefault(code, f)
        if previous is not None:
            steps.append((previous, code, settle_time(t, vd, t0, t1, f)))
        previous = code
    return freqs, steps


def signed_overlap_pct(upper, lower):
    """Overlap of bands (lo, hi) as % of the smaller span; `upper` is the lower code.

    Negative where they don't overlap or where the higher code sits higher in frequency."""
    span = min(upper[1] - upper[0], lower[1] - lower[0])
    if span <= 0:
        raise WaveError(f"a band with no tuning span: {upper}, {lower}")
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    if sum(lower) > sum(upper):
        shared = -abs(shared)
    return 100.0 * shared / span


def band_table(by_vtune, codes=tuple(range(8))):
    """{code: (lo, hi)} from {vtune: {code: Hz}}."""
    return {code: (min(f[code] for f in by_vtune.values()), max(f[code] for f in by_vtune.values()))
            for code in codes}


# SWING AND REST

REST_START = 0.2e-9
REST_LEAST = 0.5e-9
GROWN = 0.10


def cycle_pp(t, v, t_start, t_stop, least_cycles=5):
    """Mean peak-to-peak of v over the whole cycles between t_start and t_stop (cycles cut at the rising
    crossings of v's mean level)."""
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 10:
        raise WaveError(f"fewer than 10 points between {t_start:g} and {t_stop:g} s")
    level = float(np.mean(v[inside]))
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < least_cycles + 1:
        raise WaveError(f"{len(edges)} rising crossings between {t_start:g} and {t_stop:g} s: "
                        f"fewer than {least_cycles + 1} (is it oscillating?)")
    pps = []
    for a, b in zip(edges[:-1], edges[1:]):
        cycle = (t >= a) & (t <= b)
        if np.count_nonzero(cycle) < 4:
            raise WaveError(f"a cycle at {a:g} s has {np.count_nonzero(cycle)} points: too coarse a record")
        pps.append(np.ptp(v[cycle]))
    return float(np.mean(pps))


def rest_current(table, tank_pp0):
    """The tail's average current in the rest record (EN high from the DC point), from REST_START until
    the tank's swing passes GROWN of tank_pp0 (the code-0 swing, peak to peak)."""
    t = column(table, "time")
    en = column(table, "v(en)")
    tank = column(table, "v(tankp)") - column(table, "v(tankn)")
    itail = column(table, "itail")
    if np.max(en) < 0.9 or np.min(en) < 0.9 * np.max(en):
        raise WaveError("rest record: EN is not held high from the DC point")
    inside = t >= REST_START
    grown = np.nonzero(inside & (np.abs(tank) > GROWN * tank_pp0 / 2))[0]
    stop = float(t[grown[0]]) if len(grown) else float(t[-1])
    if stop - REST_START < REST_LEAST:
        raise WaveError(f"rest record: the swing grew {stop * 1e9:.3g} ns after the DC point, "
                        f"leaving no rest window")
    return mean_over(t, itail, REST_START, stop)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
