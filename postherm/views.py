"""Channel rows on the schematics beside the same rows with the drawn blocks extracted.

The sign-off configuration simulates ota, cmfb and trim_dac from their extracted layouts. This
runner runs each bench of the rows through `signoff sim --schematic`, with the rows' own
corners, samples and ends, and writes each row's worst value per corner beside the worst value
of the last sign-off run (build/signoff/postherm/spec/values.csv).
"""

import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

from postherm.blocks import ROOT, commit

USAGE = "usage: python3 -m postherm.views OUTPUT.md"

CONFIG = Path("signoff/postherm.toml")
EXTRACTED = Path("build/signoff/postherm/spec/values.csv")
FOLDER = Path("build/views")
CORNERS = ["tt", "ss_cold", "ff_hot"]
# benches with no transistors, which have no schematic or extracted view
NO_VIEWS = {"reset"}


def row_bounds(config):
    """{row: (bench, "min" or "max" or None, corners or None for all)} from a configuration and
    the files it includes."""
    bounds = {}
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    if include:
        bounds.update(row_bounds(ROOT / include))
    for spec in data.get("spec", []):
        bench = spec["figure"].split(".", 1)[0]
        side = "min" if "min" in spec else "max" if "max" in spec else None
        bounds[spec["name"]] = (bench, side, spec.get("corners"))
    return bounds


def worst_by_corner(path, bounds):
    """{row: {corner: worst value}} from a values.csv, worst by the row's bound (the largest
    where it has none), at the row's own corners. A line that can't be read is an error."""
    worst = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
                corner = line["where"].split()[0].rstrip(",")
            except (TypeError, ValueError, IndexError, AttributeError):
                raise ValueError(f"{path}, line {number}: no value or corner") from None
            row = line["row"]
            if row not in bounds or (bounds[row][2] is not None and corner not in bounds[row][2]):
                continue
            pick = min if bounds[row][1] == "min" else max
            corners = worst.setdefault(row, {})
            corners[corner] = pick(corners[corner], value) if corner in corners else value
    return worst


def run_schematics(bounds):
    """Run every bench of the rows on the schematics, at the rows' own corners, samples and ends;
    returns the values.csv that signoff sim writes."""
    out = FOLDER / "schematic"
    command = ["signoff", "sim", str(CONFIG), *sorted({bench for bench, _, _ in bounds.values()}),
               "--schematic", "-j", "8", "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero where a row is missed, which this table shows as it is; a
    # bench that gave no values leaves its cells empty and is counted in main.
    values = ROOT / out / "spec" / "values.csv"
    if not values.is_file():
        raise RuntimeError(f"signoff sim left no values: {result.stdout[-300:] or result.stderr[-300:]}")
    return values


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        return 2
    extracted_file = ROOT / EXTRACTED
    if not extracted_file.is_file():
        print(f"no sign-off values at {EXTRACTED}: run signoff run {CONFIG} first")
        return 1
    bounds = row_bounds(ROOT / CONFIG)
    extracted = worst_by_corner(extracted_file, bounds)
    bounds = {name: value for name, value in bounds.items()
              if name in extracted and value[0] not in NO_VIEWS}
    schematic = {}
    for row, corners in worst_by_corner(run_schematics(bounds), bounds).items():
        schematic.setdefault(row, {}).update(corners)

    lines = ["# Schematic and extracted figures", "",
             f"Made by `make views` on commit {commit()}, {datetime.date.today().isoformat()}. Each cell "
             "gives a row's worst value at that corner over its samples and supply and temperature "
             "ends: first with every block simulated from its schematic (`signoff sim --schematic`), then from the last "
             "`signoff run signoff/postherm.toml`, with ota, cmfb and trim_dac extracted from their "
             "layouts (capacitance only) and the other blocks as schematics. A cell with no run "
             "shows `-`.", "",
             "| row | bound | " + " | ".join(f"{corner} schematic | {corner} extracted" for corner in CORNERS) + " |",
             "|---|---|" + "---|---|" * len(CORNERS)]
    missing = 0
    for row, (bench, side, _) in bounds.items():
        cells = []
        for corner in CORNERS:
            for table in (schematic, extracted):
                value = table.get(row, {}).get(corner)
                cells.append("-" if value is None else f"{value:.4g}")
            missing += cells[-2] == "-" and cells[-1] != "-"
        lines.append(f"| {row} | {side or 'printed'} | " + " | ".join(cells) + " |")
    (ROOT / argv[1]).write_text("\n".join(lines) + "\n")
    print(f"wrote {argv[1]}, {missing} corners with an extracted value and no schematic one")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
