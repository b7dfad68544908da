"""Block benches at the crossing corners"""

import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from postherm.blocks import ROOT, commit, run

USAGE = "usage: python3 -m postherm.crossings OUTPUT.md"

BENCHES = ["sense_core", "bias", "ota_loop", "trim_dac", "comparator"]
CORNERS = ["sf", "fs", "ss_cold", "ff_hot_low_supply", "ss_cold_fast_passives", "ff_hot_slow_passives"]

# channel benches at the skewed corners, which the sign-off corners leave out
CHANNEL_BENCHES = ["sweep", "powerup"]
SKEWED = {"sf": "sf", "fs": "fs"}
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")


def channel_runs():
    """Channel benches at sf and fs through signoff, with the two corners added to a copy of
    the configuration that includes the project's own. Returns {bench: {corner: figures}}."""
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    corners = "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 0.8\ntemp = 37\n'
                      for name, process in SKEWED.items())
    config.write_text('include = "signoff/postherm.toml"\n' + corners)
    results = {}
    for bench in CHANNEL_BENCHES:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(SKEWED),
                   "--samples", "0", "-j", "2", "--out", f"build/crossings/{bench}"]
        print("running", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        results[bench] = corner_figures(result.stdout, bench, list(SKEWED))
    return results


def corner_figures(stdout, bench, corners):
    """{corner: {figure: text} or None} from the summary lines that signoff sim prints, one a
    corner; a corner with no line, or a line with no figures, stays None."""
    table = {corner: None for corner in corners}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) in table:
            figures = dict(item.split("=", 1) for item in match.group(3).split(", ") if "=" in item)
            table[match.group(2)] = figures or None
    return table


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    # one section a bench, one column a corner
    lines = ["# Crossing corners", "",
             f"Block benches run by `make crossings` on commit {commit()}, "
             f"{datetime.date.today().isoformat()}, on the schematics; the channel benches "
             "at sf and fs at the end run through `signoff sim` with ota, cmfb and trim_dac "
             "extracted from their layouts and the other blocks as schematics.",
             "A corner whose run failed shows `failed`; its log stays under build/blocks/.", ""]
    failed = 0
    for bench in BENCHES:
        table = {}
        for (name, corner), figures in zip(jobs, results):
            if name != bench:
                continue
            if figures is None:
                failed += 1
                table[corner] = None
                continue
            table[corner] = dict(line.split(" = ", 1) for line in figures)
        names = []
        for figures in table.values():
            for name in figures or {}:
                if name not in names:
                    names.append(name)
        lines += [f"## {bench}", "", "| figure | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for name in names:
            cells = []
            for corner in CORNERS:
                figures = table.get(corner)
                cells.append("failed" if figures is None else figures.get(name, ""))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")

    # channel benches at the skewed corners
    lines += ["## Channel benches at sf and fs", "",
              "Through `signoff sim` at 0.8 V and 37 C, with sf and fs added to a copy of the configuration.",
              ""]
    for bench, table in channel_runs().items():
        names = []
        for figures in table.values():
            for name in figures or {}:
                if name not in names:
                    names.append(name)
        lines += [f"### {bench}", "", "| figure | " + " | ".join(table) + " |", "|---|" + "---|" * len(table)]
        for name in names:
            lines.append(f"| {name} | " + " | ".join("failed" if figures is None else figures.get(name, "")
                                                     for figures in table.values()) + " |")
        failed += sum(figures is None for figures in table.values())
        lines.append("")
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {argv[1]}, {failed} failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
