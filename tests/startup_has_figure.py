import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = "build/startup_has_figure"


def main():
    # The schematic is simulated: a slip in ip/ reaches the drawn core only through its layout, and the
    # core's own configuration matches the two by LVS.
    run = subprocess.run(["signoff", "sim", "signoff/athermaltune.toml", "startup", "--corner", "tt",
                          "--schematic", "--out", OUT], cwd=ROOT, capture_output=True, text=True)
    post = ROOT / OUT / "spec" / "startup" / "tt" / "post.log"
    if not post.is_file():
        print(run.stdout + run.stderr)
        print("startup check: the bench left no post log")
        return 1
    log = post.read_text()
    figures = [line for line in log.splitlines() if line.startswith("t90_ns =")]
    if not figures:
        print(log)
        print("startup check: no t90_ns figure, the core did not start")
        return 1
    print(f"startup check: {figures[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
