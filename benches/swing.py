import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import (WaveError, column, crossings, cycle_pp, frequency, mean_over, print_figure,  # noqa: E402
                   read_table, rest_current)

RECORDS = {"vt03": "swing_vt03.txt", "vt15": "swing_vt15.txt"}
REST_RECORD = "swing_rest.txt"
WINDOW = 20e-9          # each case's measured stretch
EDGE_GUARD = 0.5e-9     # the window ends this long before EN falls
SETTLE_TOL = 0.05       # the window's two halves may differ by 5 % in swing
LEAST_SETTLE = 30e-9    # a window starts at least this long after its EN rise

# DEVICES
# name: (kind, terminals); a terminal is a recorded vector, "0" is VSS. A MOSFET is checked gate to
# source, gate to drain and drain to source; a varactor gate to channel (its source and drain on VTUNE).
DEVICES = {
    "xcore.XMN1 (pair NMOS, TANKP)": ("mos", {"d": "v(tankp)", "g": "v(tankn)", "s": "0"}),
    "xcore.XMN2 (pair NMOS, TANKN)": ("mos", {"d": "v(tankn)", "g": "v(tankp)", "s": "0"}),
    "xcore.XMP1 (pair PMOS, TANKP)": ("mos", {"d": "v(tankp)", "g": "v(tankn)", "s": "v(ps)"}),
    "xcore.XMP2 (pair PMOS, TANKN)": ("mos", {"d": "v(tankn)", "g": "v(tankp)", "s": "v(ps)"}),
    "xcore.XMTAIL (tail)": ("mos", {"d": "v(ps)", "g": "v(tg)", "s": "v(vddc)"}),
    "xcore.XMTD (tail copy)": ("mos", {"d": "v(vddc)", "g": "v(tgd)", "s": "v(vddc)"}),
    "xcore.XMRN (VRB pass)": ("mos", {"d": "v(vrb)", "g": "v(en)", "s": "v(vbp)"}),
    "xcore.XMRP (VRB pull-up)": ("mos", {"d": "v(vrb)", "g": "v(en)", "s": "v(vddc)"}),
    "xcore.xvar.XMVP (varactor, TANKP)": ("var", {"g": "v(var_gp)", "c": "v(vt)"}),
    "xcore.xvar.XMVN (varactor, TANKN)": ("var", {"g": "v(var_gn)", "c": "v(vt)"}),
    "xcore.xbank.xu20.XMS (bit 2 switch)": ("mos", {"d": "v(u20_sp)", "g": "v(b2)", "s": "v(u20_sn)"}),
    "xcore.xbank.xu00.XMS (bit 0 switch)": ("mos", {"d": "v(u00_sp)", "g": "v(b0)", "s": "v(u00_sn)"}),
    "xbuf.XMFP (follower, OUTP)": ("mos", {"d": "v(buf_vdf)", "g": "v(buf_gp)", "s": "v(op)"}),
    "xbuf.XMFN (follower, OUTN)": ("mos", {"d": "v(buf_vdf)", "g": "v(buf_gn)", "s": "v(on)"}),
    "xdinv.xamp.XMN1 (inverter NMOS)": ("mos", {"d": "v(div_x1)", "g": "v(div_in)", "s": "v(div_nf)"}),
    "xdinv.xamp.XMP1 (inverter PMOS)": ("mos", {"d": "v(div_x1)", "g": "v(div_in)", "s": "v(vdd)"}),
}
PAIRS = {"mos": (("g", "s", "gate to source"), ("g", "d", "gate to drain"), ("d", "s", "drain to source")),
         "var": (("g", "c", "gate to channel"),)}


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


def edges_of(t, v, level, edge, count, what):
    """The first `count` crossings of v at level, or a WaveError."""
    hits = crossings(t, v, level, edge)
    if len(hits) < count:
        raise WaveError(f"{len(hits)} {edge} edges of {what} at {level:g} V in the record, "
                        f"where {count} are needed")
    return [float(h) for h in hits[:count]]


def phases(t_rise, t_fall, t_band, t_end):
    """The record's stretches between edges, as (start, stop, name)."""
    return [(0.0, t_rise[0], "EN low at code 0 (DC point)"),
            (t_rise[0], t_fall[0], "EN rising and high at code 0"),
            (t_fall[0], t_rise[1], "EN falling at code 0, low while BAND steps to 7"),
            (t_rise[1], t_fall[1], "EN rising and high at code 7"),
            (t_fall[1], t_end, "EN falling at code 7")]


def device_peaks(table, label, stretches):
    """For every probed device and terminal pair: (volts, time, pair, nodes, case) of its largest
    magnitude over the record."""
    t = column(table, "time")
    zero = np.zeros_like(t)
    peaks = {}
    for device, (kind, terminals) in DEVICES.items():
        nodes = {k: (zero if name == "0" else column(table, name)) for k, name in terminals.items()}
        for a, b, pair in PAIRS[kind]:
            v = np.abs(nodes[a] - nodes[b])
            i = int(np.argmax(v))
            case = next(name for start, stop, name in stretches if start <= t[i] <= stop)
            peaks[(device, pair)] = (float(v[i]), float(t[i]),
                                     f"{terminals[a]} - {terminals[b]}", f"{label}, {case}")
    return peaks


def measure_record(table, label):
    """Figures of one record (one VTUNE end)."""
    t = column(table, "time")
    vdd = column(table, "v(vdd)")
    half = float(np.median(vdd)) / 2
    if not half > 0:
        raise WaveError(f"{label}: v(vdd) is not positive")
    en = column(table, "v(en)")
    t_rise = edges_of(t, en, half, "rise", 2, "EN")
    t_fall = edges_of(t, en, half, "fall", 2, "EN")
    t_band = edges_of(t, column(table, "v(b2)"), half, "rise", 1, "BAND2")[0]
    if not t_rise[0] < t_fall[0] < t_band < t_rise[1] < t_fall[1] < t[-1]:
        raise WaveError(f"{label}: edges out of order (EN up {t_rise[0]:g}, down {t_fall[0]:g}, BAND "
                        f"{t_band:g}, EN up {t_rise[1]:g}, down {t_fall[1]:g} s)")
    windows = {code: (t_fall[k] - EDGE_GUARD - WINDOW, t_fall[k] - EDGE_GUARD) for k, code in ((0, 0), (1, 7))}
    for k, code in ((0, 0), (1, 7)):
        if windows[code][0] < t_rise[k] + LEAST_SETTLE:
            raise WaveError(f"{label}: code {code} gets under {LEAST_SETTLE * 1e9:g} ns to settle after EN")
    out = column(table, "v(op)") - column(table, "v(on)")
    tp, tn = column(table, "v(tankp)"), column(table, "v(tankn)")
    tank = tp - tn
    itail = column(table, "itail")
    result = {"vpp": {}, "freq": {}, "tail_run": {}, "balance": {}}
    for code, (a, b) in windows.items():
        case = f"{label} code {code}"
        result["vpp"][code] = settled_pp(t, out, a, b, case)
        result["freq"][code] = frequency(t, tank, 0.0, a, b)
        result["tail_run"][code] = mean_over(t, itail, a, b)
        result["balance"][code] = cycle_pp(t, tn, a, b) / cycle_pp(t, tp, a, b)
    if not result["freq"][7] < result["freq"][0]:
        raise WaveError(f"{label}: code 7 ({result['freq'][7] / 1e9:.4g} GHz) is not below code 0 "
                        f"({result['freq'][0] / 1e9:.4g} GHz): BAND did not step")
    result["tank_pp0"] = cycle_pp(t, tank, *windows[0])
    result["peaks"] = device_peaks(table, label, phases(t_rise, t_fall, t_band, float(t[-1])))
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


def furthest_from_one(values):
    if not values:
        raise WaveError("no cases to pick a balance from")
    case = max(values, key=lambda k: abs(values[k] - 1))
    return case, values[case]


def measure(folder):
    folder = pathlib.Path(folder)
    results = {label: measure_record(read_table(folder / name), label) for label, name in RECORDS.items()}
    vpp = {f"{label} code {code}": v for label, r in results.items() for code, v in r["vpp"].items()}
    run = {f"{label} code {code}": v for label, r in results.items() for code, v in r["tail_run"].items()}
    balance = {f"{label} code {code}": v for label, r in results.items() for code, v in r["balance"].items()}
    rest = {"rest": rest_current(read_table(folder / REST_RECORD),
                                 min(r["tank_pp0"] for r in results.values()))}
    peaks = {}
    for r in results.values():
        for key, peak in r["peaks"].items():
            if key not in peaks or peak[0] > peaks[key][0]:
                peaks[key] = peak
    return results, vpp, run, rest, balance, peaks


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing.py: no record folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results, vpp, run, rest, balance, peaks = measure(folder)
        for label, r in results.items():
            for code in (0, 7):
                print(f"# {label} code {code}: {r['freq'][code] / 1e9:.4f} GHz, "
                      f"{r['vpp'][code] * 1e3:.1f} mVpp, tail {r['tail_run'][code] * 1e3:.3f} mA, "
                      f"TANKN/TANKP {r['balance'][code]:.4f}")
        for (device, pair), (volts, when, nodes, case) in peaks.items():
            print(f"# {device} {pair}: {volts:.4f} V ({nodes}; {case}, {when * 1e9:.2f} ns)")
        case, value = worst_case(vpp)
        print(f"# worst swing: {case}")
        print_figure("vpp_mv", value * 1e3)
        case, value = largest(run)
        print(f"# largest running tail current: {case}")
        print_figure("tail_run_ma", value * 1e3)
        case, value = largest(rest)
        print_figure("tail_rest_ma", value * 1e3)
        (device, pair), (volts, when, nodes, case) = max(peaks.items(), key=lambda item: item[1][0])
        print(f"# worst device voltage: {device} {pair}, {nodes}, {case}, at {when * 1e9:.2f} ns")
        # five digits: a figure within a few tenths of a mV of the limit must not round onto it
        print_figure("dev_max_v", volts, digits=5)
        case, value = furthest_from_one(balance)
        print(f"# tank balance furthest from 1: {case}")
        print_figure("tank_balance", value, digits=4)
    except WaveError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
