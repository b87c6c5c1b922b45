import argparse
import collections
import os
import pathlib
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(Exception):
    pass


# SAMPLING
# Every process's user and system time is read from /proc once a period; a process's last reading is
# kept, so a process shorter than the period is missed and a longer one is short by at most a period.

def read_process(proc, pid):
    """(start tick, CPU seconds, run folder) of one process, or None where it ended meanwhile."""
    base = proc / str(pid)
    try:
        stat = (base / "stat").read_text()
        folder = os.readlink(base / "cwd")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    head, close, rest = stat.rpartition(")")
    fields = rest.split()
    if not close or len(fields) < 20:
        raise SampleError(f"{base / 'stat'}: not a stat line: {stat[:80]!r}")
    try:
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError:
        raise SampleError(f"{base / 'stat'}: times are not whole ticks: {stat[:80]!r}") from None
    return start, (user + system) / TICKS, folder


def sample_once(proc, under, seen):
    """Every process whose working folder lies in one of the folders under (one path or a list)."""
    roots = [under] if isinstance(under, str) else list(under)
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        reading = read_process(proc, int(entry.name))
        if reading is None:
            continue
        start, seconds, folder = reading
        if any(folder == root or folder.startswith(root.rstrip("/") + "/") for root in roots):
            seen[(int(entry.name), start)] = (seconds, folder)


def sample(proc, under, out, period, watch):
    seen = {}
    while True:
        sample_once(proc, under, seen)
        if watch is not None and not (proc / str(watch)).exists():
            break
        time.sleep(period)
    sample_once(proc, under, seen)
    with open(out, "w") as file:
        for (pid, start), (seconds, folder) in sorted(seen.items()):
            file.write(f"{pid} {start} {seconds:.2f} {folder}\n")


# TABLE

def read_samples(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(maxsplit=3)
        try:
            if len(words) != 4:
                raise ValueError
            rows.append((float(words[2]), words[3]))
        except ValueError:
            raise SampleError(f"{path}:{number}: expected 'pid start seconds folder', found {line[:80]!r}") from None
    if not rows:
        raise SampleError(f"{path}: no process was sampled")
    return rows


def group(folder, root):
    """The configuration, check and bench that a run folder under root belongs to."""
    root = root.rstrip("/") + "/"
    if folder.startswith("/var/tmp/signoff-"):
        return ("fault copies", "", "")
    if not folder.startswith(root):
        return ("other", "", "")
    parts = folder[len(root):].split("/")
    if len(parts) >= 3 and parts[1] == "spec":
        return (parts[0], "spec", parts[2])
    if len(parts) >= 3 and parts[1] == "faults":
        return (parts[0], "faults", parts[2])
    if len(parts) >= 2:
        return (parts[0], parts[1], "")
    return (parts[0], "", "")


def table(rows, root):
    totals = collections.defaultdict(float)
    for seconds, folder in rows:
        totals[group(folder, root)] += seconds
    lines = ["| configuration | check | bench or fault | CPU s |", "|---|---|---|---|"]
    for key in sorted(totals):
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {totals[key]:.0f} |")
    lines.append(f"| all sampled | | | {sum(totals.values()):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of a run's processes, by run folder")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sample")
    run.add_argument("under", nargs="+", help="sample processes whose working folder is in one of these folders")
    run.add_argument("--out", required=True)
    run.add_argument("--watch", type=int, help="stop when this process has ended")
    run.add_argument("--period", type=float, default=1.0)
    run.add_argument("--proc", default="/proc")
    show = commands.add_parser("table")
    show.add_argument("samples")
    show.add_argument("--root", required=True, help="the signoff runs' folder, build/signoff of the clone")
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            sample(pathlib.Path(args.proc), [os.path.realpath(path) for path in args.under], args.out, args.period,
                   args.watch)
        else:
            print(table(read_samples(args.samples), os.path.realpath(args.root)))
    except SampleError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
