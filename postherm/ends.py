"""Every channel bench at the supply and temperature ends of each sign-off corner.

One `signoff sim` call runs the grid (ota, cmfb and trim_dac extracted, as the sign-off
configuration has them, no mismatch) and leaves its own table of rows. This runner adds what
that table lacks: for each run, whether it printed its figures and how many of its operating
points fell back to ngspice's transient one.
"""

import datetime
import subprocess
import sys
from pathlib import Path

from postherm.blocks import ROOT, commit

USAGE = "usage: python3 -m postherm.ends OUTPUT.md"

CONFIG = "signoff/postherm.toml"
BENCHES = ["sweep", "stability", "noise", "supply", "startup", "transitions", "calibration",
           "powerup", "brownout", "tracking", "reference"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
FOLDER = Path("build/ends")


def bench_lines(stdout, benches):
    """{(bench, where): {figure: text} or None} from the lines that signoff sim prints for each
    run, for example "sweep tt temp=0.0 vdd=0.75: slope_mv_per_c=2.85". A run that printed an
    error in place of figures maps to None."""
    runs = {}
    for line in stdout.splitlines():
        head, separator, figures = line.partition(": ")
        bench, _, where = head.partition(" ")
        if not separator or bench not in benches or not where:
            continue
        values = {}
        for item in figures.split(", "):
            name, equals, value = item.partition("=")
            try:
                float(value)
            except ValueError:
                values = {}
                break
            if not equals or not name.isidentifier():
                values = {}
                break
            values[name] = value
        runs[(bench, where)] = values or None
    return runs


def run_folder(out, bench, where):
    """signoff's run folder for one run, "tt temp=0.0 vdd=0.75" becoming tt_temp_0.0_vdd_0.75."""
    return Path(out) / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def fallbacks(folder):
    """Number of ngspice logs under folder whose operating point fell back to a transient one."""
    return sum("Transient op started" in log.read_text(errors="replace")
               for log in Path(folder).rglob("run.log"))


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        return 2

    # run the grid
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "vdd=0.75,0.85", "--at", "temp=0,70", "-j", "8", "--out", str(FOLDER)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / FOLDER / "spec" / "table.md"
    if not table.is_file():
        print(f"signoff sim left no table:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return 1
    runs = bench_lines(result.stdout, set(BENCHES))
    if not runs:
        print(f"signoff sim printed no run:\n{result.stdout[-2000:]}")
        return 1

    # add each run's figures and fallbacks
    lines = ["# Benches at the supply and temperature ends", "",
             f"Made by `make ends` on commit {commit()}, {datetime.date.today().isoformat()}: "
             f"`{' '.join(command)}`, with ota, cmfb and trim_dac extracted from their layouts and "
             "the other blocks as schematics, no mismatch.", "",
             "## Rows", "", "The table that signoff sim writes, worst over the grid.", "",
             table.read_text().strip(), "",
             "## Runs", "",
             "A run solves when it prints its figures and no operating point fell back to ngspice's "
             "transient one.", "",
             "| bench | where | solved | fallbacks | first figures |",
             "|---|---|---|---|---|"]
    unsolved = 0
    for (bench, where), figures in sorted(runs.items()):
        fell = fallbacks(run_folder(ROOT / FOLDER, bench, where))
        solved = figures is not None and fell == 0
        unsolved += not solved
        shown = ", ".join(f"{name} {value}" for name, value in list((figures or {}).items())[:3])
        lines.append(f"| {bench} | {where} | {'yes' if solved else 'no'} | {fell} | "
                     f"{shown or 'no figures'} |")
    # runs whose folder exists but whose line signoff sim never printed
    seen = {run_folder(ROOT / FOLDER, bench, where) for bench, where in runs}
    silent = [folder for bench in BENCHES for folder in sorted((ROOT / FOLDER / "spec" / bench).glob("*"))
              if folder.is_dir() and folder not in seen]
    for folder in silent:
        lines.append(f"| {folder.parent.name} | {folder.name} | no | {fallbacks(folder)} | no line printed |")
    unsolved += len(silent)
    total = len(runs) + len(silent)
    lines += ["", f"{total - unsolved} of {total} runs solved.", ""]
    (ROOT / argv[1]).write_text("\n".join(lines))
    print(f"wrote {argv[1]}, {unsolved} of {total} runs unsolved")
    return 1 if unsolved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
