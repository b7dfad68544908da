"""Channel measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, complex_columns=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns (real, imaginary) under one repeated name.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # parse header and rows
    header = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")

    # pair complex columns
    data = {}
    column = 0
    while column < len(header):
        name = header[column].lower()
        paired = (complex_columns and column + 1 < len(header)
                  and header[column + 1].lower() == name)
        if paired:
            data[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            data[name] = rows[:, column]
            column += 1
    return data


def _check_series(x, y, label):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{label}: need two equal-length series of at least two points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{label}: non-finite value")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{label}: abscissa must rise strictly")
    return x, y


def slope_and_nonlinearity(temperature, vout, low=30.0, high=45.0, span=None):
    """Signed slope of the two-point line through low and high, in V/C, and the
    largest deviation from that line over span (default low to high), in C."""
    temperature, vout = _check_series(temperature, vout, "temperature sweep")
    if temperature[0] > low or temperature[-1] < high:
        raise MeasureError(f"temperature sweep {temperature[0]}..{temperature[-1]} C "
                           f"does not span {low}..{high} C")

    # two-point line
    v_low = np.interp(low, temperature, vout)
    v_high = np.interp(high, temperature, vout)
    slope = (v_high - v_low) / (high - low)
    if slope == 0:
        raise MeasureError("flat output: no slope")

    # deviation inside the span
    first, last = span if span is not None else (low, high)
    if temperature[0] > first or temperature[-1] < last:
        raise MeasureError(f"temperature sweep does not span {first}..{last} C")
    inside = (temperature >= first) & (temperature <= last)
    line = v_low + slope * (temperature[inside] - low)
    deviation = np.max(np.abs(vout[inside] - line)) / abs(slope)
    return slope, deviation


def settle_time(time, value, target, band):
    """First time after which value stays within band of target.

    Returns None when the last sample is still outside the band."""
    time, value = _check_series(time, value, "transient")
    if not band > 0:
        raise MeasureError("band must be positive")
    outside = np.abs(value - target) > band
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def value_at(time, value, when):
    time, value = _check_series(time, value, "transient")
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when} lies outside the run {time[0]}..{time[-1]}")
    return float(np.interp(when, time, value))


def first_rise(time, value, threshold):
    """Time of the first upward crossing of threshold, interpolated."""
    time, value = _check_series(time, value, "transient")
    above = value > threshold
    if above[0]:
        raise MeasureError("signal starts above the threshold")
    if not np.any(above):
        return None
    index = np.nonzero(above)[0][0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def window_mean(time, value, start, stop):
    time, value = _check_series(time, value, "transient")
    if start >= stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    grid = np.linspace(start, stop, 200)
    return float(np.mean(np.interp(grid, time, value)))


def phase_margins(frequency, loop_gain):
    """Phase margin in degrees at every unity-gain crossing of a loop gain L,
    with the closed loop 1/(1 + L): L is positive and real at low frequency."""
    frequency, loop_gain = _check_series(frequency, loop_gain, "loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (wrong sign?)")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # interpolate each downward crossing in log frequency
    margins = []
    for index in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        m0, m1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        log_f = math.log(frequency[index]) + share * (math.log(frequency[index + 1])
                                                      - math.log(frequency[index]))
        margins.append((math.exp(log_f), 180.0 + crossing_phase))
    if not margins:
        raise MeasureError("loop gain never falls below one")
    return margins


def worst_phase_margin(frequency, loop_gain):
    """Smallest margin over all crossings, with its frequency."""
    return min(phase_margins(frequency, loop_gain), key=lambda pair: pair[1])


def integrated_noise(frequency, density, low=0.1, high=10.0):
    """RMS of a noise density in V/sqrt(Hz) between low and high."""
    frequency, density = _check_series(frequency, density, "noise spectrum")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"noise spectrum {frequency[0]}..{frequency[-1]} Hz "
                           f"does not span {low}..{high} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")

    # power density on a fine log grid
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    power = np.exp(np.interp(np.log(grid), np.log(frequency),
                             np.log(np.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def _device_label(name):
    """Instance path inside the channel, without the element letter and the bench's own levels."""
    path = name.split(".", 1)[1] if "." in name else name
    for prefix in ("xdut.xanalog.", "xdut."):
        if path.startswith(prefix):
            return path[len(prefix):]
    return path


def noise_contributors(path):
    """Integrated output noise in V rms and each device's share of its power, from ngspice's
    'print all' of the integrated-noise plot of a .noise run with a summary per point.

    A device's power is the sum of its generators' (onoise_total_DEVICE_GENERATOR), because
    the device totals of some compact models do not add up to the whole."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # name = value lines
    values = {}
    for line in lines:
        name, separator, value = line.rpartition(" = ")
        if not separator or not name:
            raise MeasureError(f"{path}: unparsed line: {line[:80]}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed value: {line[:80]}") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"{path}: bad noise value: {line[:80]}")
        if name.startswith("onoise_total"):
            values.setdefault(name, []).append(number)
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    total = values.pop("onoise_total")[0]
    if not total > 0:
        raise MeasureError(f"{path}: zero output noise")

    # devices are the names that extend no other name
    prefix = "onoise_total_"
    names = {name[len(prefix):]: numbers for name, numbers in values.items()
             if name.startswith(prefix)}
    if not names:
        raise MeasureError(f"{path}: no device contributions (run .noise with a summary)")
    devices = set()
    generators = {}
    for name in names:
        owner = None
        for index, character in enumerate(name):
            if character == "_" and name[:index] in names:
                owner = name[:index]
                break
        if owner is None:
            devices.add(name)
        else:
            generators.setdefault(owner, []).append(name)

    # sum each device's generators
    power = {}
    for device in devices:
        parts = generators.get(device)
        numbers = ([value for part in parts for value in names[part]] if parts
                   else names[device])
        label = _device_label(device)
        power[label] = power.get(label, 0.0) + sum(value * value for value in numbers)
    summed = sum(power.values())
    if abs(summed - total * total) > 0.02 * total * total:
        raise MeasureError(f"{path}: the devices add up to {math.sqrt(summed):.4g} V rms "
                           f"against a total of {total:.4g} V rms")
    return total, {label: value / summed for label, value in power.items()}


def input_offset(v_outp, v_outn, noise_gain=5.0):
    """Offset referred to the OTA input: |Vod| over the noise gain."""
    return abs(v_outp - v_outn) / noise_gain


def _crossings(time, value, threshold, rising):
    above = value > threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[indices], time[indices + 1]
    v0, v1 = value[indices], value[indices + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def strobe_decisions(time, vod, strobe, decision, threshold):
    """For each STROBE pulse: its rising edge, the differential output there, and
    whether the decision line is high just before STROBE falls."""
    time, vod = _check_series(time, vod, "transient")
    _check_series(time, strobe, "strobe")
    _check_series(time, decision, "decision")
    rises = _crossings(time, strobe, threshold, rising=True)
    falls = _crossings(time, strobe, threshold, rising=False)
    if len(rises) == 0:
        raise MeasureError("STROBE never rises")

    results = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"STROBE rising at {rise:.4g} s never falls")
        before_fall = later[0] - 0.01 * (later[0] - rise)
        level = np.interp(before_fall, time, decision)
        results.append((float(rise), float(np.interp(rise, time, vod)), bool(level > threshold)))
    return results
