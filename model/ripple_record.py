import pathlib
import sys

USAGE = """usage: python3 model/ripple_record.py COMMAND RUN...

doc/ripple_record.md on standard output, from the ripple_record.txt of each run folder of
`signoff sim model/ripple_record.toml ripple_record` (one a corner); COMMAND is the command that made them."""
HEADER = ["corner", "f_mod_mhz", "transistor_dbc", "model_dbc", "diff_db"]
AIM_DB = 3.0


def read_record(path):
    """[(corner, MHz, transistor dBc, model dBc, difference dB)] of one run's record; anything amiss fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no record (did the run end?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise RuntimeError(f"{path}: not a ripple record (header {lines[0] if lines else 'none'})")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise RuntimeError(f"{path}: a row of {len(fields)} fields: {' '.join(fields)}")
        try:
            rows.append((fields[0], *(float(x) for x in fields[1:])))
        except ValueError:
            raise RuntimeError(f"{path}: not a number in {' '.join(fields)}") from None
    if len(rows) < 2:
        raise RuntimeError(f"{path}: {len(rows)} ripple frequencies, where the record holds three")
    return rows


def markdown(command, rows):
    lines = ["# athermaltune: the model's supply ripple against the transistors", "",
             f"Written by `{command}`.", "",
             "Each corner's model is fitted by the model bench at 20 MHz alone (its static supply and amplitude terms",
             "from two static runs around the corner's supply); at 5 and 50 MHz it was not fitted. Both spurs are the",
             "worse sideband of a Blackman-Harris spectrum under 10 mV of ripple on VDD: the transistors' from the",
             "tank (the extracted core inside the other blocks' schematics, EN high from the operating point, the code",
             "nearest 2.4 GHz at VTUNE 0.9 V, picked by the bench at that corner) and the model's from its output at",
             "the same code and VTUNE. We aim for agreement within 3 dB.", "",
             "| corner | ripple (MHz) | transistors (dBc) | model (dBc) | difference (dB) | within 3 dB |",
             "|---|---|---|---|---|---|"]
    for corner, f_mod, transistor, model_dbc, diff in rows:
        lines.append(f"| {corner} | {f_mod:g} | {transistor:.2f} | {model_dbc:.2f} | {diff:.2f} | "
                     f"{'yes' if diff <= AIM_DB else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    rows = []
    for run in argv[2:]:
        found = sorted(pathlib.Path(run).glob("**/ripple_record.txt"))
        if len(found) != 1:
            raise RuntimeError(f"{run}: {len(found)} ripple records, where one is needed")
        rows += read_record(found[0])
    sys.stdout.write(markdown(argv[1], rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuntimeError as error:
        print(f"ripple_record: {error}", file=sys.stderr)
        sys.exit(1)
