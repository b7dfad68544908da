"""Logic supply current on synthetic runs"""

import numpy as np
import pytest

from postherm import logic_current
from postherm.measure import MeasureError

VDD = 0.8
PERIOD = 1e-6
SETTLE = 2e-6
START = 5e-6
RESET_CYCLES = 2
SPIKE = 2e-9


STEP = 1e-9


def square(time, start, width):
    """1 over a whole number of steps from start, so that every pulse has the same area."""
    first = round(start / STEP)
    pulse = np.zeros_like(time)
    pulse[first:first + round(width / STEP)] = 1.0
    return pulse


def run(reset_leakage=20e-9, run_leakage=25e-9, reset_charge=40e-15, calibration_charge=150e-15,
        run_charge=60e-15, calibration_cycles=28, run_cycles=3, release=True):
    """A run with known figures: each rising edge draws its cycle's charge as a 2 ns pulse, and
    the calibration leaks as much as the larger of reset and run."""
    cycles = RESET_CYCLES + (calibration_cycles + run_cycles if release else 0)
    stop = START + cycles * PERIOD + SETTLE + 3e-6
    time = np.arange(round(stop / STEP) + 1) * STEP
    clk = np.zeros_like(time)
    current = np.full_like(time, reset_leakage)
    rst_n = np.zeros_like(time)
    done = np.zeros_like(time)
    release_at = START + RESET_CYCLES * PERIOD - PERIOD / 4
    done_at = release_at + (calibration_cycles - 0.5) * PERIOD
    if release:
        rst_n[time >= release_at] = VDD
        done[time >= done_at] = VDD
        current[time >= release_at] = max(reset_leakage, run_leakage)
        current[time >= done_at] = run_leakage
    for index in range(cycles):
        edge = START + index * PERIOD
        clk += VDD * square(time, edge, PERIOD / 2)
        per_cycle = reset_charge if edge < release_at else (
            calibration_charge if edge < done_at else run_charge)
        current += per_cycle / SPIKE * square(time, edge, SPIKE)
    return time, current, clk, rst_n, done


def figures(**settings):
    return logic_current.state_currents(*run(**settings), VDD, PERIOD, SETTLE)


# known answers

def test_charge_of_a_known_pulse():
    time = np.arange(10001) * STEP
    current = 1e-9 + 2e-3 * square(time, 4e-6, 1e-6)
    assert logic_current.charge(time, current, 2e-6, 8e-6) == pytest.approx(6e-15 + 2e-9, rel=1e-3)
    assert logic_current.mean_current(time, current, 0.5e-6, 3.5e-6) == pytest.approx(1e-9)


def test_figures_of_a_whole_run():
    result = figures()
    assert result["reset_leakage"] == pytest.approx(20e-9, rel=1e-3)
    assert result["run_leakage"] == pytest.approx(25e-9, rel=1e-3)
    assert result["reset_charge"] == pytest.approx(40e-15, rel=0.02)
    assert result["calibration_charge"] == pytest.approx(150e-15, rel=0.02)
    assert result["run_charge"] == pytest.approx(60e-15, rel=0.02)
    assert (result["reset_cycles"], result["calibration_cycles"], result["run_cycles"]) == (2, 28, 3)
    assert result["run"] == pytest.approx(25e-9 + 60e-15 * 32768, rel=1e-3)
    assert result["reset"] == pytest.approx(20e-9 + 40e-15 * 32768, rel=1e-3)


def test_calibration_takes_the_larger_leakage_in_both_orders():
    higher_run = figures(reset_leakage=20e-9, run_leakage=25e-9)
    higher_reset = figures(reset_leakage=25e-9, run_leakage=20e-9)
    for result in (higher_run, higher_reset):
        assert result["calibration"] == pytest.approx(25e-9 + 150e-15 * 32768, rel=1e-3)


def test_reset_only_run_gives_the_reset_figures():
    result = figures(release=False)
    assert set(result) == {"reset_leakage", "reset_charge", "reset_cycles", "reset"}
    assert result["reset_leakage"] == pytest.approx(20e-9, rel=1e-3)
    assert result["reset_charge"] == pytest.approx(40e-15, rel=0.02)


# missing or garbled runs

def test_a_clock_that_never_rises_fails():
    time, current, clk, rst_n, done = run(release=False)
    with pytest.raises(MeasureError, match="never rises"):
        logic_current.state_currents(time, current, 0 * clk, rst_n, done, VDD, PERIOD, SETTLE)


def test_a_wrong_period_fails():
    with pytest.raises(MeasureError, match="apart"):
        logic_current.state_currents(*run(release=False), VDD, 2 * PERIOD, SETTLE)


def test_done_missing_or_too_late_fails():
    time, current, clk, rst_n, done = run()
    with pytest.raises(MeasureError, match="DONE"):
        logic_current.state_currents(time, current, clk, rst_n, 0 * done, VDD, PERIOD, SETTLE)
    with pytest.raises(MeasureError, match="after DONE"):
        figures(run_cycles=1)


def test_garbled_current_fails():
    time, current, clk, rst_n, done = run()
    current[100] = np.nan
    with pytest.raises(MeasureError):
        logic_current.state_currents(time, current, clk, rst_n, done, VDD, PERIOD, SETTLE)
    with pytest.raises(MeasureError):
        logic_current.charge(time, current[:-1], 0, 1e-6)
    with pytest.raises(MeasureError, match="outside"):
        logic_current.charge(time, np.ones_like(time), -1e-6, 1e-6)
