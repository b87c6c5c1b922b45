import csv
import sys
import tomllib

USAGE = "usage: python3 doc/values_table.py build/signoff/athermaltune/spec/values.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("signoff/athermaltune.limits.toml", "signoff/athermaltune.toml")
# signoff labels a run "schematic" when any block in it is; every bench but divloop holds the drawn core
WITHOUT_CORE = {"divloop"}
MODEL = "model; block runs of schematic blocks with the extracted wiring, core runs of the extracted core"
SOURCES = {
    "model": MODEL,
    "model_bands": MODEL,
    "logic": "RTL with the model (Icarus)",
    "flow": "routed logic (OpenROAD)",
}
# rows of a model bench that the transistors make
ROW_SOURCES = {"ripple_spur_transistors": "extracted core, schematic rest"}
# command benches that run once, with no process corner
NO_CORNERS = {"logic", "flow"}


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(path):
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((c for c in CORNERS if record["where"].startswith(c)), None)
            if corner is None or not record["value"] or not record.get("netlist"):
                raise SystemExit(f"unreadable record: {record}")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    return values, netlists


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    values, netlists = read_values(argv[1])
    print("| row | limit | tt | ss_cold | ff_hot | source | bench |")
    print("|---|---|---|---|---|---|---|")
    for row in rows_of(CONFIGS):
        limit = f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}"
        unit = row.get("unit", "")
        # mismatch rows sample at the typical corner only
        runs_at = row.get("corners", ["tt"] if "samples" in row else list(CORNERS))
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found and bench in NO_CORNERS:
                cells.append("no corner")
                continue
            if not found:
                cells.append("not run" if corner not in runs_at else "not built")
                continue
            worst = max(found) if "max" in row else min(found)
            cells.append(f"{worst:.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        netlist = ", ".join(sorted(netlists.get(row["name"], []))) or "none"
        if row["name"] in ROW_SOURCES:
            netlist = ROW_SOURCES[row["name"]]
        elif bench in SOURCES:
            netlist = SOURCES[bench]
        elif netlist == "schematic" and bench not in WITHOUT_CORE:
            netlist = "extracted core, schematic rest"
        print(f"| {row['name']}{stretch} | {limit} {unit} | {' | '.join(cells)} | {netlist} | {bench} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
