"""Design-review verdict tests"""

import pytest

from postherm.review import (RUNS, boundary_verdicts, compare, margin_verdicts,
                             transition_current)


def results_with(offsets, slopes, final_vods):
    results = [{} for _ in RUNS]
    for index, offset in zip((0, 1, 2, 3, 4, 5), offsets):
        results[index]["offset_final_dc_signed_mv"] = offset
    for index, slope in zip((6, 7, 8), slopes):
        results[index]["slope_mv_per_c"] = slope
    for index, vod in zip((9, 10), final_vods):
        results[index]["final_vod_mv"] = vod
    return results


def test_equal_runs_hold():
    verdicts = compare(results_with([0.1] * 6, [1.7, 1.7, 1.7], [3.0, 3.0]))
    assert len(verdicts) == 7
    assert all("holds" in verdict for verdict in verdicts)


def test_offset_moved_by_the_input_misses_in_either_direction():
    verdicts = compare(results_with([0.1, 0.13, 0.1, -0.1, -0.1, -0.07], [1.7] * 3, [3.0, 3.0]))
    missed = [verdict for verdict in verdicts if "misses" in verdict]
    assert len(missed) == 2
    assert "ss_cold vinput=0.05" in missed[0] and "ff_hot vinput=-0.05" in missed[1]


def test_sign_flip_of_the_offset_misses():
    verdicts = compare(results_with([0.1, -0.1, 0.1, 0.1, 0.1, 0.1], [1.7] * 3, [3.0, 3.0]))
    assert sum("misses" in verdict for verdict in verdicts) == 1


def test_slope_change_of_two_percent_misses():
    verdicts = compare(results_with([0.1] * 6, [1.7, 1.734, 1.7], [3.0, 3.0]))
    assert any(verdict.startswith("R9 vref_shift=0.04") and "misses" in verdict for verdict in verdicts)


def test_reltol_difference_in_degrees():
    # 0.05 mV at 1.7 mV/C is 0.029 C, above 0.02 C
    verdicts = compare(results_with([0.1] * 6, [1.7] * 3, [3.0, 3.05]))
    assert any(verdict.startswith("R11") and "misses" in verdict for verdict in verdicts)


def test_missing_figure_is_not_decided():
    results = results_with([0.1] * 6, [1.7] * 3, [3.0, 3.0])
    del results[10]["final_vod_mv"]
    verdicts = compare(results)
    assert any("not decided" in verdict for verdict in verdicts)
    assert not all("holds" in verdict for verdict in verdicts)


def test_margins_against_their_limits():
    verdicts = margin_verdicts({"tt": {"pm_dm_deg": 54.9, "pm_cm_deg": 45.0}, "ss_cold": {}})
    assert "misses" in verdicts[0] and "holds" in verdicts[1]
    assert all("not decided" in verdict for verdict in verdicts[2:])


def test_transition_current_of_a_linear_balance():
    # balance 0.3 mV at zero current, falling 0.45 mV per nA
    current, slope = transition_current(lambda current, name: 0.3 - 0.45e9 * current, "10000")
    assert current == pytest.approx(0.3 / 0.45e9, rel=1e-6)
    assert slope == pytest.approx(-0.45e9, rel=1e-6)


def test_transition_current_of_a_bent_balance():
    def balance(current, name):
        return -4.5 + 0.45e9 * current + 2e15 * current ** 2
    current, _ = transition_current(balance, "01000")
    assert abs(balance(current, "01000")) <= 1e-3
    assert 9e-9 < current < 10e-9


def test_transition_current_needs_a_moving_balance():
    with pytest.raises(ValueError):
        transition_current(lambda current, name: 0.3, "10000")


def boundary_row(corner, name, side, found, ideal):
    return (corner, name, side, 1e-9, {"code": found, "ideal_code": ideal})


def test_boundary_runs_that_find_the_ideal_code_hold():
    verdicts = boundary_verdicts([boundary_row("ss_cold", "10000", 0.1, 16, 16),
                                  boundary_row("ss_cold", "10000", -0.1, 15, 15)])
    assert len(verdicts) == 2
    assert all("holds" in verdict for verdict in verdicts)


def test_boundary_run_one_code_off_misses_on_either_side():
    verdicts = boundary_verdicts([boundary_row("ff_hot", "01000", 0.1, 7, 8),
                                  boundary_row("ff_hot", "01000", -0.1, 8, 7)])
    assert [("misses" in verdict) for verdict in verdicts] == [True, True]
    assert "+0.1 mV: found code 7, ideal code 8" in verdicts[0]


def test_boundary_runs_away_from_the_transition_are_not_decided():
    verdicts = boundary_verdicts([boundary_row("ss_cold", "10000", 0.1, 17, 17),
                                  boundary_row("ss_cold", "10000", -0.1, 16, 16)])
    assert any("not decided" in verdict for verdict in verdicts)


def test_boundary_run_without_figures_is_not_decided():
    verdicts = boundary_verdicts([("tt", "10000", 0.1, 1e-9, {"code": 15}),
                                  ("tt", "01000", None, None, {})])
    assert all("not decided" in verdict for verdict in verdicts)
