"""Flow report parsers on written excerpts"""

from pathlib import Path

import pytest

from postherm import flow

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def report():
    return flow.sections((CASES / "flow_sta.log").read_text())


def test_sections_split_at_markers(report):
    assert set(report) == {"setup", "hold", "latency", "hold path", "design", "end"}
    assert "read_liberty" not in report["setup"]


def test_sections_without_end_fail():
    text = (CASES / "flow_sta.log").read_text().replace("== end\n", "")
    with pytest.raises(ValueError, match="stopped"):
        flow.sections(text)


def test_repeated_section_fails():
    with pytest.raises(ValueError, match="twice"):
        flow.sections("== setup\nworst slack max 1\n== setup\n== end\n")


def test_worst_slack_by_kind(report):
    assert flow.worst_slack(report["setup"], "max") == pytest.approx(197.538)
    assert flow.worst_slack(report["hold"], "min") == pytest.approx(1.1205)
    both = "worst slack min -0.0420\nworst slack max 3.5\n"
    assert flow.worst_slack(both, "min") == pytest.approx(-0.042)
    assert flow.worst_slack(both, "max") == pytest.approx(3.5)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1\nworst slack max 2\n"])
def test_worst_slack_unread_fails(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text, "max")


def test_insertion_delay_is_the_worst_total(report):
    # the worst total sits in the second edge pair (rise -> fall)
    assert flow.insertion_delay(report["latency"]) == pytest.approx(0.47)


def test_insertion_delay_in_either_order(report):
    blocks = report["latency"].split("\n\n")
    reordered = "\n\n".join(reversed([block for block in blocks if block.strip()]))
    # the clock name line moves to the end, which the parser ignores
    assert flow.insertion_delay(reordered) == pytest.approx(0.47)


def test_insertion_delay_missing_total_fails(report):
    text = report["latency"].replace(" 0.2900  0.3400 latency\n", "")
    with pytest.raises(ValueError, match="no total"):
        flow.insertion_delay(text)
    with pytest.raises(ValueError):
        flow.insertion_delay("")


def test_path_uncertainty_is_the_least(report):
    # the removal path carries 0.7 ns and the hold path 0.6 ns
    assert flow.path_uncertainty(report["hold path"]) == pytest.approx(0.6)


def test_path_without_uncertainty_reads_zero(report):
    text = report["hold path"].replace("   0.6000    1.0159   clock uncertainty\n", "")
    assert flow.path_uncertainty(text) == 0.0


def test_cut_path_fails(report):
    text = report["hold path"].split("             0.9151   data required time")[0]
    with pytest.raises(ValueError, match="cut short"):
        flow.path_uncertainty(text)
    with pytest.raises(ValueError):
        flow.path_uncertainty("")


def test_design_figures(report):
    assert flow.design_figures(report["design"]) == {
        "cells": 217, "flip_flops": 17, "area_um2": pytest.approx(2826.84),
        "core_area_um2": pytest.approx(6023.81)}


def test_design_figures_garbled_or_missing_fail(report):
    with pytest.raises(ValueError, match="unread"):
        flow.design_figures(report["design"] + "\n[WARNING STA-1] odd\n")
    with pytest.raises(ValueError, match="missing"):
        flow.design_figures("cells 217\nflip_flops 17\n")


def test_hold_uncertainty_against_insertion():
    assert flow.check_hold_uncertainty([0.6, 0.7], [0.47, 0.17]) == (0.47, 0.6)
    assert flow.check_hold_uncertainty([0.7, 0.6], [0.17, 0.47]) == (0.47, 0.6)
    with pytest.raises(ValueError, match="below"):
        flow.check_hold_uncertainty([0.6, 0.6], [0.3, 0.61])
    with pytest.raises(ValueError, match="below"):
        flow.check_hold_uncertainty([0.6, 0.6], [0.61, 0.3])


def test_route_drc_count():
    assert flow.route_drc_count((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow.route_drc_count("") == 0


def test_route_drc_cut_or_garbled_fails():
    with pytest.raises(ValueError, match="ends inside"):
        flow.route_drc_count((CASES / "flow_route_drc_cut.rpt").read_text())
    with pytest.raises(ValueError, match="unread"):
        flow.route_drc_count("Number of violations = 0\n")


def test_antenna_count_counts_violated_nets():
    # _000_ breaks two layers and _001_ one, and _002_ is clean
    assert flow.antenna_count((CASES / "flow_antennas.log").read_text()) == 2
    assert flow.antenna_count("") == 0


def test_antenna_garbled_fails():
    with pytest.raises(ValueError, match="unread"):
        flow.antenna_count((CASES / "flow_antennas_garbled.log").read_text())
    with pytest.raises(ValueError, match="outside"):
        flow.antenna_count("    Layer: Metal2\n")


def test_drc_markers_split_density():
    assert flow.drc_markers((CASES / "flow_drc.lyrdb").read_text()) == (3, 2)


def test_drc_report_cut_or_wrong_fails():
    with pytest.raises(ValueError, match="not XML"):
        flow.drc_markers((CASES / "flow_drc_cut.lyrdb").read_text())
    with pytest.raises(ValueError, match="no categories"):
        flow.drc_markers("<report-database><items/></report-database>")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow.read_report(tmp_path / "5_route_drc.rpt")
    assert stop.value.code == 1
