import argparse
import csv
import datetime
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import WaveError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGETS = tuple(range(36, 59))
STEP_PS = 10.0
REFERENCE_HZ = 50e6
MODEL_NAMES = {"l_h", "c0_f", "vdd_ref_v", "cbit0_f", "cbit1_f", "cbit2_f", "cs_f_per_v", "cr_f_per_v",
               "slow_corner_hz", "amplitude_v", "common_v", "am_static_per_v", "am_ripple_per_v", "cv"}


def run_bench(params, work, step_ps):
    """The logic bench at the corners' own sets: (its figures, its command line)."""
    command = [sys.executable, "benches/logic.py", "--params", str(params), "--no-scaled", "--step-ps",
               f"{step_ps:g}", "--out", str(work)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise WaveError(f"the logic bench failed ({done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    figures = {}
    for name in ("checks", "failures", "unknown_outputs", "beyond_one_band"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", done.stdout)
        if len(found) != 1:
            raise WaveError(f"the logic bench printed {len(found)} lines '{name} = N'")
        figures[name] = int(found[0])
    shown = ["python3"] + command[1:-2]
    return figures, " ".join(shown)


def read_table(path):
    """{set: {target: (code, nearest, f_hz)}} from the bench's calibration.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: the bench wrote no table")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        try:
            entry = (int(row["code"]), int(row["nearest"]), float(row["f_hz"]))
            target = int(row["target"])
        except (KeyError, TypeError, ValueError):
            raise WaveError(f"{path}: a garbled row: {row}") from None
        table.setdefault(row["set"], {})[target] = entry
    for corner in CORNERS:
        if sorted(table.get(corner, {})) != list(TARGETS):
            raise WaveError(f"{path}: set {corner} lacks targets {TARGETS[0]} to {TARGETS[-1]}")
    return table


def notes(path):
    """A parameter file's comments and notes: the run it came from."""
    kept = []
    for line in pathlib.Path(path).read_text().splitlines():
        text = line.strip()
        if text.startswith("#"):
            kept.append(text.lstrip("# "))
        elif text and text.split()[0] not in MODEL_NAMES:
            kept.append(text)
    return kept


def document(table, figures, command, params, step_ps, when):
    lines = [
        f"<!-- made by benches/calibration_record.py, run {when}, from {params}/model_params_*.txt -->",
        "# Calibration over every target",
        "",
        "We run the calibration logic (rtl/athermaltune_cal.sv) against the model (model/athermaltune_model.sv)",
        "in Icarus for every target from 36 to 58 at each corner's parameter set, with VDD at the set's",
        "vdd_ref_v and VTUNE at 0.9 V. The search ends on the lowest band whose count reaches the target. The",
        "nearest code is the one whose frequency at VTUNE 0.9 V lies nearest target x 50 MHz, as in the top",
        "bench's cal_error_bands.",
        "",
        f"Run of {when}: `{command}` (model step {step_ps:g} ps).",
        f"It counted failures = {figures['failures']} and unknown_outputs = {figures['unknown_outputs']} in "
        f"checks = {figures['checks']}, with {figures['beyond_one_band']} results more than one band from "
        f"the nearest code.",
    ]
    for corner in CORNERS:
        source = f"{params}/model_params_{corner}.txt"
        lines += ["", f"## {corner}", "", f"Parameters: {source}."]
        lines += [f"- {note}" for note in notes(ROOT / source)]
        lines += ["", "| target | f_target GHz | code | nearest code | code's band at 0.9 V GHz | bands apart |",
                  "|---|---|---|---|---|---|"]
        for target in TARGETS:
            code, nearest, f_hz = table[corner][target]
            lines.append(f"| {target} | {target * REFERENCE_HZ / 1e9:.2f} | {code} | {nearest} | {f_hz / 1e9:.4f} "
                         f"| {abs(code - nearest)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/calibration.md from the logic bench at each corner's set.")
    parser.add_argument("--params", default="tests/cases", help="folder of model_params_CORNER.txt, from the root")
    parser.add_argument("--work", default="build/logic/record")
    parser.add_argument("--doc", default="doc/calibration.md")
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    args = parser.parse_args(argv)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        work = (ROOT / args.work).resolve()
        figures, command = run_bench(args.params, work, args.step_ps)
        table = read_table(work / "calibration.csv")
        text = document(table, figures, command, args.params, args.step_ps, when)
    except (WaveError, OSError) as error:
        print(f"calibration_record: {error}", file=sys.stderr)
        return 1
    doc = ROOT / args.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    print(f"wrote {doc}: failures = {figures['failures']}, checks = {figures['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
