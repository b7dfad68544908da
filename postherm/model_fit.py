"""Channel model fit"""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from postherm import measure, spice_run
from postherm.blocks import OSDI
from postherm.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "postherm.va"
MODEL_OSDI = ROOT / "build" / "model" / "postherm.osdi"
CARD = "model_card.spice"

# expansion point of the model's temperature laws, C
TSENSE0 = 37.0

# temperature sweeps of the decks: first, last and step, C
SWEEP = (0.0, 70.0, 1.0)

# reach of the sensing core's supply sweep either side of the corner's supply, V
SUPPLY_REACH = 0.025

# noise gain by which the trim DAC bench refers its span to the amplifier input
SPAN_NOISE_GAIN = 5.0

# output swing limit of the model, from each rail, V; not fitted
HEADROOM = 0.1

# input that starts the model's comparator latch at full swing, V; not fitted, because the
# transistor latch's decision time hardly depends on its input
CMP_WIDTH = 0.1

# The compression is fitted over the outputs of the channel's 0 to 70 C sweep and this much
# beyond, V.
WINDOW_MARGIN = 0.02

# A code step farther than this from the mean step, in LSB, marks a false operating point.
STEP_ERROR_LIMIT = 0.5

# The CMFB holds the output common mode within 13 mV of VREF, so a DC solution farther off is a
# false operating point.
COMMON_MODE_LIMIT = 0.03

# DC and transient supply currents must agree to this share, or a latch sat metastable in DC.
CURRENT_AGREEMENT = 0.02

TRANSISTOR_DECKS = ["sense_core", "feedback", "amplifier", "comparator", "supply", "transistors"]

ERROR_LINE = re.compile(r"^\s*error\b", re.I | re.M)
FALLBACK = "Transient op started"

# Each deck takes under a minute on one thread, so a run past this bound has hung.
RUN_SECONDS = 900


# sensing core

def polynomial_about(x, y, centre, order):
    """Least-squares polynomial in (x - centre), lowest power first."""
    x, y = measure._check_series(x, y, "polynomial fit")
    if len(x) <= order:
        raise MeasureError(f"{len(x)} points cannot fix a polynomial of order {order}")
    return np.polynomial.polynomial.polyfit(x - centre, y, order)


# test current drawn from and given to VSENSE, one sweep each (A)
SENSE_TEST_CURRENT = 1e-9


def sense_fit(temperature, vsense, centre=TSENSE0):
    """Open-circuit sensing voltage and its slope, curvature and cubic term about centre."""
    if not temperature[0] <= centre <= temperature[-1]:
        raise MeasureError(f"sweep {temperature[0]}..{temperature[-1]} C misses {centre} C")
    value, slope, curvature, cubic = polynomial_about(temperature, vsense, centre, 3)
    if slope == 0:
        raise MeasureError("flat sensing voltage")
    return {"vsense0": value, "sense_slope": slope, "sense_curvature": curvature, "sense_cubic": cubic}


def supply_sensitivity(supply, vsense, centre, reach=SUPPLY_REACH):
    """dV/dVDD of a least-squares line over centre -/+ reach."""
    supply, vsense = measure._check_series(supply, vsense, "supply sweep")
    if supply[0] > centre - reach + 1e-6 or supply[-1] < centre + reach - 1e-6:
        raise MeasureError(f"supply sweep {supply[0]:.4g}..{supply[-1]:.4g} V misses "
                           f"{centre:.4g} -/+ {reach:.4g} V")
    inside = np.abs(supply - centre) <= reach + 1e-6
    return float(polynomial_about(supply[inside], vsense[inside], centre, 1)[1])


def nested_slopes(levels, value, points):
    """dValue/dLevel at each outer point of a nested sweep whose inner sweep steps one rising
    set of levels, repeated at every outer point, from its first and last level."""
    levels = np.asarray(levels, dtype=float)
    value = np.asarray(value, dtype=float)
    if levels.shape != value.shape or points < 1 or len(levels) % points or len(levels) < 2 * points:
        raise MeasureError(f"{len(levels)} rows do not make {points} sweep points")
    levels = levels.reshape(points, -1)
    value = value.reshape(points, -1)
    if np.any(levels != levels[0]) or not levels[0, -1] > levels[0, 0]:
        raise MeasureError("inner sweep does not repeat one rising set of levels")
    result = (value[:, -1] - value[:, 0]) / (levels[0, -1] - levels[0, 0])
    if not np.all(np.isfinite(result)):
        raise MeasureError("non-finite value in a nested sweep")
    return result


def paired_slopes(scale_low, value_low, scale_high, value_high, step):
    """dValue/dLevel at each point of two sweeps over the same points, one run with the level
    step/2 below zero and one with it step/2 above."""
    scale_low, value_low = measure._check_series(scale_low, value_low, "lower sweep")
    scale_high, value_high = measure._check_series(scale_high, value_high, "upper sweep")
    if len(scale_low) != len(scale_high) or np.any(np.abs(scale_low - scale_high) > 1e-6):
        raise MeasureError("the two sweeps do not run over the same points")
    if not step > 0:
        raise MeasureError("the level step is not positive")
    return (value_high - value_low) / step


def temperature_law(temperature, value, centre=TSENSE0):
    """Value at centre and linear temperature coefficient (1/C) of a least-squares line."""
    if not temperature[0] <= centre <= temperature[-1]:
        raise MeasureError(f"sweep {temperature[0]}..{temperature[-1]} C misses {centre} C")
    offset, slope = polynomial_about(temperature, value, centre, 1)
    if not offset > 0:
        raise MeasureError("value at the centre is not positive")
    return float(offset), float(slope / offset)


# feedback network

def branch_resistances(drive, v_from, v_to, current, points):
    """Resistance of a branch at each outer point of a nested sweep: change of its voltage over
    change of the current that flows from v_from to v_to."""
    voltage = np.asarray(v_from, dtype=float) - np.asarray(v_to, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape:
        raise MeasureError("branch voltage and current differ in length")
    conductance = nested_slopes(drive, current, points) / nested_slopes(drive, voltage, points)
    if np.any(conductance <= 0):
        raise MeasureError("branch resistance is not positive")
    return 1.0 / conductance


# amplifier

def open_loop(frequency, vod, vid):
    """Low-frequency gain and unity-gain frequency of the ratio vod/vid, taken in place."""
    frequency, vod = measure._check_series(np.real(frequency), vod, "open-loop response")
    _, vid = measure._check_series(frequency, vid, "open-loop response")
    if np.any(vid == 0):
        raise MeasureError("zero input in the open-loop response")
    ratio = vod / vid
    magnitude = np.abs(ratio)
    if np.real(ratio[0]) <= 0:
        raise MeasureError("open-loop gain is not positive at the lowest frequency (wrong sign?)")
    if magnitude[0] <= 1:
        raise MeasureError("open-loop gain is below one at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("open-loop gain never falls below one")
    index = falls[0]
    m0, m1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    f0, f1 = math.log(frequency[index]), math.log(frequency[index + 1])
    return float(magnitude[0]), float(math.exp(f0 + m0 / (m0 - m1) * (f1 - f0)))


def input_referred(vod, r1, r2, gain):
    """Input-referred offset of a run-mode output with VSENSE at VREF: vod (beta + 1/A)."""
    return np.asarray(vod, dtype=float) * (r1 / (r1 + r2) + 1.0 / gain)


def trim_fit(codes, with_half, without_half):
    """Offset at code 15.5 without HALF, trim step and half step from input-referred residuals
    at every code, HALF high and low; a step far from the mean marks a false operating point."""
    codes = np.asarray(codes, dtype=float)
    lines = []
    for label, residual in (("HALF high", with_half), ("HALF low", without_half)):
        codes, residual = measure._check_series(codes, residual, f"code sweep, {label}")
        steps = np.diff(residual) / np.diff(codes)
        mean_step = (residual[-1] - residual[0]) / (codes[-1] - codes[0])
        if mean_step == 0 or np.max(np.abs(steps - mean_step)) > STEP_ERROR_LIMIT * abs(mean_step):
            raise MeasureError(f"code sweep, {label}: a step far from the mean, a false operating point")
        lines.append(polynomial_about(codes, residual, 15.5, 1))
    (high_at, high_step), (low_at, low_step) = lines
    return {"offset": float(low_at), "trim_step": float((high_step + low_step) / 2),
            "half_step": float(high_at - low_at)}


def trim_drift(temperature, low, high, codes=(0, 31), centre=TSENSE0):
    """Trim step at centre and its coefficient (1/C), and the mid-code residual at centre and its
    slope (V/C), from input-referred residuals at two codes over temperature."""
    temperature, low = measure._check_series(temperature, low, "residual over temperature, low code")
    _, high = measure._check_series(temperature, high, "residual over temperature, high code")
    step, step_tc = temperature_law(temperature, (high - low) / (codes[1] - codes[0]), centre)
    middle, middle_slope = polynomial_about(temperature, (high + low) / 2, centre, 1)
    return step, step_tc, float(middle), float(middle_slope)


def compression_fit(vod, vid, gain, swing):
    """Offset and the square and cube terms of the extra input that the amplifier needs for an
    output vod, beyond the model's own tanh limit: vid = -vos + c2 vod^2 + c3 vod^3."""
    vod, vid = np.asarray(vod, dtype=float), np.asarray(vid, dtype=float)
    if vod.shape != vid.shape:
        raise MeasureError("static transfer: output and input differ in length")
    order = np.argsort(vod)
    vod, vid = measure._check_series(vod[order], vid[order], "static transfer")
    if np.max(np.abs(vod)) >= swing:
        raise MeasureError("static transfer reaches the model's swing limit")
    extra = vid - swing / gain * np.arctanh(vod / swing)
    basis = np.column_stack([np.ones_like(vod), vod ** 2, vod ** 3])
    (constant, square, cube), *_ = np.linalg.lstsq(basis, extra, rcond=None)

    # Drop both terms where they would make the amplifier expand or fold the model's transfer
    # back, because Newton can then find two outputs for one input. The offset alone is kept.
    if cube < 0 or square ** 2 >= 3 * cube / gain:
        print(f"note: compression terms dropped (square {square:.4g}, cube {cube:.4g}), "
              "because they would expand or fold the transfer")
        constant, square, cube = float(np.mean(extra)), 0.0, 0.0
    residual = float(np.max(np.abs(extra - basis @ np.array([constant, square, cube]))))
    return -float(constant), float(square), float(cube), residual


def trim_span(offset, trim_step, half_step, last_code=31):
    """Span as the trim DAC bench defines it: the smaller reach of codes 0 and 31, HALF high."""
    reach = [abs(offset + trim_step * (code - 15.5) + half_step) for code in (0, last_code)]
    return min(reach)


def closed_loop_gain(r1, r2, gain):
    """Size of the gain from VSENSE to OUTP - OUTN with the input at its own source resistance of
    zero. The channel inverts, so the signed gain is its negative."""
    beta = r1 / (r1 + r2)
    return gain * (1 - beta) / (1 + gain * beta)


# comparator

DECISION = re.compile(r"^bisection\s+(\S+)\s+(\S+)$")


def parse_decisions(text):
    """(input, level) of every 'bisection INPUT LEVEL' line, level as a share of VDD."""
    decisions = []
    for line in text.splitlines():
        match = DECISION.match(line.strip())
        if not match:
            if line.split()[:1] == ["bisection"]:
                raise MeasureError(f"unparsed decision line: {line.strip()}")
            continue
        try:
            decisions.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            raise MeasureError(f"unparsed decision line: {line.strip()}") from None
    return decisions


def threshold(decisions):
    """Midpoint between the highest input decided low and the lowest decided high."""
    lows = [value for value, level in decisions if level < 0.5]
    highs = [value for value, level in decisions if level >= 0.5]
    if not lows or not highs:
        raise MeasureError("the comparator never decided both ways")
    if max(lows) >= min(highs):
        raise MeasureError(f"decided low at {max(lows):.6g} V but high at {min(highs):.6g} V")
    for value, level in decisions:
        if not 0 <= level <= 1.05 or 0.1 < level < 0.9:
            raise MeasureError(f"no clear decision at {value:.6g} V (level {level:.3g})")
    return (max(lows) + min(highs)) / 2


def latch_fit(decision_time, decision_time_fast, width, overdrive=1e-3, ratio=10.0):
    """Regeneration and output-latch time constants of the model's comparator from its decision
    times at one overdrive and at ratio times it. The latch regenerates in tau ln(width / input),
    so the two times differ by tau ln(ratio); the rest is the output latch crossing half supply."""
    if not decision_time_fast > 0:
        raise MeasureError("decision time is not positive")
    if not decision_time > decision_time_fast:
        raise MeasureError(f"the larger overdrive decided no faster ({decision_time_fast:.3g} s "
                           f"against {decision_time:.3g} s)")
    tau = (decision_time - decision_time_fast) / math.log(ratio)
    latch = decision_time - tau * math.log(width / overdrive)
    if not latch > 0:
        raise MeasureError(f"regeneration alone takes longer than the decision ({decision_time:.3g} s)")
    return tau, latch / math.log(2)


# comparison

def slope_error_pct(model, transistors):
    if not math.isfinite(model) or not math.isfinite(transistors) or transistors == 0:
        raise MeasureError("slopes must be finite, with a nonzero transistor slope")
    return 100 * abs(model - transistors) / abs(transistors)


# runs

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def log_figures(text, names):
    """{name: value} of 'name = value' lines; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing from the log: {', '.join(missing)}")
    return found


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"{name} names no file: {values[name]}")
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
        values["temp"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return values


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (kit / name).is_file()]
    if missing:
        raise MeasureError(f"kit OSDI missing under {kit}: {', '.join(missing)}")
    lines = ["set num_threads=1"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(name, folder, settings):
    text = (DECKS / f"{name}.sp").read_text()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "MODEL_CARD", "MODEL_OSDI", "ROOT"):
        text = text.replace(f"${key}", str(settings[key]))
    leftover = re.search(r"\$(SIGNOFF_\w+|MODEL_\w+|ROOT)\b", text)
    if leftover:
        raise MeasureError(f"{name}.sp: {leftover.group(0)} left unset")
    (folder / f"{name}.sp").write_text(text)


def simulate(name, folder, settings):
    """Run one deck in folder; its log is NAME.log. Fails on an error line or on an operating
    point that fell back to a transient one."""
    write_deck(name, folder, settings)
    print(f"running {name}", flush=True)
    start = time.monotonic()
    try:
        returncode, text = spice_run.run(f"{name}.sp", folder, RUN_SECONDS, log_name=f"{name}.log")
    except spice_run.SpiceError as error:
        raise MeasureError(f"{name}: {error}") from None
    seconds = time.monotonic() - start
    if returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {returncode}, see {folder / name}.log")
    if ERROR_LINE.search(text):
        raise MeasureError(f"{name}: {ERROR_LINE.search(text).group(0).strip()}..., see {folder / name}.log")
    if FALLBACK in text:
        raise MeasureError(f"{name}: an operating point fell back to a transient one")
    print(f"  {name} done in {seconds:.1f} s", flush=True)
    return text, seconds


def data(folder, name, complex_columns=False):
    return measure.read_wrdata(folder / name, complex_columns=complex_columns)


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"column {name} missing (have {', '.join(table)})") from None


def check_common_mode(table, label):
    offset = (column(table, "v(outp)") + column(table, "v(outn)")) / 2 - column(table, "v(vref)")
    if np.max(np.abs(offset)) > COMMON_MODE_LIMIT:
        raise MeasureError(f"{label}: output common mode {np.max(np.abs(offset)) * 1e3:.1f} mV "
                           "from VREF, a false operating point")


def scale(table):
    return next(iter(table.values()))


def temperatures(table):
    """Sweep temperatures, rid of the rounding error that ngspice's added steps collect."""
    return np.round(scale(table), 6)


# fits from each deck's data

def fit_sense_core(folder, log, corner):
    nominal = data(folder, "sense_temperature.dat")
    temperature = temperatures(nominal)
    vsense = column(nominal, "v(vsense)")

    # sweep through the corner's own operating point
    point = log_figures(log, ["vsense_op"])["vsense_op"]
    if temperature[0] <= corner["temp"] <= temperature[-1]:
        miss = np.interp(corner["temp"], temperature, vsense) - point
        if abs(miss) > 20e-6:
            raise MeasureError(f"sensing sweep misses the operating point by {miss * 1e6:.1f} uV")

    fitted = sense_fit(temperature, vsense)
    supply = data(folder, "sense_supply.dat")
    fitted["sense_supply"] = supply_sensitivity(scale(supply), column(supply, "v(vsense)"), corner["vdd"])

    # source resistance over temperature
    low = data(folder, "sense_resistance_low.dat")
    high = data(folder, "sense_resistance_high.dat")
    resistance = paired_slopes(temperatures(low), column(low, "v(vsense)"), temperatures(high),
                               column(high, "v(vsense)"), SENSE_TEST_CURRENT * 2)
    if np.any(resistance <= 0):
        raise MeasureError("sensing core source resistance is not positive")
    fitted["rsense0"], fitted["rsense_tc"] = temperature_law(temperatures(low), resistance)
    return fitted


def fit_feedback(folder):
    """r1 and r2 as the resistors and the run-mode switches in series with them, averaged over the
    two sides, which the model shares."""
    temperature = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])

    def branch(name, v_from, v_to, current, points):
        table = data(folder, f"{name}.dat")
        return branch_resistances(scale(table), column(table, v_from), column(table, v_to),
                                  -column(table, current), points)

    # resistors over temperature
    r1_p = branch("r1_p", "v(vinp)", "v(vxp)", "i(vinp)", len(temperature))
    r1_n = branch("r1_n", "v(vrefr)", "v(vxn)", "i(vrefr)", len(temperature))
    r2_p = branch("r2_p", "v(fbp)", "v(vxp)", "i(vfbp)", len(temperature))
    r2_n = branch("r2_n", "v(fbn)", "v(vxn)", "i(vfbn)", len(temperature))
    r1, r1_tc = temperature_law(temperature, (r1_p + r1_n) / 2)
    r2, r2_tc = temperature_law(temperature, (r2_p + r2_n) / 2)

    # switches at the corner
    input_switch = (branch("switch_input", "v(sense)", "v(sinp)", "i(vsense)", 1)[0]
                    + branch("switch_reference", "v(srefr)", "v(vref)", "i(vsrefr)", 1)[0]) / 2
    feedback_switch = (branch("switch_feedback_p", "v(sfbp)", "v(outp)", "i(vsfbp)", 1)[0]
                       + branch("switch_feedback_n", "v(sfbn)", "v(outn)", "i(vsfbn)", 1)[0]) / 2
    short = data(folder, "short.dat")
    rswitch = branch_resistances(scale(short), column(short, "v(sxp)"), column(short, "v(sxn)"),
                                 column(short, "i(vsxn)"), 1)[0]

    fitted = {"r1": r1 + input_switch, "r2": r2 + feedback_switch, "resistor_tc": (r1_tc + r2_tc) / 2,
              "rswitch": rswitch}
    return fitted, {"input_switch_ohm": input_switch, "feedback_switch_ohm": feedback_switch}


def fit_amplifier(folder, feedback, corner, window):
    point = data(folder, "amplifier_op.dat")
    check_common_mode(point, "amplifier operating point")
    fitted = {"ocm_offset": float(((column(point, "v(outp)") + column(point, "v(outn)")) / 2
                                   - column(point, "v(vref)"))[-1])}

    # gain and unity-gain frequency in place
    response = data(folder, "amplifier_ac.dat", complex_columns=True)
    vod = column(response, "v(outp)") - column(response, "v(outn)")
    vid = column(response, "v(xchannel.vxn)") - column(response, "v(xchannel.vxp)")
    fitted["gain0"], fitted["gbw"] = open_loop(scale(response), vod, vid)

    def referred(name, label):
        table = data(folder, f"{name}.dat")
        check_common_mode(table, label)
        vod = column(table, "v(outp)") - column(table, "v(outn)")
        return table, vod, input_referred(vod, feedback["r1"], feedback["r2"], fitted["gain0"])

    # trim at the corner's temperature from the run-mode residuals
    residuals = {}
    for name in ("codes_half", "codes_plain"):
        table, vod, residuals[name] = referred(name, name)
        if not np.array_equal(scale(table), np.arange(32)):
            raise MeasureError(f"{name}: codes are not 0 to 31")
        if name == "codes_half":
            span = min(abs(vod[0]), abs(vod[31])) / SPAN_NOISE_GAIN
    trim = trim_fit(np.arange(32), residuals["codes_half"], residuals["codes_plain"])
    if not trim["trim_step"] > 0:
        raise MeasureError(f"trim step {trim['trim_step']:.4g} V is not positive, against the model's sign")

    # drift over temperature, and every value moved back to tsense0
    low_table, _, low = referred("drift_low", "residual over temperature at code 0")
    _, _, high = referred("drift_high", "residual over temperature at code 31")
    _, trim_tc, _, middle_slope = trim_drift(temperatures(low_table), low, high)
    moved = 1 + trim_tc * (corner["temp"] - TSENSE0)
    fitted["trim_step"] = trim["trim_step"] / moved
    fitted["half_step"] = trim["half_step"] / moved
    fitted["trim_tc"] = trim_tc
    fitted["offset_tc"] = middle_slope - fitted["half_step"] * trim_tc
    fitted["offset"] = trim["offset"] - fitted["offset_tc"] * (corner["temp"] - TSENSE0)

    # compression from the static transfer at code 16, over the outputs that the channel reaches
    table = data(folder, "transfer.dat")
    check_common_mode(table, "static transfer")
    vod = column(table, "v(outp)") - column(table, "v(outn)")
    vid = column(table, "v(xchannel.vxn)") - column(table, "v(xchannel.vxp)")
    inside = (vod >= window[0]) & (vod <= window[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"static transfer has {np.count_nonzero(inside)} points inside "
                           f"{window[0]:.3g}..{window[1]:.3g} V")
    swing = corner["vdd"] - 2 * HEADROOM
    vos, fitted["compression2"], fitted["compression3"], residual = compression_fit(
        vod[inside], vid[inside], fitted["gain0"], swing)
    at_corner = trim_span(trim["offset"], trim["trim_step"], trim["half_step"])
    return fitted, {"trim_span_mv": at_corner * 1e3, "trim_span_transistors_mv": span * 1e3,
                    "transfer_offset_mv": vos * 1e3, "transfer_residual_uv": residual * 1e6}


def fit_comparator(log):
    fitted = {"cmp_threshold": threshold(parse_decisions(log))}
    times = log_figures(log, ["decision_time_s", "decision_time_fast_s"])
    fitted["cmp_tau"], fitted["cmp_latch_tau"] = latch_fit(times["decision_time_s"],
                                                           times["decision_time_fast_s"], CMP_WIDTH)
    return fitted


def fit_supply(folder, corner):
    run = data(folder, "supply_tran.dat")
    times = scale(run)
    current = -column(run, "i(vsup)")
    idle = measure.window_mean(times, current, times[-1] * 0.75, times[-1])

    # slope from the DC sweep, which must agree with the transient at the corner
    sweep = data(folder, "supply_temp.dat")
    check_common_mode(sweep, "supply sweep")
    temperature = temperatures(sweep)
    dc_current = -column(sweep, "i(vsup)")
    at_corner = float(np.interp(corner["temp"], temperature, dc_current))
    if abs(at_corner / idle - 1) > CURRENT_AGREEMENT:
        raise MeasureError(f"DC current {at_corner * 1e9:.1f} nA against {idle * 1e9:.1f} nA "
                           "after the transient, a metastable latch in DC")
    _, tc = temperature_law(temperature, dc_current)
    idd0 = idle / (1 + tc * (corner["temp"] - TSENSE0))
    return {"idd0": idd0, "idd_tc": tc}


def fit_transistors(folder):
    table = data(folder, "transistors.dat")
    check_common_mode(table, "transistor sweep")
    temperature = temperatures(table)
    vod = column(table, "v(outp)") - column(table, "v(outn)")
    slope, deviation = measure.slope_and_nonlinearity(temperature, vod)
    _, deviation_full = measure.slope_and_nonlinearity(temperature, vod, span=(0, 70))
    window = (float(np.min(vod)) - WINDOW_MARGIN, float(np.max(vod)) + WINDOW_MARGIN)
    return slope, deviation, deviation_full, window


def model_card(parameters):
    lines = [".model postherm_fit postherm_analog"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_transfer(folder):
    band = data(folder, "model_band.dat")
    sweep = data(folder, "model_sweep.dat")
    for table, label in ((band, "model band"), (sweep, "model sweep")):
        check_common_mode(table, label)
    slope, deviation = measure.slope_and_nonlinearity(
        temperatures(band), column(band, "v(outp)") - column(band, "v(outn)"))
    vod = column(sweep, "v(outp)") - column(sweep, "v(outn)")
    _, deviation_full = measure.slope_and_nonlinearity(temperatures(sweep), vod, span=(0, 70))
    return slope, deviation, deviation_full


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        corner = environment()
        folder = Path(corner["SIGNOFF_DIR"])
        if not MODEL_OSDI.is_file():
            raise MeasureError(f"no compiled model {MODEL_OSDI}: run make model")
        if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime - 1:
            raise MeasureError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}: run make model")
        write_spiceinit(folder)
        settings = {"SIGNOFF_HEADER": corner["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": corner["SIGNOFF_NETLIST"],
                    "MODEL_CARD": folder / CARD, "MODEL_OSDI": MODEL_OSDI, "ROOT": ROOT}

        # block runs, two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = dict(zip(TRANSISTOR_DECKS, pool.map(lambda name: simulate(name, folder, settings),
                                                       TRANSISTOR_DECKS)))
        logs = {name: text for name, (text, _) in runs.items()}

        # fit every parameter
        parameters = {"tsense0": TSENSE0, "vsupply0": corner["vdd"], "headroom": HEADROOM,
                      "cmp_width": CMP_WIDTH}
        parameters.update(fit_sense_core(folder, logs["sense_core"], corner))
        feedback, sides = fit_feedback(folder)
        parameters.update(feedback)
        transistors = fit_transistors(folder)
        amplifier, extra = fit_amplifier(folder, feedback, corner, transistors[3])
        parameters.update(amplifier)
        parameters.update(fit_comparator(logs["comparator"]))
        parameters.update(fit_supply(folder, corner))
        slope_transistors, deviation_transistors, deviation_transistors_full, _ = transistors

        # the model with the fitted parameters in the same bench
        (folder / CARD).write_text(model_card(parameters))
        _, model_seconds = simulate("model", folder, settings)
        slope_model, deviation_model, deviation_model_full = model_transfer(folder)
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # figures
    emit("slope_error_pct", slope_error_pct(slope_model, slope_transistors))
    emit("slope_model_mv_per_c", slope_model * 1e3)
    emit("slope_transistors_mv_per_c", slope_transistors * 1e3)
    emit("nonlinearity_model_c", deviation_model)
    emit("nonlinearity_model_0_70_c", deviation_model_full)
    emit("nonlinearity_transistors_c", deviation_transistors)
    emit("nonlinearity_transistors_0_70_c", deviation_transistors_full)
    emit("closed_loop_gain", closed_loop_gain(parameters["r1"], parameters["r2"], parameters["gain0"]))
    for name, value in {**extra, **sides}.items():
        emit(name, value)
    for name, (_, seconds) in runs.items():
        emit(f"{name}_run_s", seconds)
    emit("model_run_s", model_seconds)
    for name, value in parameters.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
