"""Calibration record of the logic around the model"""

import datetime
import math
import random
import re
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from postherm import logic_bench as bench
from postherm.blocks import CORNERS as CORNER_SETTINGS
from postherm.blocks import commit
from postherm.measure import MeasureError

USAGE = ("usage: python3 -m postherm.calibration_record OUTPUT.md [--runs N] [--jobs N] [--defaults]\n"
         "(runs under build/model_records/calibration)")

ROOT = bench.ROOT
CONFIG = "signoff/postherm.toml"
WORK = Path("build/model_records/calibration")
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUNS = 1000
SEED = 1
DEFAULT_JOBS = 2

# Offsets from -16.5 to +15.5 LSB calibrate to within half an LSB. The draws reach 1 LSB past both ends.
SPAN = (-16.5, 15.5)
BEYOND = 1.0
LIMIT_V = 0.5e-3

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf|-inf)$")


def source_state():
    """Commit, marked when the working tree differs from it."""
    result = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    changed = result.returncode != 0 or bool(result.stdout.strip())
    return commit() + (" with uncommitted changes" if changed else "")


def draw_offsets(count, seed=SEED):
    """Offsets in LSB, uniform over the span and BEYOND past both ends."""
    generator = random.Random(seed)
    return [generator.uniform(SPAN[0] - BEYOND, SPAN[1] + BEYOND) for _ in range(count)]


def model_bench_registered(config_text):
    try:
        config = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{CONFIG}: {error}") from None
    return any(entry.get("name") == "model" for entry in config.get("bench", []))


def fitted_parameters(log_text, names):
    """Model parameters printed by the model bench as NAME = VALUE lines."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"{name} printed twice")
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {text}")
        values[name] = value
    missing = [name for name in bench.REQUIRED_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"the model bench printed no {', '.join(missing)}")
    if not values["trim_step"] > 0:
        raise MeasureError("fitted trim_step must be positive")
    return values


def corner_setup(corner, defaults, use_fit):
    """Setup at a corner, and where its parameters came from."""
    _, _, _, temperature, vdd = CORNER_SETTINGS[corner]
    if not use_fit:
        return bench.Setup(vdd, temperature, dict(defaults), {}), "model defaults"

    # run the model bench's fit
    out = WORK / f"model_{corner}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / out / "spec" / "model" / corner / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise bench.BenchError(f"model fit at {corner} failed (exit {result.returncode}), see {out}")
    fitted = fitted_parameters(log.read_text(), defaults)
    overrides = {name: value for name, value in fitted.items() if name != "offset"}
    setup = bench.Setup(vdd, temperature, {**defaults, **overrides}, overrides)
    return setup, f"model bench fit, offset {fitted['offset'] * 1e3:+.3f} mV"


def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def boundary_distance(offset_lsb):
    """Distance in LSB from the nearest code boundary, which lie on half-integer offsets."""
    return abs(offset_lsb % 1.0 - 0.5)


def summarize(results, lsb):
    """Figures of one corner's runs: the calibrated offset inside the span, the code ends and
    the runs beyond the span."""
    inside = [result for result in results if result["side"] == "inside" and result["residual"] is not None]
    beyond = [result for result in results if result["side"] in ("above", "below")]
    residuals = np.array([result["residual"] * lsb for result in inside])
    codes = [result["code"] for result in results if result["code"] is not None]
    checks = Counter(name for result in results for name, passed, _ in result["checks"] if not passed)
    summary = {
        "runs": len(results),
        "inside": len(inside),
        "worst": worst(residuals) if len(residuals) else None,
        "mean": float(np.mean(residuals)) if len(residuals) else None,
        "deviation": float(np.std(residuals, ddof=1)) if len(residuals) > 1 else None,
        "over_half_lsb": int(np.sum(np.abs(residuals) > 0.5 * lsb * (1 + 1e-9))),
        "over_limit": int(np.sum(np.abs(residuals) > LIMIT_V)),
        "lowest": min(codes) if codes else None,
        "highest": max(codes) if codes else None,
        "at_zero": codes.count(0),
        "at_top": codes.count(31),
        "beyond": len(beyond),
        "beyond_wrong_end": sum(1 for result in beyond if not result["residual_passed"]),
        "failed_checks": dict(checks),
        "excess": max(np.abs(residuals)) - 0.5 * lsb if len(residuals) else None,
        "mid_rail_distance": max((boundary_distance(result["case"].offset_lsb) for result in results
                                  if any(name == "cmp at capture" and not passed
                                         for name, passed, _ in result["checks"])), default=None),
    }
    return summary


def run_offset(index, offset, corner, setup, band):
    case = bench.Case(f"{corner}_{index:04d}", offset)
    folder = ROOT / WORK / corner / case.name
    try:
        result = bench.run_case(case, setup, folder, band)
    except (bench.BenchError, MeasureError) as error:
        return {"case": case, "error": str(error)}
    residual_check = next((passed for name, passed, _ in result["checks"] if name == "residual"), False)
    side = None
    if result["code"] is not None and result["half"] is not None:
        _, lsb, half_step = bench.trim_law(setup.parameters, setup.temperature)
        side = bench.residual_check(offset * lsb, result["code"], result["half"], lsb, half_step)[2]
    return {**result, "side": side, "residual_passed": residual_check, "error": None}


def run_corner(corner, setup, offsets, jobs):
    band = bench.SETTLED_C * abs(bench.measure_slope(setup, ROOT / WORK / corner / "slope"))
    done = []

    def one(item):
        result = run_offset(*item, corner, setup, band)
        done.append(result)
        if len(done) % 100 == 0:
            print(f"  {corner}: {len(done)} of {len(offsets)} runs", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, enumerate(offsets)))


def microvolts(value):
    return "n/a" if value is None else f"{value * 1e6:+.1f}"


def render(sections, command, runs, seconds, use_fit, use_defaults):
    lines = [
        "<!-- Generated by postherm/calibration_record.py (make model-records); do not edit. -->",
        "# Calibration record",
        "",
        "The calibration logic (rtl/postherm_cal.sv, co-simulated in Icarus through d_cosim) trims "
        "the channel's Verilog-A model (model/postherm.va) at each corner. Each run draws an amplifier "
        "offset, releases RST_N with the supply up and runs the search through DONE. The input-referred "
        "offset left after calibration is computed from the model's offset equation at the final code "
        "and HALF, as the logic bench computes it. Every figure below comes from the model, not from "
        "the schematic or an extracted layout.",
        "",
        "## Runs",
        "",
        f"Made by `make model-records` (`{command}`) on commit {source_state()}, "
        f"{datetime.date.today().isoformat()}, in {seconds:.0f} s. At each corner {runs} offsets "
        f"are drawn uniformly from {SPAN[0] - BEYOND:g} to {SPAN[1] + BEYOND:+g} LSB (seed {SEED}), which "
        f"is the calibrated span from {SPAN[0]:g} to {SPAN[1]:+g} LSB and {BEYOND:g} LSB past each end. "
        "An LSB is the model's trim step at the corner's temperature. Run `make model-records` to make the record again. It runs "
        "outside CI, two simulations at once.",
        "",
    ]
    if use_fit:
        lines.append("The model parameters at each corner are those that the model bench fits from the "
                     "block runs at that corner (`signoff sim signoff/postherm.toml model --corner CORNER "
                     f"--samples 0 --out {WORK}/model_CORNER`), except the amplifier offset, which each "
                     "run draws. The fitted offset is listed for reference.")
    elif use_defaults:
        lines.append("The model parameters are the defaults of model/postherm.va at every corner, as "
                     "asked with --defaults, so the corners differ only in supply and temperature.")
    else:
        lines.append("The model bench is not registered yet, so the model parameters are the defaults "
                     "of model/postherm.va at every corner and the corners differ only in supply and "
                     "temperature.")
    lines += ["", "A HALF step above half an LSB moves the residual window up by the difference, so "
              "offsets just below a code boundary then end slightly over half an LSB.", "",
              "| corner | vdd (V) | temp (C) | model parameters | LSB (mV) | HALF step (mV) | HALF step / LSB |",
              "|---|---|---|---|---|---|---|"]
    for corner, section in sections.items():
        setup = section.get("setup")
        if setup is None:
            lines.append(f"| {corner} | | | {section['source']} | | | |")
            continue
        _, lsb, half_step = bench.trim_law(setup.parameters, setup.temperature)
        lines.append(f"| {corner} | {setup.vdd:g} | {setup.temperature:g} | {section['source']} | "
                     f"{lsb * 1e3:.4g} | {half_step * 1e3:.4g} | {half_step / lsb:.4f} |")

    # tabulate the calibrated offset
    lines += ["", "## Calibrated offset", "",
              "Offsets inside the span must end within half an LSB and within 0.5 mV.", "",
              "| corner | runs in the span | worst (uV) | mean (uV) | standard deviation (uV) "
              "| over half an LSB | largest excess (uV) | over 0.5 mV |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, section in sections.items():
        summary = section.get("summary")
        if summary is None:
            lines.append(f"| {corner} | not run | | | | | | |")
            continue
        deviation = "n/a" if summary["deviation"] is None else f"{summary['deviation'] * 1e6:.1f}"
        excess = "none" if not summary["over_half_lsb"] else microvolts(summary["excess"])
        lines.append(f"| {corner} | {summary['inside']} | {microvolts(summary['worst'])} | "
                     f"{microvolts(summary['mean'])} | {deviation} | {summary['over_half_lsb']} | "
                     f"{excess} | {summary['over_limit']} |")

    # tabulate the code ends
    lines += ["", "## Codes", "",
              "An offset beyond the span must leave the code at the end that faces it "
              "(0 above the span, 31 below it).", "",
              "| corner | lowest code | highest code | runs at code 0 | runs at code 31 "
              "| runs beyond the span | of them at the wrong end |",
              "|---|---|---|---|---|---|---|"]
    for corner, section in sections.items():
        summary = section.get("summary")
        if summary is None:
            lines.append(f"| {corner} | not run | | | | | |")
            continue
        lines.append(f"| {corner} | {summary['lowest']} | {summary['highest']} | {summary['at_zero']} | "
                     f"{summary['at_top']} | {summary['beyond']} | {summary['beyond_wrong_end']} |")

    # list the failures
    lines += ["", "## Failures", "",
              "A failed simulation is listed here and counted in no figure above. A failed check is one "
              "of the logic bench's own checks (final code, residual, DONE once and settled within "
              "0.1 C, capture edges, and no line or CMP between 20 % and 80 % of the supply at a "
              "capture edge).", "",
              "| corner | failed simulations | failed checks |", "|---|---|---|"]
    for corner, section in sections.items():
        summary = section.get("summary")
        checks = "none" if not summary or not summary["failed_checks"] else ", ".join(
            f"{name} {count}" for name, count in sorted(summary["failed_checks"].items()))
        failed = section.get("errors", [])
        lines.append(f"| {corner} | {len(failed)} | {checks if summary else section['source']} |")
    mid_rail = [(corner, section["summary"]["mid_rail_distance"]) for corner, section in sections.items()
                if section.get("summary") and section["summary"]["mid_rail_distance"] is not None]
    if mid_rail:
        lines += ["", "Every run with CMP mid-rail at a capture edge had its offset close to a code boundary, "
                  "at most this far from one:", ""]
        lines += [f"- {corner}: {distance:.4f} LSB" for corner, distance in mid_rail]
    details = [(corner, error) for corner, section in sections.items() for error in section.get("errors", [])]
    if details:
        lines += ["", "The first failed simulations:", ""]
        lines += [f"- {corner}: {error}" for corner, error in details[:10]]
    return "\n".join(lines) + "\n"


def parse_arguments(argv):
    arguments = list(argv[1:])
    output = None
    runs, jobs, use_defaults = RUNS, DEFAULT_JOBS, False
    while arguments:
        argument = arguments.pop(0)
        if argument in ("--runs", "--jobs"):
            if not arguments or not arguments[0].isdigit() or int(arguments[0]) < 1:
                raise bench.BenchError(USAGE)
            value = int(arguments.pop(0))
            if argument == "--runs":
                runs = value
            else:
                jobs = min(value, bench.MAX_JOBS)
        elif argument == "--defaults":
            use_defaults = True
        elif output is None and not argument.startswith("-"):
            output = argument
        else:
            raise bench.BenchError(USAGE)
    if output is None:
        raise bench.BenchError(USAGE)
    return output, runs, jobs, use_defaults


def main(argv):
    started = time.monotonic()
    try:
        output, runs, jobs, use_defaults = parse_arguments(argv)
        bench.check_built()
        defaults = bench.model_parameters((ROOT / bench.MODEL_SOURCE).read_text())
        use_fit = not use_defaults and model_bench_registered((ROOT / CONFIG).read_text())
    except (bench.BenchError, MeasureError, OSError) as error:
        print(f"calibration record failed: {error}", file=sys.stderr)
        return 2
    command = "python3 -m postherm.calibration_record " + " ".join(argv[1:])
    offsets = draw_offsets(runs)

    sections = {}
    failed = 0
    for corner in CORNERS:
        try:
            setup, source = corner_setup(corner, defaults, use_fit)
            print(f"{corner}: {runs} runs, {jobs} at once, parameters from the {source}", flush=True)
            results = run_corner(corner, setup, offsets, jobs)
        except (bench.BenchError, MeasureError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            sections[corner] = {"source": f"failed: {error}"}
            failed += 1
            continue
        errors = [f"{result['case'].name}: {result['error']}" for result in results if result["error"]]
        simulated = [result for result in results if not result["error"]]
        failed += len(errors)
        summary = summarize(simulated, bench.trim_law(setup.parameters, setup.temperature)[1])
        sections[corner] = {"setup": setup, "source": source, "summary": summary, "errors": errors}
        print(f"{corner}: worst {microvolts(summary['worst'])} uV, {summary['over_half_lsb']} over half "
              f"an LSB, {len(errors)} failed simulations, failed checks {summary['failed_checks'] or 'none'}",
              flush=True)

    seconds = time.monotonic() - started
    Path(output).write_text(render(sections, command, runs, seconds, use_fit, use_defaults))
    print(f"wrote {output} in {seconds:.0f} s, {failed} failed simulations or corners")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
