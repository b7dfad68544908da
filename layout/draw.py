"""Draw the amplifier blocks into build/gds"""

import importlib
import os
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["ota", "cmfb", "trim_dac"]
USAGE = f"usage: python3 layout/draw.py [{' '.join(BLOCKS)}] (default: all)"

# kit PCells
_kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(_kit), str(_kit / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

# Minimum widths and spaces used by the helpers below (um)
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
METAL_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


class Device:
    """A placed MOS PCell: its source/drain strips and gate fingers in block coordinates.

    strips[k] is the (x1, x2) span of the k-th Metal1 source/drain strip from the left;
    even strips are the sources, odd strips the drains. gates[k] is the (x1, x2) span of the
    k-th poly finger. y1 and y2 bound the active area; poly runs from y1 - 0.18 to y2 + 0.18."""

    def __init__(self, x, y, strips, gates, y1, y2):
        self.x, self.y = x, y
        self.strips, self.gates = strips, gates
        self.y1, self.y2 = y1, y2

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


class Canvas:
    """One block's top cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self._pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width=None):
        """A Manhattan path of rectangles through points, centred on them."""
        half = (width or METAL_WIDTH.get(layer, 0.2)) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment {xa, ya} to {xb, yb} is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def pcell(self, name, **params):
        """One kit PCell per parameter set, made once and placed many times."""
        key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) if isinstance(v, float) else v
                                                             for k, v in params.items()})
            if cell is None:
                raise ValueError(f"kit PCell {name} refused {params}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def mos(self, model, w, l, ng, x, y):
        """Place an nmos or pmos PCell with its active area's lower left corner at (x, y).

        w is the total width over all ng fingers, in um, as in the netlist."""
        if model not in ("nmos", "pmos"):
            raise ValueError(f"unknown MOS {model}")
        cell = self.pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.place(cell, x, y)
        dbu = self.layout.dbu

        # strips from the merged first metal, fingers from the poly
        metal = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["Metal1"])))
        poly = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["GatPoly"])))
        activ = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["Activ"])))
        metal.merge()
        poly.merge()
        activ.merge()
        columns = sorted((p.bbox().left, p.bbox().right) for p in metal.each())
        strips = [(x + left * dbu, x + right * dbu) for left, right in columns]
        fingers = sorted((p.bbox().left, p.bbox().right) for p in poly.each())
        gates = [(x + left * dbu, x + right * dbu) for left, right in fingers]
        if len(strips) != ng + 1 or len(gates) != ng:
            raise ValueError(f"{model} w={w} l={l} ng={ng}: found {len(strips)} strips and "
                             f"{len(gates)} fingers")
        bottom = activ.bbox().bottom * dbu
        top = activ.bbox().top * dbu
        return Device(x, y, strips, gates, y + bottom, y + top)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A kit via stack centred on (x, y); returns its extent."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)
        return self.place(cell, x, y)

    def tap(self, kind, x, y, w, l):
        """A ptap1 or ntap1 PCell with its active area's lower left corner at (x, y)."""
        return self.place(self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u"), x, y)

    def mim(self, w, l, x, y):
        """A cap_cmim PCell: bottom plate on Metal5, top plate on TopMetal1."""
        return self.place(self.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)

    def label(self, net, layer, x, y, size=0.16):
        """A port: its name on the layer's text purpose and a pin shape under it, which the
        drawn metal must enclose."""
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(x, y)))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(
            db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# gate pad centre beyond the active edge, and the widths of tracks, trunks and dummy ties (um)
PAD = 0.38
TRACK_WIDTH = 0.3
TRUNK_WIDTH = 0.3
BAR_WIDTH = 0.2


class TrackWiring:
    """Rows of fingers wired to shared Metal2 tracks, which Metal3 trunks join."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = defaultdict(list)

    def row(self, model, l, finger, x, y, strips, gates, tracks, rails=None, top=(), far=None):
        """Place one PCell with a net for each strip and each finger, and wire it.

        A strip whose net is in tracks gets a Via1 at that height (or at each of a tuple of
        heights), one in rails only a Metal1 extension. Gates whose net is in top have their
        pads above the row, the others below; far is an optional (net, depth) whose pads lie
        that much further out, so that two gate nets can pass each other on Metal2. A finger
        on the same net as both its strips is a dummy, tied on Metal1."""
        canvas = self.canvas
        rails = rails or {}
        device = canvas.mos(model, finger * len(gates), l, len(gates), x, y)
        reach = defaultdict(list)
        self.pads = {}

        # contact each finger at its pad row
        for k, net in enumerate(gates):
            x1, x2 = device.gates[k]
            middle = (x1 + x2) / 2
            dummy = strips[k] == strips[k + 1] == net
            depth = PAD + (far[1] if far and net == far[0] else 0.0)
            if net in top or (dummy and "dummy" in top):
                pad = device.y2 + depth
                canvas.box("GatPoly", x1, device.y2, x2, pad + 0.15)
            else:
                pad = device.y1 - depth
                canvas.box("GatPoly", x1, pad - 0.15, x2, device.y1)
            self.pads[net] = pad
            if dummy:
                canvas.via("GatPoly", "Metal1", middle, pad)
                canvas.box("Metal1", device.strips[k][0], pad - BAR_WIDTH / 2,
                           device.strips[k + 1][1], pad + BAR_WIDTH / 2)
                reach[k].append(pad)
                reach[k + 1].append(pad)
            else:
                # Widen the stack's Metal1 to the minimum area (M1.d), which its own pad misses.
                canvas.via("GatPoly", "Metal2", middle, pad)
                canvas.box("Metal1", middle - 0.18, pad - 0.13, middle + 0.18, pad + 0.13)
                self.tracks[(net, pad)].append(middle)

        # extend each strip to its track or rail
        for k, net in enumerate(strips):
            x1, x2 = device.strips[k]
            middle = (x1 + x2) / 2
            heights = tracks.get(net, ())
            for height in heights if isinstance(heights, tuple) else (heights,):
                canvas.via("Metal1", "Metal2", middle, height)
                self.tracks[(net, height)].append(middle)
                reach[k].append(height + (0.105 if height > device.y2 else -0.105))
            if net in rails:
                reach[k].append(rails[net])
            for height in reach[k]:
                if height > device.y2:
                    canvas.box("Metal1", x1, device.y2, x2, height)
                elif height < device.y1:
                    canvas.box("Metal1", x1, height, x2, device.y1)
        return device

    def trunk(self, net, x, heights):
        """A vertical Metal3 line at x with a Via2 onto the net's track at each height."""
        for height in heights:
            self.canvas.via("Metal2", "Metal3", x, height)
            self.tracks[(net, height)].append(x)
        self.canvas.box("Metal3", x - TRUNK_WIDTH / 2, min(heights) - 0.1,
                        x + TRUNK_WIDTH / 2, max(heights) + 0.1)

    def finish(self):
        for (net, height), xs in self.tracks.items():
            if max(xs) > min(xs):
                self.canvas.box("Metal2", min(xs) - 0.145, height - TRACK_WIDTH / 2,
                                max(xs) + 0.145, height + TRACK_WIDTH / 2)


def span(ng, l):
    """Active width of an ng-finger PCell of gate length l."""
    return ng * (l + 0.38) + 0.3


def main(argv):
    names = argv[1:] or BLOCKS
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        print(USAGE, file=sys.stderr)
        return 2
    sys.path.insert(0, str(ROOT))
    folder = ROOT / "build" / "gds"
    for name in names:
        module = importlib.import_module(f"layout.{name}")
        canvas = Canvas(name)
        print(f"drawing {name}", flush=True)
        module.draw(canvas)
        print(f"  wrote {canvas.write(folder).relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
