import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, column, print_figure, read_table  # noqa: E402

EXPECTED = (0.3, 0.6, 0.9, 1.2, 1.5)


def c_avg(t, v, i):
    """Eq. 6: rms(i) / rms(dv/dt), over the whole record (whole cycles are assumed)."""
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    if len(t) < 20:
        raise WaveError(f"{len(t)} points: too short a record")
    dvdt = np.gradient(v, t)
    slope = np.sqrt(np.mean(dvdt ** 2))
    if slope <= 0:
        raise WaveError("the drive does not move: no dv/dt")
    return float(np.sqrt(np.mean(i ** 2)) / slope)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    caps = {}
    for path in sorted(glob.glob(os.path.join(folder, "varactor_[0-9].txt"))):
        table = read_table(path)
        vtune = round(float(np.mean(column(table, "vtr"))), 3)
        caps[vtune] = c_avg(column(table, "time"), column(table, "vd"), column(table, "ip"))
    if sorted(caps) != list(EXPECTED):
        raise WaveError(f"records at VTUNE {sorted(caps)}, not {list(EXPECTED)}")
    for vtune in EXPECTED:
        print_figure(f"c_ff_vt{vtune:g}".replace(".", "p"), caps[vtune] * 1e15)
    print_figure("c_min_ff", min(caps.values()) * 1e15)
    print_figure("c_max_ff", max(caps.values()) * 1e15)
    print_figure("dc_ff", (caps[1.5] - caps[0.3]) * 1e15)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"varactor: {error}", file=sys.stderr)
        sys.exit(1)
