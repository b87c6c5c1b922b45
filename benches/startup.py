import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import (WaveError, column, crossings, cycle_pp, mean_over, print_figure, read_table,  # noqa: E402
                   rest_current)

RECORDS = {0: "startup_code0.txt", 7: "startup_code7.txt"}
FINAL = 20e-9          # the final stretch: the record's last 20 ns
FLAT = 0.03            # its two halves agree within 3%
LEAST_SIDE = 0.4       # V peak on each tank node
LEAST_DIFF = 0.8       # V peak differential
LEVEL = 0.9            # t90's share of the final amplitude
BEFORE = 2e-9          # VBP's reference: the 2 ns before EN
REST_RECORD = "startup_rest.txt"


def amplitude(t, v, t_start, t_stop):
    """Half the mean peak-to-peak of v's cycles between t_start and t_stop."""
    return cycle_pp(t, v, t_start, t_stop) / 2


def final_amplitude(t, tankp, tankn, code):
    """The differential final amplitude, after the R8 checks; a WaveError where the core is dead or
    unsettled."""
    a, b = t[-1] - FINAL, t[-1]
    middle = (a + b) / 2
    diff = tankp - tankn
    try:
        sides = {"TANKP": amplitude(t, tankp, a, b), "TANKN": amplitude(t, tankn, a, b)}
        whole = amplitude(t, diff, a, b)
        first = amplitude(t, diff, a, middle)
        second = amplitude(t, diff, middle, b)
    except WaveError as error:
        raise WaveError(f"code {code}: no oscillation over the last {FINAL * 1e9:g} ns ({error})") from None
    for side, value in sides.items():
        if value < LEAST_SIDE:
            raise WaveError(f"code {code}: {side} swings {value:.3g} V peak over the last "
                            f"{FINAL * 1e9:g} ns, under the {LEAST_SIDE} V that the start-up row needs (review R8)")
    if whole < LEAST_DIFF:
        raise WaveError(f"code {code}: the tank swings {whole:.3g} V peak differential, under {LEAST_DIFF} V")
    if abs(second - first) > FLAT * max(first, second):
        raise WaveError(f"code {code}: amplitude not settled ({first:.4g} then {second:.4g} V peak in the "
                        f"last {FINAL * 1e9:g} ns' halves)")
    return whole


def measure_record(table, code):
    t = column(table, "time")
    vdd = column(table, "v(vdd)")
    half = float(np.median(vdd)) / 2
    if not half > 0:
        raise WaveError(f"code {code}: v(vdd) is not positive")
    hits = crossings(t, column(table, "v(en)"), half, "rise")
    if len(hits) == 0:
        raise WaveError(f"code {code}: no rising edge of EN in the record")
    t_en = float(hits[0])
    if t_en - BEFORE < t[0]:
        raise WaveError(f"code {code}: EN rises {t_en * 1e9:.3g} ns into the record, before {BEFORE * 1e9:g} ns")
    if t[-1] - FINAL <= t_en:
        raise WaveError(f"code {code}: the final stretch starts before EN")
    tankp, tankn = column(table, "v(tankp)"), column(table, "v(tankn)")
    final = final_amplitude(t, tankp, tankn, code)
    diff = np.abs(tankp - tankn)
    after = t >= t_en
    # t90: the first time |diff| reaches LEVEL x final after EN, interpolated
    hit = np.nonzero(after & (diff >= LEVEL * final))[0]
    if len(hit) == 0:
        raise WaveError(f"code {code}: the tank never reaches {LEVEL:.0%} of its final amplitude")
    i = hit[0]
    if i > 0 and diff[i - 1] < LEVEL * final and t[i - 1] >= t_en:
        t90 = t[i - 1] + (t[i] - t[i - 1]) * (LEVEL * final - diff[i - 1]) / (diff[i] - diff[i - 1])
    else:
        t90 = t[i]
    return {"t90": float(t90 - t_en), "final": final,
            "vbp": excursion(t, column(table, "v(vbp)"), t_en), "vb": excursion(t, column(table, "v(vb)"), t_en)}


def excursion(t, v, t_en):
    """The largest change of v after t_en from its mean over the BEFORE window ahead of t_en, signed."""
    before = mean_over(t, v, t_en - BEFORE, t_en)
    change = v[t >= t_en] - before
    if len(change) == 0:
        raise WaveError("no points after EN")
    return float(change[np.argmax(np.abs(change))])


def worst(values, pick):
    """(key, value) of the largest (pick=max) or smallest (pick=min) of {key: value}."""
    if not values:
        raise WaveError("no codes to pick from")
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup.py: no record folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    results, failures = {}, []
    for code, name in RECORDS.items():
        try:
            results[code] = measure_record(read_table(folder / name), code)
        except WaveError as error:
            failures.append(str(error))
    for code, r in results.items():
        print(f"# code {code}: t90 {r['t90'] * 1e9:.3f} ns, final {r['final']:.4f} V peak differential, "
              f"VBP {r['vbp'] * 1e3:+.1f} mV and VB {r['vb'] * 1e3:+.1f} mV at their largest after EN")
    if not failures:
        try:
            rest = rest_current(read_table(folder / REST_RECORD), 2 * min(r["final"] for r in results.values()))
        except WaveError as error:
            failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"startup.py: {failure}", file=sys.stderr)
        print("startup.py: no t90_ns figure", file=sys.stderr)
        return 1
    try:
        code, value = worst({c: r["t90"] for c, r in results.items()}, max)
        print(f"# slowest start: code {code}")
        print_figure("t90_ns", value * 1e9)
        print_figure("rest_ma", rest * 1e3)
        for net in ("vbp", "vb"):
            code, value = worst({c: abs(r[net]) for c, r in results.items()}, max)
            sign = "rise" if results[code][net] > 0 else "fall"
            print(f"# largest {net.upper()} excursion: a {sign}, code {code}")
            print_figure(f"{net}_excursion_mv", value * 1e3)
    except WaveError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
