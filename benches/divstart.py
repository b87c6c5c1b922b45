import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waves  # noqa: E402

RECORDS = ("divstart_code0.txt", "divstart_code7.txt")
RATIO = 16
TOLERANCE = 0.05
SETTLED_PERIODS = 3       # correct periods, from the first one to the end of the record, at the least
HYSTERESIS_V = 0.02       # tank edges: the differential voltage must go below -h before a rise through +h
LEAST_TANK_CYCLES = 8     # tank cycles inside a DIV16 period for its tank period to count as measured


def rising_with_hysteresis(t, v, h):
    """Rising zero crossings of v (interpolated) that lie between a sample below -h and one above +h."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges, armed, last_zero = [], False, None
    for k in range(1, len(v)):
        if v[k] < -h:
            armed, last_zero = True, None
        elif armed and v[k - 1] < 0 <= v[k]:
            last_zero = t[k - 1] + (t[k] - t[k - 1]) * (-v[k - 1]) / (v[k] - v[k - 1])
        if armed and last_zero is not None and v[k] >= h:
            edges.append(last_zero)
            armed, last_zero = False, None
    return np.array(edges)


def enable_time(t, en, vdd):
    """EN's first rising crossing of VDD/2."""
    hits = waves.crossings(t, en, vdd / 2, "rise")
    if len(hits) == 0:
        raise waves.WaveError("EN never rises through VDD/2: the record has no enable edge")
    return float(hits[0])


def startup_time(table):
    """Seconds from EN's 50% to the end of the first full, correct DIV16 period (settled), for one record."""
    t = waves.column(table, "time")
    vdd_trace = waves.column(table, "v(vdd)")
    vdd = float(np.median(vdd_trace))
    if not vdd > 0.5:
        raise waves.WaveError(f"the supply in the record is {vdd:g} V: not a powered run")
    t_en = enable_time(t, waves.column(table, "v(en)"), vdd)
    tank = waves.column(table, "v(x1.tankp)") - waves.column(table, "v(x1.tankn)")
    div = waves.column(table, "v(d16)")
    rises = waves.crossings(t, div, vdd / 2, "rise")
    rises = rises[rises > t_en]
    if len(rises) < 2:
        raise waves.WaveError(f"DIV16 rises {len(rises)} time(s) through {vdd / 2:g} V after EN: "
                              "it never gives a full period")
    tank_edges = rising_with_hysteresis(t, tank, HYSTERESIS_V)
    verdicts = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = tank_edges[(tank_edges >= start) & (tank_edges <= stop)]
        if len(inside) < LEAST_TANK_CYCLES + 1:
            verdicts.append(False)
            continue
        tank_period = (inside[-1] - inside[0]) / (len(inside) - 1)
        verdicts.append(abs((stop - start) / (RATIO * tank_period) - 1) <= TOLERANCE)
    # the first correct period after which all are correct
    first = None
    for k in range(len(verdicts) - 1, -1, -1):
        if not verdicts[k]:
            break
        first = k
    if first is None:
        raise waves.WaveError(f"none of DIV16's {len(verdicts)} periods after EN is within "
                              f"{TOLERANCE:.0%} of {RATIO} tank periods at its end of the record")
    if len(verdicts) - first < SETTLED_PERIODS:
        raise waves.WaveError(f"DIV16 is correct for only its last {len(verdicts) - first} period(s): "
                              f"fewer than the {SETTLED_PERIODS} that show it settled")
    return float(rises[first + 1] - t_en)


def main(argv):
    if argv:
        paths = [pathlib.Path(arg) for arg in argv]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise waves.WaveError("no records given and SIGNOFF_DIR is not set")
        paths = [pathlib.Path(folder, name) for name in RECORDS]
    worst = None
    for path in paths:
        seconds = startup_time(waves.read_table(path))
        print(f"{path.name}: first settled, correct DIV16 period ends {seconds * 1e9:.2f} ns after EN")
        worst = seconds if worst is None else max(worst, seconds)
    waves.print_figure("t_ns", worst * 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waves.WaveError as error:
        print(f"divstart: {error}", file=sys.stderr)
        sys.exit(1)
