from pathlib import Path

import pytest

from postherm.views import worst_by_corner

CASES = Path(__file__).parent / "cases"
BOUNDS = {"slope": ("sweep", "min", None), "offset": ("calibration", "max", None),
          "sense_spread": ("sweep", None, None)}


def test_worst_follows_each_rows_bound():
    worst = worst_by_corner(CASES / "views_values.csv", BOUNDS)
    assert worst["slope"] == {"tt": 1.4, "ss_cold": 2.5}
    assert worst["offset"] == {"tt": 0.4, "ss_cold": 0.3}
    assert worst["sense_spread"] == {"tt": 2.3}


def test_worst_does_not_depend_on_the_order():
    assert (worst_by_corner(CASES / "views_values_reversed.csv", BOUNDS)
            == worst_by_corner(CASES / "views_values.csv", BOUNDS))


def test_unknown_rows_are_left_out():
    worst = worst_by_corner(CASES / "views_values.csv", {"offset": ("calibration", "max", None)})
    assert set(worst) == {"offset"}


def test_corners_outside_the_rows_own_are_left_out():
    worst = worst_by_corner(CASES / "views_values.csv", {"offset": ("calibration", "max", ["tt"])})
    assert worst == {"offset": {"tt": 0.4}}


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="line 3"):
        worst_by_corner(CASES / "views_values_garbled.csv", BOUNDS)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        worst_by_corner(CASES / "views_no_such_file.csv", BOUNDS)

