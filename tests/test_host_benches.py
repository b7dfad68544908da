"""Tracking and reference bench figures on synthetic runs"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from postherm import post
from postherm.measure import read_wrdata

CASES = Path(__file__).parent / "cases" / "host"


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


def copy_case(name, tmp_path, monkeypatch, temperature):
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    monkeypatch.setenv("SIGNOFF_TEMP", str(temperature))
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def rewrite(path, change):
    """Apply change(name, values) to every column of a wrdata file."""
    data = read_wrdata(path)
    columns = [change(name, values) for name, values in data.items()]
    with open(path, "w") as handle:
        handle.write(" ".join(data) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def set_residual(path, residual):
    """Put a held point's differential output at residual, about its common mode."""
    data = read_wrdata(path)
    common = (data["v(outp)"] + data["v(outn)"]) / 2
    shift = {"v(outp)": common + residual / 2, "v(outn)": common - residual / 2}
    rewrite(path, lambda name, values: shift.get(name, values))


@pytest.fixture
def tracking(tmp_path, monkeypatch):
    return copy_case("tracking", tmp_path, monkeypatch, 45)


@pytest.fixture
def reference(tmp_path, monkeypatch):
    return copy_case("reference", tmp_path, monkeypatch, 37)


def test_tracking_times_of_a_known_settling(tracking, capsys):
    assert post.main(["post", "tracking", str(tracking)]) == 0
    result = figures(capsys)
    # 10 mV kick settling with 10 us, bands 0.25 mV and 25 uV, on a 0.2 us grid
    assert result["track_0p1c_us"] == pytest.approx(10 * np.log(40), abs=0.25)
    assert result["track_0p01c_us"] == pytest.approx(10 * np.log(400), abs=0.25)
    assert result["window_us"] == pytest.approx(100, abs=0.01)
    assert result["kick_c"] == pytest.approx(4.0, rel=0.03)
    assert result["sample_error_c"] == pytest.approx(4.0 * np.exp(-10), rel=0.01)
    # 0.05 mV/ms droop from the opening, read 1 ms later
    assert result["recovery_c"] == pytest.approx(0.02, rel=1e-3)


def test_tracking_with_swapped_outputs_gives_the_same_figures(tracking, capsys):
    swap = {"v(outp)": "v(outn)", "v(outn)": "v(outp)",
            "v(samplep)": "v(samplen)", "v(samplen)": "v(samplep)"}
    for name in ("slope.dat", "tracking.dat"):
        original = read_wrdata(tracking / name)
        rewrite(tracking / name, lambda column, values: original[swap.get(column, column)])
    assert post.main(["post", "tracking", str(tracking)]) == 0
    result = figures(capsys)
    assert result["track_0p01c_us"] == pytest.approx(10 * np.log(400), abs=0.25)
    assert result["recovery_c"] == pytest.approx(0.02, rel=1e-3)


def test_tracking_window_shorter_than_the_settling_fails(tracking):
    # switch open from 60 us: the 0.01 C band is reached only at 80 us
    rewrite(tracking / "tracking.dat", lambda name, values: np.where(
        (read_wrdata(tracking / "tracking.dat")["time"] > 60e-6), 0.0, values)
        if name == "v(track)" else values)
    assert post.main(["post", "tracking", str(tracking)]) == 1


def test_tracking_start_away_from_the_sweep_fails(tracking, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "44")
    assert post.main(["post", "tracking", str(tracking)]) == 1


@pytest.mark.parametrize("name", ["tracking.dat", "slope.dat"])
def test_tracking_missing_file_fails(tracking, name):
    (tracking / name).unlink()
    assert post.main(["post", "tracking", str(tracking)]) == 1


def test_tracking_garbled_file_fails(tracking):
    with open(tracking / "tracking.dat", "a") as handle:
        handle.write("1.2e-3 0.2 0.19 nan-ish 0.19 0\n")
    assert post.main(["post", "tracking", str(tracking)]) == 1


def test_tracking_switch_that_never_closes_fails(tracking):
    rewrite(tracking / "tracking.dat",
            lambda name, values: np.zeros_like(values) if name == "v(track)" else values)
    assert post.main(["post", "tracking", str(tracking)]) == 1


def test_reference_errors_of_a_known_wrong_code(reference, capsys):
    assert post.main(["post", "reference", str(reference)]) == 0
    result = figures(capsys)
    assert result["ideal_code"] == 15
    assert result["code_error"] == -2
    assert result["done_ms"] == pytest.approx(0.9805, abs=1e-6)
    # 0.1 mV from code 13's value, 5.9 mV from the ideal code's, at 2.5 mV/C
    assert result["done_error_c"] == pytest.approx(2.36, rel=1e-6)
    assert result["done_settling_c"] == pytest.approx(0.04, rel=1e-6)
    assert result["error_shift_c"] == pytest.approx(0.1, rel=1e-6)
    assert result["ideal_residual_lsb"] == pytest.approx(1 / 6, rel=1e-5)


def test_reference_with_swapped_outputs_gives_the_same_errors(reference, capsys):
    for path in reference.glob("*.dat"):
        original = read_wrdata(path)
        swap = {"v(outp)": "v(outn)", "v(outn)": "v(outp)"}
        rewrite(path, lambda column, values: original[swap.get(column, column)])
    assert post.main(["post", "reference", str(reference)]) == 0
    result = figures(capsys)
    assert result["done_error_c"] == pytest.approx(2.36, rel=1e-6)
    assert result["error_shift_c"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("neighbour", ["held_below.dat", "held_above.dat"])
def test_reference_neighbour_nearer_zero_than_the_ideal_code_fails(reference, neighbour):
    set_residual(reference / neighbour, 0.1e-3)
    assert post.main(["post", "reference", str(reference)]) == 1


def test_reference_ideal_code_nearer_zero_than_either_neighbour_passes(reference, capsys):
    set_residual(reference / "held_ideal.dat", 0.1e-3)
    assert post.main(["post", "reference", str(reference)]) == 0
    assert figures(capsys)["ideal_code"] == 15


@pytest.mark.parametrize("name", ["arrival.dat", "held_ideal.dat", "ideal.dat", "held_error.dat"])
def test_reference_missing_file_fails(reference, name):
    (reference / name).unlink()
    assert post.main(["post", "reference", str(reference)]) == 1


def test_reference_without_neighbours_fails(reference):
    (reference / "held_below.dat").unlink()
    (reference / "held_above.dat").unlink()
    assert post.main(["post", "reference", str(reference)]) == 1


def test_reference_done_never_rising_fails(reference):
    rewrite(reference / "arrival.dat",
            lambda name, values: values * 0 if name == "v(done)" else values)
    assert post.main(["post", "reference", str(reference)]) == 1


def test_reference_error_point_at_another_code_fails(reference):
    rewrite(reference / "held_error.dat",
            lambda name, values: values * 0 + 13 if name == "code" else values)
    assert post.main(["post", "reference", str(reference)]) == 1


def test_reference_garbled_file_fails(reference):
    (reference / "held_below.dat").write_text("v(outp) v(outn)\n0.19 zero\n")
    assert post.main(["post", "reference", str(reference)]) == 1


@pytest.mark.parametrize("log", ["No. of Data Rows : 1301\n", "code = 13\ncode = 14\n",
                                 "code = 13.5\n", "code = 32\n"])
def test_reference_without_one_logged_code_fails(reference, log):
    (reference / "run.log").write_text(log)
    assert post.main(["post", "reference", str(reference)]) == 1
