from contextlib import contextmanager
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut size, lower enclosure (narrow, wide), upper enclosure (narrow, wide)
CUTS = {
    "mcon": (0.17, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, (0.06, 0.09), (0.065, 0.065)),
}
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
CUT_BETWEEN = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.33, "met4": 0.3}


def snap(value):
    return round(value / 0.005) * 0.005


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def x(self):
        return (self.left + self.right) / 2

    @property
    def y(self):
        return (self.bottom + self.top) / 2


class Device:
    """A placed generated device: its diffusion, source and drain strips (left to right) and gate pads."""

    def __init__(self, diff, strips, gates):
        self.diff, self.strips, self.gates = diff, strips, gates

    @property
    def left(self):
        return self.strips[0]

    @property
    def right(self):
        return self.strips[-1]

    @property
    def gate(self):
        return self.gates[0]


class Canvas:
    def __init__(self, name, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.folder = Path(devices)
        self.masters = {}
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_layer = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}
        self.origin = (0.0, 0.0, 1)

    @contextmanager
    def frame(self, x, y, mirror=False):
        """Draw in a frame moved to (x, y) of the current one, mirrored about its vertical axis if asked."""
        saved = self.origin
        origin_x, origin_y, sign = saved
        self.origin = (origin_x + sign * x, origin_y + y, -sign if mirror else sign)
        yield
        self.origin = saved

    def outward(self, left, right):
        origin_x, _origin_y, sign = self.origin
        return sorted((origin_x + sign * left, origin_x + sign * right))

    def inward(self, box):
        origin_x, origin_y, sign = self.origin
        left, right = sorted(((box.left - origin_x) * sign, (box.right - origin_x) * sign))
        return Box(left, box.bottom - origin_y, right, box.top - origin_y)

    def master(self, name):
        """The device cell from Magic's GDS, with its diffusion, strips and gate pads in its own frame."""
        if name not in self.masters:
            path = self.folder / f"{name}.gds"
            if not path.is_file():
                raise FileNotFoundError(f"device cell {path} is missing")
            source = db.Layout()
            source.read(str(path))
            top = source.cell(name)
            cell = self.layout.create_cell(name)
            cell.copy_tree(top)
            shapes = {}
            for layer in ("diff", "met1"):
                index = source.find_layer(*LAYERS[layer])
                region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
                shapes[layer] = [polygon.bbox().to_dtype(source.dbu) for polygon in region.merged().each()]
            # a device with no diffusion (a resistor or a capacitor) is placed by its bounding box
            diff = shapes["diff"][0] if shapes["diff"] else top.dbbox()
            strips = sorted((box for box in shapes["met1"] if box.overlaps(diff)), key=lambda box: box.left)
            gates = [box for box in shapes["met1"] if not box.overlaps(diff)]
            self.masters[name] = (cell, diff, strips, gates)
        return self.masters[name]

    def place(self, name, x, y, flip=False, mirror=False):
        """Place a device with its diffusion centred on (x, y); flip puts the gate pad below, mirror swaps sides."""
        cell, diff, strips, gates = self.master(name)
        origin_x, origin_y, sign = self.origin
        mirror = mirror != (sign < 0)
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                    (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
        centre = db.DTrans(rotation, db.DVector(0, 0)) * diff.center()
        trans = db.DTrans(rotation, db.DVector(snap(origin_x + sign * x - centre.x), snap(origin_y + y - centre.y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def placed(box):
            moved = box.transformed(trans)
            return self.inward(Box(moved.left, moved.bottom, moved.right, moved.top))

        return Device(placed(diff), sorted(map(placed, strips), key=lambda box: box.left), list(map(placed, gates)))

    def rect(self, layer, left, bottom, right, top):
        """A rectangle in the current frame; returns it in that frame."""
        x1, x2 = self.outward(left, right)
        origin_y = self.origin[1]
        x1, x2 = snap(x1), snap(x2)
        y1, y2 = sorted((snap(origin_y + bottom), snap(origin_y + top)))
        self.top.shapes(self.layer[layer]).insert(db.DBox(x1, y1, x2, y2))
        return self.inward(Box(x1, y1, x2, y2))

    def hline(self, layer, x1, x2, y, width=None):
        half = (width or WIDTH[layer]) / 2
        x1, x2 = sorted((x1, x2))
        return self.rect(layer, x1 - half, y - half, x2 + half, y + half)

    def vline(self, layer, x, y1, y2, width=None):
        half = (width or WIDTH[layer]) / 2
        y1, y2 = sorted((y1, y2))
        return self.rect(layer, x - half, y1 - half, x + half, y2 + half)

    def cut(self, kind, x, y, wide="x"):
        """One cut centred on (x, y) with the metal around it; wide names the axis of the wider enclosure."""
        size, (low_narrow, low_wide), (up_narrow, up_wide) = CUTS[kind]
        lower, upper = CUT_BETWEEN[kind]
        half = size / 2
        x, y = snap(x), snap(y)
        self.rect(kind, x - half, y - half, x + half, y + half)
        for layer, narrow, broad in ((lower, low_narrow, low_wide), (upper, up_narrow, up_wide)):
            enclosure_x, enclosure_y = (broad, narrow) if wide == "x" else (narrow, broad)
            self.rect(layer, x - half - enclosure_x, y - half - enclosure_y,
                      x + half + enclosure_x, y + half + enclosure_y)

    def via(self, lower, upper, x, y, wide="x"):
        """A stack of cuts from metal lower up to metal upper at (x, y)."""
        for layer in METALS[METALS.index(lower) + 1:METALS.index(upper) + 1]:
            self.cut(CUT_BELOW[layer], x, y, wide)

    def label(self, layer, text, x, y):
        origin_x, origin_y, sign = self.origin
        where = db.DVector(snap(origin_x + sign * x), snap(origin_y + y))
        self.top.shapes(self.label_layer[layer]).insert(db.DText(text, db.DTrans(where)))

    def tap_line(self, kind, x1, y1, x2, y2, inset=0.1):
        """A straight tap strip (ptap or ntap) between two points, with square ends, contacts, li and met1.

        Contacts keep inset from the ends, so that a strip may end on another one without clashing contacts.
        """
        horizontal = abs(y2 - y1) < abs(x2 - x1)
        if horizontal:
            start, end, fixed = min(x1, x2), max(x1, x2), y1
        else:
            start, end, fixed = min(y1, y2), max(y1, y2), x1

        def box(layer, low, high, half):
            if horizontal:
                return self.rect(layer, low, fixed - half, high, fixed + half)
            return self.rect(layer, fixed - half, low, fixed + half, high)

        widths = {"tap": 0.145, "nsdm" if kind == "ntap" else "psdm": 0.27, "li": 0.085, "met1": 0.145}
        for layer, half in widths.items():
            box(layer, start - half, end + half, half)
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            low, high = start + inset, end - inset
            count = max(1, int((high - low) / pitch) + 1)
            first = (low + high) / 2 - (count - 1) * pitch / 2
            for index in range(count):
                centre = snap(first + index * pitch)
                box(layer, centre - 0.085, centre + 0.085, 0.085)

    def ring(self, kind, left, bottom, right, top, sides="bottom top"):
        """A tap ring whose strips are centred on the edges of the given box; sides names the horizontal ones."""
        for side in sides.split():
            y = bottom if side == "bottom" else top
            self.tap_line(kind, left, y, right, y)
        self.tap_line(kind, left, bottom, left, top, inset=0.36)
        self.tap_line(kind, right, bottom, right, top, inset=0.36)

    def implant(self, layer, devices, margin=0.125):
        """One select implant over the diffusions of a group of devices, so that no gaps lie between them."""
        boxes = [device.diff for device in devices]
        return self.rect(layer, min(box.left for box in boxes) - margin, min(box.bottom for box in boxes) - margin,
                         max(box.right for box in boxes) + margin, max(box.top for box in boxes) + margin)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def run(draw, description):
    """Command line of a placement script: the folder of its device GDS files and the GDS file to write."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("devices", help="folder of the device GDS files that the cell's Magic script writes")
    parser.add_argument("out", help="GDS file to write, in the folder that holds the GDS files of any sub-cells")
    arguments = parser.parse_args()
    if not Path(arguments.devices).is_dir():
        parser.error(f"device folder {arguments.devices} does not exist")
    try:
        draw(arguments.devices, arguments.out)
    except FileNotFoundError as error:
        sys.exit(f"{parser.prog}: error: {error}")
