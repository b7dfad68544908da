"""Every channel bench at the supply and temperature ends of each sign-off corner.

Runs each bench through `signoff sim` (ota, cmfb and trim_dac extracted, as the sign-off
configuration has them) at tt, ss_cold and ff_hot, each at 0.75 and 0.85 V and at 0 and 70 C,
with no mismatch, and records whether each run solved: figures printed, and no operating point
that fell back to ngspice's transient one.
"""

import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from postherm.blocks import ROOT, commit

USAGE = "usage: python3 -m postherm.ends OUTPUT.md"

CONFIG = "signoff/postherm.toml"
BENCHES = ["sweep", "stability", "noise", "supply", "startup", "transitions", "calibration",
           "powerup", "brownout", "tracking", "reference"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = [0.75, 0.85]
TEMPERATURES = [0, 70]
FOLDER = Path("build/ends")
WORKERS = 8


def summary(stdout, bench):
    """{figure: text} from the first line that signoff sim prints for a bench, or None."""
    for line in stdout.splitlines():
        head, separator, figures = line.partition(": ")
        if separator and head.split(" ", 1)[0] == bench:
            values = dict(item.split("=", 1) for item in figures.split(", ") if "=" in item)
            return values or None
    return None


def fallbacks(folder):
    """Number of ngspice logs under folder whose operating point fell back to a transient one."""
    return sum("Transient op started" in log.read_text(errors="replace")
               for log in Path(folder).rglob("run.log"))


def run(bench, corner, vdd, temp):
    out = FOLDER / f"{bench}_{corner}_{vdd}_{temp}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return summary(result.stdout, bench), fallbacks(ROOT / out)


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        return 2
    jobs = [(bench, corner, vdd, temp) for bench in BENCHES for corner in CORNERS
            for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    lines = ["# Benches at the supply and temperature ends", "",
             f"Made by `make ends` on commit {commit()}, {datetime.date.today().isoformat()}: each channel "
             "bench through `signoff sim` with ota, cmfb and trim_dac extracted from their layouts and "
             "the other blocks as schematics, no mismatch. A run solves when it prints its figures and "
             "no operating point fell back to ngspice's transient one.", "",
             "| bench | corner | vdd (V) | temp (C) | solved | fallbacks | first figures |",
             "|---|---|---|---|---|---|---|"]
    unsolved = 0
    for (bench, corner, vdd, temp), (figures, fell) in zip(jobs, results):
        solved = figures is not None and fell == 0
        unsolved += not solved
        shown = ", ".join(f"{name} {value}" for name, value in list((figures or {}).items())[:3])
        lines.append(f"| {bench} | {corner} | {vdd} | {temp} | {'yes' if solved else 'no'} | {fell} | "
                     f"{shown or 'no figures'} |")
    lines += ["", f"{len(jobs) - unsolved} of {len(jobs)} runs solved.", ""]
    (ROOT / argv[1]).write_text("\n".join(lines))
    print(f"wrote {argv[1]}, {unsolved} of {len(jobs)} runs unsolved")
    return 1 if unsolved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
