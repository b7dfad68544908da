"""Calibration logic around the channel model"""

import math
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from postherm import measure, spice_run
from postherm.measure import MeasureError, read_wrdata

USAGE = ("usage: python3 -m postherm.logic_bench [FOLDER] [--jobs N] [--case NAME ...]\n"
         "(FOLDER defaults to $SIGNOFF_DIR; --case runs the named cases and their nominal runs only)")

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = Path("model/postherm.va")
MODEL_LIBRARY = Path("build/model/postherm.osdi")
LOGIC_IMAGE = spice_run.LOGIC_IMAGE
LOGIC_LINK = LOGIC_IMAGE.name.lower()

MAX_JOBS = 2

# A case takes under a second on one thread, so a run that passes its bound has hung.
CASE_SECONDS = 60
SLOPE_SECONDS = 30

# host clock, reset and reference
PERIOD = 1 / 32768
EDGE = 20e-9
SOURCE_RESISTANCE = "10k"
INPUT_CAPACITANCE = "50f"
REFERENCE_VOLTAGE = 0.1875
REFERENCE_RESISTANCE = "5k"
OUTPUT_LOAD = "2p"
DONE_LOAD = "3p"
JITTER = 1e-6

# run timing in clock periods from the first rising edge
FIRST_EDGE = 10e-6
RELEASE = 3.75
AFTER_DONE = 5
DONE_CYCLE = 27

# The logic's cycle count starts at 0 on the first rising edge after a release, so the
# captures on cycles 5, 8, 11, 14 and 17 fall on the 6th, 9th, 12th, 15th and 18th edge.
CAPTURE_EDGES = (6, 9, 12, 15, 18)

# Reset pulses sit half a period long across the falling edge in the middle of a bit.
RESET_START = 1.25
RESET_LENGTH = 0.5

MID_LOW = 0.2
MID_HIGH = 0.8
SETTLED_C = 0.1

LINES = [f"t{index}" for index in range(31)]
OUTPUTS = ["preset", "cal", "eq_line", "strobe", *reversed(LINES), "half", "done"]
SAVED = ["clk", "rst_n", "cmp", "preset", "cal", "eq_line", "strobe", "half", "done",
         "outp", "outn", *LINES]

REQUIRED_PARAMETERS = ("offset", "trim_step", "half_step")
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^;\s]+)[^;]*;")
SIMULATOR_TROUBLE = re.compile(r"error|warning|unable to open", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that could not be simulated or read."""


@dataclass(frozen=True)
class Case:
    name: str
    offset_lsb: float
    duty: float = 0.5
    jitter_seed: int | None = None
    reset_bit: int | None = None
    nominal: str | None = None


@dataclass
class Setup:
    vdd: float
    temperature: float
    parameters: dict
    overrides: dict


# read the model's defaults

def model_parameters(text):
    """Default values of the model's real parameters, by name."""
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if not match:
            if re.match(r"^\s*parameter\b", line):
                raise MeasureError(f"unparsed parameter line: {line.strip()}")
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"parameter {name} has no numeric default: {value}") from None
    missing = [name for name in REQUIRED_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"model has no parameter {', '.join(missing)}")
    if not values["trim_step"] > 0:
        raise MeasureError("trim_step must be positive")
    return values


def trim_law(parameters, temperature):
    """Offset drift from tsense0, LSB and HALF step at a temperature, by the model's equations.
    Parameters that the model lacks count as zero drift."""
    delta = temperature - parameters.get("tsense0", temperature)
    scale = 1.0 + parameters.get("trim_tc", 0.0) * delta
    return (parameters.get("offset_tc", 0.0) * delta, scale * parameters["trim_step"],
            scale * parameters["half_step"])


def model_offset(case, setup):
    """The offset parameter that puts the untrimmed input-referred offset at the case's
    offset, in LSB at the run's temperature."""
    drift, lsb, _ = trim_law(setup.parameters, setup.temperature)
    return case.offset_lsb * lsb - drift


# build the host's sources

def offset_name(offset_lsb):
    sign = "m" if offset_lsb < 0 else "p"
    return f"{sign}{abs(offset_lsb):.2f}"


def clock_edges(stop, duty=0.5, jitter=0.0, seed=None):
    """(rise, fall) times of the host clock up to stop, each edge moved by a uniform draw
    within +/-jitter from a generator seeded with seed."""
    if not 0 < duty < 1:
        raise ValueError("duty must lie between 0 and 1")
    if jitter and seed is None:
        raise ValueError("jitter needs a seed")
    if 2 * jitter + EDGE >= min(duty, 1 - duty) * PERIOD:
        raise ValueError("jitter too large for the clock phases")
    draw = random.Random(seed)
    edges = []
    index = 0
    while True:
        rise = FIRST_EDGE + index * PERIOD
        fall = rise + duty * PERIOD
        if jitter:
            rise += draw.uniform(-jitter, jitter)
            fall += draw.uniform(-jitter, jitter)
        if fall + EDGE > stop:
            return edges
        edges.append((rise, fall))
        index += 1


def reset_intervals(case):
    """(assert, release) times of RST_N, the first from time zero."""
    release = FIRST_EDGE + RELEASE * PERIOD
    intervals = [(0.0, release)]
    if case.reset_bit is not None:
        if case.reset_bit not in range(5):
            raise ValueError(f"no bit {case.reset_bit}")

        # Edge n after the first release lies 3 + n periods after the first edge.
        trial_edge = 3 + 3 * (4 - case.reset_bit)
        start = FIRST_EDGE + (3 + trial_edge + RESET_START) * PERIOD
        intervals.append((start, start + RESET_LENGTH * PERIOD))
    return intervals


def stop_time(case):
    last_release = reset_intervals(case)[-1][1]
    return last_release + (DONE_CYCLE + 1 + AFTER_DONE) * PERIOD


def pwl(points):
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise strictly")
    pairs = " ".join(f"{when:.12g} {value:.6g}" for when, value in points)
    return f"pwl({pairs})"


def clock_points(edges, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def reset_points(intervals, vdd):
    points = [(0.0, 0.0)]
    for index, (low, release) in enumerate(intervals):
        if index:
            points += [(low, vdd), (low + EDGE, 0.0)]
        points += [(release, 0.0), (release + EDGE, vdd)]
    return points


# write the decks

def model_card(setup, offset):
    values = {**setup.overrides, "offset": offset}
    settings = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return f".model postherm postherm_analog {settings}"


def channel(setup, offset, lines):
    line_nodes = " ".join(lines)
    return [
        "* host reference",
        f"VHOST vref_source 0 {REFERENCE_VOLTAGE}",
        f"RHOST vref_source vref {REFERENCE_RESISTANCE}",
        "",
        "* channel model",
        f"N1 vdd 0 vref {line_nodes} cmp outp outn vsense postherm",
        model_card(setup, offset),
    ]


def case_deck(case, setup, root=ROOT):
    vdd = setup.vdd
    stop = stop_time(case)
    seed = case.jitter_seed
    edges = clock_edges(stop, case.duty, JITTER if seed is not None else 0.0, seed)
    offset = model_offset(case, setup)
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)
    model_lines = ["preset", "cal", "eq_line", "strobe", *LINES, "half"]
    lines = [
        f"* calibration logic around the channel model, case {case.name}",
        f".temp {setup.temperature:g}",
        "",
        "* supply",
        f"VDD vdd 0 {vdd:g}",
        "",
        "* host clock and reset behind their source resistance",
        f"VCLK clock_source 0 {pwl(clock_points(edges, vdd))}",
        f"RCLK clock_source clk {SOURCE_RESISTANCE}",
        f"CCLK clk 0 {INPUT_CAPACITANCE}",
        f"VRST reset_source 0 {pwl(reset_points(reset_intervals(case), vdd))}",
        f"RRST reset_source rst_n {SOURCE_RESISTANCE}",
        f"CRST rst_n 0 {INPUT_CAPACITANCE}",
        "",
        "* sequencer in Icarus",
        "* One threshold at half supply: a band would read as unknown, and Icarus would count",
        "* 0 to X and X to 1 as two clock edges.",
        "AIN [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1n fall_delay=1n)",
        f"ALOGIC [clk_d rst_n_d cmp_d] [{digital}] null sequencer",
        "* The image is linked into the run folder, because ngspice lowers the case of this line.",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{LOGIC_LINK}"]',
        f"AOUT [{digital}] [{analog}] to_lines",
        f".model to_lines dac_bridge(out_low=0 out_high={vdd:g} t_rise=20n t_fall=20n)",
        "",
        *channel(setup, offset, model_lines),
        "",
        "* host loads",
        f"COUTP outp 0 {OUTPUT_LOAD}",
        f"COUTN outn 0 {OUTPUT_LOAD}",
        f"CDONE done 0 {DONE_LOAD}",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {root / MODEL_LIBRARY}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1u {stop:.9g}",
        "wrdata logic.dat " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def slope_deck(setup, root=ROOT):
    """Run mode at mid-scale code with HALF high, swept 1 C either side of the temperature."""
    high_lines = ["vlow"] * 4 + ["vhigh"] * 16 + ["vlow"] * 15 + ["vhigh"]
    lines = [
        "* channel model output slope",
        f".temp {setup.temperature:g}",
        "",
        "* supply and control lines",
        f"VDD vdd 0 {setup.vdd:g}",
        "VLOW vlow 0 0",
        f"VHIGH vhigh 0 {setup.vdd:g}",
        "",
        *channel(setup, 0.0, high_lines),
        "",
        "* host loads",
        f"COUTP outp 0 {OUTPUT_LOAD}",
        f"COUTN outn 0 {OUTPUT_LOAD}",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {root / MODEL_LIBRARY}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {setup.temperature - 1:g} {setup.temperature + 1:g} 1",
        "wrdata slope.dat v(outp) v(outn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measure a run

def crossings(time, value, threshold, rising):
    """Interpolated times at which value crosses threshold, upwards or downwards."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("need two equal series of at least two points")
    return measure._crossings(time, value, threshold, rising)


def level(value, vdd):
    """1 above 80 % of the supply, 0 below 20 %, None between."""
    if not math.isfinite(value):
        raise MeasureError(f"non-finite level {value}")
    if value >= MID_HIGH * vdd:
        return 1
    if value <= MID_LOW * vdd:
        return 0
    return None


def thermometer_code(values, vdd):
    """Code from the 31 line voltages T0..T30, and None or the reason the lines are no
    thermometer code."""
    values = list(values)
    if len(values) != len(LINES):
        raise MeasureError(f"need {len(LINES)} thermometer lines, got {len(values)}")
    try:
        levels = [level(float(value), vdd) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"unreadable line voltages {values}") from None
    middle = [LINES[index] for index, state in enumerate(levels) if state is None]
    if middle:
        return None, "mid-rail " + " ".join(middle)
    code = sum(levels)
    if levels != [1] * code + [0] * (len(LINES) - code):
        return None, "not a thermometer code: " + "".join(str(state) for state in levels)
    return code, None


def residual_check(offset, code, half, lsb, half_step):
    """(passed, residual in LSB, span side) of a calibrated channel, from its untrimmed
    input-referred offset. Inside the span the residual must lie within half an LSB; beyond
    it the code must sit at the end that faces the offset."""
    if code not in range(32) or half not in (0, 1):
        raise MeasureError(f"no residual for code {code}, HALF {half}")
    if not lsb > 0:
        raise MeasureError("LSB must be positive")
    residual = (offset + lsb * (code - 15.5) + half_step * half) / lsb

    # judge the span ends with HALF high
    if offset - 15.5 * lsb + half_step > 0.5 * lsb:
        return code == 0, residual, "above"
    if offset + 15.5 * lsb + half_step < -0.5 * lsb:
        return code == 31, residual, "below"
    return abs(residual) <= 0.5 * (1 + 1e-9), residual, "inside"


def done_check(time, done, differential, release, vdd, band):
    """Rises of DONE after the release, and the output's distance from its final value
    at the first of them (None without a rise)."""
    rises = [when for when in crossings(time, done, vdd / 2, rising=True) if when > release]
    if not rises:
        return 0, None
    at_done = float(np.interp(rises[0], time, differential))
    error = abs(at_done - float(differential[-1])) / band
    return len(rises), error


def capture_times(time, clk, rst_n, vdd):
    """Capture edges after each release of RST_N, as (release, edge time) pairs, and the
    count of them after the last release."""
    releases = crossings(time, rst_n, vdd / 2, rising=True)
    if len(releases) == 0:
        raise MeasureError("RST_N is never released")
    asserts = crossings(time, rst_n, vdd / 2, rising=False)
    rises = crossings(time, clk, vdd / 2, rising=True)
    captures = []
    for release in releases:
        later = asserts[asserts > release]
        end = later[0] if len(later) else math.inf
        edges = rises[(rises > release) & (rises < end)]
        captures += [(float(release), float(edges[number - 1])) for number in CAPTURE_EDGES
                     if number <= len(edges)]
    last = float(releases[-1])
    return captures, sum(1 for release, _ in captures if release == last), last


def mid_rail(samples, vdd):
    """Names whose sampled voltage sits between 20 % and 80 % of the supply."""
    if not samples:
        raise MeasureError("no samples")
    return [name for name, value in samples.items() if level(value, vdd) is None]


def output_slope(data):
    """dVod/dT in V/C from a DC temperature sweep."""
    try:
        temperature = data["temp-sweep"]
        differential = data["v(outp)"] - data["v(outn)"]
    except KeyError as missing:
        raise MeasureError(f"sweep has no column {missing}") from None
    if len(temperature) < 2 or temperature[-1] == temperature[0]:
        raise MeasureError("sweep has fewer than two temperatures")
    slope = float((differential[-1] - differential[0]) / (temperature[-1] - temperature[0]))
    if not math.isfinite(slope) or slope == 0:
        raise MeasureError("flat output: no slope")
    return slope


# run the cases

def simulate(deck, folder, data_name, seconds, logic=False):
    """Run one deck in its own folder, within seconds, and return its data."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        if logic:
            spice_run.link_logic_image(folder, ROOT)
        returncode, log = spice_run.run("run.sp", folder, seconds)
    except spice_run.SpiceError as error:
        raise BenchError(str(error)) from None
    trouble = [line.strip() for line in log.splitlines() if SIMULATOR_TROUBLE.search(line)]
    if returncode != 0 or trouble:
        raise BenchError(f"{folder}: ngspice exit {returncode}"
                         + (f", {trouble[0]}" if trouble else ""))
    try:
        return read_wrdata(folder / data_name)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def evaluate(case, data, setup, band):
    """Checks of one run, as (name, passed, detail), and the final code."""
    vdd = setup.vdd
    missing = [name for name in ["time", *(f"v({name})" for name in SAVED)] if name not in data]
    if missing:
        raise MeasureError(f"{case.name}: no column {', '.join(missing)}")
    time = data["time"]
    if time[-1] < stop_time(case) * (1 - 1e-6):
        raise BenchError(f"{case.name}: run ends at {time[-1]:.6g} s")
    column = {name: data[f"v({name})"] for name in SAVED}
    checks = []

    # read the final code and HALF
    code, problem = thermometer_code([column[name][-1] for name in LINES], vdd)
    half = level(float(column["half"][-1]), vdd)
    checks.append(("final code", problem is None and half is not None,
                   problem or ("HALF mid-rail" if half is None else f"code {code}, HALF {half}")))

    # check the residual offset
    # The compression terms vanish at zero output, so they take no part in the offset.
    _, lsb, half_step = trim_law(setup.parameters, setup.temperature)
    residual = None
    if code is None or half is None:
        checks.append(("residual", False, "no code to check"))
    else:
        passed, residual, side = residual_check(case.offset_lsb * lsb, code, half, lsb, half_step)
        checks.append(("residual", passed, f"{residual:+.3f} LSB, {side} the span"))

    # check DONE and the settled output
    captures, after_last, last_release = capture_times(time, column["clk"], column["rst_n"], vdd)
    differential = column["outp"] - column["outn"]
    rises, error = done_check(time, column["done"], differential, last_release, vdd, band)
    checks.append(("done once", rises == 1, f"{rises} rises"))
    checks.append(("done settled", error is not None and error <= 1.0,
                   "no DONE" if error is None else f"{error * SETTLED_C:.4f} C from final"))

    # check lines and CMP at each capture edge
    # Note that ivlng hands an output that has been unknown since time zero to the bridge as low.
    # Only a change to unknown arrives mid-rail, so the reset test covers outputs never set.
    checks.append(("captures", after_last == len(CAPTURE_EDGES), f"{after_last} after the last release"))
    for _, edge in captures:
        samples = {name: float(np.interp(edge, time, column[name])) for name in OUTPUTS}
        middle = mid_rail(samples, vdd)
        checks.append(("lines at capture", not middle, f"{edge * 1e6:.2f} us " + " ".join(middle)))
        cmp = float(np.interp(edge, time, column["cmp"]))
        checks.append(("cmp at capture", level(cmp, vdd) is not None,
                       f"{edge * 1e6:.2f} us CMP {cmp:.3f} V"))
    return checks, code, half, residual, error


def run_case(case, setup, folder, band, keep=False):
    started = time.monotonic()
    data = simulate(case_deck(case, setup), folder, "logic.dat", CASE_SECONDS, logic=True)
    checks, code, half, residual, error = evaluate(case, data, setup, band)

    # keep the data of failed runs only
    if not keep and all(passed for _, passed, _ in checks):
        (folder / "logic.dat").unlink()
    return {"case": case, "checks": checks, "code": code, "half": half, "residual": residual,
            "settled": error, "seconds": time.monotonic() - started}


def measure_slope(setup, folder):
    return output_slope(simulate(slope_deck(setup), folder, "slope.dat", SLOPE_SECONDS))


def bench_cases():
    """Offsets across the span, then reset, duty-cycle and jitter runs against them."""
    cases = []
    offsets = []

    # place offsets either side of every boundary, mid-code and past both ends
    for code in range(1, 32):
        boundary = 15.5 - code
        offsets += [boundary - 0.1, boundary + 0.1]
    offsets += [15.0 - code for code in range(32)]
    offsets += [16.5, 25.0, -17.5, -26.0]
    for offset in offsets:
        cases.append(Case(f"offset_{offset_name(offset)}", offset))

    def against(prefix, offset, **settings):
        nominal = f"offset_{offset_name(offset)}"
        cases.append(Case(f"{prefix}_offset_{offset_name(offset)}", offset, nominal=nominal, **settings))

    # reset in the middle of each bit
    for bit, code in zip(range(4, -1, -1), (21, 10, 26, 5, 19)):
        against(f"reset_bit{bit}", 15.0 - code, reset_bit=bit)

    # vary the duty cycle and move the edges
    for offset in (-6.0, -0.4):
        against("duty25", offset, duty=0.25)
    for seed, offset in ((1, -0.4), (2, -0.6), (3, -6.0)):
        against(f"jitter{seed}", offset, jitter_seed=seed)
    return cases


def setup_from_environment():
    try:
        text = (ROOT / MODEL_SOURCE).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the model: {error}") from None
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "0.8"))
        temperature = float(os.environ.get("SIGNOFF_TEMP", "37"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return Setup(vdd, temperature, model_parameters(text), {})


def check_built(root=ROOT):
    for path in (LOGIC_IMAGE, MODEL_LIBRARY):
        if not (root / path).is_file():
            raise BenchError(f"{path} is missing: run make rtl model")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")


def run_all(cases, setup, folder, band, jobs):
    """Run every case, at most jobs at once. Raises BenchError when any run fails."""
    failures = []
    finished = []

    def one(case):
        try:
            result = run_case(case, setup, folder / case.name, band)
        except (BenchError, MeasureError) as error:
            failures.append(f"{case.name}: {error}")
            return None
        finished.append(case.name)
        if len(finished) % 20 == 0:
            print(f"  {len(finished)} of {len(cases)} runs done", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    if failures:
        raise BenchError("; ".join(failures))
    return results


def compare_nominal(results):
    """Add the same-code check to every run that names a nominal run."""
    codes = {result["case"].name: result["code"] for result in results}
    for result in results:
        nominal = result["case"].nominal
        if nominal is None:
            continue
        if nominal not in codes:
            raise BenchError(f"{result['case'].name}: no nominal run {nominal}")
        passed = result["code"] is not None and result["code"] == codes[nominal]
        result["checks"].append(("same code", passed, f"code {result['code']}, nominal {codes[nominal]}"))


def case_line(result):
    case = result["case"]
    failed = [f"{name} ({detail})" for name, passed, detail in result["checks"] if not passed]
    residual = "none" if result["residual"] is None else f"{result['residual']:+.3f} LSB"
    settled = "none" if result["settled"] is None else f"{result['settled'] * SETTLED_C:.4f} C"
    verdict = "failed: " + "; ".join(failed) if failed else "passed"
    return (f"case {case.name}: code {result['code']}, HALF {result['half']}, residual {residual}, "
            f"DONE off final by {settled}, {len(result['checks'])} checks, {verdict}")


def parse_arguments(argv):
    folder = None
    jobs = MAX_JOBS
    names = []
    arguments = list(argv[1:])
    while arguments:
        argument = arguments.pop(0)
        if argument == "--jobs":
            if not arguments or not arguments[0].isdigit() or int(arguments[0]) < 1:
                raise BenchError(USAGE)
            jobs = min(int(arguments.pop(0)), MAX_JOBS)
        elif argument == "--case":
            if not arguments or arguments[0].startswith("-"):
                raise BenchError(USAGE)
            names.append(arguments.pop(0))
        elif folder is None and not argument.startswith("-"):
            folder = argument
        else:
            raise BenchError(USAGE)
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError(USAGE)
    return Path(folder).resolve(), jobs, names


def selected_cases(cases, names):
    """The named cases and the nominal runs that they are compared with, or every case."""
    if not names:
        return cases
    known = {case.name: case for case in cases}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"no case {', '.join(unknown)}")
    wanted = set(names) | {known[name].nominal for name in names if known[name].nominal}
    return [case for case in cases if case.name in wanted]


def main(argv):
    started = time.monotonic()
    try:
        folder, jobs, names = parse_arguments(argv)
        check_built()
        setup = setup_from_environment()

        # measure the model's output slope
        _, lsb, half_step = trim_law(setup.parameters, setup.temperature)
        print(f"model defaults at {setup.vdd:g} V and {setup.temperature:g} C: LSB {lsb * 1e3:.4g} mV, "
              f"HALF step {half_step * 1e3:.4g} mV", flush=True)
        slope = measure_slope(setup, folder / "slope")
        band = SETTLED_C * abs(slope)
        print(f"output slope {slope * 1e3:.4f} mV/C, DONE band {band * 1e6:.1f} uV", flush=True)

        # run the logic cases
        cases = selected_cases(bench_cases(), names)
        print(f"running {len(cases)} cases, {jobs} at once", flush=True)
        results = run_all(cases, setup, folder, band, jobs)
        compare_nominal(results)
    except (BenchError, MeasureError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(case_line(result))
    checks = sum(len(result["checks"]) for result in results)
    failures = sum(not passed for result in results for _, passed, _ in result["checks"])
    print(f"wall time {time.monotonic() - started:.0f} s")
    print(f"cases = {len(results)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
