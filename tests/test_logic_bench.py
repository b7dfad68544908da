"""Calibration logic bench checks on synthetic runs"""

import time
from pathlib import Path

import numpy as np
import pytest

from postherm import calibration_record as record
from postherm import logic_bench as bench
from postherm import spice_run
from postherm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
P = bench.PERIOD
VDD = 0.8
PARAMETERS = {"offset": 0.0, "trim_step": 0.52e-3, "half_step": 0.26e-3}
BAND = 283e-6
LSB = PARAMETERS["trim_step"]
HALF_STEP = PARAMETERS["half_step"]


def setup():
    return bench.Setup(VDD, 37.0, dict(PARAMETERS), {})


def lines_at(code):
    return [VDD] * code + [0.0] * (31 - code)


# model parameters

def test_parameters_read_from_the_model_text():
    values = bench.model_parameters((CASES / "logic_model.va").read_text())
    assert values == {"offset": 0.0, "trim_step": 0.52e-3, "half_step": -0.26e-3, "gain0": 2000.0}


def test_parameters_of_the_project_model_include_the_trim():
    values = bench.model_parameters((bench.ROOT / bench.MODEL_SOURCE).read_text())
    assert values["trim_step"] > 0
    assert "half_step" in values


@pytest.mark.parametrize("text", [
    "parameter real offset = 0.0;\nparameter real half_step = 0.26e-3;\n",
    "parameter real offset = 0.0;\nparameter real trim_step = 0.52e-3x;\nparameter real half_step = 1;\n",
    "parameter real offset = 0.0;\nparameter real trim_step = 0.5e-3\nparameter real half_step = 1;\n",
    "parameter real offset = 0.0;\nparameter real trim_step = -0.5e-3;\nparameter real half_step = 1;\n",
    "",
])
def test_missing_or_garbled_parameters_fail(text):
    with pytest.raises(MeasureError):
        bench.model_parameters(text)


# clock and reset sources

def test_clock_edges_without_jitter_sit_on_the_period():
    edges = bench.clock_edges(40 * P, duty=0.25)
    assert len(edges) == 40
    for index, (rise, fall) in enumerate(edges):
        assert rise == pytest.approx(bench.FIRST_EDGE + index * P, abs=1e-12)
        assert fall - rise == pytest.approx(0.25 * P, abs=1e-12)


def test_jitter_moves_every_edge_within_its_bound_and_repeats_with_its_seed():
    stop = 400 * P
    nominal = np.array(bench.clock_edges(stop))
    moved = np.array(bench.clock_edges(stop, jitter=1e-6, seed=7))
    shifts = moved - nominal
    for column in (0, 1):
        assert np.max(np.abs(shifts[:, column])) <= 1e-6
        assert np.max(shifts[:, column]) > 0.9e-6 and np.min(shifts[:, column]) < -0.9e-6
        assert abs(np.mean(shifts[:, column])) < 0.2e-6
    assert np.all(moved[:, 1] > moved[:, 0])
    assert np.array_equal(moved, np.array(bench.clock_edges(stop, jitter=1e-6, seed=7)))
    assert not np.array_equal(moved, np.array(bench.clock_edges(stop, jitter=1e-6, seed=8)))


@pytest.mark.parametrize("settings", [{"duty": 0.0}, {"duty": 1.0}, {"jitter": 1e-6},
                                      {"duty": 0.25, "jitter": 4e-6, "seed": 1}])
def test_impossible_clocks_fail(settings):
    with pytest.raises(ValueError):
        bench.clock_edges(40 * P, **settings)


def test_clock_points_rise_then_fall():
    points = bench.clock_points([(1e-6, 2e-6)], VDD)
    assert points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + bench.EDGE, VDD), (2e-6, VDD),
                      (2e-6 + bench.EDGE, 0.0)]


def test_pwl_refuses_times_that_do_not_rise():
    assert bench.pwl([(0.0, 0.0), (1e-6, 0.8)]) == "pwl(0 0 1e-06 0.8)"
    with pytest.raises(ValueError):
        bench.pwl([(0.0, 0.0), (1e-6, 0.8), (1e-6, 0.0)])


@pytest.mark.parametrize("bit", range(5))
def test_reset_pulse_falls_inside_its_bit_and_releases_in_a_low_phase(bit):
    first, pulse = bench.reset_intervals(bench.Case("reset", 0.0, reset_bit=bit))
    assert first == (0.0, pytest.approx(bench.FIRST_EDGE + 3.75 * P))

    # Edge n after the first release lies at 3 + n periods from the first edge.
    position = 4 - bit
    trial = bench.FIRST_EDGE + (6 + 3 * position) * P
    capture = bench.FIRST_EDGE + (9 + 3 * position) * P
    assert trial + P < pulse[0] < pulse[1] < capture - P
    assert pulse[0] == pytest.approx(trial + 1.25 * P)
    assert pulse[1] - pulse[0] == pytest.approx(0.5 * P)
    phase = ((pulse[1] - bench.FIRST_EDGE) / P) % 1
    assert 0.5 < phase < 1.0


def test_reset_of_an_unknown_bit_fails():
    with pytest.raises(ValueError):
        bench.reset_intervals(bench.Case("reset", 0.0, reset_bit=5))


def test_reset_points_pull_low_then_release():
    points = bench.reset_points([(0.0, 1e-6), (3e-6, 4e-6)], VDD)
    assert points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + bench.EDGE, VDD), (3e-6, VDD),
                      (3e-6 + bench.EDGE, 0.0), (4e-6, 0.0), (4e-6 + bench.EDGE, VDD)]


def test_stop_leaves_room_after_done():
    case = bench.Case("reset", 0.0, reset_bit=0)
    release = bench.reset_intervals(case)[-1][1]
    assert bench.stop_time(case) == pytest.approx(release + 33 * P)


# decks

def test_case_deck_sets_the_offset_from_the_trim_step_and_loads_the_logic():
    deck = bench.case_deck(bench.Case("offset_m2.00", -2.0), setup(), root=Path("/project"))
    assert ".model postherm postherm_analog offset=-0.00104" in deck
    assert 'sim_args=["postherm_cal.vvp"]' in deck
    assert "/project" not in deck.split("pre_osdi")[0]
    assert "pre_osdi /project/build/model/postherm.osdi" in deck
    assert "set num_threads=1" in deck
    assert "in_low=0.4 in_high=0.4" in deck
    assert "RCLK clock_source clk 10k" in deck and "RRST reset_source rst_n 10k" in deck
    model_line = next(line for line in deck.splitlines() if line.startswith("N1 "))
    nodes = model_line.split()[1:-1]
    assert nodes[:7] == ["vdd", "0", "vref", "preset", "cal", "eq_line", "strobe"]
    assert nodes[7:38] == bench.LINES
    assert nodes[38:] == ["half", "cmp", "outp", "outn", "vsense"]


def test_slope_deck_holds_code_16_with_half_high():
    deck = bench.slope_deck(setup(), root=Path("/project"))
    model_line = next(line for line in deck.splitlines() if line.startswith("N1 "))
    nodes = model_line.split()[1:-1]
    assert nodes[3:7] == ["vlow"] * 4
    assert nodes[7:38].count("vhigh") == 16 and nodes[7:23] == ["vhigh"] * 16
    assert nodes[38] == "vhigh"
    assert "dc temp 36 38 1" in deck


# measurements

def test_crossings_interpolate_and_keep_directions_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.8, 0.8, 0.0, 0.0])
    assert bench.crossings(time, value, 0.2, rising=True) == pytest.approx([0.25])
    assert bench.crossings(time, value, 0.2, rising=False) == pytest.approx([2.75])
    with pytest.raises(MeasureError):
        bench.crossings(time, value[:3], 0.2, rising=True)


def test_levels_split_at_20_and_80_percent():
    assert bench.level(0.15, VDD) == 0
    assert bench.level(0.65, VDD) == 1
    assert bench.level(0.17, VDD) is None
    assert bench.level(0.63, VDD) is None
    with pytest.raises(MeasureError):
        bench.level(float("nan"), VDD)


def test_mid_rail_names_only_the_middle_lines():
    samples = {"cal": 0.79, "strobe": 0.4, "t3": 0.01, "done": 0.2}
    assert bench.mid_rail(samples, VDD) == ["strobe", "done"]
    with pytest.raises(MeasureError):
        bench.mid_rail({}, VDD)


@pytest.mark.parametrize("code", [0, 1, 13, 30, 31])
def test_thermometer_code_counts_the_high_lines(code):
    assert bench.thermometer_code(lines_at(code), VDD) == (code, None)


def test_thermometer_code_refuses_a_bubble_and_a_mid_rail_line():
    bubbled = lines_at(13)
    bubbled[5] = 0.0
    code, problem = bench.thermometer_code(bubbled, VDD)
    assert code is None and "not a thermometer code" in problem
    middle = lines_at(13)
    middle[20] = 0.4
    code, problem = bench.thermometer_code(middle, VDD)
    assert code is None and problem == "mid-rail t20"


@pytest.mark.parametrize("values", [lines_at(13)[:30], lines_at(13) + [0.0], ["x"] * 31])
def test_thermometer_code_of_missing_or_garbled_lines_fails(values):
    with pytest.raises(MeasureError):
        bench.thermometer_code(values, VDD)


def test_residual_inside_the_span():
    # 1 mV is 1.923 LSB: code 13 leaves -0.077 LSB with HALF high
    passed, residual, side = bench.residual_check(1.0e-3, 13, 1, LSB, HALF_STEP)
    assert passed and side == "inside"
    assert residual == pytest.approx(-0.04e-3 / 0.52e-3)
    assert not bench.residual_check(1.0e-3, 14, 1, LSB, HALF_STEP)[0]
    assert not bench.residual_check(1.0e-3, 12, 1, LSB, HALF_STEP)[0]
    assert not bench.residual_check(1.0e-3, 13, 0, LSB, HALF_STEP)[0]
    assert not bench.residual_check(-1.0e-3, 13, 1, LSB, HALF_STEP)[0]


def test_residual_limit_is_half_an_lsb():
    lsb = LSB
    assert bench.residual_check(-0.6 * lsb, 16, 1, LSB, HALF_STEP)[0]
    assert bench.residual_check(-0.4 * lsb, 15, 1, LSB, HALF_STEP)[0]
    assert not bench.residual_check(-1.6 * lsb, 16, 1, LSB, HALF_STEP)[0]
    assert not bench.residual_check(0.1 * lsb, 16, 1, LSB, HALF_STEP)[0]


def test_residual_beyond_the_span_wants_the_facing_end():
    lsb = LSB
    assert bench.residual_check(16.5 * lsb, 0, 1, LSB, HALF_STEP)[:3:2] == (True, "above")
    assert bench.residual_check(16.5 * lsb, 31, 1, LSB, HALF_STEP)[:3:2] == (False, "above")
    assert bench.residual_check(-17.5 * lsb, 31, 1, LSB, HALF_STEP)[:3:2] == (True, "below")
    assert bench.residual_check(-17.5 * lsb, 0, 1, LSB, HALF_STEP)[:3:2] == (False, "below")
    assert bench.residual_check(15.0 * lsb, 0, 1, LSB, HALF_STEP)[2] == "inside"


@pytest.mark.parametrize("code, half", [(32, 1), (-1, 1), (13, None), (None, 1)])
def test_residual_of_no_code_fails(code, half):
    with pytest.raises(MeasureError):
        bench.residual_check(0.0, code, half, LSB, HALF_STEP)
    with pytest.raises(MeasureError):
        bench.residual_check(0.0, 13, 1, 0.0, HALF_STEP)


def test_trim_law_follows_the_temperature():
    parameters = {**PARAMETERS, "tsense0": 37.0, "trim_tc": 2e-3, "offset_tc": -0.4e-6}
    drift, lsb, half_step = bench.trim_law(parameters, 0.0)
    assert drift == pytest.approx(14.8e-6)
    assert lsb == pytest.approx(0.52e-3 * 0.926)
    assert half_step == pytest.approx(0.26e-3 * 0.926)
    assert bench.trim_law(parameters, 37.0) == (0.0, 0.52e-3, 0.26e-3)
    assert bench.trim_law(parameters, 70.0)[1] == pytest.approx(0.52e-3 * 1.066)
    assert bench.trim_law(PARAMETERS, 0.0) == (0.0, 0.52e-3, 0.26e-3)


def test_model_offset_cancels_the_drift():
    parameters = {**PARAMETERS, "tsense0": 37.0, "trim_tc": 2e-3, "offset_tc": -0.4e-6}
    cold = bench.Setup(0.75, 0.0, parameters, {})
    case = bench.Case("offset_p2.00", 2.0)
    assert bench.model_offset(case, cold) == pytest.approx(2.0 * 0.52e-3 * 0.926 - 14.8e-6)
    assert bench.model_offset(case, setup()) == pytest.approx(1.04e-3)
    card = next(line for line in bench.case_deck(case, cold, root=Path("/project")).splitlines()
                if line.startswith(".model postherm "))
    assert float(card.split("offset=")[1]) == pytest.approx(0.94824e-3, rel=1e-6)


def done_run(rises, value_at_done):
    time = np.linspace(0.0, 1e-3, 10001)
    done = np.zeros_like(time)
    for start, stop in rises:
        done[(time >= start) & (time < stop)] = VDD
    differential = np.where(time < 0.5e-3, value_at_done, 0.0)
    return time, done, differential


def test_done_rises_once_and_its_distance_from_the_final_value():
    time, done, differential = done_run([(0.45e-3, 1.1e-3)], 0.5 * BAND)
    count, error = bench.done_check(time, done, differential, 0.1e-3, VDD, BAND)
    assert count == 1
    assert error == pytest.approx(0.5)
    time, done, differential = done_run([(0.45e-3, 1.1e-3)], -2 * BAND)
    assert bench.done_check(time, done, differential, 0.1e-3, VDD, BAND)[1] == pytest.approx(2.0)


def test_done_counts_only_rises_after_the_last_release():
    time, done, differential = done_run([(0.05e-3, 0.08e-3), (0.45e-3, 0.6e-3), (0.7e-3, 1.1e-3)], 0.0)
    assert bench.done_check(time, done, differential, 0.1e-3, VDD, BAND)[0] == 2
    assert bench.done_check(time, done, differential, 0.01e-3, VDD, BAND)[0] == 3
    assert bench.done_check(time, done, differential, 0.8e-3, VDD, BAND) == (0, None)


def synthetic(case, code=17, half=VDD, done_rise=None, at_done=0.0, cmp=0.0):
    """A run's waveforms from the bench's own sources, with every line held."""
    stop = bench.stop_time(case)
    clock = bench.clock_points(bench.clock_edges(stop, case.duty), VDD)
    reset = bench.reset_points(bench.reset_intervals(case), VDD)
    grid = np.unique(np.concatenate([np.arange(0.0, stop, 0.5e-6), [stop],
                                     [when for when, _ in clock + reset]]))
    last_release = bench.reset_intervals(case)[-1][1]
    done_rise = done_rise if done_rise is not None else last_release + 28.2 * P
    data = {"time": grid,
            "v(clk)": np.interp(grid, *zip(*clock)),
            "v(rst_n)": np.interp(grid, *zip(*reset)),
            "v(cmp)": np.full_like(grid, cmp),
            "v(done)": np.where(grid > done_rise, VDD, 0.0),
            "v(outp)": np.where(grid <= done_rise + 1e-6, 0.2 + at_done / 2, 0.2),
            "v(outn)": np.where(grid <= done_rise + 1e-6, 0.2 - at_done / 2, 0.2),
            "v(half)": np.full_like(grid, half)}
    for name in ["preset", "cal", "eq_line", "strobe"]:
        data[f"v({name})"] = np.zeros_like(grid)
    for name, value in zip(bench.LINES, lines_at(code)):
        data[f"v({name})"] = np.full_like(grid, value)
    return data


def failed(checks):
    return [name for name, passed, _ in checks if not passed]


def test_evaluate_passes_a_clean_run():
    case = bench.Case("offset_m2.00", -2.0)
    checks, code, half, residual, error = bench.evaluate(case, synthetic(case), setup(), BAND)
    assert failed(checks) == []
    assert len(checks) == 5 + 2 * 5
    assert (code, half, residual) == (17, 1, pytest.approx(0.0, abs=1e-9))


def test_evaluate_counts_the_captures_of_a_reset_run():
    case = bench.Case("reset_bit2_offset_m2.00", -2.0, reset_bit=2)
    checks, *_ = bench.evaluate(case, synthetic(case), setup(), BAND)
    assert failed(checks) == []
    assert sum(name == "cmp at capture" for name, _, _ in checks) == 7


def test_evaluate_flags_each_fault():
    case = bench.Case("offset_m2.30", -2.3)
    assert failed(bench.evaluate(case, synthetic(case, code=18), setup(), BAND)[0]) == ["residual"]
    assert failed(bench.evaluate(case, synthetic(case, half=0.0), setup(), BAND)[0]) == ["residual"]
    assert failed(bench.evaluate(case, synthetic(case, half=0.4), setup(), BAND)[0]) == [
        "final code", "residual"] + ["lines at capture"] * 5
    assert failed(bench.evaluate(case, synthetic(case, at_done=1.5 * BAND), setup(), BAND)[0]) == [
        "done settled"]
    assert failed(bench.evaluate(case, synthetic(case, cmp=0.4), setup(), BAND)[0]) == [
        "cmp at capture"] * 5
    assert failed(bench.evaluate(case, synthetic(case, done_rise=1.0), setup(), BAND)[0]) == [
        "done once", "done settled"]


def test_evaluate_flags_a_line_mid_rail_at_one_capture_edge():
    case = bench.Case("offset_m2.00", -2.0)
    data = synthetic(case)
    edge = bench.FIRST_EDGE + 15 * P
    window = np.abs(data["time"] - edge) < 2e-6
    data["v(t5)"][window] = 0.4
    checks = bench.evaluate(case, data, setup(), BAND)[0]
    assert failed(checks) == ["lines at capture"]
    assert next(detail for name, passed, detail in checks if not passed).endswith("t5")


def test_evaluate_refuses_a_short_run_and_a_missing_column():
    case = bench.Case("offset_m2.00", -2.0)
    data = synthetic(case)
    short = {name: values[: len(values) // 2] for name, values in data.items()}
    with pytest.raises(bench.BenchError):
        bench.evaluate(case, short, setup(), BAND)
    del data["v(cmp)"]
    with pytest.raises(MeasureError):
        bench.evaluate(case, data, setup(), BAND)


def test_output_slope_from_the_sweep():
    data = {"temp-sweep": np.array([36.0, 37.0, 38.0]),
            "v(outp)": np.array([0.2, 0.2015, 0.203]), "v(outn)": np.array([0.2, 0.1985, 0.197])}
    assert bench.output_slope(data) == pytest.approx(3e-3)
    data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
    assert bench.output_slope(data) == pytest.approx(-3e-3)
    with pytest.raises(MeasureError):
        bench.output_slope({"temp-sweep": data["temp-sweep"], "v(outp)": data["v(outp)"]})
    with pytest.raises(MeasureError):
        bench.output_slope({"temp-sweep": data["temp-sweep"], "v(outp)": data["v(outp)"],
                            "v(outn)": data["v(outp)"]})


# runs

def fake_ngspice(monkeypatch, folder, stdout, returncode=0, data=None, stderr=None, sleep=None):
    """Leave the stand-in's answer in the run folder."""
    folder.mkdir(parents=True)
    (folder / "fake.log").write_text(stdout)
    (folder / "fake.status").write_text(str(returncode))
    if data is not None:
        (folder / "fake.dat").write_text(data)
    if stderr is not None:
        (folder / "fake.err").write_text(stderr)
    if sleep is not None:
        (folder / "fake.sleep").write_text(str(sleep))
    monkeypatch.setattr(spice_run, "NGSPICE", str(CASES / "fake_ngspice.sh"))
    return folder


def test_simulate_refuses_a_logic_image_that_did_not_load(tmp_path, monkeypatch):
    log = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
    folder = fake_ngspice(monkeypatch, tmp_path / "run", log, data="time v(clk)\n0 0\n1e-6 0.8\n",
                          stderr="postherm_cal.vvp: Unable to open input file.\n")
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.simulate("* deck\n", folder, "logic.dat", 10)


def test_simulate_stops_a_waiting_co_simulation_at_once(tmp_path, monkeypatch):
    folder = fake_ngspice(monkeypatch, tmp_path / "run", "", stderr="postherm_cal.vvp: Unable to open input file.\n",
                          sleep=20)
    started = time.monotonic()
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.simulate("* deck\n", folder, "logic.dat", 15)
    assert time.monotonic() - started < 3


def test_simulate_fails_a_run_past_its_bound(tmp_path, monkeypatch):
    folder = fake_ngspice(monkeypatch, tmp_path / "run", "", data="time v(clk)\n0 0\n1e-6 0.8\n", sleep=20)
    started = time.monotonic()
    with pytest.raises(bench.BenchError, match="no result within 1 s"):
        bench.simulate("* deck\n", folder, "logic.dat", 1)
    assert time.monotonic() - started < 3


def test_simulate_refuses_an_exit_status_and_a_missing_or_garbled_file(tmp_path, monkeypatch):
    folder = fake_ngspice(monkeypatch, tmp_path / "exit", "No. of Data Rows : 2\n", returncode=1,
                          data="time v(clk)\n0 0\n1e-6 0.8\n")
    with pytest.raises(bench.BenchError):
        bench.simulate("* deck\n", folder, "logic.dat", 10)
    folder = fake_ngspice(monkeypatch, tmp_path / "missing", "No. of Data Rows : 2\n")
    with pytest.raises(bench.BenchError):
        bench.simulate("* deck\n", folder, "logic.dat", 10)
    folder = fake_ngspice(monkeypatch, tmp_path / "garbled", "No. of Data Rows : 2\n",
                          data=(CASES / "logic_garbled.dat").read_text())
    with pytest.raises(bench.BenchError):
        bench.simulate("* deck\n", folder, "logic.dat", 10)


def test_simulate_returns_the_data_of_a_clean_run(tmp_path, monkeypatch):
    folder = fake_ngspice(monkeypatch, tmp_path / "clean", "No. of Data Rows : 2\n",
                          data="time v(clk)\n0 0\n1e-6 0.8\n")
    data = bench.simulate("* deck\n", folder, "logic.dat", 10)
    assert data["v(clk)"].tolist() == [0.0, 0.8]
    assert (folder / "run.sp").read_text() == "* deck\n"


def test_simulate_links_the_logic_image_under_a_lower_case_name(tmp_path, monkeypatch):
    root = tmp_path / "Clone"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / bench.LOGIC_IMAGE).write_text("image\n")
    monkeypatch.setattr(bench, "ROOT", root)
    folder = fake_ngspice(monkeypatch, tmp_path / "Upper", "No. of Data Rows : 2\n",
                          data="time v(clk)\n0 0\n1e-6 0.8\n")
    deck = bench.case_deck(bench.Case("offset_m2.00", -2.0), setup())
    bench.simulate(deck, folder, "logic.dat", 10, logic=True)
    link = folder / "postherm_cal.vvp"
    assert link.is_symlink() and link.resolve() == (root / bench.LOGIC_IMAGE).resolve()


def result(name, code, nominal=None):
    return {"case": bench.Case(name, 0.0, nominal=nominal), "checks": [], "code": code}


def test_same_code_against_the_nominal_run():
    results = [result("offset_p1.00", 14), result("jitter1", 14, "offset_p1.00"),
               result("duty25", 13, "offset_p1.00"), result("reset", None, "offset_p1.00")]
    bench.compare_nominal(results)
    assert [entry["checks"][0][1] for entry in results[1:]] == [True, False, False]
    assert results[0]["checks"] == []
    with pytest.raises(bench.BenchError):
        bench.compare_nominal([result("jitter1", 14, "offset_p2.00")])


def test_cases_cover_every_boundary_both_ends_and_the_special_runs():
    cases = bench.bench_cases()
    names = {case.name for case in cases}
    offsets = [case.offset_lsb for case in cases if case.nominal is None]
    for code in range(1, 32):
        boundary = 15.5 - code
        assert any(abs(offset - (boundary - 0.1)) < 1e-9 for offset in offsets)
        assert any(abs(offset - (boundary + 0.1)) < 1e-9 for offset in offsets)
    assert max(offsets) > 15.5 and min(offsets) < -16.5
    assert sorted(case.reset_bit for case in cases if case.reset_bit is not None) == [0, 1, 2, 3, 4]
    assert any(case.duty == 0.25 for case in cases)
    assert len({case.jitter_seed for case in cases if case.jitter_seed is not None}) == 3
    assert all(case.nominal in names for case in cases if case.nominal)
    assert len(names) == len(cases)


def test_arguments(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.parse_arguments(["bench"])
    assert bench.parse_arguments(["bench", str(tmp_path), "--jobs", "8"]) == (tmp_path, 2, [])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.parse_arguments(["bench", "--jobs", "2"]) == (tmp_path, 2, [])
    assert bench.parse_arguments(["bench", "--case", "a", "--case", "b"]) == (tmp_path, 2, ["a", "b"])
    for garbled in (["bench", "--jobs"], ["bench", "--jobs", "two"], ["bench", "a", "b"],
                    ["bench", "--case"], ["bench", "--case", "--jobs", "2"]):
        with pytest.raises(bench.BenchError):
            bench.parse_arguments(garbled)


def test_selected_cases_bring_their_nominal_runs():
    cases = bench.bench_cases()
    assert bench.selected_cases(cases, []) == cases
    names = [case.name for case in bench.selected_cases(cases, ["jitter1_offset_m0.40"])]
    assert names == ["offset_m0.40", "jitter1_offset_m0.40"]
    assert [case.name for case in bench.selected_cases(cases, ["offset_p1.00"])] == ["offset_p1.00"]
    with pytest.raises(bench.BenchError):
        bench.selected_cases(cases, ["offset_nokit"])


def test_missing_build_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "LOGIC_IMAGE", Path("build/rtl/nokit.vvp"))
    assert bench.main(["bench", str(tmp_path)]) == 1
    assert "nokit.vvp is missing" in capsys.readouterr().err


# calibration record

def test_offsets_are_uniform_over_the_span_and_past_both_ends():
    offsets = record.draw_offsets(2000)
    assert offsets == record.draw_offsets(2000)
    assert offsets != record.draw_offsets(2000, seed=2)
    assert -17.5 <= min(offsets) < -17.3 and 16.3 < max(offsets) <= 16.5
    assert abs(np.mean(offsets) + 0.5) < 0.6
    assert sum(offset > 15.5 for offset in offsets) > 20
    assert sum(offset < -16.5 for offset in offsets) > 20


def test_model_bench_registration():
    assert record.model_bench_registered('[[bench]]\nname = "model"\ncommand = "x"\n')
    assert not record.model_bench_registered('[[bench]]\nname = "logic"\ncommand = "x"\n')
    with pytest.raises(MeasureError):
        record.model_bench_registered('[[bench]\nname = "model"\n')


def test_fitted_parameters_keep_only_the_model_names():
    names = bench.model_parameters((bench.ROOT / bench.MODEL_SOURCE).read_text())
    values = record.fitted_parameters((CASES / "logic_model_fit.log").read_text(), names)
    assert values == {"vsense0": 0.187477, "gain0": 1293.61, "gbw": 253585.0, "offset": -0.000156076,
                      "trim_step": 0.000617725, "half_step": 0.000312145, "cmp_threshold": -0.00014515}


@pytest.mark.parametrize("text", [
    "offset = 0\nhalf_step = 0.26e-3\n",
    "offset = 0\ntrim_step = 0.5e-3\ntrim_step = 0.5e-3\nhalf_step = 0.26e-3\n",
    "offset = 0\ntrim_step = nan\nhalf_step = 0.26e-3\n",
    "offset = 0\ntrim_step = -0.5e-3\nhalf_step = 0.26e-3\n",
    "",
])
def test_missing_or_garbled_fit_fails(text):
    with pytest.raises(MeasureError):
        record.fitted_parameters(text, {"offset": 0, "trim_step": 0, "half_step": 0})


def test_worst_keeps_the_sign_in_either_order():
    assert record.worst([1e-4, -3e-4, 2e-4]) == -3e-4
    assert record.worst([2e-4, -3e-4, 1e-4]) == -3e-4
    assert record.worst([-1e-4, 3e-4]) == 3e-4
    assert record.worst([3e-4, -1e-4]) == 3e-4
    with pytest.raises(MeasureError):
        record.worst([])


def run_result(code, residual, side, checks=(), passed=True, offset=0.0):
    return {"case": bench.Case("run", offset), "code": code, "half": 1, "residual": residual, "side": side,
            "residual_passed": passed, "checks": list(checks)}


def test_summary_of_a_corner():
    lsb = 0.6e-3
    results = [run_result(10, 0.2, "inside"), run_result(11, -0.4, "inside"),
               run_result(12, 0.6, "inside", [("residual", False, "")], passed=False),
               run_result(0, 1.2, "above"), run_result(0, 0.9, "above", [("residual", False, "")], passed=True),
               run_result(31, -1.3, "below", [("cmp at capture", False, "")], offset=-14.498),
               run_result(20, 0.1, "inside", [("cmp at capture", False, "")], offset=4.503)]
    summary = record.summarize(results, lsb)
    assert summary["runs"] == 7 and summary["inside"] == 4
    assert summary["worst"] == pytest.approx(0.6 * lsb)
    assert summary["mean"] == pytest.approx(0.5 / 4 * lsb)
    assert summary["deviation"] == pytest.approx(np.std([0.2, -0.4, 0.6, 0.1], ddof=1) * lsb)
    assert summary["over_half_lsb"] == 1
    assert summary["excess"] == pytest.approx(0.1 * lsb)
    assert summary["over_limit"] == 0
    assert (summary["lowest"], summary["highest"], summary["at_zero"], summary["at_top"]) == (0, 31, 2, 1)
    assert (summary["beyond"], summary["beyond_wrong_end"]) == (3, 0)
    assert summary["failed_checks"] == {"residual": 2, "cmp at capture": 2}
    assert summary["mid_rail_distance"] == pytest.approx(0.003)


def test_summary_counts_the_half_millivolt_limit_apart_from_half_an_lsb():
    summary = record.summarize([run_result(5, 0.45, "inside"), run_result(6, -0.49, "inside")], 1.1e-3)
    assert summary["over_half_lsb"] == 0
    assert summary["over_limit"] == 1
    assert summary["worst"] == pytest.approx(-0.49 * 1.1e-3)


def test_record_arguments():
    assert record.parse_arguments(["record", "out.md"]) == ("out.md", 1000, 2, False)
    assert record.parse_arguments(["record", "out.md", "--runs", "50", "--jobs", "9", "--defaults"]) == (
        "out.md", 50, 2, True)
    for garbled in (["record"], ["record", "out.md", "--runs"], ["record", "out.md", "--runs", "0"],
                    ["record", "a.md", "b.md"], ["record", "out.md", "--fast"]):
        with pytest.raises(bench.BenchError):
            record.parse_arguments(garbled)


def test_record_names_its_generator_and_shows_a_failed_corner():
    summary = record.summarize([run_result(10, 0.2, "inside"), run_result(11, -0.3, "inside")], 0.52e-3)
    sections = {"tt": {"setup": setup(), "source": "model defaults", "summary": summary,
                       "errors": ["tt_0003: ngspice exit 1"]},
                "ss_cold": {"source": "failed: model fit at ss_cold failed (exit 1)"}}
    text = record.render(sections, "python3 -m postherm.calibration_record out.md", 2, 10.0, False, True)
    lines = text.splitlines()
    assert "Generated by postherm/calibration_record.py" in lines[0]
    assert "| tt | 2 | -156.0 | -26.0 |" in text
    assert "| ss_cold | not run |" in text
    assert "| tt | 1 | none |" in text
    assert "- tt: tt_0003: ngspice exit 1" in text


def test_boundary_distance_in_both_directions():
    assert record.boundary_distance(14.5) == pytest.approx(0.0)
    assert record.boundary_distance(14.6) == pytest.approx(0.1)
    assert record.boundary_distance(14.4) == pytest.approx(0.1)
    assert record.boundary_distance(-15.6) == pytest.approx(0.1)
    assert record.boundary_distance(3.0) == pytest.approx(0.5)
