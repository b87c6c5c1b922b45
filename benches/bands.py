import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, band_steps, band_table, print_figure, signed_overlap_pct  # noqa: E402

RECORDS = (("0.3", "bands_vt0p3.txt"), ("1.5", "bands_vt1p5.txt"))
SEQUENCE = (0, 1, 2, 3, 4, 5, 6, 7, 0)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    by_vtune, steps = {}, []
    for vtune, name in RECORDS:
        by_vtune[vtune], record_steps = band_steps(os.path.join(folder, name), SEQUENCE)
        steps += record_steps
    bands = band_table(by_vtune)

    # BAND TABLE
    for code in range(8):
        print_figure(f"band{code}_lo_ghz", bands[code][0] / 1e9)
        print_figure(f"band{code}_hi_ghz", bands[code][1] / 1e9)
    print_figure("f_low_ghz", min(lo for lo, _ in bands.values()) / 1e9)
    print_figure("f_high_ghz", max(hi for _, hi in bands.values()) / 1e9)
    print_figure("overlap_pct", min(signed_overlap_pct(bands[c], bands[c + 1]) for c in range(7)))

    # SETTLING
    print_figure("settle_ns", max(settle for _, _, settle in steps) * 1e9)
    print_figure("settle_7to0_ns", max(s for a, b, s in steps if (a, b) == (7, 0)) * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
