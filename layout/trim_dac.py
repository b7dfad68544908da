"""Trim DAC layout"""

import klayout.db as db

# PMOS array: four core rows of ten units, a ring of dummies around them
ROWS, COLUMNS = 4, 10
PITCH_X = 5.32
PITCH_Y = 1.8

# Each column carries one drain track per core row, so a switch slice sits under every track.
SLOT = PITCH_X / ROWS

# centre of the array (row, column): foot and diode quad, series stacks, half cell
CENTRE = {(0, 4): "ft2", (0, 5): "ft1", (1, 4): "foot", (1, 5): "diode", (2, 4): "foot",
          (2, 5): "foot", (3, 4): "ft0", (3, 5): "half_upper", (3, 6): "half"}
HALF = (3, 6)
HALF_LINE = 31

# rails and rows outside the core (um)
TOP_RAIL = (ROWS * PITCH_Y + 1.18, ROWS * PITCH_Y + 2.3)
BOTTOM_RAIL = (-PITCH_Y - 0.65, -PITCH_Y - 0.19)
PREF_LINE = ((ROWS - 1) * PITCH_Y + 1.185, (ROWS - 1) * PITCH_Y + 1.395)
WELL_BOTTOM = -2.42
TIE_ROW = (-3.2, -2.7)
SLICE_TOP = -3.5
CHANNEL_TOP = -10.0
LEFT = -PITCH_X - 0.3
RIGHT = COLUMNS * PITCH_X + 4.68 + 0.3
REFERENCE_X = 22.2


def thermometer():
    """Code line of each unit position: point-symmetric pairs, filled from the centre out."""
    def mirror(row, column):
        return ROWS - 1 - row, COLUMNS - 1 - column

    # T30 takes the mirror of the half cell
    lines = {mirror(*HALF): 30}
    left = [(row, column) for column in (3, 2, 1, 0) for row in (1, 2, 0, 3)
            if (row, column) not in lines]
    for pair, position in enumerate(left):
        first, second = (position, mirror(*position))[::1 if pair % 2 == 0 else -1]
        lines[first], lines[second] = 2 * pair, 2 * pair + 1
    return lines


def centre_x(span):
    return (span[0] + span[1]) / 2


def stack(canvas, bottom, top, x, y, horizontal=False):
    """A via stack whose Metal2 pad alone would be under the minimum area."""
    canvas.via(bottom, top, x, y)
    width, height = (0.5, 0.3) if horizontal else (0.3, 0.5)
    canvas.box("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def rotated(canvas, model, w, l, x, y):
    """A MOS PCell turned so that its gate runs along x, active area from (x, y) downwards.
    Returns the y of its upper strip, lower strip and gate."""
    cell = canvas.pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    turn = db.DTrans(db.DTrans.R270, db.DVector(x, y))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), turn))

    def centres(layer):
        region = db.Region(cell.begin_shapes_rec(canvas.layer(layer))).merged()
        boxes = [polygon.bbox().to_dtype(canvas.layout.dbu).transformed(turn) for polygon in region.each()]
        return sorted((box.center().y for box in boxes), reverse=True)

    strips, gates = centres("Metal1"), centres("GatPoly")
    return strips[0], strips[-1], gates[0]


def switch_slice(canvas, x):
    """Steering switches and driver of one cell under its drain track at x; returns the point
    where its code line leaves."""
    upper = rotated(canvas, "nmos", 0.3, 0.5, x - 0.15, SLICE_TOP)
    lower = rotated(canvas, "nmos", 0.3, 0.5, x - 0.15, SLICE_TOP - 1.53)
    driver_n = rotated(canvas, "nmos", 0.15, 0.13, x - 0.15, SLICE_TOP - 3.11)
    driver_p = rotated(canvas, "pmos", 0.15, 0.5, x - 0.15, SLICE_TOP - 4.61)

    # cell drain between the switches
    canvas.box("Metal1", x - 0.15, lower[0], x + 0.15, upper[1])
    stack(canvas, "Metal1", "Metal3", x, upper[1])

    # sources onto the rails, VSS on Metal3 to keep it away from S1N
    for y in (upper[0], lower[1], driver_n[0], driver_p[1]):
        canvas.box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        if y == driver_n[0]:
            stack(canvas, "Metal1", "Metal3", x, y)
        else:
            canvas.via("Metal1", "Metal2", x, y)

    # inverter output up to the S1P switch gate
    middle = SLICE_TOP - 3.11 - 0.87 - 0.25
    canvas.box("Metal1", x - 0.13, driver_p[0], x + 0.13, driver_n[1])
    canvas.box("Metal1", x, middle - 0.08, x + 0.87, middle + 0.08)
    canvas.box("Metal1", x + 0.71, middle - 0.08, x + 0.87, upper[2] + 0.08)
    canvas.box("Metal1", x + 0.24, upper[2] - 0.08, x + 0.87, upper[2] + 0.08)
    canvas.via("GatPoly", "Metal1", x + 0.385, upper[2])

    # code line: one poly column on the S1N switch and inverter gates
    canvas.box("GatPoly", x + 0.22, lower[2] + 0.25, x + 0.55, driver_p[2] - 0.25)
    canvas.via("GatPoly", "Metal3", x + 0.385, driver_p[2])
    canvas.box("Metal1", x + 0.2, driver_p[2] - 0.105, x + 0.62, driver_p[2] + 0.13)
    canvas.box("Metal2", x + 0.235, driver_p[2] - 0.1, x + 0.535, driver_p[2] + 0.4)
    return x + 0.385, driver_p[2]


def draw(canvas):
    lines = thermometer()
    cells = list(lines.items()) + [(HALF, HALF_LINE)]
    units = {(row, column): canvas.mos("pmos", 1, 4, 1, column * PITCH_X, row * PITCH_Y)
             for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)}

    def source(row, column):
        return centre_x(units[row, column].sources[0])

    def drain(row, column):
        return centre_x(units[row, column].drains[0])

    def track(row, column):
        return column * PITCH_X + (row + 0.5) * SLOT

    def band(row):
        return row * PITCH_Y + 0.5

    array_left, array_right = -PITCH_X, COLUMNS * PITCH_X + 4.68

    # well, implant and well ties
    canvas.box("NWell", array_left - 0.31, WELL_BOTTOM, array_right + 0.31, TOP_RAIL[1] + 0.95)
    canvas.box("pSD", array_left - 0.18, -PITCH_Y - 0.3, array_right + 0.18, ROWS * PITCH_Y + 1.3)
    for column in range(-1, COLUMNS + 1, 2):
        canvas.tap("ntap1", column * PITCH_X + 1.34, TOP_RAIL[1] - 0.5, 2, 1)

    # gate columns: core columns on PREF, dummy columns on VDD
    for column in range(-1, COLUMNS + 1):
        rows = range(-1, ROWS) if column in (-1, COLUMNS) else range(ROWS - 1)
        for row in rows:
            gate = units[row, column].gates[0]
            canvas.box("GatPoly", gate[0], units[row, column].y2 + 0.18,
                       gate[1], units[row + 1, column].y1 - 0.18)
        if 0 <= column < COLUMNS:
            canvas.via("GatPoly", "Metal1", centre_x(units[0, column].gates[0]), sum(PREF_LINE) / 2)
    canvas.box("Metal1", centre_x(units[0, 0].gates[0]) - 0.145, PREF_LINE[0],
               centre_x(units[0, COLUMNS - 1].gates[0]) + 0.145, PREF_LINE[1])

    # tie the dummies to the supply rails above and below
    canvas.box("Metal1", array_left, TOP_RAIL[0], array_right, TOP_RAIL[1])
    canvas.box("Metal1", array_left, BOTTOM_RAIL[0], array_right, BOTTOM_RAIL[1])
    for column in range(-1, COLUMNS + 1):
        for row, rail in ((ROWS, TOP_RAIL[0] + 0.1), (-1, BOTTOM_RAIL[1] - 0.1)):
            unit = units[row, column]
            for strip in unit.strips:
                canvas.box("Metal1", strip[0], min(unit.y1, rail), strip[1], max(unit.y2, rail))
            canvas.via("GatPoly", "Metal1", centre_x(unit.gates[0]),
                       rail + (0.005 if row == ROWS else -0.005))
    for column in (-1, COLUMNS):
        for strip in units[0, column].strips:
            canvas.box("Metal1", strip[0], BOTTOM_RAIL[1], strip[1], TOP_RAIL[0])

    # SPLIT rails under the core rows, one spine through the centre
    spine = track(2, 4)
    for row in range(ROWS):
        rail = row * PITCH_Y - 0.31
        canvas.box("Metal1", 0, rail - 0.13, array_right - PITCH_X, rail + 0.13)
        stack(canvas, "Metal1", "Metal3", spine, rail)
    canvas.wire("Metal3", [(spine, -0.31), (spine, (ROWS - 1) * PITCH_Y - 0.31)])

    def to_split(row, strip):
        canvas.box("Metal1", strip[0], row * PITCH_Y - 0.44, strip[1], row * PITCH_Y)

    def stub(row, x, to):
        canvas.via("Metal1", "Metal2", x, band(row))
        canvas.wire("Metal2", [(min(x, to, max(x, to) - 0.6), band(row)), (max(x, to), band(row))])
        canvas.via("Metal2", "Metal3", to, band(row))

    def bridge(row, column):
        canvas.box("Metal1", units[row, column].drains[0][0], band(row) - 0.2,
                   units[row, column + 1].sources[0][1], band(row) + 0.2)

    # unit cells and the half cell: source on SPLIT, drain down its own track
    for (row, column), line in cells:
        if line != HALF_LINE:
            to_split(row, units[row, column].sources[0])
        stub(row, drain(row, column), track(row, column))
        canvas.wire("Metal3", [(track(row, column), band(row)), (track(row, column), SLICE_TOP - 1.03)])

    # centre: foot and diode from VDD, series stacks, half cell
    supply_tracks = {4: track(0, 4), 5: track(0, 5)}
    for (row, column), role in CENTRE.items():
        unit = units[row, column]
        if role in ("foot", "diode", "ft2"):
            stub(row, source(row, column), supply_tracks[column])
        if role in ("foot", "ft0"):
            to_split(row, unit.drains[0])
        if role == "half_upper":
            to_split(row, unit.sources[0])
    for column, x in supply_tracks.items():
        canvas.wire("Metal3", [(x, band(0 if column == 4 else 1)), (x, TOP_RAIL[1] - 0.6)])
        stack(canvas, "Metal1", "Metal3", x, TOP_RAIL[1] - 0.6)
    bridge(0, 4)
    bridge(3, 5)
    ft1 = track(1, 4)
    stub(0, drain(0, 5), ft1)
    stub(3, source(3, 4), ft1)
    canvas.wire("Metal3", [(ft1, band(0)), (ft1, band(3))])

    # PREF spine from the reference up to the gate line, diode drain on it
    pref = track(3, 5)
    stub(1, drain(1, 5), pref)
    stack(canvas, "Metal1", "Metal3", pref, sum(PREF_LINE) / 2)

    # substrate ties under the array
    canvas.tap("ptap1", array_left, TIE_ROW[0], array_right - array_left, TIE_ROW[1] - TIE_ROW[0])
    canvas.box("Metal1", array_left, TIE_ROW[0] + 0.1, array_right, TIE_ROW[1] - 0.1)

    # switch slices under the drain tracks
    exits = {}
    for (row, column), line in cells:
        exits[line] = switch_slice(canvas, track(row, column))
    first, last = track(0, 0), track(ROWS - 1, COLUMNS - 1)
    s1p, s1n = SLICE_TOP - 0.15, SLICE_TOP - 1.53 - 1.03
    vss, vdd = SLICE_TOP - 3.11 - 0.15, SLICE_TOP - 4.61 - 1.09
    canvas.box("Metal2", first - 0.45, s1p - 0.1, RIGHT, s1p + 0.1)
    canvas.box("Metal2", first - 0.45, s1n - 0.1, RIGHT, s1n + 0.1)
    canvas.box("Metal3", first - 1.3, vss - 0.15, last + 1.6, vss + 0.15)
    canvas.box("Metal2", first - 2.8, vdd - 0.13, last + 3.2, vdd + 0.13)

    # driver wells, tied at both ends of each half, below the VDD rail to keep clear of N+
    inner = track(ROWS - 1, 3) + 1.485, track(0, 6) - 1.485
    for x1, x2 in ((first - 3.0, inner[0] + 0.8), (inner[1] - 0.8, last + 3.4)):
        canvas.box("NWell", x1, vdd - 1.5, x2, vdd + 1.4)
    for x in (first - 2.25, *inner, last + 2.65):
        canvas.tap("ntap1", x - 0.5, vdd - 1.25, 1, 1)
        canvas.box("Metal1", x - 0.3, vdd - 1.1, x + 0.3, vdd + 0.15)
        canvas.via("Metal1", "Metal2", x, vdd)

    # take the drivers' VDD up to the array's lower rail
    for x in (first - 2.25, last + 2.65):
        canvas.via("Metal2", "Metal3", x, vdd)
        stack(canvas, "Metal1", "Metal3", x, sum(BOTTOM_RAIL) / 2)
        canvas.wire("Metal3", [(x, vdd), (x, sum(BOTTOM_RAIL) / 2)])

    # join the substrate ties and the VSS rail at both ends
    for x in (first - 1.05, last + 1.35):
        canvas.box("Metal1", x - 0.15, vss, x + 0.15, TIE_ROW[1] - 0.1)
        stack(canvas, "Metal1", "Metal3", x, vss)

    # NMOS reference: four units in series, PREF at the top, VSS at the bottom
    reference = [canvas.mos("nmos", 0.5, 8, 1, REFERENCE_X, SLICE_TOP - 0.9 - 1.0 * k) for k in range(4)]
    for upper, lower in zip(reference, reference[1:]):
        canvas.box("GatPoly", upper.gates[0][0], lower.y2 + 0.18, upper.gates[0][1], upper.y1 - 0.18)
    for k, side in ((0, 1), (1, 0), (2, 1)):
        strip = reference[k].strips[side]
        canvas.box("Metal1", strip[0], reference[k + 1].y1, strip[1], reference[k].y2)
    top_y = (reference[0].y1 + reference[0].y2) / 2
    bottom_y = (reference[3].y1 + reference[3].y2) / 2
    stack(canvas, "Metal1", "Metal3", centre_x(reference[0].strips[0]), top_y, horizontal=True)
    canvas.wire("Metal3", [(centre_x(reference[0].strips[0]), top_y), (pref, top_y), (pref, sum(PREF_LINE) / 2)])
    stack(canvas, "Metal1", "Metal3", centre_x(reference[3].strips[0]), bottom_y)
    canvas.box("Metal3", centre_x(reference[3].strips[0]) - 0.15, bottom_y - 0.1,
               centre_x(reference[3].strips[0]) + 0.15, vss)
    nbias = (centre_x(reference[3].gates[0]), reference[3].y1 - 0.29)
    canvas.via("GatPoly", "Metal3", *nbias)
    canvas.box("Metal1", nbias[0] - 0.15, nbias[1] - 0.16, nbias[0] + 0.15, nbias[1] + 0.16)
    canvas.box("Metal2", nbias[0] - 0.25, nbias[1] - 0.15, nbias[0] + 0.25, nbias[1] + 0.15)

    # code lines to the left edge in order, alternating Metal2 and Metal4
    bottom = CHANNEL_TOP - 0.21 * HALF_LINE - 0.3
    for line, (x, y) in sorted(exits.items()):
        level = CHANNEL_TOP - 0.21 * line
        layer = "Metal2" if line % 2 == 0 else "Metal4"
        canvas.wire("Metal3", [(x, y), (x, level)])
        canvas.via(*(("Metal2", "Metal3") if layer == "Metal2" else ("Metal3", "Metal4")), x, level)
        canvas.wire(layer, [(LEFT, level), (x, level)])
        canvas.label("HALF" if line == HALF_LINE else f"T{line}", layer, LEFT + 0.1, level)

    # ports
    canvas.wire("Metal3", [nbias, (nbias[0], bottom)])
    canvas.label("NBIAS", "Metal3", nbias[0], bottom + 0.1)
    canvas.label("S1P", "Metal2", RIGHT - 0.2, s1p)
    canvas.label("S1N", "Metal2", RIGHT - 0.2, s1n)
    canvas.label("VDD", "Metal1", array_left + 0.5, sum(TOP_RAIL) / 2)
    canvas.label("VSS", "Metal1", array_left + 0.5, sum(TIE_ROW) / 2)
