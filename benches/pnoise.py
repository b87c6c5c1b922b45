import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, column, frequency, print_figure, read_table  # noqa: E402

K_BOLTZMANN = 1.380649e-23
L_TANK = 5e-9
OFFSET = 1e6
CARRIER = 2.4e9
WINDOW = 20e-9


def leeson_dbc(f0, amplitude, rp, in2, temp_k, offset=OFFSET):
    """Leeson's phase noise (dBc/Hz) at offset from f0: amplitude is the differential peak (V), rp the
    tank's differential parallel resistance (ohm), in2 the noise current density at the tank (A^2/Hz)."""
    if min(f0, amplitude, rp, in2, temp_k, offset) <= 0:
        raise WaveError("Leeson's inputs must all be positive")
    q = rp / (2 * math.pi * f0 * L_TANK)
    psig = amplitude ** 2 / (2 * rp)
    factor = in2 * rp / (4 * K_BOLTZMANN * temp_k)
    return 10 * math.log10(2 * factor * K_BOLTZMANN * temp_k / psig * (f0 / (2 * q * offset)) ** 2)


def at_frequency(table, name, f0):
    """A vector of an AC or noise record, interpolated at f0 (which must lie inside the sweep)."""
    freq = column(table, "frequency")
    if not freq[0] <= f0 <= freq[-1]:
        raise WaveError(f"f0 = {f0 / 1e9:.3f} GHz lies outside the sweep "
                        f"{freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz")
    return float(np.interp(f0, freq, column(table, name)))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_TEMP" not in os.environ:
        raise WaveError("SIGNOFF_TEMP is not set: the corner's temperature is needed")
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    tran = read_table(os.path.join(folder, "pnoise_tran.txt"))
    t = column(tran, "time")
    vd = column(tran, "v(x1.tankp)") - column(tran, "v(x1.tankn)")
    t1 = t[-1]
    f0 = frequency(t, vd, 0.0, t1 - WINDOW, t1)
    last = t >= t1 - WINDOW
    amplitude = (np.max(vd[last]) - np.min(vd[last])) / 2
    ac = read_table(os.path.join(folder, "pnoise_ac.txt"))
    z = complex(at_frequency(ac, "zr", f0), at_frequency(ac, "zi", f0))
    if abs(z) == 0:
        raise WaveError("the AC record holds a zero impedance")
    g = (-1 / z).real
    if g <= 0:
        raise WaveError(f"the tank's loss conductance at f0 is {g:g} S, not positive: is EN low in the AC run?")
    rp = 1 / g
    noise = read_table(os.path.join(folder, "pnoise_noise.txt"))
    in2 = at_frequency(noise, "inoise_spectrum", f0) ** 2
    q = rp / (2 * math.pi * f0 * L_TANK)
    print_figure("f0_ghz", f0 / 1e9)
    print_figure("amplitude_v", amplitude)
    print_figure("rp_ohm", rp)
    print_figure("q_loaded", q)
    print_figure("noise_factor", in2 * rp / (4 * K_BOLTZMANN * temp_k))
    print_figure("psig_mw", amplitude ** 2 / (2 * rp) * 1e3)
    l_f0 = leeson_dbc(f0, amplitude, rp, in2, temp_k)
    print_figure("l_1mhz_dbc", l_f0 + 20 * math.log10(CARRIER / f0))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        sys.exit(1)
