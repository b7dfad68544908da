"""Supply current of the calibration logic in standard cells"""

import math

import numpy as np

from postherm import measure
from postherm.measure import MeasureError

CLOCK_HZ = 32768

# Each cycle is counted from a quarter period before its rising edge, inside the clock's low
# phase, when the logic is quiet.
QUIET = 0.25


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the simulator's own
    points, with both ends interpolated."""
    time, current = measure._check_series(time, current, "supply current")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s outside the run {time[0]:.6g}..{time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def mean_current(time, current, start, stop):
    return charge(time, current, start, stop) / (stop - start)


def cycle_charge(time, current, edges, period, leakage):
    """Charge per cycle above leakage, over whole cycles around the given rising edges."""
    if len(edges) == 0:
        raise MeasureError("no clock cycle to measure")
    start = edges[0] - QUIET * period
    stop = edges[-1] + (1 - QUIET) * period
    return (charge(time, current, start, stop) - leakage * (stop - start)) / len(edges)


def state_currents(time, current, clk, rst_n, done, vdd, period, settle, clock_hz=CLOCK_HZ):
    """Leakage, charge per cycle and current at clock_hz in reset, calibration and run.

    current is the logic's supply current (positive into the logic). The run starts in reset
    with the clock stopped, clocks a few cycles in reset, releases RST_N, runs the calibration
    to DONE and a few cycles after it, and ends with the clock stopped. Without a release, only
    the reset figures are returned."""
    time, current = measure._check_series(time, current, "supply current")
    if not period > 0 or not settle > 0 or not vdd > 0:
        raise MeasureError("period, settling time and supply must be positive")
    edges = measure._crossings(time, np.asarray(clk, dtype=float), vdd / 2, rising=True)
    if len(edges) == 0:
        raise MeasureError("the clock never rises")
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasureError(f"clock edges are not {period:.4g} s apart")

    # reset, clock stopped, then clocked
    figures = {}
    reset_leakage = mean_current(time, current, settle, edges[0] - QUIET * period)
    releases = measure._crossings(time, np.asarray(rst_n, dtype=float), vdd / 2, rising=True)
    reset_edges = edges[edges < releases[0]] if len(releases) else edges
    figures["reset_leakage"] = reset_leakage
    figures["reset_charge"] = cycle_charge(time, current, reset_edges, period, reset_leakage)
    figures["reset_cycles"] = len(reset_edges)
    if len(releases) == 0:
        figures["reset"] = reset_leakage + figures["reset_charge"] * clock_hz
        return figures
    if len(releases) > 1:
        raise MeasureError("RST_N is released more than once")

    # run, clock stopped after its last cycle
    done_rises = measure._crossings(time, np.asarray(done, dtype=float), vdd / 2, rising=True)
    if len(done_rises) != 1 or done_rises[0] < releases[0]:
        raise MeasureError(f"DONE rises {len(done_rises)} times, not once after the release")
    run_start = edges[-1] + (1 - QUIET) * period + settle
    run_leakage = mean_current(time, current, run_start, time[-1])

    # calibration, from the release to the edge that raises DONE
    calibration_edges = edges[(edges > releases[0]) & (edges < done_rises[0])]
    run_edges = edges[edges > done_rises[0]]
    if len(run_edges) < 2:
        raise MeasureError(f"{len(run_edges)} clock cycles after DONE, need two")
    worst_leakage = max(reset_leakage, run_leakage)
    figures["run_leakage"] = run_leakage
    figures["calibration_charge"] = cycle_charge(time, current, calibration_edges, period, worst_leakage)
    figures["calibration_cycles"] = len(calibration_edges)
    figures["run_charge"] = cycle_charge(time, current, run_edges, period, run_leakage)
    figures["run_cycles"] = len(run_edges)

    # currents at the host's clock, the calibration against the larger leakage
    figures["reset"] = reset_leakage + figures["reset_charge"] * clock_hz
    figures["calibration"] = worst_leakage + figures["calibration_charge"] * clock_hz
    figures["run"] = run_leakage + figures["run_charge"] * clock_hz
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures
