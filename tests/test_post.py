"""Bench figure tests on synthetic ngspice data"""

from pathlib import Path

import numpy as np
import pytest

from postherm import post


def write(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "37")
    (tmp_path / "run.log").write_text("No. of Data Rows : 71\n")
    return tmp_path


def test_sweep_run_downwards(folder, capsys):
    temperature = np.arange(70, -1, -1.0)
    vsense = 0.2076 - 0.4e-3 * (temperature - 37)
    vod = -4 * (vsense - 0.2076)
    write(folder / "sweep.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vsense)", "v(vref)"],
          [temperature, 0.2076 + vod / 2, 0.2076 - vod / 2, vsense, np.full_like(vsense, 0.2076)])
    assert post.main(["post", "sweep", str(folder)]) == 0
    result = figures(capsys)
    assert result["slope_mv_per_c"] == pytest.approx(1.6, rel=1e-6)
    assert result["vsense_mv"] == pytest.approx(207.6, rel=1e-6)
    assert result["nonlinearity_c"] == pytest.approx(0, abs=1e-6)
    # outputs span 0.2076 -/+ 0.0592 V, so the low rail is nearest
    assert result["rail_margin_mv"] == pytest.approx(207.6 - 0.8 * 37, rel=1e-6)


def test_sweep_with_swapped_outputs_gives_a_negative_slope(folder, capsys):
    temperature = np.arange(0, 71, 1.0)
    vod = 1.5e-3 * temperature
    write(folder / "sweep.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vsense)", "v(vref)"],
          [temperature, 0.2 - vod / 2, 0.2 + vod / 2, 0.2 - 1e-4 * temperature,
           np.full_like(vod, 0.2)])
    assert post.main(["post", "sweep", str(folder)]) == 0
    assert figures(capsys)["slope_mv_per_c"] == pytest.approx(-1.5, rel=1e-6)


def write_sweep_with_common_mode(folder, common_mode):
    temperature = np.arange(0, 71, 1.0)
    vod = 1.5e-3 * (temperature - 37)
    write(folder / "sweep.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vsense)", "v(vref)"],
          [temperature, 0.2 + common_mode + vod / 2, 0.2 + common_mode - vod / 2,
           0.2 - 0.4e-3 * (temperature - 37), np.full_like(vod, 0.2)])


@pytest.mark.parametrize("common_mode", [0.025, -0.025])
def test_sweep_near_vref_is_taken(folder, capsys, common_mode):
    write_sweep_with_common_mode(folder, common_mode)
    assert post.main(["post", "sweep", str(folder)]) == 0
    assert figures(capsys)["slope_mv_per_c"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("common_mode", [0.035, -0.035])
def test_sweep_far_from_vref_is_a_false_operating_point(folder, common_mode):
    write_sweep_with_common_mode(folder, common_mode)
    assert post.main(["post", "sweep", str(folder)]) == 1


def test_reference_far_from_vref_is_refused(folder):
    write_reference(folder)
    data = post.measure.read_wrdata(folder / "reference.dat")
    write(folder / "reference.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [data["temp-sweep"], data["v(outp)"] + 0.16, data["v(outn)"] + 0.16, data["v(vref)"]])
    write_brownout(folder)
    assert post.main(["post", "brownout", str(folder)]) == 1


def test_stability_margins(folder, capsys):
    frequency = np.logspace(-1, 8, 500)
    s = 1j * frequency
    dm = 300 / ((1 + s / 400) * (1 + s / 4e5))
    cm = 500 / ((1 + s / 100) * (1 + s / 1e5))
    write(folder / "loop.dat", ["frequency", "frequency", "ldm", "ldm", "lcm", "lcm"],
          [frequency, 0 * frequency, dm.real, dm.imag, cm.real, cm.imag])
    assert post.main(["post", "stability", str(folder)]) == 0
    result = figures(capsys)
    assert result["pm_dm_deg"] == pytest.approx(two_pole_margin(300, 400, 4e5), abs=0.1)
    assert result["pm_cm_deg"] == pytest.approx(two_pole_margin(500, 100, 1e5), abs=0.1)
    assert result["pm_cm_deg"] < result["pm_dm_deg"]


def two_pole_margin(gain, pole1, pole2):
    # |L| = 1 where (f/p1)^2 (1 + (f/p2)^2) = gain^2 - 1, solved as a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    f2 = (-b + np.sqrt(b * b + 4 * a * (gain * gain - 1))) / (2 * a)
    f = np.sqrt(f2)
    return 180 - np.degrees(np.arctan(f / pole1) + np.arctan(f / pole2))


def test_powerup_settles_against_the_reference(folder, capsys):
    temperature = np.arange(70, -1, -1.0)
    reference = 1.5e-3 * (temperature - 37) + 0.001
    write(folder / "reference.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [temperature, 0.2 + reference / 2, 0.2 - reference / 2, np.full_like(temperature, 0.2)])
    time = np.linspace(0, 3e-3, 3001)
    # output reaches 1 mV at 0.5 ms, then decays into the 0.15 mV band with a 0.1 ms constant
    vod = np.where(time < 0.5e-3, -0.05, 0.001 + 0.01 * np.exp(-(time - 0.5e-3) / 1e-4))
    done = np.where(time > 1e-3, 0.8, 0.0)
    current = np.full_like(time, -900e-9)
    write(folder / "powerup.dat", ["time", "v(outp)", "v(outn)", "v(done)", "i(vsup)"],
          [time, 0.2 + vod / 2, 0.2 - vod / 2, done, current])
    write_logic(folder, leakage=30e-9, charge=100e-15)
    assert post.main(["post", "powerup", str(folder)]) == 0
    result = figures(capsys)
    expected = 0.5 + 0.1 * np.log(0.01 / 0.15e-3)
    assert result["settle_ms"] == pytest.approx(expected, abs=2e-3)
    assert result["done_ms"] == pytest.approx(1.0, abs=2e-3)
    assert result["power_transistors_uw"] == pytest.approx(0.72, rel=1e-6)
    logic = 30e-9 + 100e-15 * 32768
    assert result["logic_reset_na"] == pytest.approx(logic * 1e9, rel=1e-3)
    assert result["power_uw"] == pytest.approx(0.72 + 0.8 * logic * 1e6, rel=1e-6)
    assert result["done_error_c"] < 0.1


def write_logic(folder, leakage, charge):
    """The third stage's run: reset with the clock stopped, then two 1 MHz cycles, each drawing
    its charge in 2 ns after the rising edge."""
    steps = np.arange(8001)
    time = steps * 1e-9
    clk = np.zeros_like(time)
    current = np.full_like(time, leakage)
    for edge in (5000, 6000):
        clk[edge:edge + 500] = 0.8
        current[edge:edge + 2] += charge / 2e-9
    write(folder / "logic.dat", ["time", "i(vsup)", "v(clk)", "v(rst_n)", "v(done)"],
          [time, -current, clk, np.zeros_like(time), np.zeros_like(time)])


def test_powerup_without_the_logic_run_fails(folder, capsys):
    temperature = np.arange(70, -1, -1.0)
    write(folder / "reference.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [temperature, 0.2 + 1e-3 * temperature, 0.2 - 1e-3 * temperature, np.full_like(temperature, 0.2)])
    time = np.linspace(0, 3e-3, 3001)
    write(folder / "powerup.dat", ["time", "v(outp)", "v(outn)", "v(done)", "i(vsup)"],
          [time, np.full_like(time, 0.237), np.full_like(time, 0.163), np.where(time > 1e-3, 0.8, 0.0),
           np.full_like(time, -900e-9)])
    assert post.main(["post", "powerup", str(folder)]) == 1
    assert "logic.dat" in capsys.readouterr().err


def test_logic_supply_of_a_reset_run(folder, capsys):
    write_logic(folder, leakage=20e-9, charge=50e-15)
    assert post.main(["post", "logic_supply", str(folder)]) == 0
    result = figures(capsys)
    assert result["logic_reset_leakage_na"] == pytest.approx(20, rel=1e-3)
    assert result["logic_reset_charge_fc"] == pytest.approx(50, rel=1e-3)
    assert result["logic_reset_cycles"] == 2


def write_point(folder, name, vod, code=None):
    header = ["v-sweep", "v(outp)", "v(outn)", "v(vref)"]
    columns = [np.array([0.0]), np.array([0.2 + vod]), np.array([0.2]), np.array([0.2])]
    if code is not None:
        header.append("code")
        columns.append(np.array([float(code)]))
    write(folder / f"{name}.dat", header, columns)


def write_calibration(folder, final_code, residuals_mv):
    """Calibration run data with run-mode residuals in mV at the final code and around it."""
    time = np.linspace(0, 1e-3, 10001)
    vod = np.where(time < 0.5e-3, np.where(time < 0.3e-3, 0.02, -0.03), 0.5e-3)
    strobe = np.where(((time > 0.2e-3) & (time < 0.25e-3)) | ((time > 0.4e-3) & (time < 0.45e-3)),
                      0.8, 0.0)
    cmp = np.where((time > 0.21e-3) & (time < 0.3e-3), 0.8, 0.0)
    write(folder / "calibration.dat",
          ["time", "v(outp)", "v(outn)", "v(strobe)", "v(cmp)", "v(cal)", "v(done)"],
          [time, 0.2 + vod / 2, 0.2 - vod / 2, strobe, cmp, 0 * time, 0 * time])
    write_point(folder, "mid_scale", -0.01)
    for name, step in (("code_below", -1), ("final_code", 0), ("code_above", 1)):
        if step in residuals_mv:
            write_point(folder, name, residuals_mv[step] * 5e-3, final_code + step)


def test_calibration_offset_and_decisions(folder, capsys):
    write_calibration(folder, 15, {-1: -0.55, 0: 0.05, 1: 0.65})
    assert post.main(["post", "calibration", str(folder)]) == 0
    result = figures(capsys)
    assert result["offset_mv"] == pytest.approx(0.1, rel=1e-6)
    assert result["offset_final_dc_mv"] == pytest.approx(0.05, rel=1e-6)
    assert result["offset_before_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["offset_before_signed_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert result["bit4_cmp"] == 1 and result["bit3_cmp"] == 0
    assert result["decisions_against_sign"] == 0
    assert result["ideal_code"] == 15 and result["code_error"] == 0
    assert result["lsb_mv"] == pytest.approx(0.6, rel=1e-6)
    assert result["residual_lsb"] == pytest.approx(0.05 / 0.6, rel=1e-6)


@pytest.mark.parametrize("residuals, ideal", [
    ({-1: 0.1, 0: 0.7, 1: 1.3}, 14),
    ({-1: -1.3, 0: -0.7, 1: -0.1}, 16),
    ({-1: 1.3, 0: 0.7, 1: 0.1}, 16),
    ({-1: -0.1, 0: -0.7, 1: -1.3}, 14),
])
def test_calibration_finds_a_better_neighbour_in_either_direction(folder, capsys, residuals, ideal):
    write_calibration(folder, 15, residuals)
    assert post.main(["post", "calibration", str(folder)]) == 0
    result = figures(capsys)
    assert result["ideal_code"] == ideal
    assert result["code_error"] == 15 - ideal
    assert result["lsb_mv"] == pytest.approx(0.6, rel=1e-6)


def test_calibration_at_the_end_of_the_range(folder, capsys):
    write_calibration(folder, 31, {-1: -0.7, 0: -0.1})
    assert post.main(["post", "calibration", str(folder)]) == 0
    assert figures(capsys)["ideal_code"] == 31


def test_calibration_without_a_neighbour_fails(folder):
    write_calibration(folder, 15, {-1: -0.55, 0: 0.05})
    assert post.main(["post", "calibration", str(folder)]) == 1


def test_calibration_with_a_wrong_neighbour_fails(folder):
    write_calibration(folder, 15, {-1: -0.55, 0: 0.05, 1: 0.65})
    write_point(folder, "code_above", 0.65 * 5e-3, 17)
    assert post.main(["post", "calibration", str(folder)]) == 1


def test_transition_balances(folder, capsys):
    for code, residual_mv in ((7, -0.2), (8, 0.5), (15, 0.3), (16, 1.1)):
        write_point(folder, f"code_{code}", residual_mv * 5e-3, code)
    assert post.main(["post", "transitions", str(folder)]) == 0
    result = figures(capsys)
    assert result["residual_code8_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["balance_01000_mv"] == pytest.approx(0.15, rel=1e-6)
    assert result["balance_10000_mv"] == pytest.approx(0.7, rel=1e-6)


def test_transitions_refuse_a_mislabelled_code(folder):
    for code in (7, 8, 15, 16):
        write_point(folder, f"code_{code}", 0.0, 9 if code == 8 else code)
    assert post.main(["post", "transitions", str(folder)]) == 1


def test_a_transient_operating_point_is_refused(folder, capsys):
    (folder / "run.log").write_text("Note: Transient op started\n")
    assert post.main(["post", "sweep", str(folder)]) == 1


def test_missing_data_fails(folder):
    assert post.main(["post", "noise", str(folder)]) == 1


def test_unknown_bench_is_a_usage_error():
    assert post.main(["post", "nobench"]) == 2


def write_slope(folder, slope):
    temperature = np.arange(45, 29, -1.0)
    vod = slope * (temperature - 37)
    write(folder / "slope.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [temperature, 0.2 + vod / 2, 0.2 - vod / 2, np.full_like(vod, 0.2)])


CONTRIBUTORS = Path(__file__).parent / "cases" / "noise_contributors.txt"


def write_noise(folder, contributors_lines):
    write_slope(folder, 2e-3)
    frequency = np.logspace(-2, 2, 81)
    write(folder / "noise.dat", ["frequency", "onoise_spectrum"],
          [frequency, np.full_like(frequency, 100e-6 / np.sqrt(9.9))])
    (folder / "contributors.txt").write_text("\n".join(contributors_lines) + "\n")


def test_noise_in_degrees(folder, capsys):
    write_noise(folder, CONTRIBUTORS.read_text().splitlines())
    assert post.main(["post", "noise", str(folder)]) == 0
    result = figures(capsys)
    assert result["noise_uv_rms"] == pytest.approx(100, rel=1e-3)
    assert result["noise_c_rms"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_contributors_ranked_from_their_generators(folder, capsys, reverse):
    lines = CONTRIBUTORS.read_text().splitlines()
    write_noise(folder, lines[::-1] if reverse else lines)
    assert post.main(["post", "noise", str(folder)]) == 0
    output = capsys.readouterr().out
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in output.splitlines() if " = " in line)}
    # generators, not the device totals: 49 + 1, 25, 16 + 1 and 8 % of 1e-8 V^2
    assert result["top1_share_pct"] == pytest.approx(50, rel=1e-6)
    assert result["top2_share_pct"] == pytest.approx(25, rel=1e-6)
    assert result["top3_share_pct"] == pytest.approx(17, rel=1e-6)
    assert result["core_share_pct"] == pytest.approx(50, rel=1e-6)
    assert "contributor 1 is xcore.xmd.nsg13_lv_nmos" in output
    assert "contributor 3 is xchannel.xfeedback.xr1n1.nr1" in output


def test_noise_contributors_that_miss_a_device_are_refused(folder):
    lines = [line for line in CONTRIBUTORS.read_text().splitlines() if "rfloat0" not in line]
    write_noise(folder, lines)
    assert post.main(["post", "noise", str(folder)]) == 1


def test_garbled_noise_contributors_are_refused(folder):
    lines = CONTRIBUTORS.read_text().splitlines()
    lines[4] = lines[4].replace(" = ", " ")
    write_noise(folder, lines)
    assert post.main(["post", "noise", str(folder)]) == 1


def test_noise_without_contributors_fails(folder):
    write_noise(folder, [])
    (folder / "contributors.txt").unlink()
    assert post.main(["post", "noise", str(folder)]) == 1


def write_psrr(folder, response, sweep_gain, slope=2.5e-3):
    write_slope(folder, slope)
    frequency = np.logspace(-1, 5, 61)
    vod = response(frequency)
    write(folder / "psrr.dat", ["frequency", "frequency", "v(outp)", "v(outp)", "v(outn)", "v(outn)"],
          [frequency, 0 * frequency, 0.2 + vod.real / 2, vod.imag / 2,
           0.2 - vod.real / 2, -vod.imag / 2])
    supply = np.array([0.79, 0.8, 0.81])
    vod_dc = sweep_gain * (supply - 0.8) + 1e-3
    write(folder / "supply_dc.dat", ["v-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [supply, 0.2 + vod_dc / 2, 0.2 - vod_dc / 2, np.full_like(supply, 0.2)])


def low_pass(frequency):
    # 0.25 V/V at DC, so 0.1 C/mV at 2.5 mV/C, with a pole at 1 kHz
    return -0.25 / (1 + 1j * frequency / 1e3)


def peaking(frequency):
    # 0.1 V/V at DC rising to about 0.4 V/V near 10 kHz
    s = 1j * frequency / 1e4
    return 0.1 * (1 + 10 * s) / (1 + 0.5 * s + s * s)


def test_supply_rejection_in_degrees_per_millivolt(folder, capsys):
    write_psrr(folder, low_pass, -0.25)
    assert post.main(["post", "psrr", str(folder)]) == 0
    result = figures(capsys)
    assert result["dc_c_per_mv"] == pytest.approx(0.1, rel=1e-4)
    assert result["khz_c_per_mv"] == pytest.approx(0.1 / np.sqrt(2), rel=1e-3)
    assert result["worst_c_per_mv"] == pytest.approx(0.1, rel=1e-4)
    assert result["worst_hz"] == pytest.approx(0.1)
    assert result["sweep_c_per_mv"] == pytest.approx(0.1, rel=1e-6)
    assert result["shift_signed_c_per_mv"] == pytest.approx(-0.1, rel=1e-6)
    curve = np.loadtxt(folder / "psrr_curve.csv", delimiter=",", skiprows=1)
    assert curve.shape == (61, 2)


def test_supply_rejection_worst_at_a_peak(folder, capsys):
    write_psrr(folder, peaking, 0.1)
    assert post.main(["post", "psrr", str(folder)]) == 0
    result = figures(capsys)
    assert result["dc_c_per_mv"] == pytest.approx(0.04, rel=1e-3)
    assert result["shift_signed_c_per_mv"] == pytest.approx(0.04, rel=1e-6)
    assert result["worst_hz"] > 3e3
    assert result["worst_c_per_mv"] > 0.1


def test_supply_rejection_off_its_operating_point_is_refused(folder):
    write_psrr(folder, low_pass, -0.15)
    assert post.main(["post", "psrr", str(folder)]) == 1


def test_supply_rejection_without_the_sweep_fails(folder):
    write_psrr(folder, low_pass, -0.25)
    (folder / "supply_dc.dat").unlink()
    assert post.main(["post", "psrr", str(folder)]) == 1


def test_supply_shift_in_degrees(folder, capsys):
    write_slope(folder, -1.5e-3)
    time = np.linspace(0, 3.5e-3, 3501)
    vod = np.where(time < 20e-6, 0.01, 0.01 + 3e-3)
    write(folder / "step.dat", ["time", "v(outp)", "v(outn)"], [time, 0.2 + vod / 2, 0.2 - vod / 2])
    assert post.main(["post", "supply", str(folder)]) == 0
    result = figures(capsys)
    assert result["shift_c"] == pytest.approx(2.0, rel=1e-6)
    assert result["shift_signed_c"] == pytest.approx(-2.0, rel=1e-6)


def test_startup_takes_the_slowest_node(folder, capsys):
    time = np.linspace(0, 1.5e-3, 1501)
    write(folder / "startup_op.dat", ["v-sweep", "vsense", "nbias", "pbias"],
          [np.array([0.8]), np.array([0.2]), np.array([0.15]), np.array([0.45])])
    vsense = 0.2 + 0.01 * np.exp(-time / 1e-4)
    nbias = np.where(time < 0.3e-3, 0.0, 0.15)
    write(folder / "startup.dat", ["time", "vsense", "nbias", "pbias"],
          [time, vsense, nbias, np.full_like(time, 0.45)])
    assert post.main(["post", "startup", str(folder)]) == 0
    result = figures(capsys)
    assert result["settle_vsense_ms"] == pytest.approx(0.1 * np.log(0.01 / 35e-6), abs=2e-3)
    assert result["settle_nbias_ms"] == pytest.approx(0.3, abs=2e-3)
    assert result["settle_ms"] == pytest.approx(result["settle_vsense_ms"])


def write_reference(folder, offset=0.001, slope=1.5e-3):
    temperature = np.arange(0, 71, 1.0)
    reference = slope * (temperature - 37) + offset
    write(folder / "reference.dat", ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [temperature, 0.2 + reference / 2, 0.2 - reference / 2, np.full_like(temperature, 0.2)])


def write_brownout(folder, done_rises=2.3e-3, hold_done=False, dip=True):
    time = np.linspace(0, 3e-3, 30001)
    supply = np.interp(time, [0, 0.1e-3, 1.2e-3, 1.21e-3, 1.41e-3, 1.42e-3, 3e-3],
                       [0, 0.8, 0.8, 0.3 if dip else 0.8, 0.3 if dip else 0.8, 0.8, 0.8])
    # out during the dip, back from 1.6 ms with a 0.1 ms constant into the 0.15 mV band
    vod = np.where(time < 1.2e-3, 0.001,
                   np.where(time < 1.6e-3, -0.05, 0.001 + 0.01 * np.exp(-(time - 1.6e-3) / 1e-4)))
    done = np.where((time > 1.0e-3) & (time < 1.2e-3), 0.8, 0.0)
    if hold_done:
        done = np.where(time > 1.0e-3, np.minimum(supply, 0.8), 0.0)
    elif done_rises is not None:
        done = np.where(time > done_rises, 0.8, done)
    write(folder / "brownout.dat", ["time", "v(outp)", "v(outn)", "v(done)", "v(vdd)"],
          [time, 0.2 + vod / 2, 0.2 - vod / 2, done, supply])


def test_brownout_settles_after_the_supply_returns(folder, capsys):
    write_reference(folder)
    write_brownout(folder)
    assert post.main(["post", "brownout", str(folder)]) == 0
    result = figures(capsys)
    assert result["supply_low_v"] == pytest.approx(0.3, abs=1e-6)
    assert result["dip_ms"] == pytest.approx(0.22, abs=2e-3)
    assert result["settle_ms"] == pytest.approx(0.18 + 0.1 * np.log(0.01 / 0.15e-3), abs=2e-3)
    assert result["done_ms"] == pytest.approx(0.88, abs=2e-3)
    assert result["done_error_c"] == pytest.approx(0.01 * np.exp(-7) / 1.5e-3, rel=0.05)


def test_brownout_done_held_through_the_dip_reads_the_error_at_the_return(folder, capsys):
    write_reference(folder)
    write_brownout(folder, hold_done=True)
    assert post.main(["post", "brownout", str(folder)]) == 0
    result = figures(capsys)
    assert result["done_ms"] == pytest.approx(0, abs=1e-9)
    assert result["done_error_c"] == pytest.approx(0.051 / 1.5e-3, rel=1e-3)


def test_brownout_without_a_dip_fails(folder):
    write_reference(folder)
    write_brownout(folder, dip=False)
    assert post.main(["post", "brownout", str(folder)]) == 1


def test_brownout_without_done_after_the_dip_fails(folder):
    write_reference(folder)
    write_brownout(folder, done_rises=None)
    assert post.main(["post", "brownout", str(folder)]) == 1


def test_brownout_before_calibration_fails(folder):
    write_reference(folder)
    write_brownout(folder)
    data = post.measure.read_wrdata(folder / "brownout.dat")
    done = np.where(data["time"] < 1.2e-3, 0.0, data["v(done)"])
    write(folder / "brownout.dat", ["time", "v(outp)", "v(outn)", "v(done)", "v(vdd)"],
          [data["time"], data["v(outp)"], data["v(outn)"], done, data["v(vdd)"]])
    assert post.main(["post", "brownout", str(folder)]) == 1
