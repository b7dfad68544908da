from pathlib import Path

from postherm.ends import fallbacks, summary

CASES = Path(__file__).parent / "cases" / "ends_logs"


def test_summary_reads_the_bench_line():
    stdout = ("sweep tt temp=0 vdd=0.75: slope_mv_per_c=2.85, rail_margin_mv=126.6\n"
              "row slope, met on the schematic: 2.85 mV/C (at least 0.8) at tt\n")
    assert summary(stdout, "sweep") == {"slope_mv_per_c": "2.85", "rail_margin_mv": "126.6"}


def test_summary_of_another_bench_or_no_figures_is_none():
    assert summary("noise tt: noise_c_rms=0.04\n", "sweep") is None
    assert summary("sweep tt: error: no data\n", "sweep") is None
    assert summary("", "sweep") is None


def test_fallbacks_count_each_log_that_fell_back():
    assert fallbacks(CASES / "fell") == 1
    assert fallbacks(CASES / "clean") == 0
