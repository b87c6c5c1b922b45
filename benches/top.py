import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import WaveError, column, crossings, frequency, mean_over, print_figure, read_table  # noqa: E402

REFERENCE_HZ = 50e6          # one count of the target: the reference over 16 periods of 20 ns, x 16
SETTLE_S = 18e-9             # after a forced code reaches the pins, before its frequency is taken
MARGIN_S = 2e-9              # kept clear of the next code's edge
IDD_AFTER_DONE_S = 10e-9
IDD_BEFORE_FORCE_S = 5e-9
IDD_LEAST_S = 100e-9
LEAST_CYCLES = 20            # tank cycles in one code's window (30 ns at 1.8 to 2.8 GHz: 54 to 84)
PARAM_KEYS = ("ntarget", "vdd", "tforce", "tcode")

# THE SEARCH'S TRIALS
# One trial a bank bit, MSB first: the code reaches the pins, 2 reference periods of settling, a
# 16-period window, 2 periods to read the count; the next trial's code ends it, DONE the last one's.
TRIALS = 3
REFERENCE_PERIOD_S = 20e-9
TRIAL_SETTLE_PERIODS = 2
TRIAL_WINDOW_PERIODS = 16
TRIAL_PERIODS = 20
PIN_SKEW_S = 1e-9            # the three pins' edges of one code change lie within this


def read_params(path):
    """The deck's own values: a line 'ntarget N vdd V tforce T tcode T'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file (did the deck run?)")
    words = path.read_text().split()
    if len(words) != 2 * len(PARAM_KEYS) or tuple(words[0::2]) != PARAM_KEYS:
        raise WaveError(f"{path}: expected '{' N '.join(PARAM_KEYS)} N', found {' '.join(words)[:80]!r}")
    try:
        params = {key: float(value) for key, value in zip(words[0::2], words[1::2])}
    except ValueError:
        raise WaveError(f"{path}: a value that is not a number: {' '.join(words)[:80]!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in params.values()):
        raise WaveError(f"{path}: every value must be positive: {params}")
    if params["ntarget"] != round(params["ntarget"]) or not 0 < params["ntarget"] < 128:
        raise WaveError(f"{path}: ntarget {params['ntarget']:g} is not a 7-bit count")
    return params


def nearest_codes(freqs, f_target):
    """The codes whose frequency is nearest f_target (more than one only on an exact tie)."""
    distances = [abs(f - f_target) for f in freqs]
    best = min(distances)
    return [code for code, distance in enumerate(distances) if distance <= best * (1 + 1e-12)]


def cal_error(chosen, freqs, f_target):
    """Bands between the chosen code and the nearest one (on a tie, the nearer of the tied codes)."""
    return min(abs(chosen - code) for code in nearest_codes(freqs, f_target))


def code_on_pins(table, t_start, t_stop, vdd):
    """The code that the BAND pins hold, unchanged and clean (below 20% or above 80% of vdd), over a window."""
    t = column(table, "time")
    if t_stop <= t_start or t[0] > t_start or t[-1] < t_stop:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s not inside the record")
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 2:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s holds too few points")
    code = 0
    for name, weight in (("v(b2)", 4), ("v(b1)", 2), ("v(b0)", 1)):
        v = column(table, name)[inside]
        if np.all(v > 0.8 * vdd):
            code += weight
        elif not np.all(v < 0.2 * vdd):
            raise WaveError(f"{name} is not a clean, steady level from {t_start:g} to {t_stop:g} s "
                            f"({v.min():.3g} to {v.max():.3g} V)")
    return code


def code_changes(table, t_start, t_stop, vdd):
    """Times at which the BAND pins change code between t_start and t_stop (edges of the three pins
    within PIN_SKEW_S of each other count once, at the first)."""
    t = column(table, "time")
    edges = []
    for name in ("v(b2)", "v(b1)", "v(b0)"):
        v = column(table, name)
        edges.extend(crossings(t, v, vdd / 2, "rise"))
        edges.extend(crossings(t, v, vdd / 2, "fall"))
    edges = sorted(e for e in edges if t_start < e < t_stop)
    changes = []
    for edge in edges:
        if not changes or edge - changes[-1] > PIN_SKEW_S:
            changes.append(edge)
    return changes


def trial_windows(table, t_en, t_done, vdd):
    """[(code, window start, window stop)] of the search's trials, from the BAND pins and DONE."""
    changes = code_changes(table, t_en, t_done - PIN_SKEW_S, vdd)
    if len(changes) != TRIALS:
        raise WaveError(f"the BAND pins change code {len(changes)} times between EN and DONE, where a "
                        f"search makes {TRIALS} trials")
    ends = changes[1:] + [t_done]
    windows = []
    for start, end in zip(changes, ends):
        periods = (end - start) / REFERENCE_PERIOD_S
        if abs(periods - TRIAL_PERIODS) > 0.5:
            raise WaveError(f"a trial from {start:g} s holds its code {periods:.2f} reference periods, "
                            f"not {TRIAL_PERIODS}")
        w0 = start + TRIAL_SETTLE_PERIODS * REFERENCE_PERIOD_S
        w1 = w0 + TRIAL_WINDOW_PERIODS * REFERENCE_PERIOD_S
        windows.append((code_on_pins(table, w0, w1, vdd), w0, w1))
    return windows


def drift(trials, freqs):
    """The largest |trial window's frequency - the same code's forced frequency| over the trials (Hz),
    and the trial (code, f) where it falls."""
    if not trials:
        raise WaveError("no trials to compare")
    worst = max(trials, key=lambda trial: abs(trial[1] - freqs[trial[0]]))
    return abs(worst[1] - freqs[worst[0]]), worst


def reduce(table, params):
    """The figures of one run, with each code's frequency, from the record and the deck's values."""
    vdd, tforce, tcode = params["vdd"], params["tforce"], params["tcode"]
    f_target = params["ntarget"] * REFERENCE_HZ
    t = column(table, "time")
    if t[-1] < tforce + 8 * tcode:
        raise WaveError(f"the record ends at {t[-1]:g} s, before the last forced code ends "
                        f"({tforce + 8 * tcode:g} s)")
    en_rises = crossings(t, column(table, "v(en)"), vdd / 2, "rise")
    if len(en_rises) != 1:
        raise WaveError(f"EN rises {len(en_rises)} times, where the schedule has it rise once")
    t_en = en_rises[0]
    done = column(table, "v(done)")
    done_rises = crossings(t, done, vdd / 2, "rise")
    done_rises = done_rises[done_rises > t_en]
    if len(done_rises) == 0:
        raise WaveError("done never rose: the calibration did not end")
    t_done = done_rises[0]
    done_falls = crossings(t, done, vdd / 2, "fall")
    if np.any(done_falls > t_done):
        raise WaveError(f"done fell again at {done_falls[done_falls > t_done][0]:g} s, with EN still high")
    force_rises = crossings(t, column(table, "v(frc)"), vdd / 2, "rise")
    if len(force_rises) != 1 or abs(force_rises[0] - tforce) > 1e-9:
        raise WaveError(f"force_band rises at {force_rises} s, not once at {tforce:g} s")
    t_force = force_rises[0]

    w0, w1 = t_done + IDD_AFTER_DONE_S, t_force - IDD_BEFORE_FORCE_S
    if w1 - w0 < IDD_LEAST_S:
        raise WaveError(f"done at {t_done:g} s leaves {max(w1 - w0, 0) * 1e9:.0f} ns before forcing, "
                        f"under the {IDD_LEAST_S * 1e9:.0f} ns that the supply current is averaged over")
    chosen = code_on_pins(table, w0, w1, vdd)
    # i(vdd) is the current into the source's + terminal: a supply that delivers current reads negative
    idd = -mean_over(t, column(table, "idd"), w0, w1)
    if not idd > 0:
        raise WaveError(f"the macro's supply delivers {idd * 1e3:.3g} mA after done: not a supply current")

    freqs = []
    for code in range(8):
        start = t_force + code * tcode
        m0, m1 = start + SETTLE_S, start + tcode - MARGIN_S
        held = code_on_pins(table, m0, m1, vdd)
        if held != code:
            raise WaveError(f"the BAND pins hold {held} from {m0:g} s, where force_band sets {code}")
        freqs.append(frequency(t, column(table, "vtank"), 0.0, m0, m1, "rise", LEAST_CYCLES))

    trials = [(code, frequency(t, column(table, "vtank"), 0.0, w0, w1, "rise", LEAST_CYCLES))
              for code, w0, w1 in trial_windows(table, t_en, t_done, vdd)]
    drift_hz, worst_trial = drift(trials, freqs)
    return {
        "chosen": chosen,
        "nearest": nearest_codes(freqs, f_target),
        "freqs": freqs,
        "f_target": f_target,
        "cal_error_bands": cal_error(chosen, freqs, f_target),
        "cal_time_us": (t_done - t_en) * 1e6,
        "idd_ma": idd * 1e3,
        "trials": trials,
        "drift_hz": drift_hz,
        "drift_code": worst_trial[0],
    }


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if len(argv) <= 1 and not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("give the run's folder as the argument, or set SIGNOFF_DIR")
    params = read_params(folder / "top_params.txt")
    result = reduce(read_table(folder / "top.txt"), params)
    for code, f in enumerate(result["freqs"]):
        print(f"# code {code}: {f / 1e9:.4f} GHz at VTUNE 0.9 V")
    print(f"# target {result['f_target'] / 1e9:.4f} GHz; chosen code {result['chosen']}; "
          f"nearest code {' or '.join(map(str, result['nearest']))}")
    for code, f in result["trials"]:
        print(f"# trial of code {code}: {f / 1e9:.4f} GHz over its window, "
              f"{(f - result['freqs'][code]) / 1e6:+.2f} MHz from the code forced after DONE")
    print(f"# largest drift: code {result['drift_code']}")
    print_figure("cal_error_bands", result["cal_error_bands"])
    print_figure("cal_time_us", result["cal_time_us"])
    print_figure("idd_ma", result["idd_ma"])
    print_figure("drift_mhz", result["drift_hz"] / 1e6)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except WaveError as error:
        print(f"top.py: {error}", file=sys.stderr)
        sys.exit(1)
