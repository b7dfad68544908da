"""Common-mode feedback amplifier layout"""

import klayout.db as db

from layout.draw import PAD, TrackWiring, span

# averaging segments from left to right, the P and N strings in a common centroid
SEGMENTS = ["RP1", "RN1", "RN2", "RP2", "RP3", "RN3", "RN4", "RP4"]
STRINGS = {"RP": ["OUTP", "RP1", "RP2", "RP3", "CMS"], "RN": ["OUTN", "RN1", "RN2", "RN3", "CMS"]}
SEGMENT_PITCH = 11.92

# Fold each segment into sixteen stripes. This l gives the model's leff of one bend at 790 um
# within 30 ppm and keeps the drawn stripes on the 5 nm grid.
SEGMENT = {"w": "0.5u", "l": "98.16u", "b": 15}

# heights from the bottom edge (um)
DIODES, PAIR, TAIL = 2.4, 5.0, 13.4
PAIR_TRACKS = {"CREF": PAIR + 0.8, "CTAIL": PAIR + 2.5, "CMFB": PAIR + 4.2}
VDD_RAIL = 15.9
CAPACITOR_Y, CAPACITOR_SIZE = 1.8, 18.3
PLATE_STRAP = 18.4
LANDING = CAPACITOR_Y + CAPACITOR_SIZE + 1.6
STRING_TRACKS = {"OUTP": 23.3, "OUTN": 23.3, "RN2": 22.6, "CMS": 22.6, "RP1": 21.9, "RP3": 21.9}
RESISTORS = 24.3

# columns (um): the strings' left edge, the capacitors, and the trunks
STRINGS_X = -80.5
CAPACITOR_X = {"OUTP": STRINGS_X + 0.4, "OUTN": STRINGS_X + 19.9}
OUTPUT_JOG = 9.13
CMS_X = 10.5

# substrate ring: tie width and its gap to the segments (um)
TIE, TIE_GAP = 1.0, 1.0


def ends(segment):
    """PLUS and MINUS nets of an averaging segment."""
    string = STRINGS[segment[:2]]
    index = int(segment[2:])
    return string[index - 1], string[index]


def contact_boxes(canvas, cell):
    """The PLUS and MINUS Metal1 pads of a resistor PCell, left to right."""
    metal = db.Region(cell.begin_shapes_rec(canvas.layer("Metal1")))
    metal.merge()
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in metal.each()),
                  key=lambda box: box.left)


def strings(canvas, wiring, y):
    """Place the eight segments in one orientation and join them below their contacts.

    Returns the left, right and top edges of the segments and each output's contact x."""
    cell = canvas.pcell("rhigh", **SEGMENT)
    plus, minus = contact_boxes(canvas, cell)
    contacts, extents = {}, []
    for k, segment in enumerate(SEGMENTS):
        x = STRINGS_X + k * SEGMENT_PITCH
        extents.append(canvas.place(cell, x, y))
        for net, pad in zip(ends(segment), (plus, minus)):
            contacts.setdefault(net, []).append(pad.moved(db.DVector(x, y)))

    # join neighbouring contacts on Metal1, the others on their tracks
    for net, pads in contacts.items():
        if net not in STRING_TRACKS:
            canvas.box("Metal1", min(pad.left for pad in pads), min(pad.bottom for pad in pads),
                       max(pad.right for pad in pads), max(pad.top for pad in pads))
            continue
        track = STRING_TRACKS[net]
        for pad in pads:
            x = pad.center().x
            canvas.box("Metal1", x - 0.15, track - 0.15, x + 0.15, pad.top)
            canvas.via("Metal1", "Metal2", x, track)
            wiring.tracks[(net, track)].append(x)
    outputs = {net: contacts[net][0].center().x for net in ("OUTP", "OUTN")}
    return extents[0].left, extents[-1].right, extents[-1].top, outputs


def substrate_ring(canvas, left, right, top):
    """Tie the substrate in a ring: the bottom rail and columns and a top row outside the
    segments, all on one Metal1 ring."""
    x1, x2 = left - TIE_GAP - TIE, right + TIE_GAP
    y2 = top + TIE_GAP + TIE
    canvas.tap("ptap1", x1, 0.1, x2 + TIE - x1, 1.0)
    for x in (x1, x2):
        canvas.tap("ptap1", x, 1.5, TIE, y2 - 1.5)
        canvas.box("Metal1", x - 0.2, 0.0, x + TIE + 0.2, y2 + 0.2)
    canvas.tap("ptap1", x1 + TIE + 0.4, y2 - TIE, x2 - x1 - TIE - 0.8, TIE)
    canvas.box("Metal1", x1 - 0.2, 0.0, x2 + TIE + 0.2, 1.2)
    canvas.box("Metal1", x1 - 0.2, y2 - TIE - 0.2, x2 + TIE + 0.2, y2 + 0.2)


def draw(canvas):
    wiring = TrackWiring(canvas)

    # place the two diodes side by side in the same orientation
    diode = span(1, 8)
    for net, x in (("CMFB", -0.5 - diode), ("CREF", 0.5)):
        wiring.row("nmos", 8, 0.5, x, DIODES, ["VSS", net], [net], tracks={net: DIODES + 0.5 + PAD},
                  rails={"VSS": 0.6}, top=(net,))

    # place the pair as B A A B in its own well on CTAIL, with a dummy at each end
    main, dummy, gap = span(4, 2), span(1, 2), 0.25
    pair = wiring.row("pmos", 2, 5, -main / 2, PAIR, ["CREF", "CTAIL", "CMFB", "CTAIL", "CREF"],
                     ["VREF", "CMS", "CMS", "VREF"], tracks=PAIR_TRACKS, top=("VREF",))
    for x in (-main / 2 - gap - dummy, main / 2 + gap):
        wiring.row("pmos", 2, 5, x, PAIR, ["CTAIL", "CTAIL"], ["CTAIL"],
                  tracks={"CTAIL": PAIR_TRACKS["CTAIL"]})

    # Bridge the pSD between pair and dummies, whose gaps would be under the pSD space.
    canvas.box("pSD", -main / 2 - gap - dummy - 0.18, PAIR - 0.3, main / 2 + gap + dummy + 0.18,
               PAIR + 5.3)

    # tie the pair's well to CTAIL at both ends
    tie = main / 2 + gap + dummy + 1.0
    for x in (-tie - 1.0, tie):
        canvas.tap("ntap1", x, PAIR, 1.0, 5.0)
        canvas.via("Metal1", "Metal2", x + 0.5, PAIR_TRACKS["CTAIL"])
        wiring.tracks[("CTAIL", PAIR_TRACKS["CTAIL"])].append(x + 0.5)
    canvas.box("NWell", -tie - 1.6, PAIR - 0.6, tie + 1.6, pair.y2 + 0.8)

    # place the tail in the supply well
    tail_width = span(4, 4)
    tail = wiring.row("pmos", 4, 1, -tail_width / 2, TAIL, ["VDD", "CTAIL", "VDD", "CTAIL", "VDD"],
                     ["PBIAS"] * 4, tracks={"CTAIL": TAIL + 0.5}, rails={"VDD": VDD_RAIL - 0.4})
    canvas.tap("ntap1", -tail_width / 2, VDD_RAIL - 0.5, tail_width, 1.0)
    canvas.box("Metal1", -tail_width / 2 - 0.6, VDD_RAIL - 0.7, tail_width / 2 + 0.6, VDD_RAIL + 0.7)
    canvas.box("NWell", -tail_width / 2 - 0.6, TAIL - 0.8, tail_width / 2 + 0.6, VDD_RAIL + 1.0)

    # join the rows
    wiring.trunk("CMFB", 0.0, [DIODES + 0.5 + PAD, PAIR_TRACKS["CMFB"]])
    wiring.trunk("CREF", 6.5, [DIODES + 0.5 + PAD, PAIR_TRACKS["CREF"]])
    wiring.trunk("CTAIL", pair.strips[1][0] + 0.15, [PAIR_TRACKS["CTAIL"], TAIL + 0.5])

    # Pad the lone CMFB drain via out to the minimum Metal2 area (M2.d).
    canvas.box("Metal2", -0.2, PAIR_TRACKS["CMFB"] - 0.2, 0.2, PAIR_TRACKS["CMFB"] + 0.2)

    # place the averaging strings above, tie the substrate around them, and take CMS to the pair
    left, right, top, contacts = strings(canvas, wiring, RESISTORS)
    substrate_ring(canvas, left, right, top)
    wiring.trunk("CMS", CMS_X, [PAIR - PAD, STRING_TRACKS["CMS"]])

    # place the capacitors side by side under the first segments, on one bottom plate
    for x in CAPACITOR_X.values():
        canvas.mim(CAPACITOR_SIZE, CAPACITOR_SIZE, x, CAPACITOR_Y)
    plate = (CAPACITOR_X["OUTP"] - 0.6, CAPACITOR_Y - 0.6,
             CAPACITOR_X["OUTN"] + CAPACITOR_SIZE + 0.6, CAPACITOR_Y + CAPACITOR_SIZE + 0.6)
    canvas.box("Metal5", *plate)

    # Jog both outputs by the same length, so their tracks load them alike.
    outputs = {}
    for net in CAPACITOR_X:
        trunk = contacts[net] + OUTPUT_JOG
        outputs[net] = trunk
        wiring.trunk(net, trunk, [STRING_TRACKS[net]])
        wiring.tracks[(net, STRING_TRACKS[net])].append(contacts[net])
        canvas.box("Metal3", trunk - 0.15, LANDING - 0.3, trunk + 0.15, STRING_TRACKS[net])

        # Pad the stack's Metal4 out to the minimum area (M4.d).
        canvas.via("Metal3", "TopMetal1", trunk, LANDING)
        canvas.box("Metal4", trunk - 0.2, LANDING - 0.2, trunk + 0.2, LANDING + 0.2)
        canvas.box("TopMetal1", trunk - 0.82, CAPACITOR_Y + CAPACITOR_SIZE - 3.0, trunk + 0.82,
                   LANDING + 0.82)

    # strap the bottom plate to CMS on Metal5, above the amplifier
    canvas.via("Metal3", "Metal5", CMS_X, PLATE_STRAP)
    canvas.box("Metal4", CMS_X - 0.2, PLATE_STRAP - 0.2, CMS_X + 0.2, PLATE_STRAP + 0.2)
    canvas.box("Metal5", plate[2], PLATE_STRAP - 1.0, CMS_X + 0.25, PLATE_STRAP + 1.0)

    wiring.finish()

    # label the ports
    canvas.label("VSS", "Metal1", 0.0, 0.6)
    canvas.label("VDD", "Metal1", 0.0, VDD_RAIL)
    canvas.label("CMFB", "Metal3", 0.0, PAIR + 1.5)
    canvas.label("VREF", "Metal2", 0.0, pair.y2 + PAD)
    canvas.label("PBIAS", "Metal2", 0.0, tail.y1 - PAD)
    for net, x in outputs.items():
        canvas.label(net, "Metal3", x, (LANDING + STRING_TRACKS[net]) / 2)
