import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from waves import WaveError, column, read_table  # noqa: E402

SIZE = (6.0, 3.4)       # inches at 100 dpi: about 30 kB a plot
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# START-UP
def envelope(t, v, width=0.5e-9):
    """Peak of |v| in bins of width, longer than a tank period: the oscillation's amplitude."""
    bins = np.floor((t - t[0]) / width).astype(int)
    peaks = np.zeros(bins[-1] + 1)
    np.maximum.at(peaks, bins, np.abs(v))
    return t[0] + (np.arange(len(peaks)) + 0.5) * width, peaks


def startup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:red"), ("ff_hot", "tab:green")):
        for code, style in ((0, "-"), (7, "--")):
            table = read_table(os.path.join(spec, "startup", corner, f"startup_code{code}.txt"))
            t, peak = envelope(column(table, "time"), column(table, "v(tankp)") - column(table, "v(tankn)"))
            axes.plot(t * 1e9, peak, style, color=colour, linewidth=1.0, label=f"{corner}, code {code}")
    axes.set_xlabel("time (ns); EN rises at 5 ns")
    axes.set_ylabel("tank amplitude, differential peak (V)")
    axes.set_xlim(0, 80)
    axes.set_ylim(bottom=0)
    axes.legend(loc="lower right", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, os.path.join(out, "datasheet_startup.png"))


# TUNING
def tuning(spec, out):
    folder = os.path.join(spec, "model", "tt")
    curves = read_table(os.path.join(folder, "model_tuning.txt"))
    points = read_table(os.path.join(folder, "model_points.txt"))
    vtune = column(curves, "vtune")
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for code in range(8):
        axes.plot(vtune, column(curves, f"band{code}_hz") / 1e9, color=colours[code], linewidth=1.2,
                  label=f"band {code}")
        mine = column(points, "code") == code
        axes.plot(column(points, "vtune")[mine], column(points, "transistor_hz")[mine] / 1e9, "o",
                  color=colours[code], markersize=4, markerfacecolor="none")
    axes.axhspan(2.0, 2.5, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("tt: model (lines) and extracted core at the band edges (circles)", fontsize=9)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, os.path.join(out, "datasheet_tuning.png"))


# SPECTRUM
def spectrum(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in (("tt", "tab:blue"), ("ss_cold", "tab:red")):
        table = read_table(os.path.join(spec, "model", corner, "model_spectrum.txt"))
        hz = column(table, "hz")
        carrier = hz[np.argmax(column(table, "dbc"))]
        axes.plot((hz - carrier) / 1e6, column(table, "dbc"), color=colour, linewidth=0.8, label=corner)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("model output, 10 mV of 20 MHz on VDD, about 2.4 GHz", fontsize=9)
    axes.axhline(-30, color="0.4", linestyle="--", linewidth=0.8, label="ripple_spur, -30 dBc")
    axes.set_xlim(-60, 60)
    axes.set_ylim(-100, 5)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, os.path.join(out, "datasheet_spectrum.png"))


def main(argv):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a signoff run's records")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/athermaltune/spec")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv[1:])
    tuning(args.spec, args.out)
    startup(args.spec, args.out)
    spectrum(args.spec, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
