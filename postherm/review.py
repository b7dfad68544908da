"""Design-review runs"""

import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from postherm.blocks import ROOT, commit, run

USAGE = ("usage: python3 -m postherm.review OUTPUT.md [FINDING ...]\n"
         "(runs under $REVIEW_OUT, default build/review)")

CONFIG = "signoff/postherm.toml"

# (finding, bench, corner, settings)
RUNS = [
    ("R4", "calibration", "ss_cold", ""),
    ("R4", "calibration", "ss_cold", "vinput=0.05"),
    ("R4", "calibration", "ss_cold", "vinput=-0.05"),
    ("R4", "calibration", "ff_hot", ""),
    ("R4", "calibration", "ff_hot", "vinput=0.05"),
    ("R4", "calibration", "ff_hot", "vinput=-0.05"),
    ("R9", "sweep", "tt", ""),
    ("R9", "sweep", "tt", "vref_shift=0.04"),
    ("R9", "sweep", "tt", "vref_shift=-0.04"),
    ("R11", "powerup", "tt", ""),
    ("R11", "powerup", "tt", "tran_reltol=1e-5"),
]


# calibration either side of a trim transition: corners, transitions (lower code), offset in mV
BOUNDARY_CORNERS = ["ss_cold", "ff_hot"]
# test offsets: ioffset flows into one first-stage node, idiff half into S1P and half out of S1N
INJECTIONS = {"ioffset": "single-ended", "idiff": "differential"}
TRANSITIONS = {"10000": 15, "01000": 7}
BOUNDARY_OFFSET_MV = 0.1

# secant search for a transition's injected current
BALANCE_TOLERANCE_MV = 1e-3
SEARCH_STEPS = 8


def simulate(run):
    _, bench, corner, settings = run
    folder = os.environ.get("REVIEW_OUT", "build/review")
    out = f"{folder}/{bench}_{corner}_{settings.replace('=', '_') or 'default'}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    if settings:
        command += ["--at", settings]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    first = result.stdout.splitlines()[0] if result.stdout else ""
    head, _, figures = first.partition(": ")
    values = {}
    for item in figures.split(", "):
        name, equals, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            pass
    if not values:
        print(f"  no figures: {first or result.stderr.strip()}")
    return values


def transition_current(balance, name, first=0.0, second=1e-9):
    """Injected current at which the run-mode residuals either side of a transition balance,
    and the balance's slope in mV per A, by secant steps on balance(current)."""
    points = [(first, balance(first, name)), (second, balance(second, name))]
    for _ in range(SEARCH_STEPS):
        (current_a, value_a), (current_b, value_b) = points[-2:]
        if value_b == value_a:
            raise ValueError(f"transition {name}: the balance does not move with the current")
        slope = (value_b - value_a) / (current_b - current_a)
        if abs(value_b) <= BALANCE_TOLERANCE_MV:
            return current_b, slope
        current = current_b - value_b / slope
        points.append((current, balance(current, name)))
    raise ValueError(f"transition {name}: no balance within {BALANCE_TOLERANCE_MV} mV "
                     f"after {SEARCH_STEPS} steps")


def boundary_runs(corners=BOUNDARY_CORNERS, injection="ioffset"):
    """Calibration runs with the offset 0.1 mV either side of each transition, made by the
    test current named by injection.

    Returns rows of (corner, transition, side in mV, injected current, figures)."""
    rows = []
    for corner in corners:
        balances = {}

        def balance(current, name):
            if current not in balances:
                balances[current] = simulate(("R3", "transitions", corner, f"{injection}={current:.6g}"))
            value = balances[current].get(f"balance_{name}_mv")
            if value is None:
                raise ValueError(f"transitions at {corner}, {injection} {current:.6g}: "
                                 f"no balance_{name}_mv")
            return value

        jobs = []
        for name in TRANSITIONS:
            try:
                current, slope = transition_current(balance, name)
            except ValueError as error:
                print(f"  {error}")
                rows.append((corner, name, None, None, {}))
                continue
            for side in (BOUNDARY_OFFSET_MV, -BOUNDARY_OFFSET_MV):
                jobs.append((corner, name, side, current + side / slope))
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda job: simulate(
                ("R3", "calibration", job[0], f"{injection}={job[3]:.6g}")), jobs))
        rows += [job + (figures,) for job, figures in zip(jobs, results)]
    return rows


def boundary_verdicts(rows):
    """One verdict a run: the found code must be the ideal code, and the two sides of a
    transition must have its two codes as their ideal codes."""
    verdicts = []
    ideal_by_transition = {}
    for corner, name, side, _, figures in rows:
        if side is None:
            verdicts.append(f"R3 {corner} {name}: not decided, the transition was not found")
            continue
        label = f"R3 {corner} {name} {side:+.1f} mV"
        found, ideal = figures.get("code"), figures.get("ideal_code")
        if found is None or ideal is None:
            verdicts.append(f"{label}: not decided, the run printed no code or ideal_code")
            continue
        ideal_by_transition.setdefault((corner, name), set()).add(int(ideal))
        verdict = "holds" if found == ideal else "misses"
        verdicts.append(f"{label}: found code {int(found)}, ideal code {int(ideal)}, {verdict}")
    for (corner, name), ideals in ideal_by_transition.items():
        low = TRANSITIONS[name]
        if ideals != {low, low + 1}:
            verdicts.append(f"R3 {corner} {name}: not decided, the ideal codes either side are "
                            f"{sorted(ideals)} rather than {low} and {low + 1}")
    return verdicts


def single_segment():
    """Amplifier loop with R1 and R2 as single rhigh instances, block bench at each corner."""
    results = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        figures = run("ota_loop", corner, {"single": "1"}) or []
        results[corner] = {name: float(value) for name, value in
                           (line.split(" = ", 1) for line in figures)}
    return results


def margin_verdicts(results):
    verdicts = []
    for corner, values in results.items():
        for name, limit in (("pm_dm_deg", 55), ("pm_cm_deg", 45)):
            value = values.get(name)
            if value is None:
                verdicts.append(f"R8 {corner}: not decided, no {name}")
                continue
            verdict = "holds" if value >= limit else "misses"
            verdicts.append(f"R8 {corner} one segment: {name} {value:.1f} (at least {limit}), {verdict}")
    return verdicts


def compare(results):
    """Verdict lines, one a comparison."""
    verdicts = []

    def figure(index, name):
        value = results[index].get(name)
        if value is None:
            raise KeyError(f"run {index + 1} printed no {name}")
        return value

    checks = [
        ("R4", "ss_cold", [1, 2], 0, "offset_final_dc_signed_mv", 0.02, "mV"),
        ("R4", "ff_hot", [4, 5], 3, "offset_final_dc_signed_mv", 0.02, "mV"),
    ]
    for finding, corner, shifted, base, name, limit, unit in checks:
        for index in shifted:
            try:
                difference = abs(figure(index, name) - figure(base, name))
            except KeyError as error:
                verdicts.append(f"{finding} {corner}: not decided, {error}")
                continue
            verdict = "holds" if difference <= limit else "misses"
            verdicts.append(f"{finding} {corner} {RUNS[index][3]}: offset moves {difference:.4f} {unit} "
                            f"(at most {limit} {unit}), {verdict}")

    for index in (7, 8):
        try:
            change = abs(figure(index, "slope_mv_per_c") / figure(6, "slope_mv_per_c") - 1) * 100
        except KeyError as error:
            verdicts.append(f"R9: not decided, {error}")
            continue
        verdict = "holds" if change < 2 else "misses"
        verdicts.append(f"R9 {RUNS[index][3]}: slope changes {change:.2f} % (less than 2 %), {verdict}")

    try:
        slope = figure(6, "slope_mv_per_c")
        difference = abs(figure(10, "final_vod_mv") - figure(9, "final_vod_mv")) / abs(slope)
        verdict = "holds" if difference <= 0.02 else "misses"
        verdicts.append(f"R11: output at 3 ms differs by {difference:.4f} C between reltol 1e-4 "
                        f"and 1e-5 (at most 0.02 C), {verdict}")
    except KeyError as error:
        verdicts.append(f"R11: not decided, {error}")
    return verdicts


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    findings = set(argv[2:])
    selected = [run for run in RUNS if not findings or run[0] in findings]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(simulate, selected))

    lines = ["# Design-review runs", "",
             f"Runs made by `make review`, through `signoff sim` and the block-bench runner, on commit {commit()}, "
             f"{datetime.date.today().isoformat()}. Channel benches run through `signoff sim` with "
             "ota, cmfb and trim_dac extracted from their layouts and the other blocks as schematics; "
             "block benches run on the schematics.", "",
             "| finding | bench | corner | setting | figures |", "|---|---|---|---|---|"]
    for (finding, bench, corner, settings), values in zip(selected, results):
        shown = ", ".join(f"{name} {value:.5g}" for name, value in values.items()
                          if not name.startswith("bit")) or "no figures"
        lines.append(f"| {finding} | {bench} | {corner} | {settings or 'default'} | {shown} |")
    verdicts = compare(results) if not findings else []

    # calibration either side of the trim transitions
    if not findings or "R3" in findings:
        for injection, label in INJECTIONS.items():
            rows = [(f"{row[0]} {label}",) + row[1:] for row in boundary_runs(injection=injection)]
            for corner, name, side, current, figures in rows:
                if side is None:
                    continue
                shown = ", ".join(f"{key} {figures[key]:.5g}" for key in
                                  ("code", "ideal_code", "offset_final_dc_signed_mv", "lsb_mv")
                                  if key in figures) or "no figures"
                lines.append(f"| R3 | calibration | {corner} | {name} {side:+.1f} mV, "
                             f"{injection}={current:.4g} | {shown} |")
            verdicts += boundary_verdicts(rows)

    if not findings or "R8" in findings:
        segments = single_segment()
        for corner, values in segments.items():
            shown = ", ".join(f"{name} {values[name]:.5g}" for name in ("pm_dm_deg", "pm_cm_deg", "ugf_dm_khz")
                              if name in values) or "no figures"
            lines.append(f"| R8 | ota_loop block bench, single=1 | {corner} | one segment | {shown} |")
        verdicts += margin_verdicts(segments)
    lines += ["", "## Verdicts", ""] + [f"- {verdict}" for verdict in verdicts] + [""]
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines))
    for verdict in verdicts:
        print(verdict)
    return 0 if all("holds" in verdict for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
