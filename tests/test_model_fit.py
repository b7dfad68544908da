"""Model fit tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from postherm import model_fit, model_records
from postherm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TEMPERATURE = np.arange(0.0, 71.0)


def write(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# sensing core

def test_sense_fit_recovers_a_cubic_about_37_c():
    dt = TEMPERATURE - 37
    vsense = 0.1875 - 0.73e-3 * dt - 9e-8 * dt ** 2 + 4e-10 * dt ** 3
    fitted = model_fit.sense_fit(TEMPERATURE, vsense)
    assert fitted["vsense0"] == pytest.approx(0.1875, rel=1e-9)
    assert fitted["sense_slope"] == pytest.approx(-0.73e-3, rel=1e-6)
    assert fitted["sense_curvature"] == pytest.approx(-9e-8, rel=1e-4)
    assert fitted["sense_cubic"] == pytest.approx(4e-10, rel=1e-3)


def test_sense_fit_needs_its_centre_inside_the_sweep():
    with pytest.raises(MeasureError):
        model_fit.sense_fit(np.arange(40.0, 71.0), np.linspace(0.2, 0.18, 31))


def test_polynomial_with_too_few_points_fails():
    with pytest.raises(MeasureError):
        model_fit.polynomial_about(np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]), 1.0, 3)


def test_supply_sensitivity_of_a_line():
    supply = np.linspace(0.775, 0.825, 11)
    sensitivity = model_fit.supply_sensitivity(supply, 0.19 + 0.07 * (supply - 0.8), 0.8)
    assert sensitivity == pytest.approx(0.07, rel=1e-9)
    falling = model_fit.supply_sensitivity(supply, 0.19 - 0.05 * (supply - 0.8), 0.8)
    assert falling == pytest.approx(-0.05, rel=1e-9)


def test_supply_sweep_short_of_the_reach_fails():
    supply = np.linspace(0.79, 0.81, 5)
    with pytest.raises(MeasureError):
        model_fit.supply_sensitivity(supply, 0.19 + 0.07 * supply, 0.8)


def test_source_resistance_from_a_nested_sweep():
    # 1 nA either way at each temperature, 230 kOhm falling 0.4 % a degree
    resistance = 230e3 * (1 - 4e-3 * (TEMPERATURE - 37))
    levels = np.tile([-1e-9, 0.0, 1e-9], len(TEMPERATURE))
    vsense = np.repeat(0.19 - 0.7e-3 * TEMPERATURE, 3) + levels * np.repeat(resistance, 3)
    slopes = model_fit.nested_slopes(levels, vsense, len(TEMPERATURE))
    assert slopes == pytest.approx(resistance, rel=1e-6)
    value, coefficient = model_fit.temperature_law(TEMPERATURE, slopes)
    assert value == pytest.approx(230e3, rel=1e-6)
    assert coefficient == pytest.approx(-4e-3, rel=1e-6)


def test_source_resistance_from_two_sweeps():
    # 1 nA drawn in one sweep and given in the other, 230 kOhm falling 0.4 % a degree
    resistance = 230e3 * (1 - 4e-3 * (TEMPERATURE - 37))
    open_circuit = 0.19 - 0.7e-3 * TEMPERATURE
    low = open_circuit - 1e-9 * resistance
    high = open_circuit + 1e-9 * resistance
    slopes = model_fit.paired_slopes(TEMPERATURE, low, TEMPERATURE, high, 2e-9)
    assert slopes == pytest.approx(resistance, rel=1e-6)
    # the sweeps swapped give the negative resistance, which the fit refuses
    assert model_fit.paired_slopes(TEMPERATURE, high, TEMPERATURE, low, 2e-9) == \
        pytest.approx(-resistance, rel=1e-6)


def test_two_sweeps_over_other_points_or_a_missing_one_fail():
    values = np.zeros(len(TEMPERATURE))
    with pytest.raises(MeasureError):
        model_fit.paired_slopes(TEMPERATURE, values, TEMPERATURE + 1, values, 2e-9)
    with pytest.raises(MeasureError):
        model_fit.paired_slopes(TEMPERATURE, values, TEMPERATURE[:-1], values[:-1], 2e-9)
    with pytest.raises(MeasureError):
        model_fit.paired_slopes(TEMPERATURE, values, np.array([]), np.array([]), 2e-9)


def test_nested_sweep_with_missing_rows_or_mixed_levels_fails():
    levels = np.tile([-1e-9, 1e-9], 71)
    with pytest.raises(MeasureError):
        model_fit.nested_slopes(levels[:-1], np.zeros(141), 71)
    mixed = levels.copy()
    mixed[5] = 2e-9
    with pytest.raises(MeasureError):
        model_fit.nested_slopes(mixed, np.zeros(142), 71)


def test_temperature_law_refuses_a_negative_value():
    with pytest.raises(MeasureError):
        model_fit.temperature_law(TEMPERATURE, -1e6 * np.ones_like(TEMPERATURE))


# feedback network

def test_branch_resistance_keeps_ohms_and_sign():
    drive = np.array([-0.01, 0.01])
    current = drive / 10e6
    resistance = model_fit.branch_resistances(drive, 0.1875 + drive, np.full(2, 0.1875), current, 1)
    assert resistance[0] == pytest.approx(10e6, rel=1e-9)
    with pytest.raises(MeasureError):
        model_fit.branch_resistances(drive, 0.1875 + drive, np.full(2, 0.1875), -current, 1)


# amplifier

def one_pole(gain, pole, frequency):
    return gain / (1 + 1j * frequency / pole)


def test_open_loop_gain_and_unity_gain_frequency():
    frequency = np.logspace(0, 8, 161)
    vid = np.full(frequency.shape, 1e-3 + 0j)
    gain, crossing = model_fit.open_loop(frequency, one_pole(1300, 200.0, frequency) * vid, vid)
    assert gain == pytest.approx(1300, rel=1e-3)
    assert crossing == pytest.approx(260e3, rel=0.01)


def test_open_loop_with_swapped_sign_fails():
    frequency = np.logspace(0, 8, 161)
    vid = np.full(frequency.shape, 1e-3 + 0j)
    with pytest.raises(MeasureError):
        model_fit.open_loop(frequency, -one_pole(1300, 200.0, frequency) * vid, vid)


def test_open_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 61)
    vid = np.full(frequency.shape, 1e-3 + 0j)
    with pytest.raises(MeasureError):
        model_fit.open_loop(frequency, one_pole(1300, 200.0, frequency) * vid, vid)


def test_input_referred_by_the_noise_gain_and_loop_gain():
    assert model_fit.input_referred(5e-3, 10e6, 40e6, 1000) == pytest.approx(5e-3 * 0.201, rel=1e-12)


def test_closed_loop_gain():
    assert model_fit.closed_loop_gain(10e6, 40e6, 1e12) == pytest.approx(4.0, rel=1e-9)
    assert model_fit.closed_loop_gain(10e6, 40e6, 1000) == pytest.approx(800 / 201, rel=1e-12)
    assert model_fit.closed_loop_gain(40e6, 10e6, 1e12) == pytest.approx(0.25, rel=1e-9)


def residuals(offset, step, half, codes=np.arange(32)):
    return offset + step * (codes - 15.5) + half


def test_trim_fit_recovers_offset_step_and_half():
    codes = np.arange(32)
    fitted = model_fit.trim_fit(codes, residuals(-0.2e-3, 0.6e-3, 0.3e-3), residuals(-0.2e-3, 0.6e-3, 0))
    assert fitted["offset"] == pytest.approx(-0.2e-3, rel=1e-9)
    assert fitted["trim_step"] == pytest.approx(0.6e-3, rel=1e-9)
    assert fitted["half_step"] == pytest.approx(0.3e-3, rel=1e-9)


def test_trim_fit_keeps_a_falling_step_negative():
    codes = np.arange(32)
    fitted = model_fit.trim_fit(codes, residuals(0.1e-3, -0.5e-3, 0.25e-3), residuals(0.1e-3, -0.5e-3, 0))
    assert fitted["trim_step"] == pytest.approx(-0.5e-3, rel=1e-9)


def test_trim_sweep_with_a_false_step_fails():
    codes = np.arange(32)
    jumped = residuals(0, 0.6e-3, 0.3e-3) + np.where(codes >= 20, 0.6e-3, 0)
    with pytest.raises(MeasureError):
        model_fit.trim_fit(codes, jumped, residuals(0, 0.6e-3, 0))


def test_trim_drift_over_temperature():
    step = 0.6e-3 * (1 + 2.3e-3 * (TEMPERATURE - 37))
    middle = 0.15e-3 + 0.4e-6 * (TEMPERATURE - 37)
    low, high = middle - 15.5 * step, middle + 15.5 * step
    at_centre, coefficient, middle_at, middle_slope = model_fit.trim_drift(TEMPERATURE, low, high)
    assert at_centre == pytest.approx(0.6e-3, rel=1e-9)
    assert coefficient == pytest.approx(2.3e-3, rel=1e-6)
    assert middle_at == pytest.approx(0.15e-3, rel=1e-9)
    assert middle_slope == pytest.approx(0.4e-6, rel=1e-6)


def test_trim_span_takes_the_smaller_reach_either_way():
    # reaches 15.5 x 0.6 mV -/+ the 0.5 mV offset: 8.8 mV at code 0 and 9.8 mV at code 31, then swapped
    assert model_fit.trim_span(0.5e-3, 0.6e-3, 0.0) == pytest.approx(8.8e-3, rel=1e-9)
    assert model_fit.trim_span(-0.5e-3, 0.6e-3, 0.0) == pytest.approx(8.8e-3, rel=1e-9)
    assert model_fit.trim_span(0.0, 0.6e-3, 0.3e-3) == pytest.approx(9.0e-3, rel=1e-9)


def test_compression_fit_recovers_its_terms():
    vod = np.linspace(-0.2, 0.2, 41)
    swing, gain = 0.6, 1000.0
    vid = -0.4e-3 + swing / gain * np.arctanh(vod / swing) + 1e-3 * vod ** 2 + 0.03 * vod ** 3
    offset, square, cube, residual = model_fit.compression_fit(vod[::-1], vid[::-1], gain, swing)
    assert offset == pytest.approx(0.4e-3, rel=1e-6)
    assert square == pytest.approx(1e-3, rel=1e-6)
    assert cube == pytest.approx(0.03, rel=1e-6)
    assert residual < 1e-12


def test_compression_that_expands_or_folds_keeps_the_offset_alone():
    vod = np.linspace(-0.2, 0.2, 41)
    linear = 0.6 / 1000 * np.arctanh(vod / 0.6)
    for extra in (-0.03 * vod ** 3, 0.05 * vod ** 2 + 1e-3 * vod ** 3):
        offset, square, cube, residual = model_fit.compression_fit(vod, linear - 0.2e-3 + extra,
                                                                   1000.0, 0.6)
        assert (square, cube) == (0.0, 0.0)
        assert offset == pytest.approx(0.2e-3 - np.mean(extra), rel=1e-9)
        assert residual == pytest.approx(np.max(np.abs(extra - np.mean(extra))), rel=1e-9)


def test_compression_of_a_garbled_transfer_fails():
    vod = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError):
        model_fit.compression_fit(vod, np.full(40, 1e-3), 1000.0, 0.6)
    with pytest.raises(MeasureError):
        model_fit.compression_fit(vod * 4, vod, 1000.0, 0.6)


# comparator

def test_threshold_from_the_bisection_log():
    decisions = model_fit.parse_decisions((CASES / "model_bisection.log").read_text())
    assert len(decisions) == 10
    # highest low -0.00015625, lowest high -0.000140625
    assert model_fit.threshold(decisions) == pytest.approx(-0.0001484375, rel=1e-9)
    assert model_fit.threshold(decisions[::-1]) == pytest.approx(-0.0001484375, rel=1e-9)


def test_garbled_bisection_line_fails():
    with pytest.raises(MeasureError):
        model_fit.parse_decisions((CASES / "model_bisection_garbled.log").read_text())


def test_threshold_needs_both_decisions_in_order():
    with pytest.raises(MeasureError):
        model_fit.threshold([(-1e-3, 0.0), (1e-3, 0.0)])
    with pytest.raises(MeasureError):
        model_fit.threshold([(-1e-3, 1.0), (1e-3, 0.0)])
    with pytest.raises(MeasureError):
        model_fit.threshold([(-1e-3, 0.0), (0.0, 0.5), (1e-3, 1.0)])


def test_latch_fit_recovers_both_time_constants():
    tau, latch, width = 0.3e-9, 20e-9, 0.1
    slow = tau * math.log(width / 1e-3) + latch * math.log(2)
    fast = tau * math.log(width / 10e-3) + latch * math.log(2)
    assert model_fit.latch_fit(slow, fast, width) == pytest.approx((tau, latch), rel=1e-9)


def test_latch_fit_refuses_swapped_missing_or_short_times():
    with pytest.raises(MeasureError):
        model_fit.latch_fit(13.2e-9, 13.8e-9, 0.1)
    with pytest.raises(MeasureError):
        model_fit.latch_fit(13.8e-9, 0.0, 0.1)
    with pytest.raises(MeasureError):
        model_fit.latch_fit(2e-9, 1e-9, 0.1)


def test_decision_time_from_the_log():
    text = (CASES / "model_bisection.log").read_text()
    assert model_fit.log_figures(text, ["decision_time_s"]) == {"decision_time_s": 1.23051e-8}


# comparison

def test_slope_error_in_percent():
    assert model_fit.slope_error_pct(2.9e-3, 2.8e-3) == pytest.approx(100 / 28, rel=1e-9)
    assert model_fit.slope_error_pct(2.7e-3, 2.8e-3) == pytest.approx(100 / 28, rel=1e-9)
    assert model_fit.slope_error_pct(-2.8e-3, 2.8e-3) == pytest.approx(200, rel=1e-9)


def test_slope_error_without_a_transistor_slope_fails():
    with pytest.raises(MeasureError):
        model_fit.slope_error_pct(2.8e-3, 0.0)
    with pytest.raises(MeasureError):
        model_fit.slope_error_pct(float("nan"), 2.8e-3)


# runs

def test_log_figures_refuse_missing_repeated_or_garbled_values():
    with pytest.raises(MeasureError):
        model_fit.log_figures("vsense_op = 0.1875\n", ["vsense_op", "vg_op"])
    with pytest.raises(MeasureError):
        model_fit.log_figures("vsense_op = 0.1875\nvsense_op = 0.19\n", ["vsense_op"])
    with pytest.raises(MeasureError):
        model_fit.log_figures("vsense_op = nope\n", ["vsense_op"])


def test_common_mode_far_from_vref_fails():
    table = {"v(outp)": np.array([0.25]), "v(outn)": np.array([0.20]), "v(vref)": np.array([0.1875])}
    with pytest.raises(MeasureError):
        model_fit.check_common_mode(table, "test")
    table["v(outp)"] = np.array([0.18])
    model_fit.check_common_mode(table, "test")


def test_supply_current_at_37_c(tmp_path):
    times = np.linspace(0, 200e-6, 201)
    write(tmp_path / "supply_tran.dat", ["time", "i(vsup)", "v(outp)", "v(outn)", "v(vref)"],
          [times, np.full_like(times, -1.1e-6), *[np.full_like(times, 0.1875)] * 3])
    current = 1e-6 * (1 + 5e-3 * (TEMPERATURE - 37))
    write(tmp_path / "supply_temp.dat", ["temp-sweep", "i(vsup)", "v(outp)", "v(outn)", "v(vref)"],
          [TEMPERATURE, -current, *[np.full_like(TEMPERATURE, 0.1875)] * 3])
    fitted = model_fit.fit_supply(tmp_path, {"temp": 57.0})
    assert fitted["idd_tc"] == pytest.approx(5e-3, rel=1e-6)
    assert fitted["idd0"] == pytest.approx(1.0e-6, rel=1e-6)


def test_supply_current_that_disagrees_with_the_transient_fails(tmp_path):
    times = np.linspace(0, 200e-6, 201)
    write(tmp_path / "supply_tran.dat", ["time", "i(vsup)", "v(outp)", "v(outn)", "v(vref)"],
          [times, np.full_like(times, -2e-6), *[np.full_like(times, 0.1875)] * 3])
    write(tmp_path / "supply_temp.dat", ["temp-sweep", "i(vsup)", "v(outp)", "v(outn)", "v(vref)"],
          [TEMPERATURE, np.full_like(TEMPERATURE, -1e-6), *[np.full_like(TEMPERATURE, 0.1875)] * 3])
    with pytest.raises(MeasureError):
        model_fit.fit_supply(tmp_path, {"temp": 37.0})


def test_model_card_names_every_parameter():
    card = model_fit.model_card({"gain0": 1293.6, "offset": -1.5e-4})
    assert card.splitlines() == [".model postherm_fit postherm_analog", "+ gain0=1293.6", "+ offset=-0.00015"]


def test_deck_with_an_unset_path_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("* probe\n.include $SIGNOFF_HEADER\n.include $MODEL_LIBRARY\n.end\n")
    monkeypatch.setattr(model_fit, "DECKS", decks)
    settings = {key: "x" for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "MODEL_CARD", "MODEL_OSDI", "ROOT")}
    with pytest.raises(MeasureError):
        model_fit.write_deck("probe", tmp_path, settings)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_fit.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# records

def test_transfer_figures_of_a_straight_line():
    temperature = np.round(np.arange(0, 701) * 0.1, 6)
    figures = model_records.transfer_figures(temperature, -0.1 + 2.9e-3 * temperature)
    assert figures["slope_mv_per_c"] == pytest.approx(2.9, rel=1e-9)
    assert figures["deviation_0_70_c"] == pytest.approx(0, abs=1e-9)
    assert figures["vod_0c_mv"] == pytest.approx(-100, rel=1e-9)
    assert figures["vod_70c_mv"] == pytest.approx(103, rel=1e-9)


def test_csv_says_it_is_generated():
    text = model_records.csv_text("tt", np.array([0.0, 0.1]), np.array([-0.1, -0.0997]), "abc1234")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by python3 -m postherm.model_records")
    assert lines[1:] == ["temp_c,vod_mv", "0.0,-100.000000", "0.1,-99.700000"]


def test_join_keeps_sections_without_their_generated_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "ROOT", tmp_path)
    (tmp_path / "model_records_transfer.md").write_text("<!-- generated by a -->\n\n## Transfer\n\nbody\n")
    (tmp_path / "model_records_calibration.md").write_text("<!-- generated by b -->\n## Calibration\n")
    sections = model_records.sections_in(Path("."))
    assert sections == ["model_records_transfer.md", "model_records_calibration.md"]
    assert model_records.join("records.md", sections) == 0
    text = (tmp_path / "records.md").read_text()
    assert text.startswith("<!-- generated by python3 -m postherm.model_records join")
    assert text.count("<!-- generated") == 1
    assert text.index("## Transfer") < text.index("## Calibration")


def test_join_of_a_missing_or_unmarked_section_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        model_records.join("records.md", ["absent.md"])
    (tmp_path / "plain.md").write_text("## Written by hand\n")
    with pytest.raises(MeasureError):
        model_records.join("records.md", ["plain.md"])
    with pytest.raises(MeasureError):
        model_records.join("records.md", [])


def test_join_moves_a_titled_section_one_level_down(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "ROOT", tmp_path)
    (tmp_path / "model_records_calibration.md").write_text(
        "<!-- Generated by another tool; do not edit. -->\n# Calibration\n\n## Runs\n\n```\n# kept\n```\n")
    assert model_records.join("records.md", ["model_records_calibration.md"]) == 0
    lines = (tmp_path / "records.md").read_text().splitlines()
    assert "## Calibration" in lines and "### Runs" in lines and "# kept" in lines
    assert [line for line in lines if line.startswith("# ")] == ["# Model records", "# kept"]
