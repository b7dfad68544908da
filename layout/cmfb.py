"""Common-mode feedback amplifier layout"""

from layout.draw import PAD, Router, span

# averaging segments from left to right, the P and N strings in a common centroid
SEGMENTS = ["RP1", "RN1", "RN2", "RP2", "RP3", "RN3", "RN4", "RP4"]
STRINGS = {"RP": ["OUTP", "RP1", "RP2", "RP3", "CMS"], "RN": ["OUTN", "RN1", "RN2", "RN3", "CMS"]}
SEGMENT_PITCH = 2.4

# PLUS and MINUS contact centres of the rhigh PCell, from its origin (um)
PLUS_X, MINUS_X, CONTACT_Y = 0.25, 0.93, -0.28

# heights from the bottom edge (um)
DIODES, PAIR, TAIL = 2.4, 5.0, 13.4
PAIR_TRACKS = {"CREF": PAIR + 0.8, "CTAIL": PAIR + 2.5, "CMFB": PAIR + 4.2}
VDD_RAIL = 15.9
CAPACITORS = {"OUTN": 18.5, "OUTP": 39.2}
CAPACITOR_SIZE = 18.3
RESISTORS = 61.8
STRING_TRACKS = {"RP1": 60.8, "RP3": 60.8, "RN2": 60.2, "CMS": 60.2, "OUTP": 59.6, "OUTN": 59.0}

# columns of the capacitors and trunks (um)
CAPACITOR_X = -9.15
OUTPUT_X = {"OUTP": -11.6, "OUTN": -10.8}
CMS_X = 10.5


def ends(segment):
    """PLUS and MINUS nets of an averaging segment."""
    string = STRINGS[segment[:2]]
    index = int(segment[2:])
    return string[index - 1], string[index]


def strings(canvas, route, y):
    """Place the eight segments in one orientation and join them below their contacts."""
    cell = canvas.pcell("rhigh", w="0.5u", l="790u", b=1)
    x0 = -(len(SEGMENTS) - 1) * SEGMENT_PITCH / 2 - (PLUS_X + MINUS_X) / 2
    contacts = {}
    for k, segment in enumerate(SEGMENTS):
        x = x0 + k * SEGMENT_PITCH
        canvas.place(cell, x, y)
        plus, minus = ends(segment)
        contacts.setdefault(plus, []).append(x + PLUS_X)
        contacts.setdefault(minus, []).append(x + MINUS_X)

    # join neighbouring contacts on Metal1, the others on their tracks
    contact = y + CONTACT_Y
    for net, xs in contacts.items():
        if net not in STRING_TRACKS:
            canvas.box("Metal1", min(xs) - 0.23, contact - 0.13, max(xs) + 0.23, contact + 0.13)
            continue
        track = STRING_TRACKS[net]
        for x in xs:
            canvas.box("Metal1", x - 0.15, track - 0.15, x + 0.15, contact)
            canvas.via("Metal1", "Metal2", x, track)
            route.tracks[(net, track)].append(x)


def draw(canvas):
    route = Router(canvas)

    # lay the substrate rail
    canvas.tap("ptap1", -10.4, 0.1, 20.8, 1.0)
    canvas.box("Metal1", -10.6, 0.0, 10.6, 1.2)

    # place the two diodes side by side in the same orientation
    diode = span(1, 8)
    for net, x in (("CMFB", -0.5 - diode), ("CREF", 0.5)):
        route.row("nmos", 8, 0.5, x, DIODES, ["VSS", net], [net], tracks={net: DIODES + 0.5 + PAD},
                  rails={"VSS": 0.6}, top=(net,))

    # place the pair as B A A B in its own well on CTAIL, with a dummy at each end
    main, dummy, gap = span(4, 2), span(1, 2), 0.25
    pair = route.row("pmos", 2, 5, -main / 2, PAIR, ["CREF", "CTAIL", "CMFB", "CTAIL", "CREF"],
                     ["VREF", "CMS", "CMS", "VREF"], tracks=PAIR_TRACKS, top=("VREF",))
    for x in (-main / 2 - gap - dummy, main / 2 + gap):
        route.row("pmos", 2, 5, x, PAIR, ["CTAIL", "CTAIL"], ["CTAIL"],
                  tracks={"CTAIL": PAIR_TRACKS["CTAIL"]})

    # Bridge the pSD between pair and dummies, whose gaps would be under the pSD space.
    canvas.box("pSD", -main / 2 - gap - dummy - 0.18, PAIR - 0.3, main / 2 + gap + dummy + 0.18,
               PAIR + 5.3)

    # tie the pair's well to CTAIL at both ends
    tie = main / 2 + gap + dummy + 1.0
    for x in (-tie - 1.0, tie):
        canvas.tap("ntap1", x, PAIR, 1.0, 5.0)
        canvas.via("Metal1", "Metal2", x + 0.5, PAIR_TRACKS["CTAIL"])
        route.tracks[("CTAIL", PAIR_TRACKS["CTAIL"])].append(x + 0.5)
    canvas.box("NWell", -tie - 1.6, PAIR - 0.6, tie + 1.6, pair.y2 + 0.8)

    # place the tail in the supply well
    tail_width = span(4, 4)
    tail = route.row("pmos", 4, 1, -tail_width / 2, TAIL, ["VDD", "CTAIL", "VDD", "CTAIL", "VDD"],
                     ["PBIAS"] * 4, tracks={"CTAIL": TAIL + 0.5}, rails={"VDD": VDD_RAIL - 0.4})
    canvas.tap("ntap1", -tail_width / 2, VDD_RAIL - 0.5, tail_width, 1.0)
    canvas.box("Metal1", -tail_width / 2 - 0.6, VDD_RAIL - 0.7, tail_width / 2 + 0.6, VDD_RAIL + 0.7)
    canvas.box("NWell", -tail_width / 2 - 0.6, TAIL - 0.8, tail_width / 2 + 0.6, VDD_RAIL + 1.0)

    # join the rows
    route.trunk("CMFB", 0.0, [DIODES + 0.5 + PAD, PAIR_TRACKS["CMFB"]])
    route.trunk("CREF", 6.5, [DIODES + 0.5 + PAD, PAIR_TRACKS["CREF"]])
    route.trunk("CTAIL", pair.strips[1][0] + 0.15, [PAIR_TRACKS["CTAIL"], TAIL + 0.5])

    # Pad the lone CMFB drain via out to the minimum Metal2 area (M2.d).
    canvas.box("Metal2", -0.2, PAIR_TRACKS["CMFB"] - 0.2, 0.2, PAIR_TRACKS["CMFB"] + 0.2)

    # place the averaging strings and take CMS down to the pair
    strings(canvas, route, RESISTORS)
    route.trunk("CMS", CMS_X, [PAIR - PAD, STRING_TRACKS["CMS"]])

    # place the capacitors, top plates to the outputs on TopMetal1
    for net, y in CAPACITORS.items():
        canvas.mim(CAPACITOR_SIZE, CAPACITOR_SIZE, CAPACITOR_X, y)
        x, landing = OUTPUT_X[net], y + CAPACITOR_SIZE / 2
        route.trunk(net, x, [STRING_TRACKS[net]])
        canvas.box("Metal3", x - 0.15, landing - 0.3, x + 0.15, STRING_TRACKS[net])

        # Pad the stack's Metal4 out to the minimum area (M4.d).
        canvas.via("Metal3", "TopMetal1", x, landing)
        canvas.box("Metal4", x - 0.2, landing - 0.2, x + 0.2, landing + 0.2)
        canvas.box("TopMetal1", x - 0.82, landing - 0.82, CAPACITOR_X + 1.2, landing + 0.82)

    # join both bottom plates to CMS on Metal5
    gap_middle = (CAPACITORS["OUTN"] + CAPACITOR_SIZE + CAPACITORS["OUTP"]) / 2
    canvas.via("Metal3", "Metal5", CMS_X, gap_middle)
    canvas.box("Metal4", CMS_X - 0.2, gap_middle - 0.2, CMS_X + 0.2, gap_middle + 0.2)
    canvas.box("Metal5", CAPACITOR_X + CAPACITOR_SIZE, CAPACITORS["OUTN"] + 1.0, CMS_X + 0.25,
               CAPACITORS["OUTP"] + CAPACITOR_SIZE - 1.0)

    route.finish()

    # label the ports
    canvas.label("VSS", "Metal1", 0.0, 0.6)
    canvas.label("VDD", "Metal1", 0.0, VDD_RAIL)
    canvas.label("CMFB", "Metal3", 0.0, PAIR + 1.5)
    canvas.label("VREF", "Metal2", 0.0, pair.y2 + PAD)
    canvas.label("PBIAS", "Metal2", 0.0, tail.y1 - PAD)
    for net, y in CAPACITORS.items():
        canvas.label(net, "Metal3", OUTPUT_X[net], y + CAPACITOR_SIZE)
