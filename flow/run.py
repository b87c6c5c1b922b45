import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waves import WaveError, print_figure  # noqa: E402

DESIGN = "athermaltune_cal"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 2
# path group: (start register, end register or None), as synthesis names them
CROSSINGS = {
    "window_into_div_clk": ("window$", "window_sync[0]$"),
    "count_into_clk_ref": ("counter[", None),
}
# OpenSTA gives 1e30 where no path is constrained
UNCONSTRAINED = 1e6


# FLOW

def work_folder():
    run_dir = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(run_dir, "orfs") if run_dir else ROOT / "build" / "flow"


def run_flow(work):
    """Run the stock flow to the final report under work; return its wall time in seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise WaveError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")
    # A stale stage would be taken as built: every run starts from synthesis.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise WaveError(f"the flow failed (make exit {result.returncode}); see {work / 'make.log'}")
    return elapsed


# REPORTS

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such report (did the flow reach it?)")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise WaveError(f"{where}: a value that is not finite")
    return value


def read_paths(text, where):
    """Each timing path of an OpenSTA report_checks as a dict of its header, bound and slack."""
    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        header = dict(re.findall(r"^(Startpoint|Endpoint|Path Group|Corner): (\S+)", block, flags=re.M))
        slack = re.search(r"^\s+(\S+)\s+slack \((MET|VIOLATED)\)", block, flags=re.M)
        if len(header) != 4 or not slack:
            raise WaveError(f"{where}: a timing path without its start, end, group, corner or slack")
        bound = re.search(r"^\s+(\S+)\s+\S+\s+max_delay$", block, flags=re.M)
        paths.append({
            "start": header["Startpoint"], "end": header["Endpoint"],
            "group": header["Path Group"], "corner": header["Corner"],
            "slack": number(slack.group(1), where),
            "max_delay": number(bound.group(1), where) if bound else None,
        })
    return paths


def read_checks(path):
    """The final-stage checks written by flow/final_checks.tcl: slacks by corner, antennas, crossings."""
    text = read_text(path)
    slacks = {}
    antennas = None
    for line in text.splitlines():
        found = re.match(r"^(setup|hold) slack (\S+) (\S+)$", line)
        if found:
            kind, corner, value = found.groups()
            if (kind, corner) in slacks:
                raise WaveError(f"{path}: {kind} slack at {corner} given twice")
            value = number(value, path)
            if abs(value) >= UNCONSTRAINED:
                raise WaveError(f"{path}: {kind} slack at {corner} is {value:g}: no constrained path")
            slacks[kind, corner] = value
        found = re.match(r"^antenna violations (\S+)$", line)
        if found:
            if antennas is not None:
                raise WaveError(f"{path}: the antenna count given twice")
            if not found.group(1).isdigit():
                raise WaveError(f"{path}: antenna count {found.group(1)} is not a count")
            antennas = int(found.group(1))
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if (kind, corner) not in slacks:
                raise WaveError(f"{path}: no {kind} slack at the {corner} corner")
    if antennas is None:
        raise WaveError(f"{path}: no antenna count")
    return {"slacks": slacks, "antennas": antennas, "paths": read_paths(text, path)}


def crossing_paths(paths, where):
    """The bounded path of each crossing at each corner; fails where one is not reported."""
    found = {}
    for group, (start, end) in CROSSINGS.items():
        for corner in CORNERS:
            matches = [p for p in paths if p["group"] == group and p["corner"] == corner
                       and p["start"].startswith(start) and (end is None or p["end"].startswith(end))]
            if not matches:
                raise WaveError(f"{where}: no {group} path from {start} at the {corner} corner")
            worst = min(matches, key=lambda p: p["slack"])
            if worst["max_delay"] is None:
                raise WaveError(f"{where}: the {group} path at {corner} is not bounded by set_max_delay")
            found[group, corner] = worst
    return found


def read_drc(report_path, log_path):
    """Violations left by the detailed router: its report, which must agree with its log's last count."""
    report = read_text(report_path)
    listed = len(re.findall(r"^violation type:", report, flags=re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$",
                        read_text(log_path), flags=re.M)
    if not counts:
        raise WaveError(f"{log_path}: no count of violations from the detailed router")
    if not counts[-1].isdigit():
        raise WaveError(f"{log_path}: violation count {counts[-1]} is not a count")
    if int(counts[-1]) != listed:
        raise WaveError(f"{report_path} lists {listed} violations where {log_path} counts {counts[-1]}")
    return listed


def figures(checks, drc):
    """Worst setup and hold slack over both corners, and routing plus antenna violations."""
    slacks = checks["slacks"]
    return {
        "setup_slack_ns": min(slacks["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slacks["hold", corner] for corner in CORNERS),
        "violations": drc + checks["antennas"],
    }


# MAIN

def main():
    work = work_folder()
    try:
        elapsed = run_flow(work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        checks_path = reports / "6_final_checks.rpt"
        checks = read_checks(checks_path)
        crossings = crossing_paths(checks["paths"], checks_path)
        drc = read_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        result = figures(checks, drc)
    except WaveError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (group, corner), path in crossings.items():
        print(f"# {group} at {corner}: {path['start']} to {path['end']}, "
              f"slack {path['slack']:.4f} ns under max_delay {path['max_delay']:g} ns")
    print(f"# routing violations {drc}, antenna violations {checks['antennas']}")
    print(f"# flow wall time {elapsed:.0f} s on {THREADS} threads")
    for corner in CORNERS:
        print_figure(f"setup_slack_{corner}_ns", checks["slacks"]["setup", corner])
        print_figure(f"hold_slack_{corner}_ns", checks["slacks"]["hold", corner])
    for name, value in result.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
