import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from waves import WaveError, print_figure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "athermaltune_cal.sv"
MODEL = ROOT / "model" / "athermaltune_model.sv"
BENCH = ROOT / "benches" / "logic_tb.sv"
CASES = ROOT / "tests" / "cases"
KNOWN_MISSES = CASES / "logic_known_misses.txt"

CORNERS = ("tt", "ss_cold", "ff_hot")
SCALES = (("plus15", 1.15), ("minus15", 0.85))
TARGETS = tuple(range(36, 59))
STEP_PS = 50.0

# PARAMETER FILE
# The model's names: every capacitance is scaled, the rest is copied. Any other name is a note.
CAPACITANCES = ("c0_f", "cbit0_f", "cbit1_f", "cbit2_f", "cs_f_per_v", "cr_f_per_v")
OTHERS = ("l_h", "vdd_ref_v", "slow_corner_hz", "amplitude_v", "common_v", "am_static_per_v", "am_ripple_per_v")
COUNTS = ("checks", "failures", "unknown_outputs", "beyond_one_band")


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{where}: not a number: {text!r}") from None


def read_params(text, where="parameter file"):
    """{name: value} and [(vtune, farad)] of a model parameter file; a missing or doubled name fails."""
    values, cv = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name = fields[0]
        if name == "cv":
            if len(fields) != 3:
                raise WaveError(f"{where}:{number}: a cv line holds VTUNE and FARAD: {line.strip()!r}")
            cv.append((_number(fields[1], f"{where}:{number}"), _number(fields[2], f"{where}:{number}")))
        elif name in CAPACITANCES or name in OTHERS:
            if len(fields) != 2:
                raise WaveError(f"{where}:{number}: '{name}' takes one value: {line.strip()!r}")
            if name in values:
                raise WaveError(f"{where}:{number}: '{name}' given twice")
            values[name] = _number(fields[1], f"{where}:{number}")
    missing = [name for name in CAPACITANCES + OTHERS if name not in values]
    if missing:
        raise WaveError(f"{where}: no {', '.join(missing)}")
    if len(cv) < 2:
        raise WaveError(f"{where}: {len(cv)} cv points, where the model needs two or more")
    if any(b[0] <= a[0] for a, b in zip(cv, cv[1:])):
        raise WaveError(f"{where}: cv points not in rising VTUNE")
    return values, cv


def scale_params(text, factor, source):
    """The parameter file with every capacitance times factor, notes and other values as they were."""
    read_params(text, source)
    lines = [f"# made by benches/logic.py: every capacitance of {source} x {factor:g}"]
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "cv":
            line = f"cv {fields[1]} {float(fields[2]) * factor!r}"
        elif fields and fields[0] in CAPACITANCES:
            line = f"{fields[0]} {float(fields[1]) * factor!r}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUN LOG
FIELDS = re.compile(r"(\w+)=(\S+)")


def _fields(line):
    return dict(FIELDS.findall(line))


def parse_run(text, set_name, targets=TARGETS):
    """The counts, failed checks, results and band table of one vvp run; anything amiss fails."""
    if "TIMEOUT" in text:
        raise WaveError(f"set {set_name}: the bench timed out")
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise WaveError(f"set {set_name}: {len(found)} lines '{name} = N', where one is needed")
        counts[name] = int(found[0])
    fails = []
    for line in re.findall(r"(?m)^FAIL .*$", text):
        fields = _fields(line)
        if fields.get("set") != set_name or "case" not in fields or not fields.get("target", "").isdigit():
            raise WaveError(f"set {set_name}: a failure line without its set, case and target: {line!r}")
        fails.append({"set": set_name, "case": fields["case"], "target": int(fields["target"]), "line": line})
    if len(fails) != counts["failures"]:
        raise WaveError(f"set {set_name}: {len(fails)} failure lines for failures = {counts['failures']}")
    results = {}
    for line in re.findall(r"(?m)^RESULT .*$", text):
        fields = _fields(line)
        try:
            target = int(fields["target"])
            result = {"code": int(fields["code"]), "nearest": int(fields["nearest"]),
                      "f_hz": float(fields["f_hz"])}
        except (KeyError, ValueError):
            raise WaveError(f"set {set_name}: a garbled result line: {line!r}") from None
        if fields.get("set") != set_name or target in results:
            raise WaveError(f"set {set_name}: a result line of another set, or a target twice: {line!r}")
        results[target] = result
    if sorted(results) != sorted(targets):
        raise WaveError(f"set {set_name}: results for targets {sorted(results)}, not {targets[0]} to {targets[-1]}")
    beyond = re.findall(r"(?m)^BEYOND .*$", text)
    if len(beyond) != counts["beyond_one_band"]:
        raise WaveError(f"set {set_name}: {len(beyond)} lines for beyond_one_band = {counts['beyond_one_band']}")
    return {"name": set_name, "counts": counts, "fails": fails, "results": results, "beyond": beyond}


def read_known_misses(path):
    """{(set, case, target): reason} from lines 'SET CASE TARGET REASON'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no file of known misses")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split(maxsplit=3)
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 4 or not fields[2].isdigit():
            raise WaveError(f"{path}:{number}: expected 'SET CASE TARGET REASON': {line.strip()!r}")
        misses[(fields[0], fields[1], int(fields[2]))] = fields[3]
    return misses


# SIMULATION
def parameter_sets(params_dir, corners, scaled, folder):
    """[(name, path, with sequences)]: each corner's file, then its scaled sets written into folder."""
    sets = []
    for corner in corners:
        source = pathlib.Path(params_dir).resolve() / f"model_params_{corner}.txt"
        if not source.is_file():
            raise WaveError(f"{source}: no parameter file for corner {corner}")
        text = source.read_text()
        read_params(text, str(source))
        sets.append((corner, source, True))
        if scaled:
            for suffix, factor in SCALES:
                path = folder / f"model_params_{corner}_{suffix}.txt"
                path.write_text(scale_params(text, factor, source.name))
                sets.append((f"{corner}_{suffix}", path, False))
    return sets


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise WaveError(f"{name} is not on the PATH")
    return path


def compile_bench(folder):
    vvp_file = folder / "logic_tb.vvp"
    for source in (RTL, MODEL, BENCH):
        if not pathlib.Path(source).is_file():
            raise WaveError(f"{source}: no such source")
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", "logic_tb", "-o", str(vvp_file), str(RTL),
                           str(MODEL), str(BENCH)], capture_output=True, text=True)
    if done.returncode != 0:
        raise WaveError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return vvp_file


def start_set(vvp_file, name, params, sequences, step_ps, folder):
    command = [tool("vvp"), "-n", str(vvp_file), f"+model_params={params}", f"+model_step_ps={step_ps:g}",
               f"+set={name}"]
    if sequences:
        command.append("+sequences")
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True, cwd=folder), log


def run_sets(vvp_file, sets, step_ps, folder, jobs):
    """Each set's parsed run, in the order given; jobs runs of vvp at a time."""
    pending, running, parsed = list(sets), [], {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name, params, sequences = pending.pop(0)
                running.append((name, *start_set(vvp_file, name, params, sequences, step_ps, folder)))
            name, process, log = running.pop(0)
            code = process.wait()
            log.close()
            text = (folder / f"{name}.log").read_text()
            if code != 0 or re.search(r"(?m)^(FATAL|ERROR|athermaltune_model:)", text):
                raise WaveError(f"set {name}: vvp exited with {code}:\n{text[-2000:]}")
            parsed[name] = parse_run(text, name)
    finally:
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    return [parsed[name] for name, _, _ in sets]


# SUMMARY
def tally(runs, misses):
    """(failures, unknown_outputs, checks, beyond, missed, passing misses, lines to print)."""
    failures = unknown = checks = beyond = 0
    missed, lines = set(), []
    for run in runs:
        counts = run["counts"]
        checks += counts["checks"]
        unknown += counts["unknown_outputs"]
        beyond += counts["beyond_one_band"]
        for fail in run["fails"]:
            key = (fail["set"], fail["case"], fail["target"])
            if key in misses:
                missed.add(key)
                lines.append(f"MISS (known: {misses[key]}) {fail['line'][5:]}")
            else:
                failures += 1
                lines.append(fail["line"])
        lines.extend(run["beyond"])
    ran = {run["name"] for run in runs}
    passing = sorted(key for key in misses if key not in missed and key[0] in ran)
    return failures, unknown, checks, beyond, missed, passing, lines


def write_table(path, sets, runs):
    rows = ["set,target,code,nearest,f_hz"]
    for (name, _, _), run in zip(sets, runs):
        for target, result in sorted(run["results"].items()):
            rows.append(f"{name},{target},{result['code']},{result['nearest']},{result['f_hz']:.6e}")
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The calibration logic against the model in Icarus.")
    parser.add_argument("--params", default=str(CASES), help="folder of model_params_CORNER.txt")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--no-scaled", action="store_true", help="the corners' own sets only")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="the model's time step")
    parser.add_argument("--jobs", type=int, default=1, help="runs of vvp at a time")
    parser.add_argument("--out", help="work folder, where $SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        folder = args.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("no work folder: set SIGNOFF_DIR or give --out")
        folder = pathlib.Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corners = [corner for corner in args.corners.split(",") if corner]
        if not corners or any(corner not in CORNERS for corner in corners):
            raise WaveError(f"corners must be among {', '.join(CORNERS)}: {args.corners!r}")
        misses = read_known_misses(KNOWN_MISSES)
        sets = parameter_sets(args.params, corners, not args.no_scaled, folder)
        vvp_file = compile_bench(folder)
        runs = run_sets(vvp_file, sets, args.step_ps, folder, max(1, args.jobs))
    except (WaveError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for (name, _, _), run in zip(sets, runs):
        codes = " ".join(str(run["results"][target]["code"]) for target in TARGETS)
        print(f"{name}: {run['counts']['checks']} checks; codes for targets {TARGETS[0]} to {TARGETS[-1]}: {codes}")
    failures, unknown, checks, beyond, _, passing, lines = tally(runs, misses)
    for line in lines:
        print(line)
    for key in passing:
        print(f"known miss passed this run: set {key[0]} case {key[1]} target {key[2]}")
    write_table(folder / "calibration.csv", sets, runs)
    print(f"wall time {time.monotonic() - start:.1f} s, {len(sets)} sets, model step {args.step_ps:g} ps")
    print_figure("checks", checks)
    print_figure("failures", failures)
    print_figure("unknown_outputs", unknown)
    print_figure("beyond_one_band", beyond)
    return 0


if __name__ == "__main__":
    sys.exit(main())
