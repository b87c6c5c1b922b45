import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, band_steps, column, print_figure, read_table  # noqa: E402

CODES = (0, 4, 7)


def pushing_mhz_per_v(f_lo, f_hi, v_lo, v_hi):
    """{code: MHz/V} from the two copies' frequencies (Hz) and supplies (V)."""
    if set(f_lo) != set(f_hi):
        raise WaveError(f"the two copies measured different codes: {sorted(f_lo)} and {sorted(f_hi)}")
    step = v_hi - v_lo
    if step <= 0.01:
        raise WaveError(f"supply step {step:.3f} V: the high copy is not above the low one")
    return {code: abs(f_hi[code] - f_lo[code]) / step / 1e6 for code in f_lo}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    record = os.path.join(folder, "pushing.txt")
    table = read_table(record)
    v_lo = float(np.mean(column(table, "v(vlo)")))
    v_hi = float(np.mean(column(table, "v(vhi)")))
    f_lo = band_steps(record, CODES, "x1", ("v(b0)", "v(b1)", "v(b2)"))[0]
    f_hi = band_steps(record, CODES, "x2", ("v(c0)", "v(c1)", "v(c2)"))[0]
    per_code = pushing_mhz_per_v(f_lo, f_hi, v_lo, v_hi)
    for code in CODES:
        print_figure(f"code{code}_mhz_per_v", per_code[code])
    print_figure("mhz_per_v", max(per_code.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"pushing: {error}", file=sys.stderr)
        sys.exit(1)
