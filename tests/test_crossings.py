from postherm.crossings import corner_figures

STDOUT = ("sweep fs: slope_mv_per_c=2.8455, rail_margin_mv=82.631\n"
          "row slope, met on the schematic: 2.8455 mV/C (at least 0.8) at fs\n"
          "sweep sf: slope_mv_per_c=2.894, rail_margin_mv=81.103\n")


def test_each_corner_gets_its_own_line_in_either_order():
    table = corner_figures(STDOUT, "sweep", ["sf", "fs"])
    assert table == {"sf": {"slope_mv_per_c": "2.894", "rail_margin_mv": "81.103"},
                     "fs": {"slope_mv_per_c": "2.8455", "rail_margin_mv": "82.631"}}


def test_a_missing_corner_or_an_error_line_stays_none():
    stdout = "sweep sf: error: an operating point failed\n"
    assert corner_figures(stdout, "sweep", ["sf", "fs"]) == {"sf": None, "fs": None}


def test_another_bench_is_not_taken():
    assert corner_figures(STDOUT, "powerup", ["sf", "fs"]) == {"sf": None, "fs": None}
