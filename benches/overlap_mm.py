import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, band_steps, band_table, print_figure, signed_overlap_pct  # noqa: E402

RECORDS = (("0.3", "overlap_vt0p3.txt"), ("1.5", "overlap_vt1p5.txt"))
CODES = (3, 4)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    by_vtune = {vtune: band_steps(os.path.join(folder, name), CODES)[0] for vtune, name in RECORDS}
    bands = band_table(by_vtune, CODES)
    for code in CODES:
        print_figure(f"band{code}_lo_ghz", bands[code][0] / 1e9)
        print_figure(f"band{code}_hi_ghz", bands[code][1] / 1e9)
    print_figure("overlap_pct", signed_overlap_pct(bands[3], bands[4]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"overlap_mm: {error}", file=sys.stderr)
        sys.exit(1)
