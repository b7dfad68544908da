"""Bench figures from ngspice data"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from postherm import logic_current, measure
from postherm.measure import MeasureError

# 0.1 C band of the channel, in C
BAND_C = 0.1

# output-referred offset divided by the noise gain 1 + R2/R1
NOISE_GAIN = 5.0

# clock period and settling time of the logic supply runs, as in their decks
LOGIC_PERIOD = 1e-6
LOGIC_SETTLE = 2e-6

# The CMFB holds the output common mode within 13 mV of VREF at every corner and crossing, so a
# solution farther off is a false operating point that Newton stopped on without an error.
COMMON_MODE_LIMIT = 0.03


def emit(name, value):
    print(f"{name} = {value:.6g}")


def scale_and_columns(data):
    names = list(data)
    return data[names[0]], data


def rising(data):
    """A temperature sweep run downwards, turned to rise."""
    scale, _ = scale_and_columns(data)
    if len(scale) > 1 and scale[0] > scale[-1]:
        data = {name: values[::-1] for name, values in data.items()}
    return scale_and_columns(data)


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"column {name} missing (have {', '.join(data)})") from None


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def check_common_mode(data, label):
    """Refuse DC solutions whose output common mode is far from VREF."""
    offset = (column(data, "v(outp)") + column(data, "v(outn)")) / 2 - column(data, "v(vref)")
    worst = float(np.max(np.abs(offset)))
    if worst > COMMON_MODE_LIMIT:
        raise MeasureError(f"{label}: output common mode {worst * 1e3:.1f} mV from VREF, "
                           "a false operating point")


def check_log(folder):
    """Refuse a run whose operating point fell back to a transient one."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no simulator log {log}")
    text = log.read_text(errors="replace")
    if "Transient op started" in text:
        raise MeasureError("an operating point failed and fell back to a transient one")


def sweep(folder):
    temperature, data = rising(measure.read_wrdata(folder / "sweep.dat"))
    outp, outn = column(data, "v(outp)"), column(data, "v(outn)")
    vsense = column(data, "v(vsense)")
    vref = column(data, "v(vref)")
    vdd = supply_voltage()
    check_common_mode(data, "sweep")

    # output line and its bow
    slope, deviation = measure.slope_and_nonlinearity(temperature, outp - outn)
    emit("slope_mv_per_c", slope * 1e3)
    emit("nonlinearity_c", deviation)
    _, deviation_full = measure.slope_and_nonlinearity(temperature, outp - outn, span=(0, 70))
    emit("nonlinearity_0_70_c", deviation_full)

    # sensing voltage
    sense_slope, _ = measure.slope_and_nonlinearity(temperature, vsense)
    emit("vsense_mv", np.interp(37.0, temperature, vsense) * 1e3)
    emit("vsense_slope_mv_per_c", sense_slope * 1e3)
    emit("vsense_minus_vref_mv", np.interp(37.0, temperature, vsense - vref) * 1e3)

    # smallest output-to-rail margin over the sweep
    margin = min(np.min(outp), np.min(outn), np.min(vdd - outp), np.min(vdd - outn))
    emit("rail_margin_mv", margin * 1e3)


def stability(folder):
    frequency, data = scale_and_columns(
        measure.read_wrdata(folder / "loop.dat", complex_columns=True))
    frequency = np.real(frequency)
    for mode in ("dm", "cm"):
        crossing, margin = measure.worst_phase_margin(frequency, column(data, f"l{mode}"))
        emit(f"pm_{mode}_deg", margin)
        emit(f"ugf_{mode}_khz", crossing / 1e3)


def _reference(folder, name="reference.dat"):
    """DC operating point of the same channel at a fixed code, and its slope."""
    temperature, data = rising(measure.read_wrdata(folder / name))
    check_common_mode(data, name)
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    slope, _ = measure.slope_and_nonlinearity(temperature, vod)
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(corner_temperature):
        raise MeasureError("SIGNOFF_TEMP is not set to a number")
    return float(np.interp(corner_temperature, temperature, vod)), slope


def powerup(folder):
    time, data = scale_and_columns(measure.read_wrdata(folder / "powerup.dat"))
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    vdd = supply_voltage()
    target, slope = _reference(folder)
    band = BAND_C * abs(slope)
    emit("reference_vod_mv", target * 1e3)
    emit("final_vod_mv", vod[-1] * 1e3)

    # settling into the 0.1 C band
    settled = measure.settle_time(time, vod, target, band)
    if settled is None:
        print(f"note: the output is still outside the band at {time[-1] * 1e3:.3g} ms")
        settled = time[-1]
    emit("settle_ms", settled * 1e3)

    # output error when DONE rises
    done_at = measure.first_rise(time, column(data, "v(done)"), vdd / 2)
    if done_at is None:
        raise MeasureError("DONE never rose")
    emit("done_ms", done_at * 1e3)
    emit("done_error_c", abs(measure.value_at(time, vod, done_at) - target) / abs(slope))

    # supply power after calibration, with the logic in standard cells
    current = -column(data, "i(vsup)")
    stop = time[-1]
    power = vdd * measure.window_mean(time, current, stop - 0.5e-3, stop)
    logic = logic_figures(folder / "logic.dat", vdd)
    emit("power_transistors_uw", power * 1e6)
    emit("power_uw", (power + vdd * logic["reset"]) * 1e6)


def logic_figures(path, vdd):
    """The routed logic's supply figures from one run, printed in nA and fC."""
    time, data = scale_and_columns(measure.read_wrdata(path))
    figures = logic_current.state_currents(
        time, -column(data, "i(vsup)"), column(data, "v(clk)"), column(data, "v(rst_n)"),
        column(data, "v(done)"), vdd, LOGIC_PERIOD, LOGIC_SETTLE)
    for name, value in figures.items():
        if name.endswith("_cycles"):
            emit(f"logic_{name}", value)
        elif name.endswith("_charge"):
            emit(f"logic_{name}_fc", value * 1e15)
        else:
            emit(f"logic_{name}_na", value * 1e9)
    return figures


def logic_supply(folder):
    logic_figures(folder / "logic.dat", supply_voltage())


def _code_point(folder, name):
    """Code and input-referred run-mode residual of one operating point."""
    _, point = scale_and_columns(measure.read_wrdata(folder / f"{name}.dat"))
    check_common_mode(point, name)
    code = column(point, "code")[-1]
    if code != round(code) or not 0 <= code <= 31:
        raise MeasureError(f"{name}: code {code} is not a 5-bit code")
    residual = (column(point, "v(outp)")[-1] - column(point, "v(outn)")[-1]) / NOISE_GAIN
    return int(round(code)), residual


def calibration(folder):
    time, data = scale_and_columns(measure.read_wrdata(folder / "calibration.dat"))
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    stop = time[-1]
    final = measure.window_mean(time, vod, stop - 50e-6, stop)
    emit("offset_mv", abs(final) / NOISE_GAIN * 1e3)
    emit("offset_signed_mv", final / NOISE_GAIN * 1e3)

    # operating points of the same sample at the final code and at mid-scale
    for name, label in (("final_code", "offset_final_dc"), ("mid_scale", "offset_before")):
        _, point = scale_and_columns(measure.read_wrdata(folder / f"{name}.dat"))
        check_common_mode(point, name)
        vod_point = column(point, "v(outp)")[-1] - column(point, "v(outn)")[-1]
        emit(f"{label}_mv", abs(vod_point) / NOISE_GAIN * 1e3)
        emit(f"{label}_signed_mv", vod_point / NOISE_GAIN * 1e3)

    # ideal code among the final code and its neighbours
    found, residual = _code_point(folder, "final_code")
    residuals = {found: residual}
    for name, step in (("code_below", -1), ("code_above", 1)):
        if not 0 <= found + step <= 31:
            continue
        code, value = _code_point(folder, name)
        if code != found + step:
            raise MeasureError(f"{name}: code {code} does not neighbour the final code {found}")
        residuals[code] = value
    if len(residuals) < 2:
        raise MeasureError("no neighbouring code was solved")
    ideal = min(residuals, key=lambda code: abs(residuals[code]))
    step = (max(residuals.values()) - min(residuals.values())) / (max(residuals) - min(residuals))
    emit("ideal_code", ideal)
    emit("code_error", found - ideal)
    emit("lsb_mv", step * 1e3)
    emit("residual_lsb", residual / step)

    # each decision beside the sign of the output at its strobe
    decisions = measure.strobe_decisions(time, vod, column(data, "v(strobe)"),
                                         column(data, "v(cmp)"), supply_voltage() / 2)
    disagree = 0
    for bit, (_, vod_at, high) in zip(range(4, -1, -1), decisions):
        emit(f"bit{bit}_vod_mv", vod_at * 1e3)
        emit(f"bit{bit}_cmp", int(high))
        disagree += high != (vod_at > 0)
    emit("decisions", len(decisions))
    emit("decisions_against_sign", disagree)


def transitions(folder):
    """Run-mode residuals either side of the 01000 and 10000 transitions."""
    residuals = {}
    for code in (7, 8, 15, 16):
        found, residual = _code_point(folder, f"code_{code}")
        if found != code:
            raise MeasureError(f"code_{code}: the file holds code {found}")
        residuals[code] = residual
        emit(f"residual_code{code}_mv", residual * 1e3)

    # Zero balance puts both codes equally far from zero, so the ideal code changes there.
    emit("balance_01000_mv", (residuals[7] + residuals[8]) / 2 * 1e3)
    emit("balance_10000_mv", (residuals[15] + residuals[16]) / 2 * 1e3)


def noise(folder):
    temperature, data = rising(measure.read_wrdata(folder / "slope.dat"))
    check_common_mode(data, "slope")
    slope, _ = measure.slope_and_nonlinearity(
        temperature, column(data, "v(outp)") - column(data, "v(outn)"))
    frequency, spectrum = scale_and_columns(measure.read_wrdata(folder / "noise.dat"))
    rms = measure.integrated_noise(frequency, column(spectrum, "onoise_spectrum"))
    emit("noise_uv_rms", rms * 1e6)
    emit("noise_c_rms", rms / abs(slope))

    # largest contributors, from the second run over exactly 0.1 to 10 Hz
    total, shares = measure.noise_contributors(folder / "contributors.txt")
    if abs(total - rms) > NOISE_AGREEMENT * rms:
        raise MeasureError(f"the contributors' run integrates to {total * 1e6:.4g} uV rms "
                           f"against {rms * 1e6:.4g} uV rms from the spectrum")
    ranked = sorted(shares, key=shares.get, reverse=True)
    for place, device in enumerate(ranked[:3], start=1):
        print(f"note: contributor {place} is {device}, {100 * shares[device]:.1f} % of the power")
        emit(f"top{place}_share_pct", 100 * shares[device])
    emit("core_share_pct", 100 * sum(share for device, share in shares.items()
                                     if device.startswith("xcore.")))


def brownout(folder):
    time, data = scale_and_columns(measure.read_wrdata(folder / "brownout.dat"))
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    done = column(data, "v(done)")
    supply = column(data, "v(vdd)")
    vdd = supply_voltage()
    target, slope = _reference(folder)
    band = BAND_C * abs(slope)
    emit("reference_vod_mv", target * 1e3)
    emit("final_vod_mv", vod[-1] * 1e3)

    # dip after the ramp: its lowest point, and where the supply leaves and regains its level
    full = supply >= vdd - 1e-3
    if not np.any(full):
        raise MeasureError("the supply never reaches its level")
    ramped = int(np.nonzero(full)[0][0])
    lowest = ramped + int(np.argmin(supply[ramped:]))
    if full[lowest] or not np.any(full[lowest:]):
        raise MeasureError("no supply dip between two full-supply stretches")
    dip_start = time[np.nonzero(full[:lowest])[0][-1]]
    back = time[lowest + np.nonzero(full[lowest:])[0][0]]
    emit("supply_low_v", supply[lowest])
    emit("dip_ms", (back - dip_start) * 1e3)
    if measure.first_rise(time, np.where(time <= dip_start, done, 0.0), vdd / 2) is None:
        raise MeasureError("DONE never rose before the dip, so the channel had not calibrated")

    # settling after the supply's return
    after = time >= back
    settled = measure.settle_time(time[after], vod[after], target, band)
    if settled is None:
        print(f"note: the output is still outside the band at {time[-1] * 1e3:.3g} ms")
        settled = time[-1]
    emit("settle_ms", (settled - back) * 1e3)

    # DONE again, and the output error then
    if done[after][0] > vdd / 2:
        print("note: DONE is already high when the supply returns")
        done_at = back
    else:
        done_at = measure.first_rise(time[after], done[after], vdd / 2)
        if done_at is None:
            raise MeasureError("DONE never rose after the dip")
    emit("done_ms", (done_at - back) * 1e3)
    emit("done_error_c", abs(measure.value_at(time, vod, done_at) - target) / abs(slope))


def startup(folder):
    time, data = scale_and_columns(measure.read_wrdata(folder / "startup.dat"))
    _, reference = scale_and_columns(measure.read_wrdata(folder / "startup_op.dat"))

    # bands: 0.1 C at VSENSE, 1 % of a sub-threshold current at the bias gates
    bands = {"vsense": 35e-6, "nbias": 0.35e-3, "pbias": 0.35e-3}
    worst = 0.0
    for node, band in bands.items():
        target = float(column(reference, node)[-1])
        settled = measure.settle_time(time, column(data, node), target, band)
        label = node
        if settled is None:
            print(f"note: {label} is still outside its band at {time[-1] * 1e3:.3g} ms")
            settled = time[-1]
        emit(f"settle_{label}_ms", settled * 1e3)
        worst = max(worst, settled)
    emit("settle_ms", worst * 1e3)


def supply(folder):
    """Settled output shift after the supply step, from the last 20 us of the run."""
    temperature, data = rising(measure.read_wrdata(folder / "slope.dat"))
    check_common_mode(data, "slope")
    slope, _ = measure.slope_and_nonlinearity(
        temperature, column(data, "v(outp)") - column(data, "v(outn)"))
    time, step = scale_and_columns(measure.read_wrdata(folder / "step.dat"))
    vod = column(step, "v(outp)") - column(step, "v(outn)")
    before = measure.value_at(time, vod, float(os.environ.get("SUPPLY_STEP_AT", "20e-6")) * 0.5)
    after = measure.window_mean(time, vod, time[-1] - 20e-6, time[-1])
    emit("shift_c", abs(after - before) / abs(slope))
    emit("shift_signed_c", (after - before) / slope)


def _held_residuals(folder, names):
    """Run-mode residuals (input-referred) of the held points that exist, by code."""
    residuals = {}
    for name in names:
        if (folder / f"{name}.dat").is_file():
            code, residual = _code_point(folder, name)
            residuals[code] = residual
    return residuals


def _logged_code(folder):
    """The final code that the deck counted and printed once."""
    text = (folder / "run.log").read_text(errors="replace")
    codes = re.findall(r"^code = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(codes) != 1:
        raise MeasureError(f"the log holds {len(codes)} final codes, not one")
    try:
        code = float(codes[0])
    except ValueError:
        raise MeasureError(f"final code {codes[0]} is not a number") from None
    if code != round(code) or not 0 <= code <= 31:
        raise MeasureError(f"final code {codes[0]} is not a 5-bit code")
    return int(round(code))


def reference(folder):
    time, data = scale_and_columns(measure.read_wrdata(folder / "arrival.dat"))
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    vdd = supply_voltage()

    # code found, and the ideal code from the residuals with VSENSE at VREF
    found = _logged_code(folder)
    ideal, ideal_residual = _code_point(folder, "held_ideal")
    neighbours = _held_residuals(folder, ("held_below", "held_above"))
    if not neighbours or any(abs(code - ideal) != 1 for code in neighbours):
        raise MeasureError(f"the held points do not neighbour the ideal code {ideal}")
    best = min({ideal: ideal_residual, **neighbours}.items(), key=lambda item: abs(item[1]))[0]
    if best != ideal:
        raise MeasureError(f"code {best} has a smaller residual than the ideal code {ideal}")
    step = np.mean([(residual - ideal_residual) / (code - ideal)
                    for code, residual in neighbours.items()])
    emit("ideal_code", ideal)
    emit("code_error", found - ideal)
    emit("ideal_residual_lsb", ideal_residual / step)

    # operating points at the found and the ideal code
    target, slope = _reference(folder, "ideal.dat")
    found_target, found_slope = _reference(folder, "found.dat")
    emit("reference_vod_mv", target * 1e3)

    # output when DONE rises
    done_at = measure.first_rise(time, column(data, "v(done)"), vdd / 2)
    if done_at is None:
        raise MeasureError("DONE never rose")
    at_done = measure.value_at(time, vod, done_at)
    emit("done_ms", done_at * 1e3)
    emit("done_error_c", abs(at_done - target) / abs(slope))
    emit("done_settling_c", abs(at_done - found_target) / abs(found_slope))

    # offset shift from the reference error during calibration, at the ideal code
    code, error_residual = _code_point(folder, "held_error")
    if code != ideal:
        raise MeasureError(f"held_error: code {code} is not the ideal code {ideal}")
    emit("error_shift_c", abs(error_residual - ideal_residual) * NOISE_GAIN / abs(slope))


# quiet stretch before the sampling switch closes, taken as the settled output
TRACK_QUIET = 10e-6

# time from the switch opening to the next sample
NEXT_SAMPLE = 1e-3

# largest distance in C between the transient's start and the swept operating point
TRACK_START_LIMIT = 0.05


def tracking(folder):
    temperature, sweep_data = rising(measure.read_wrdata(folder / "slope.dat"))
    check_common_mode(sweep_data, "slope")
    vod_sweep = column(sweep_data, "v(outp)") - column(sweep_data, "v(outn)")
    slope, _ = measure.slope_and_nonlinearity(temperature, vod_sweep)
    time, data = scale_and_columns(measure.read_wrdata(folder / "tracking.dat"))
    vod = column(data, "v(outp)") - column(data, "v(outn)")
    sampled = column(data, "v(samplep)") - column(data, "v(samplen)")
    track = column(data, "v(track)")

    # switch closing and opening
    closed = measure.first_rise(time, track, 0.5)
    if closed is None:
        raise MeasureError("the sampling switch never closes")
    after = time > closed
    opened = measure.first_rise(time[after], 1.0 - track[after], 0.5)
    if opened is None:
        raise MeasureError("the sampling switch never opens")
    if closed < TRACK_QUIET:
        raise MeasureError(f"the switch closes at {closed * 1e6:.3g} us, before "
                           f"{TRACK_QUIET * 1e6:.3g} us of quiet output")
    emit("window_us", (opened - closed) * 1e6)

    # settled output, checked against the swept operating point
    settled = measure.window_mean(time, vod, closed - TRACK_QUIET, closed)
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(corner_temperature):
        raise MeasureError("SIGNOFF_TEMP is not set to a number")
    start_error = abs(settled - np.interp(corner_temperature, temperature, vod_sweep)) / abs(slope)
    if start_error > TRACK_START_LIMIT:
        raise MeasureError(f"the output before the sample is {start_error:.3g} C from the swept "
                           "operating point")
    emit("settled_vod_mv", settled * 1e3)

    # tracking of the sampled voltage inside the window
    inside = (time >= closed) & (time <= opened)
    for name, band_c in (("track_0p1c_us", 0.1), ("track_0p01c_us", 0.01)):
        reached = measure.settle_time(time[inside], sampled[inside], settled,
                                      band_c * abs(slope))
        if reached is None:
            raise MeasureError(f"the sample is not within {band_c} C of the output by the end "
                               f"of the {(opened - closed) * 1e6:.3g} us window")
        emit(name, (reached - closed) * 1e6)
    emit("kick_c", float(np.max(np.abs(vod[inside] - settled))) / abs(slope))
    emit("sample_error_c", abs(measure.value_at(time, sampled, opened) - settled) / abs(slope))

    # output before the next sample
    emit("recovery_c", abs(measure.value_at(time, vod, opened + NEXT_SAMPLE) - settled)
         / abs(slope))


# ngspice integrates each generator on its own, the spectrum is integrated here on a log grid
NOISE_AGREEMENT = 0.05

# A 0.1 Hz point that strays this far from the 20 mV sweep has lost the leakage balance.
SUPPLY_AGREEMENT = 0.1


def supply_rejection(frequency, vod, slope):
    """Output shift in C per mV of supply ripple, from the supply-to-output gain."""
    frequency, vod = measure._check_series(frequency, vod, "supply response")
    if slope == 0:
        raise MeasureError("flat output: no slope")
    return frequency, np.abs(vod) * 1e-3 / abs(slope)


def psrr(folder):
    temperature, data = rising(measure.read_wrdata(folder / "slope.dat"))
    check_common_mode(data, "slope")
    slope, _ = measure.slope_and_nonlinearity(
        temperature, column(data, "v(outp)") - column(data, "v(outn)"))

    # small-signal response
    frequency, response = scale_and_columns(
        measure.read_wrdata(folder / "psrr.dat", complex_columns=True))
    frequency = np.real(frequency)
    vod = column(response, "v(outp)") - column(response, "v(outn)")
    frequency, rejection = supply_rejection(frequency, vod, slope)
    if frequency[0] > 0.1 or frequency[-1] < 1e3:
        raise MeasureError(f"supply response {frequency[0]:.3g}..{frequency[-1]:.3g} Hz "
                           "does not span 0.1 Hz to 1 kHz")
    low = float(np.interp(np.log(0.1), np.log(frequency), rejection))
    emit("dc_c_per_mv", low)
    emit("khz_c_per_mv", float(np.interp(np.log(1e3), np.log(frequency), rejection)))
    worst = int(np.argmax(rejection))
    emit("worst_c_per_mv", rejection[worst])
    emit("worst_hz", frequency[worst])
    emit("dc_gain_db", 20 * np.log10(max(abs(vod[0]), 1e-12)))

    # the same at DC, from the supply sweep
    supply, swept = scale_and_columns(measure.read_wrdata(folder / "supply_dc.dat"))
    check_common_mode(swept, "supply_dc")
    supply, vod_dc = measure._check_series(
        supply, column(swept, "v(outp)") - column(swept, "v(outn)"), "supply sweep")
    gain_dc = (vod_dc[-1] - vod_dc[0]) / (supply[-1] - supply[0])
    sweep_value = abs(gain_dc) * 1e-3 / abs(slope)
    emit("sweep_c_per_mv", sweep_value)
    emit("shift_signed_c_per_mv", gain_dc * 1e-3 / slope)
    if abs(sweep_value - low) > SUPPLY_AGREEMENT * max(sweep_value, low) + 2e-3:
        raise MeasureError(f"0.1 Hz gives {low:.4g} C/mV but the supply sweep {sweep_value:.4g} "
                           "C/mV, so the small-signal operating point is not the DC one")

    # curve for the datasheet
    with open(folder / "psrr_curve.csv", "w") as handle:
        handle.write("frequency_hz,c_per_mv\n")
        for point, value in zip(frequency, rejection):
            handle.write(f"{point:.6g},{value:.6g}\n")


BENCHES = {
    "sweep": sweep,
    "stability": stability,
    "powerup": powerup,
    "calibration": calibration,
    "transitions": transitions,
    "brownout": brownout,
    "noise": noise,
    "startup": startup,
    "supply": supply,
    "logic_supply": logic_supply,
    "tracking": tracking,
    "reference": reference,
    "psrr": psrr,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m postherm.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder)
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
