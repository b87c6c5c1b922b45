import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+\s*=.*)?\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
EXIT = re.compile(r"^signoff sim exit status: (\d+)\s*$")
VERDICT = re.compile(r"^row (\w[\w.+-]*), (met|missed|not measured|measured)(?: on the schematic)?: (.*)$")
HEADER = ["row", "where", "value", "unit", "netlist"]
WITHOUT_CORE = {"divloop"}


class RunFailed(Exception):
    """A run that gives no figures to trust; the message is its reason."""


# CONFIGURATION AND LIMITS

def load_config(path):
    """The configuration with its includes merged: included lists add up, as signoff reads them."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {}
    include = config.pop("include", None)
    # paths are the project root's, as signoff reads them
    for name in [include] if isinstance(include, str) else include or []:
        if not pathlib.Path(name).is_file():
            raise SystemExit(f"{path}: included file {name} not found")
        for key, value in load_config(name).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def limit_text(row):
    """The row's name and bar in words, with its unit."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    bars = [f"{word} {row[key]:g}{unit}" for key, word in (("min", ">="), ("max", "<=")) if key in row]
    return f"{row['name']}: {', '.join(bars) or 'no limit'}"


def worst(values, row):
    """(corner, value) of the least margin against the row's bars, from {corner: value}; None if empty."""
    if not values:
        return None

    def margin(value):
        bars = [value - row["min"]] if "min" in row else []
        bars += [row["max"] - value] if "max" in row else []
        return min(bars, default=0.0)

    corner = min(values, key=lambda name: margin(values[name]))
    return corner, values[corner]


# ONE RUN

def read_figures(path):
    """{name: value} of the lines 'name = number' in one log, the last value of a name winning."""
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            raise RunFailed(f"{path.name} line {number} is garbled: {line.strip()[:80]}")
        figures[match[1].lower()] = float(match[2])
    return figures


def read_values(path, corner):
    """{row: (value, netlist)} of values.csv at this corner; a missing or garbled file fails the run."""
    if not path.is_file():
        raise RunFailed("no spec/values.csv in the run's folder")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise RunFailed(f"spec/values.csv does not start with the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not NUMBER.fullmatch(fields[2]) or not fields[0]:
            raise RunFailed(f"spec/values.csv line {number} is garbled: {','.join(fields)[:80]}")
        if fields[1] != corner:
            raise RunFailed(f"spec/values.csv line {number} is from corner {fields[1]}, not {corner}")
        values[fields[0]] = (float(fields[2]), fields[4])
    return values


def read_run(folder, bench, corner, rows):
    """{'figures', 'rows', 'netlist'} of one finished run, or RunFailed with the reason.

    The run's folder is what `signoff sim --out FOLDER` leaves (spec/values.csv, spec/BENCH/CORNER/run.log
    and post.log); FOLDER.log beside it is what signoff sim printed, ending with the line that the make
    recipe adds, "signoff sim exit status: N". The verdicts met and missed are signoff's own, from that log.
    """
    log = folder.with_name(folder.name + ".log")
    if not log.is_file():
        raise RunFailed("not run: no log of signoff sim")
    lines = log.read_text(errors="replace").splitlines()
    status = [int(m[1]) for m in map(EXIT.match, lines) if m]
    if not status:
        raise RunFailed("signoff sim did not finish (its log has no exit status)")
    summary = next((line[len(f"{bench} {corner}: "):] for line in lines
                    if line.startswith(f"{bench} {corner}: ")), None)
    verdicts = {m[1]: (m[2], m[3]) for m in map(VERDICT.match, lines) if m}
    unmeasured = [text for word, text in verdicts.values() if word == "not measured"]
    if unmeasured:
        raise RunFailed(unmeasured[0])
    if summary is None:
        said = [line for line in lines if line.strip() and not EXIT.match(line)]
        raise RunFailed(f"signoff sim exited with {status[-1]}: {said[-1] if said else 'it printed nothing'}")
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if [path.name for path in runs] != [corner]:
        raise RunFailed(f"spec/{bench} holds {[path.name for path in runs]}, not one run at {corner}")
    figures = {}
    for name in ("run.log", "post.log"):
        if (runs[0] / name).is_file():
            figures |= read_figures(runs[0] / name)
    if not figures:
        raise RunFailed(f"the run printed no figure ({summary})")
    values = read_values(folder / "spec" / "values.csv", corner)
    result = {"figures": figures, "rows": {}, "netlist": set()}
    for row in rows:
        name = row["name"]
        if name not in verdicts:
            raise RunFailed(f"signoff sim gave no verdict on row {name}")
        if name not in values:
            raise RunFailed(f"spec/values.csv has no value for row {name}")
        word, _ = verdicts[name]
        result["rows"][name] = (values[name][0], word)
        result["netlist"].add(values[name][1])
    # signoff exits 1 on a missed row that is not a stretch, and 0 otherwise
    missed = any(verdicts[row["name"]][0] == "missed" and not row.get("stretch") for row in rows)
    extra = set(values) - {row["name"] for row in rows}
    if extra:
        raise RunFailed(f"spec/values.csv holds rows of another bench: {', '.join(sorted(extra))}")
    if status[-1] != int(missed):
        raise RunFailed(f"signoff sim exited with {status[-1]}, which its verdicts do not explain")
    return result


# THE TABLE

def cell(run, figure, rows_by_figure):
    if "failed" in run:
        return "failed"
    if figure not in run["figures"]:
        return "not printed"
    text = f"{run['figures'][figure]:.4g}"
    row = rows_by_figure.get(figure)
    if row:
        value, word = run["rows"][row["name"]]
        text = f"{value:.4g} {word}"
    return text


def bench_section(bench, corners, runs, rows):
    rows_by_figure = {row["figure"].split(".", 1)[1].lower(): row for row in rows}
    order = list(rows_by_figure)
    for corner in corners:
        for name in runs[corner].get("figures", {}):
            if name not in order:
                order.append(name)
    lines = [f"## {bench}", ""]
    lines.append("| figure | row | " + " | ".join(corners) + " | worst |")
    lines.append("|---" * (len(corners) + 3) + "|")
    for figure in order:
        row = rows_by_figure.get(figure)
        cells = [cell(runs[corner], figure, rows_by_figure) for corner in corners]
        last = ""
        if row:
            done = {c: runs[c]["rows"][row["name"]][0] for c in corners if "failed" not in runs[c]}
            pick = worst(done, row)
            last = "none: every run failed" if pick is None else f"{pick[1]:.4g} at {pick[0]}"
            if pick and len(done) < len(corners):
                last += f" ({len(done)} of {len(corners)} runs)"
        lines.append(f"| {figure} | {limit_text(row) if row else ''} | " + " | ".join(cells) + f" | {last} |")
    failed = [(corner, runs[corner]["failed"]) for corner in corners if "failed" in runs[corner]]
    if failed:
        lines += ["", "Failed runs:", ""]
        lines += [f"- {corner}: {reason.replace('|', '/')}" for corner, reason in failed]
    netlists = sorted({n for corner in corners for n in runs[corner].get("netlist", ())})
    # signoff labels a run "schematic" when any block in it is; every bench but divloop holds the drawn core
    if netlists == ["schematic"] and bench not in WITHOUT_CORE:
        netlists = ["the drawn core extracted, the other blocks schematic"]
    if netlists:
        lines += ["", f"Netlists of the rows' figures: {', '.join(netlists)}."]
    return lines + [""]


def corner_table(config, corners):
    known = {corner["name"]: corner for corner in config.get("corner", [])}
    missing = [name for name in corners if name not in known]
    if missing:
        raise SystemExit(f"corners not in the configuration: {', '.join(missing)}")
    lines = ["| corner | devices | VDD (V) | temperature (C) | res | cap |", "|---|---|---|---|---|---|"]
    for name in corners:
        c = known[name]
        lines.append(f"| {name} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | "
                     f"{c.get('res', 'typical')} | {c.get('cap', 'typical')} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="doc/crossings.md from the runs that `make crossings` leaves "
                                     "in FOLDER; exits 1 after writing when a run failed or a row was missed")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("crossings/athermaltune.toml"))
    parser.add_argument("--wall-seconds", type=int)
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"table.py: no folder {args.folder}", file=sys.stderr)
        return 2
    config = load_config(args.config)
    lines = [f"Generated by crossings/table.py from the runs of `make crossings` in {args.folder}; "
             "do not edit.", "", "# Crossings of the specification's ranges", ""]
    lines.append("Each bench ran once at each corner below, by `signoff sim "
                 f"{args.config} BENCH --corner CORNER`. A row's figure shows the row's value and "
                 "signoff's verdict, and its worst is the least margin over the corners; a run that "
                 "failed shows no figure, and its reason stands under the bench's table.")
    if args.wall_seconds is not None:
        lines.append(f"Wall time of the runs: {args.wall_seconds} s.")
    lines += [""] + corner_table(config, args.corners) + [""]
    failures, misses = 0, 0
    for bench in args.benches:
        rows = [row for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]
        runs = {}
        for corner in args.corners:
            try:
                runs[corner] = read_run(args.folder / f"{bench}-{corner}", bench, corner, rows)
            except RunFailed as error:
                runs[corner] = {"failed": str(error)}
                failures += 1
            misses += sum(word == "missed" for _, word in runs[corner].get("rows", {}).values())
        lines += bench_section(bench, args.corners, runs, rows)
    text = "\n".join(lines)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    else:
        print(text, end="")
    if failures or misses:
        print(f"table.py: {failures} failed run(s), {misses} missed row figure(s)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
