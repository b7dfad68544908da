"""Kit rule measurements on small drawn cases"""

import math
from pathlib import Path

import klayout.db as db
import pytest

from postherm import kit_rules

CASES = Path(__file__).parent / "cases"

# case layer names to GDS layers
LAYERS = {"nwell": [kit_rules.NWELL], "nplus": [kit_rules.ACTIV],
          "ptap": [kit_rules.ACTIV, kit_rules.PSD]}
LAYERS.update({name: [layer] for name, layer in kit_rules.METALS.items()})


def draw(case, folder):
    """Write a case file of boxes in um as a one-cell GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *corners = line.split()
        box = db.DBox(*(float(value) for value in corners))
        for layer in LAYERS[name]:
            top.shapes(layout.layer(*layer)).insert(box)
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", ["kit_rules_ties.txt", "kit_rules_ties_reversed.txt"])
def test_tie_distance_is_the_farthest_corner(case, tmp_path):
    layout, top = kit_rules.load(draw(case, tmp_path))
    # corner (11, 11) to the tie's corner (1, 1); the area in the well is not counted
    assert kit_rules.tie_distance(layout, top) == pytest.approx(math.hypot(10, 10), abs=0.01)


def test_no_tie_fails(tmp_path):
    layout, top = kit_rules.load(draw("kit_rules_no_tie.txt", tmp_path))
    with pytest.raises(kit_rules.RuleError):
        kit_rules.tie_distance(layout, top)


def test_wide_line_spaces(tmp_path):
    layout, top = kit_rules.load(draw("kit_rules_wide.txt", tmp_path))
    assert kit_rules.wide_spacing(layout, top, ["Metal1"], 0.3, 1.0, 0.22) == pytest.approx(0.25)
    assert kit_rules.wide_spacing(layout, top, ["Metal2", "Metal3"], 0.39, 1.0, 0.24) == \
        pytest.approx(0.30)
    assert kit_rules.wide_spacing(layout, top, ["Metal1"], 10.0, 10.0, 0.6) is None
    # two wide plates facing each other
    assert kit_rules.wide_spacing(layout, top, ["Metal5"], 10.0, 10.0, 0.6) == pytest.approx(2.0)


def test_report_lines(tmp_path, capsys):
    paths = [draw("kit_rules_ties.txt", tmp_path), draw("kit_rules_wide.txt", tmp_path)]
    assert kit_rules.main(["kit_rules", *map(str, paths)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_tie_distance_um = 14.142 (limit 20.0, margin 5.858, in kit_rules_ties.gds)" in out
    assert "m1_e_space_um = 0.250 (limit 0.22, margin 0.030, in kit_rules_wide.gds)" in out
    assert "mn_e_space_um = 0.300 (limit 0.24, margin 0.060, in kit_rules_wide.gds)" in out
    assert "mn_f_space_um = 2.000 (limit 0.6, margin 1.400, in kit_rules_wide.gds)" in out


def test_missing_and_garbled_layouts_fail(tmp_path):
    assert kit_rules.main(["kit_rules", str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    assert kit_rules.main(["kit_rules", str(garbled)]) == 1


def test_worst_tie_distance_over_layouts_in_both_orders(tmp_path):
    near = draw("kit_rules_ties_near.txt", tmp_path)
    far = draw("kit_rules_ties.txt", tmp_path)
    for paths in ([near, far], [far, near]):
        lines = kit_rules.measure(paths)
        assert lines[0].startswith("lu_b_tie_distance_um = 14.142 ")
        assert lines[0].endswith("in kit_rules_ties.gds)")
