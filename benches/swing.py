"""Post script of the swing bench: buffer swing, tail current and peak device voltages.

Reads the two records that benches/swing.sp writes in $SIGNOFF_DIR (or the folder given as the first
argument): swing_vt03.txt and swing_vt15.txt, one transient per VTUNE end, each holding BAND = 0 and then
stepping to BAND = 7; and swing_rest.txt, 1.5 ns with EN held high from the DC point (the core at rest). Every time it uses comes from the record itself: EN's and BAND2's 50% crossings
(half of the recorded v(vdd)) and the record's end.

Figures:
  vpp_mv        smallest differential peak-to-peak at OUTP - OUTN over the four cases, each the mean of its
                cycles' peak-to-peak over the case's last 20 ns
  tail_run_ma   largest average tail current over the four cases' windows (review R4)
  tail_rest_ma  the tail's average current in the rest record, from 0.2 ns until the tank's differential
                swing passes 10% of the smaller code-0 swing of the two records; fails if that leaves
                under 0.5 ns
  pair_*, var_*, bank_sw_* the largest magnitude of each terminal voltage over both records: the pair
                (XMN1/XMN2 and XMP1/XMP2 from the tank nodes, NS and PS), a varactor (gate GP against VTUNE
                and against its body at VDD), and a bank off switch (unit XU20, while BAND = 0)
A case fails (no figure, exit 1) where its swing is not settled (the window's halves differ by more than
5%), where BAND did not move the frequency down, or where a record is missing or garbled.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import WaveError, column, crossings, frequency, mean_over, print_figure, read_table  # noqa: E402

RECORDS = {"vt03": "swing_vt03.txt", "vt15": "swing_vt15.txt"}
REST_RECORD = "swing_rest.txt"   # EN high from the DC point: the core at rest, before the noise grows
WINDOW = 20e-9          # each case's measured stretch: its last 20 ns
EDGE_GUARD = 0.5e-9     # the code-0 window ends this long before BAND's edge
SETTLE_TOL = 0.05       # the window's two halves may differ by 5% in swing
LEAST_SETTLE = 30e-9    # the code-0 window starts at least this long after EN
REST_START = 0.2e-9     # the rest window opens this long after the DC point
REST_LEAST = 0.5e-9     # a rest window shorter than this is no measurement
GROWN = 0.10            # the oscillation has grown once the tank passes 10% of its code-0 swing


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


def settled_pp(t, v, t_start, t_stop, what):
    """Peak-to-peak over a window whose two halves agree within SETTLE_TOL, else a WaveError."""
    whole = cycle_pp(t, v, t_start, t_stop)
    middle = (t_start + t_stop) / 2
    first = cycle_pp(t, v, t_start, middle, least_cycles=2)
    second = cycle_pp(t, v, middle, t_stop, least_cycles=2)
    if abs(second - first) > SETTLE_TOL * max(first, second):
        raise WaveError(f"{what}: swing not settled ({first:.4g} then {second:.4g} V peak-to-peak "
                        f"in the two halves of {t_start:g} to {t_stop:g} s)")
    return whole


def edge_time(t, v, level, edge, what):
    hits = crossings(t, v, level, edge)
    if len(hits) == 0:
        raise WaveError(f"no {edge} edge of {what} at {level:g} V in the record")
    return float(hits[0])


def measure_record(table, label):
    """Figures of one record (one VTUNE end): both codes' swing, frequency and tail current, the rest
    current and the peak device voltages."""
    t = column(table, "time")
    vdd = column(table, "v(vdd)")
    half = float(np.median(vdd)) / 2
    if not half > 0:
        raise WaveError(f"{label}: v(vdd) is not positive")
    t_en = edge_time(t, column(table, "v(en)"), half, "rise", "EN")
    t_band = edge_time(t, column(table, "v(b2)"), half, "rise", "BAND2")
    if not t_en < t_band < t[-1]:
        raise WaveError(f"{label}: EN ({t_en:g} s) and BAND ({t_band:g} s) edges out of order")
    windows = {0: (t_band - EDGE_GUARD - WINDOW, t_band - EDGE_GUARD), 7: (t[-1] - WINDOW, t[-1])}
    if windows[0][0] < t_en + LEAST_SETTLE:
        raise WaveError(f"{label}: code 0 gets under {LEAST_SETTLE * 1e9:g} ns to settle after EN")
    if windows[7][0] < t_band + LEAST_SETTLE:
        raise WaveError(f"{label}: code 7 gets under {LEAST_SETTLE * 1e9:g} ns to settle after BAND")
    out = column(table, "v(op)") - column(table, "v(on)")
    tank = column(table, "v(x1.tankp)") - column(table, "v(x1.tankn)")
    itail = column(table, "itail")
    result = {"vpp": {}, "freq": {}, "tail_run": {}}
    for code, (a, b) in windows.items():
        case = f"{label} code {code}"
        result["vpp"][code] = settled_pp(t, out, a, b, case)
        result["freq"][code] = frequency(t, tank, 0.0, a, b)
        result["tail_run"][code] = mean_over(t, itail, a, b)
    if not result["freq"][7] < result["freq"][0]:
        raise WaveError(f"{label}: code 7 ({result['freq'][7] / 1e9:.4g} GHz) is not below code 0 "
                        f"({result['freq'][0] / 1e9:.4g} GHz): BAND did not step")
    result["tank_pp0"] = cycle_pp(t, tank, *windows[0])
    # peak device voltages
    tp, tn = column(table, "v(x1.tankp)"), column(table, "v(x1.tankn)")
    ns, ps = column(table, "v(x1.xcore.ns)"), column(table, "v(x1.xcore.ps)")
    gp, vt = column(table, "v(x1.xcore.xvar.gp)"), column(table, "v(vt)")
    sp, sn = column(table, "v(x1.xcore.xbank.xu20.sp)"), column(table, "v(x1.xcore.xbank.xu20.sn)")
    gate = column(table, "v(b2)")
    off = t < t_band - EDGE_GUARD
    peak = lambda v: float(np.max(np.abs(v)))  # noqa: E731
    result["peaks"] = {
        "pair_n_vds_v": max(peak(tp - ns), peak(tn - ns)),
        "pair_n_vgs_v": max(peak(tn - ns), peak(tp - ns)),
        "pair_n_vgd_v": peak(tn - tp),
        "pair_p_vds_v": max(peak(ps - tp), peak(ps - tn)),
        "pair_p_vgs_v": max(peak(ps - tn), peak(ps - tp)),
        "pair_p_vgd_v": peak(tn - tp),
        "var_vgs_v": peak(gp - vt),
        "var_vgb_v": peak(gp - vdd),
        "bank_sw_vds_v": peak((sp - sn)[off]),
        "bank_sw_vgs_v": peak((gate - sn)[off]),
        "bank_sw_vgd_v": peak((gate - sp)[off]),
    }
    return result


def worst_case(values):
    """The smallest of {case: value}, as (case, value); ties go to the first listed."""
    if not values:
        raise WaveError("no cases to pick a worst from")
    case = min(values, key=lambda k: values[k])
    return case, values[case]


def largest(values):
    if not values:
        raise WaveError("no cases to pick a largest from")
    case = max(values, key=lambda k: values[k])
    return case, values[case]


def rest_current(table, tank_pp0):
    """The tail's average current in the rest record (EN high from the DC point), from REST_START until
    the tank's swing passes GROWN of tank_pp0 (the code-0 swing, peak to peak)."""
    t = column(table, "time")
    en = column(table, "v(en)")
    tank = column(table, "v(x1.tankp)") - column(table, "v(x1.tankn)")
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


def measure(folder):
    folder = pathlib.Path(folder)
    results = {label: measure_record(read_table(folder / name), label) for label, name in RECORDS.items()}
    vpp = {f"{label} code {code}": v for label, r in results.items() for code, v in r["vpp"].items()}
    run = {f"{label} code {code}": v for label, r in results.items() for code, v in r["tail_run"].items()}
    rest = {"rest": rest_current(read_table(folder / REST_RECORD),
                                 min(r["tank_pp0"] for r in results.values()))}
    peaks = {}
    for r in results.values():
        for name, value in r["peaks"].items():
            peaks[name] = max(peaks.get(name, 0.0), value)
    return results, vpp, run, rest, peaks


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing.py: no record folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results, vpp, run, rest, peaks = measure(folder)
        for label, r in results.items():
            for code in (0, 7):
                print(f"# {label} code {code}: {r['freq'][code] / 1e9:.4f} GHz, "
                      f"{r['vpp'][code] * 1e3:.1f} mVpp, tail {r['tail_run'][code] * 1e3:.3f} mA")
        case, value = worst_case(vpp)
        print(f"# worst swing: {case}")
        print_figure("vpp_mv", value * 1e3)
        case, value = largest(run)
        print(f"# largest running tail current: {case}")
        print_figure("tail_run_ma", value * 1e3)
        case, value = largest(rest)
        print(f"# largest rest tail current: {case}")
        print_figure("tail_rest_ma", value * 1e3)
        for name, value in peaks.items():
            print_figure(name, value, digits=4)
    except WaveError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
