"""Two-stage amplifier layout"""

from layout.draw import PAD, TRUNK_WIDTH, TrackWiring, span

# input pair fingers, and how much further the second pad row lies from the active edge (um)
FINGER, LENGTH = 5.0, 2.0
FAR = 0.6


def draw(canvas):
    wiring = TrackWiring(canvas)

    # set the heights of rows, tracks and landings from the bottom edge (um)
    # The upper source row's tracks lie above the lower row's, so drains of one column never meet.
    loads_lower, loads_upper = 2.0, 4.58
    middle_track, load_s1_track = 3.48, 4.08
    second_stage = 8.0
    stage_gates = second_stage + 1.0 + PAD
    quad_lower, quad_upper = 8.8, 15.4
    # TAIL tracks enclose the drain tracks of each quad row and screen them from the gate pads.
    # Each drain has one track next to a TAIL track and one next to the other drain.
    quad_tracks = {"lower": {"TAIL": (quad_lower + 0.9, quad_lower + 4.2),
                             "S1P": (quad_lower + 2.0,), "S1N": (quad_lower + 3.1,)},
                   "upper": {"TAIL": (quad_upper + 0.9, quad_upper + 4.2),
                             "S1N": (quad_upper + 2.0,), "S1P": (quad_upper + 3.1,)}}
    output_via = 9.98
    sources_lower, sources_upper = 24.2, 28.6
    channel = {"OUTP_upper": 28.1, "OUTN_upper": 27.5, "TAIL": 26.9,
               "OUTP_lower": 26.3, "OUTN_lower": 25.7}
    landing, capacitors = 33.8, 36.3

    # lay the bottom substrate rail
    canvas.tap("ptap1", -36.0, 0.1, 72.0, 1.0)
    canvas.box("Metal1", -38.5, 0.0, 38.5, 1.2)

    # place the fixed and common-mode loads, the P half left of the N half in the same orientation
    n1 = wiring.row("nmos", 8, 0.5, -span(6, 8) / 2, loads_lower,
                   ["VSS", "VSS", "S1P", "VSS", "S1N", "VSS", "VSS"],
                   ["VSS", "NBIAS", "CMFB", "NBIAS", "CMFB", "VSS"],
                   tracks={"S1P": load_s1_track, "S1N": load_s1_track}, rails={"VSS": 0.6},
                   top=("NBIAS",))

    # place the stacked load units as one island a half, with dummy islands at the ends
    island, dummy, gap = span(3, 8), span(1, 8), 1.0
    for side, x in (("P", -gap / 2 - island), ("N", gap / 2)):
        wiring.row("nmos", 8, 0.5, x, loads_upper,
                  [f"M3{side}", "VSS", f"M3{side}", f"S1{side}"], ["NBIAS"] * 3,
                  tracks={f"M3{side}": middle_track, f"S1{side}": load_s1_track},
                  rails={"VSS": 6.6}, top=("NBIAS",))
    for x in (-gap / 2 - island - 0.4 - dummy, gap / 2 + island + 0.4):
        wiring.row("nmos", 8, 0.5, x, loads_upper, ["VSS", "VSS"], ["VSS"], tracks={},
                  rails={"VSS": 6.6}, top=("dummy",))
    wiring.trunk("NBIAS", -4.0, [n1.y2 + PAD, loads_upper + 0.5 + PAD])

    # lay the middle substrate rail and join it to the bottom one at both ends
    canvas.tap("ptap1", -36.0, 6.1, 72.0, 1.0)
    canvas.box("Metal1", -38.5, 6.0, 38.5, 7.2)
    for x in (-38.5, 37.5):
        canvas.box("Metal1", x, 0.0, x + 1.0, 7.2)

    # place the input pair as a common-centroid quad, B A over A B, with dummies at the row ends
    # Each device has its far pads under one row, and its two Metal2 drain tracks are equal.
    left = -span(6, LENGTH) / 2
    lower = wiring.row("pmos", LENGTH, FINGER, left, quad_lower,
                      ["TAIL", "TAIL", "S1P", "TAIL", "S1N", "TAIL", "TAIL"],
                      ["TAIL", "INP", "INP", "INN", "INN", "TAIL"],
                      quad_tracks["lower"], far=("INN", FAR))
    lower_pads = wiring.pads
    upper = wiring.row("pmos", LENGTH, FINGER, left, quad_upper,
                      ["TAIL", "TAIL", "S1N", "TAIL", "S1P", "TAIL", "TAIL"],
                      ["TAIL", "INN", "INN", "INP", "INP", "TAIL"],
                      quad_tracks["upper"], far=("INP", FAR))
    upper_pads = wiring.pads

    # cross the inputs on Metal3 over the two middle fingers
    inputs = {"INP": sum(lower.gates[2]) / 2, "INN": sum(lower.gates[3]) / 2}
    for net, x in inputs.items():
        wiring.trunk(net, x, [lower_pads[net], upper_pads[net]])

    # tie the well to TAIL at both sides of the quad
    quad_width = span(6, LENGTH)
    tie = quad_width / 2 + 1.0
    for x in (-tie - 1.0, tie):
        canvas.tap("ntap1", x, lower.y1, 1.0, upper.y2 - lower.y1)
        for row in ("lower", "upper"):
            for height in quad_tracks[row]["TAIL"]:
                canvas.via("Metal1", "Metal2", x + 0.5, height)
                wiring.tracks[("TAIL", height)].append(x + 0.5)
    canvas.box("NWell", -tie - 1.6, lower.y1 - 1.2, tie + 1.6, upper.y2 + 0.8)

    # place the second stage beside the pair, both in the same orientation
    # The S1 trunks stand at 15.65 um, well clear of the quad. Nearer in, the S1P trunk leaves
    # M3P's track while S1N's load track still runs beside M3N (the loads are translated, not
    # mirrored), so S1N would carry 1 fF more than S1P.
    stage = span(4, 4)
    s1_trunk = 15.65
    outputs = {}
    for side, sign in (("P", -1), ("N", 1)):
        x = -s1_trunk - 1.5 - stage if sign < 0 else s1_trunk + 1.5
        device = wiring.row("nmos", 4, 1, x, second_stage,
                           ["VSS", "VSS", f"OUT{side}", "VSS", "VSS"],
                           ["VSS", f"S1{side}", f"S1{side}", "VSS"], tracks={},
                           rails={"VSS": 7.0, f"OUT{side}": output_via}, top=(f"S1{side}",))
        out = outputs[side] = sum(device.strips[2]) / 2

        # Pad the stack's Metal2 out to the minimum area (M2.d).
        canvas.via("Metal1", "Metal3", out, output_via)
        canvas.box("Metal2", out - 0.2, output_via - 0.2, out + 0.2, output_via + 0.2)

    # place M6P, M6N and the tail as bias units in two common-centroid rows
    units = span(18, 4)
    drains = {"upper": ("OUTP", "OUTN", "OUTP", "TAIL", "TAIL", "OUTN", "OUTP", "OUTN"),
              "lower": ("OUTN", "OUTP", "OUTN", "TAIL", "TAIL", "OUTP", "OUTN", "OUTP")}
    for name, y, top in (("lower", sources_lower, ()),
                         ("upper", sources_upper, ("PBIAS", "dummy"))):
        strips = ["VDD", "VDD"]
        for drain in drains[name]:
            strips += [drain, "VDD"]
        strips += ["VDD"]
        tracks = {net: channel[f"{net}_{name}"] for net in ("OUTP", "OUTN")}
        if name == "upper":
            tracks["TAIL"] = channel["TAIL"]
            rails = {"VDD": sources_upper + 2.2}
        else:
            rails = {"VDD": sources_upper + 0.1, "TAIL": sources_upper + 0.1}
        wiring.row("pmos", 4, 1, -units / 2, y, strips, ["VDD"] + ["PBIAS"] * 16 + ["VDD"],
                  tracks=tracks, rails=rails, top=top)
    canvas.tap("ntap1", -units / 2, sources_upper + 2.0, units, 1.0)
    canvas.box("Metal1", -units / 2 - 0.3, sources_upper + 1.8,
               units / 2 + 0.3, sources_upper + 3.2)
    canvas.box("NWell", -units / 2 - 0.6, sources_lower - 1.0, units / 2 + 0.6, sources_upper + 3.6)
    wiring.trunk("TAIL", 0.0, [quad_tracks["upper"]["TAIL"][-1], channel["TAIL"]])
    wiring.trunk("PBIAS", 1.0, [sources_lower - PAD, sources_upper + 1.0 + PAD])

    # place the Miller capacitors, top plate to S1 on TopMetal1 and bottom plate to the output
    for side, sign in (("P", -1), ("N", 1)):
        canvas.mim(25.8, 25.8, -27.4 if sign < 0 else 1.6, capacitors)
        x = sign * s1_trunk
        wiring.trunk(f"S1{side}", x, [load_s1_track, stage_gates,
                                     *quad_tracks["lower"][f"S1{side}"],
                                     *quad_tracks["upper"][f"S1{side}"]])
        canvas.box("Metal3", x - TRUNK_WIDTH / 2, 9.0, x + TRUNK_WIDTH / 2, landing)

        # Pad the stacks' Metal4 out to the minimum area (M4.d).
        canvas.via("Metal3", "TopMetal1", x, landing)
        canvas.box("Metal4", x - 0.2, landing - 0.2, x + 0.2, landing + 0.2)
        canvas.box("TopMetal1", x - 0.82, landing, x + 0.82, capacitors + 0.9)
        out = outputs[side]
        wiring.trunk(f"OUT{side}", out, [channel[f"OUT{side}_lower"], channel[f"OUT{side}_upper"]])
        canvas.box("Metal3", out - TRUNK_WIDTH / 2, output_via - 0.1,
                   out + TRUNK_WIDTH / 2, landing + 0.4)
        canvas.via("Metal3", "Metal5", out, landing + 0.4)
        canvas.box("Metal4", out - 0.2, landing + 0.2, out + 0.2, landing + 0.6)
        canvas.box("Metal5", out - 0.5, landing + 0.1, out + 0.5, capacitors - 0.5)

    wiring.finish()

    # label the ports
    canvas.label("VSS", "Metal1", 0.0, 0.6)
    canvas.label("VDD", "Metal1", 0.0, sources_upper + 2.5)
    canvas.label("CMFB", "Metal2", 0.0, n1.y1 - PAD)
    canvas.label("NBIAS", "Metal2", -4.0, n1.y2 + PAD)
    canvas.label("INP", "Metal2", sum(lower.gates[1]) / 2, lower_pads["INP"])
    canvas.label("INN", "Metal2", sum(lower.gates[4]) / 2, lower_pads["INN"])
    canvas.label("PBIAS", "Metal2", 1.0, sources_upper + 1.0 + PAD)
    for side, sign in (("P", -1), ("N", 1)):
        canvas.label(f"S1{side}", "Metal3", sign * s1_trunk, 20.0)
        canvas.label(f"OUT{side}", "Metal3", outputs[side], 15.0)
