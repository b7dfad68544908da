from pathlib import Path

from postherm.ends import bench_lines, fallbacks, run_folder

CASES = Path(__file__).parent / "cases" / "ends_logs"
BENCHES = {"sweep", "noise"}


def test_bench_lines_key_each_run_by_bench_and_place():
    stdout = ("sweep tt temp=0.0 vdd=0.75: slope_mv_per_c=2.85, rail_margin_mv=126.6\n"
              "sweep ss_cold temp=70.0 vdd=0.85: slope_mv_per_c=2.81\n"
              "row slope, met on the schematic: 2.81 mV/C (at least 0.8) at ss_cold\n")
    assert bench_lines(stdout, BENCHES) == {
        ("sweep", "tt temp=0.0 vdd=0.75"): {"slope_mv_per_c": "2.85", "rail_margin_mv": "126.6"},
        ("sweep", "ss_cold temp=70.0 vdd=0.85"): {"slope_mv_per_c": "2.81"}}


def test_a_run_with_an_error_has_no_figures():
    runs = bench_lines("noise tt temp=0.0 vdd=0.75: error: no data\n", BENCHES)
    assert runs == {("noise", "tt temp=0.0 vdd=0.75"): None}


def test_a_simulator_error_with_numbers_in_it_has_no_figures():
    line = ("brownout tt temp=0.0 vdd=0.85: ngspice: doAnalyses: TRAN:  Timestep too small; "
            "time = 0.000480084, timestep = 1.25e-18: cause unrecorded.\n")
    assert bench_lines(line, {"brownout"}) == {("brownout", "tt temp=0.0 vdd=0.85"): None}


def test_other_lines_and_benches_are_left_out():
    assert bench_lines("stability tt temp=0.0 vdd=0.75: pm_dm_deg=78\n", BENCHES) == {}
    assert bench_lines("row noise, met: 0.04 C rms\n", BENCHES) == {}
    assert bench_lines("", BENCHES) == {}


def test_run_folder_follows_the_place():
    assert run_folder("build/ends", "sweep", "ss_cold temp=0.0 vdd=0.85") == \
        Path("build/ends/spec/sweep/ss_cold_temp_0.0_vdd_0.85")


def test_fallbacks_count_each_log_that_fell_back():
    assert fallbacks(CASES / "fell") == 1
    assert fallbacks(CASES / "clean") == 0
