from cells import Canvas, run

# input pair: A is XMIP (OM, INP), B is XMIN (OP, INN), D a dummy on BOOST
UNIT = 3.23
PAIR_ROWS = ["DABBAD", "DBAABD"]
ROW_PITCH = 5.6
PAIR_EDGE = 10.15
TRUNK_X = 10.85
INPUT_X = 11.55

# tail and cascode blocks: two rows with their gate pads facing, in a tap ring 0.63 um out from the diffusion
# and 0.55 um below and above it
RING_GAP = 0.63
RING_BELOW = 0.55
FACING_PITCH = 5.4
WELL = 0.5
WELL_GAP = 1.4


def strip_via(canvas, strip, y=None):
    canvas.cut("via1", strip.x, strip.y if y is None else y, wide="y")


def stack(canvas, x, y):
    canvas.cut("via2", x, y, wide="y")


def to_rail(canvas, strip, rail):
    canvas.rect("met1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))


def gate_bar(canvas, unit):
    first, last = unit.gates[0], unit.gates[-1]
    return canvas.rect("met1", first.left, first.bottom, last.right, first.top)


def half_width(canvas, name):
    return canvas.master(name)[1].width() / 2 + RING_GAP + WELL


def block(canvas, name, x):
    """Two rows of one device centred on x, the upper one flipped, sources on the ring and gates joined in one
    met1 plate between the rows, and drains joined on met2 at each row's centre. Returns the rows, the plate, the
    ring's sides and its top."""
    lower = canvas.place(name, x, RING_BELOW + 2.0)
    upper = canvas.place(name, x, RING_BELOW + 2.0 + FACING_PITCH, flip=True)
    top = upper.diff.top + RING_BELOW
    left, right = lower.diff.left - RING_GAP, lower.diff.right + RING_GAP
    canvas.ring("ntap", left, 0, right, top)
    canvas.rect("nwell", left - WELL, -WELL, right + WELL, top + WELL)

    for strip in lower.strips[0::2]:
        to_rail(canvas, strip, 0)
    for strip in upper.strips[0::2]:
        to_rail(canvas, strip, top)
    plate = canvas.rect("met1", lower.gates[0].left, lower.gates[0].bottom, lower.gates[-1].right, upper.gates[0].top)
    for unit in (lower, upper):
        drains = unit.strips[1::2]
        for strip in drains:
            strip_via(canvas, strip)
        canvas.hline("met2", drains[0].x, drains[-1].x, unit.diff.y, width=0.5)
    return lower, upper, plate, (left, right), top


def link(canvas, lower, upper, strip_index):
    """A met2 rung between the two rows' drain buses over one drain strip."""
    x = lower.strips[strip_index].x
    canvas.vline("met2", x, lower.diff.y, upper.diff.y, width=0.26)


def bias_gate(canvas, plate, x, edge, port):
    """The gate plate taken out on met2 from x to the cell edge, where the port is named."""
    canvas.cut("via1", x, plate.y)
    canvas.hline("met2", x, edge, plate.y, width=0.26)
    canvas.label("met2", port, edge, plate.y)


def pair(canvas, bottom):
    """Two rows of input units, ABBA and BAAB, dummies at the ends; returns the y of each net's buses."""
    rows = [bottom + RING_BELOW + 2.0 + ROW_PITCH, bottom + RING_BELOW + 2.0]
    buses = {"OM": [], "OP": [], "INP": [], "INN": [], "tail": []}
    for index, (pattern, y) in enumerate(zip(PAIR_ROWS, rows)):
        upper, lower = ("OM", "OP") if index == 0 else ("OP", "OM")
        near, far = ("INP", "INN") if index == 0 else ("INN", "INP")
        level = {upper: y + 1.2, lower: y - 1.2, near: y + 2.32, far: y + 3.0, "tail": y}
        reach = {net: [] for net in buses}
        units = []
        for position, kind in enumerate(pattern):
            unit = canvas.place("preamp_pair_unit", (position - 2.5) * UNIT, y)
            units.append(unit)
            bar = gate_bar(canvas, unit)
            if kind == "D":
                canvas.rect("met1", unit.strips[0].left, unit.diff.top, unit.strips[-1].right, bar.top)
                outer, edge = (unit.strips[0], -PAIR_EDGE) if position == 0 else (unit.strips[-1], PAIR_EDGE)
                canvas.rect("met1", min(outer.x, edge), y - 0.4, max(outer.x, edge), y + 0.4)
                continue
            drain, gate = ("OM", "INP") if kind == "A" else ("OP", "INN")
            for strip in (unit.strips[0], unit.strips[-1]):
                strip_via(canvas, strip, y)
                reach["tail"].append(strip.x)
            strip_via(canvas, unit.strips[1], level[drain])
            reach[drain].append(unit.strips[1].x)
            if gate == near:
                canvas.cut("via1", unit.diff.x, level[near])
            else:
                canvas.rect("met1", unit.diff.x - 0.13, bar.top, unit.diff.x + 0.13, level[far] + 0.16)
                canvas.cut("via1", unit.diff.x, level[far], wide="y")
            reach[gate].append(unit.diff.x)
        canvas.implant("psdm", units)

        # row buses
        canvas.hline("met2", min(reach["tail"]), max(reach["tail"]), y, width=0.5)
        canvas.hline("met2", -TRUNK_X, max(reach["OM"]), level["OM"], width=0.5)
        canvas.hline("met2", min(reach["OP"]), TRUNK_X, level["OP"], width=0.5)
        canvas.hline("met2", -INPUT_X, max(reach["INP"]), level["INP"], width=0.4)
        canvas.hline("met2", min(reach["INN"]), INPUT_X, level["INN"], width=0.4)
        for x, net in ((0, "tail"), (-TRUNK_X, "OM"), (TRUNK_X, "OP"), (-INPUT_X, "INP"), (INPUT_X, "INN")):
            stack(canvas, x, level[net])
            buses[net].append(level[net])

    # met2 shields on BOOST below, between and above the rows, so that each row's buses see the same neighbours
    # as the mirrored buses of the other row
    for y in (rows[1] - 1.9, rows[1] + 3.7, rows[0] + 3.7):
        canvas.hline("met2", -PAIR_EDGE, PAIR_EDGE, y, width=0.3)
        for x in (-PAIR_EDGE, PAIR_EDGE):
            canvas.cut("via1", x, y, wide="y")

    # trunks, each spanning both nets' buses so that the mirrored pairs are as long as each other
    for names, x in ((("OM", "OP"), TRUNK_X), (("INP", "INN"), INPUT_X)):
        span = buses[names[0]] + buses[names[1]]
        canvas.vline("met3", -x, min(span), max(span))
        canvas.vline("met3", x, min(span), max(span))
        canvas.label("met3", names[0], -x, buses[names[0]][0])
        canvas.label("met3", names[1], x, buses[names[1]][0])

    # well ring
    # the top side is raised 0.25 um, since at 3.5 um above the upper row it coupled 2 % more to INN than to INP
    top = rows[0] + 3.75
    canvas.ring("ntap", -PAIR_EDGE, bottom, PAIR_EDGE, top)
    canvas.rect("nwell", -PAIR_EDGE - WELL, bottom - WELL, PAIR_EDGE + WELL, top + WELL)
    canvas.label("met1", "BOOST", 0, top)
    return buses


def draw(devices, out):
    canvas = Canvas("cmp_preamp", devices)
    tail_half, cascode_half = half_width(canvas, "preamp_tail"), half_width(canvas, "preamp_cascode")
    edge = tail_half + WELL_GAP / 2 + cascode_half
    tail_centre, cascode_centre = tail_half - edge, edge - cascode_half

    # tail, BOOST on its ring, middle on its drains
    lower, upper, plate, (_, tail_right), top = block(canvas, "preamp_tail", tail_centre)
    for index in range(1, len(lower.strips), 2):
        link(canvas, lower, upper, index)
    bias_gate(canvas, plate, lower.gates[0].x, -edge, "PB")
    middle_y, middle_x = upper.diff.y, upper.strips[-1].x

    # cascode in its own well, whose ring ties the well to its sources on middle
    lower, upper, plate, (cascode_left, _), _ = block(canvas, "preamp_cascode", cascode_centre)
    link(canvas, lower, upper, 1)
    bias_gate(canvas, plate, lower.gates[-1].x, edge, "PC")
    canvas.hline("met2", middle_x, cascode_left, middle_y, width=0.5)
    canvas.cut("via1", cascode_left, middle_y, wide="y")
    trunk_x, trunk_y = lower.strips[1].x, upper.diff.y
    stack(canvas, trunk_x, trunk_y)

    # pair above, its tail buses fed on the centre line from a turn in the gap between the wells
    pair_bottom = top + 2 * WELL + WELL_GAP
    buses = pair(canvas, pair_bottom)
    turn = top + WELL + WELL_GAP / 2
    canvas.vline("met3", trunk_x, trunk_y, turn)
    canvas.hline("met3", trunk_x, 0, turn)
    canvas.vline("met3", 0, turn, max(buses["tail"]))

    # BOOST straps from the tail ring to the pair ring, clear of the cascode well
    for x in (-PAIR_EDGE, tail_right):
        canvas.vline("met1", x, top, pair_bottom, width=0.5)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the preamplifier from Magic's device cells.")
