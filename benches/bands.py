"""Post script of the bands bench: band edges, coverage, signed overlap and band-step settling.

Reads bands_vt0p3.txt and bands_vt1p5.txt (wrdata of v(x1.tankp), v(x1.tankn), v(b0..b2)) from
$SIGNOFF_DIR, or the folder given as the first argument, and prints:
  f_low_ghz   lowest frequency of all bands (VTUNE 1.5 V end)
  f_high_ghz  highest frequency of all bands (VTUNE 0.3 V end)
  overlap_pct least signed overlap of adjacent codes, as a share of the smaller band's span; negative
              where a higher code sits higher in frequency than its neighbour below (review R6)
  bandK_lo_ghz, bandK_hi_ghz  each band's edges (review R2)
  settle_ns   longest time from a BAND edge until the frequency stays within 1 MHz of its final value
              (review R7)
Each code's frequency is taken from the rising zero crossings of TANKP - TANKN over the last 20 ns of
its step.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, column, crossings, frequency, print_figure, read_table  # noqa: E402

RECORDS = (("0.3", "bands_vt0p3.txt"), ("1.5", "bands_vt1p5.txt"))
WINDOW = 20e-9          # measuring window at the end of each code's step
SETTLE_HZ = 1e6         # settled: within 1 MHz of the step's final frequency
SETTLE_CYCLES = 8       # frequency while settling: averaged over 8 periods


def code_segments(t, bits, expected=tuple(range(8))):
    """[(code, t_start, t_stop)] from the BAND pin voltages (bit 0 first): the expected codes, each once."""
    top = max(float(np.max(b)) for b in bits)
    if top < 0.5:
        raise WaveError("the BAND pins never rise: no codes to measure")
    code = sum((np.asarray(b) > top / 2).astype(int) << k for k, b in enumerate(bits))
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(t) - 1]))
    segments = []
    for i0, i1 in zip(starts, stops):
        # skip the instants where the three bits pass their thresholds at slightly different times
        if t[i1] - t[i0] < 5e-9:
            continue
        segments.append((int(code[i0]), float(t[i0]), float(t[i1])))
    codes = [c for c, _, _ in segments]
    if sorted(codes) != sorted(expected):
        raise WaveError(f"the record steps through codes {codes}, not {sorted(expected)} each once")
    return segments


def settle_time(t, vd, t_start, t_stop, f_final):
    """Time from t_start until the 8-period frequency stays within SETTLE_HZ of f_final."""
    edges = crossings(t, vd, 0.0, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    n = SETTLE_CYCLES
    if len(edges) < n + 2:
        raise WaveError(f"too few cycles after the step at {t_start:g} s to judge settling")
    f = n / (edges[n:] - edges[:-n])
    off = np.nonzero(np.abs(f - f_final) > SETTLE_HZ)[0]
    settled_at = edges[n] if len(off) == 0 else edges[min(off[-1] + 1 + n, len(edges) - 1)]
    return settled_at - t_start


def measure(record, expected=tuple(range(8)), tank="x1", bits=("v(b0)", "v(b1)", "v(b2)")):
    """{code: frequency in Hz} and the longest settle time (s) of one transient's record."""
    table = read_table(record)
    t = column(table, "time")
    vd = column(table, f"v({tank}.tankp)") - column(table, f"v({tank}.tankn)")
    pins = [column(table, name) for name in bits]
    freqs, settle = {}, 0.0
    for code, t0, t1 in code_segments(t, pins, expected):
        if t1 - t0 < 2 * WINDOW:
            raise WaveError(f"code {code} holds {1e9 * (t1 - t0):.1f} ns, too short to measure")
        freqs[code] = frequency(t, vd, 0.0, t1 - WINDOW, t1 - 0.2e-9)
        if t0 > t[0]:
            settle = max(settle, settle_time(t, vd, t0, t1, freqs[code]))
    return freqs, settle


def signed_overlap_pct(upper, lower):
    """Overlap of two bands (lo, hi) as % of the smaller span; `upper` is the lower code, which must sit
    higher in frequency. Negative when they don't overlap or when the order is reversed."""
    span = min(upper[1] - upper[0], lower[1] - lower[0])
    if span <= 0:
        raise WaveError(f"a band with no tuning span: {upper}, {lower}")
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    if sum(lower) > sum(upper):          # the higher code sits higher: wrong order
        shared = -abs(shared)
    return 100.0 * shared / span


def band_table(by_vtune, codes=tuple(range(8))):
    """{code: (lo, hi)} from {vtune: {code: f}}."""
    bands = {}
    for code in codes:
        f = [by_vtune[v][code] for v in by_vtune]
        bands[code] = (min(f), max(f))
    return bands


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    by_vtune, settle = {}, 0.0
    for vtune, name in RECORDS:
        by_vtune[vtune], s = measure(os.path.join(folder, name))
        settle = max(settle, s)
    bands = band_table(by_vtune)
    for code in range(8):
        print_figure(f"band{code}_lo_ghz", bands[code][0] / 1e9)
        print_figure(f"band{code}_hi_ghz", bands[code][1] / 1e9)
    print_figure("f_low_ghz", min(lo for lo, _ in bands.values()) / 1e9)
    print_figure("f_high_ghz", max(hi for _, hi in bands.values()) / 1e9)
    print_figure("overlap_pct", min(signed_overlap_pct(bands[c], bands[c + 1]) for c in range(7)))
    print_figure("settle_ns", settle * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
