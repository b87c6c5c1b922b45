"""Print the README's table of results from a signoff run's spec/values.csv.

Usage: python3 doc/values_table.py build/signoff/athermaltune/spec/values.csv
One line a row of the specification: its worst value at each corner (tt, ss_cold, ff_hot; mismatch
samples and `at` points folded into their corner by the row's worst), with the limit and its unit from
signoff/athermaltune.limits.toml. Fails on a missing or garbled file.
"""
import csv
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    with open("signoff/athermaltune.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    values = {}
    with open(argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((c for c in CORNERS if record["where"].startswith(c)), None)
            if corner is None or not record["value"]:
                raise SystemExit(f"unreadable record: {record}")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    print("| row | limit | tt | ss_cold | ff_hot | bench |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        limit = f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}"
        unit = row.get("unit", "")
        # mismatch rows sample at the typical corner only
        runs_at = row.get("corners", ["tt"] if "samples" in row else list(CORNERS))
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("not run" if corner not in runs_at else "not built")
                continue
            worst = max(found) if "max" in row else min(found)
            cells.append(f"{worst:.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        print(f"| {row['name']}{stretch} | {limit} {unit} | {' | '.join(cells)} | {bench} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
