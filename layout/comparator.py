from cells import Canvas, run

# trim bank: units in columns 1 to 9 and rows 1 to 4, dummies in row 0 and columns 0 and 10
BITS = 5
COLUMN = 1.2
CAP_ROW = 2.66
SWITCH_ROW = 1.65
UNITS_OF = {4: [1, 2, 3, 4], 3: [5, 6], 2: [7], 1: [8], 0: [9]}
FIRST_ROW = {8: 3, 9: 4}

# latch band, in its own frame: nfet tops, pfet bottoms, the via row in the gap between them, the xp row
TOP_N, BOTTOM_P, GATE_Y, XP_Y = 0.5, 1.9, 1.1, 3.4
BAND_VSS, BAND_VDD = -2.1, 6.5
CLKC_Y = -4.1
CLOCK_X = 0.5

# lanes of the crossing wires: each half keeps its own node on the first and the other side's on the second,
# and the wires change lanes at the centre line, one on met3 and its partner bridging over it on met4
LATCH_Y = (2.7, 2.0)
OUT_Y = (-0.45, 0.29)
BRIDGE = 0.7
RESET_X, RESET_L, LATCH, NOR_A, NOR_B = -1.5, -2.7, -4.4, -6.3, -7.7
BAND_EDGE = 8.8
# the latch nfet sits off the column by half its strip pitch, so that its drain lies under the pfet's middle strip
LATCH_NFET = 0.22

# input pair and the trunks beside it
UNIT = 1.93
PAIR_ROWS = ["DABBABAABD", "DBAABABBAD"]
PAIR_EDGE = 10.1
TRUNK_X = 10.8
INPUT_X = 11.5

BANK_INNER = -2.6
INVERTER_PITCH = 1.1
INVERTER_EDGE = 3.8
STRAP_X = 16.3


def tie_dummy(canvas, unit, flipped):
    """Join the gate, source and drain of a dummy in met1."""
    gate = unit.gate
    if flipped:
        return canvas.rect("met1", unit.left.left, gate.bottom, unit.right.right, unit.left.top)
    return canvas.rect("met1", unit.left.left, unit.left.bottom, unit.right.right, gate.top)


def trim_bank(canvas, inner, top, tracks):
    """One trim bank left of x = inner below its top ring at y = top; returns the X trunk and the select lines."""
    x = {column: inner - (10 - column) * COLUMN for column in range(11)}
    y = {row: top - 1.7 - row * CAP_ROW for row in range(5)}
    switch_y = [y[4] - 1.9 - index * SWITCH_ROW for index in range(4)]
    bit_of = {column: bit for bit, columns in UNITS_OF.items() for column in columns}
    count = {column: 5 - FIRST_ROW.get(column, 1) for column in range(1, 10)}

    # guard ring and rails between the switch rows
    left, right, bottom = x[0] - 0.9, x[10] + 0.9, switch_y[3] - 0.65
    canvas.ring("ptap", left, bottom, right, top, sides="bottom")
    for row_y in switch_y[:3]:
        canvas.tap_line("ptap", left + 0.145, row_y - 0.65, right - 0.145, row_y - 0.65, inset=0.3)
    canvas.rect("nsdm", x[0] - 0.49, y[4] - 0.965, x[10] + 0.49, y[0] + 0.965)
    for row_y in switch_y:
        canvas.rect("nsdm", x[1] - 0.49, row_y - 0.335, x[9] + 0.49, row_y + 0.335)

    # dummy columns, gate pads down so that the X lines of the rows pass over them
    for column, ring_x in ((0, left), (10, right)):
        for row in range(5):
            unit = canvas.place("trim_unit", x[column], y[row], flip=True)
            canvas.rect("li", unit.left.x - 0.085, unit.diff.top, unit.right.x + 0.085, unit.diff.top + 0.19)
            blob = tie_dummy(canvas, unit, flipped=True)
            canvas.rect("met1", min(ring_x, blob.left), y[row] - 0.3, max(ring_x, blob.right), y[row] + 0.3)

    # unit capacitors
    lines = {}
    for row in range(5):
        last = 0
        for column in range(1, 10):
            unit = canvas.place("trim_unit", x[column], y[row])
            canvas.rect("li", unit.left.x - 0.085, unit.diff.bottom - 0.19, unit.right.x + 0.085, unit.diff.bottom)
            if row >= FIRST_ROW.get(column, 1):
                canvas.cut("via1", unit.left.x, unit.left.y, wide="y")
                lines.setdefault(column, unit.left.y)
                last = column
                continue
            tie_dummy(canvas, unit, flipped=False)
            if row == 0:
                canvas.rect("met1", unit.gate.left, unit.gate.top, unit.gate.right, top)
            else:
                canvas.rect("met1", unit.gate.left, unit.gate.bottom, x[10] + 0.335, unit.gate.top)
                canvas.rect("met1", x[10] - 0.335, unit.diff.top - 0.04, x[10] + 0.335, unit.gate.top)
        if row > 0:
            gate = unit.gate
            canvas.rect("met1", x[0] - 0.16, gate.bottom, x[last] + 0.145, gate.top)
            canvas.cut("via1", x[0], gate.y)
            trunk_bottom = gate.y

    # x trunk
    trunk_top = top + 0.6
    canvas.vline("met2", x[0], trunk_bottom, trunk_top, width=0.32)

    # switches, as many a column as it has capacitors
    selects = {bit: [] for bit in range(BITS)}
    for column in range(1, 10):
        bit = bit_of[column]
        select_x = x[column] + 0.53
        for index, row_y in enumerate(switch_y):
            unit = canvas.place("small_nfet", x[column], row_y)
            canvas.rect("met1", unit.right.left, row_y - 0.65, unit.right.right, unit.right.bottom)
            if index >= count[column]:
                tie_dummy(canvas, unit, flipped=False)
                continue
            canvas.cut("via1", unit.left.x, unit.left.y, wide="y")
            line_bottom = unit.left.y
            gate = unit.gate
            canvas.rect("met1", gate.left, gate.bottom, select_x + 0.16, gate.top)
            canvas.cut("via1", select_x, gate.y)
        canvas.vline("met2", x[column] - 0.22, lines[column], line_bottom, width=0.26)
        canvas.vline("met2", select_x, switch_y[0] + 0.485, tracks[bit], width=0.26)
        canvas.via("met2", "met3", select_x, tracks[bit])
        selects[bit].append(select_x)

    # switch nodes of a bit joined above the switches
    bar_y = y[4] - 1.07
    for bit, columns in UNITS_OF.items():
        if len(columns) > 1:
            for column in columns:
                canvas.cut("via2", x[column] - 0.22, bar_y, wide="y")
            canvas.hline("met3", x[columns[0]] - 0.22, x[columns[-1]] - 0.22, bar_y)
    return x[0], trunk_top, selects


def height(canvas, name):
    return canvas.master(name)[1].height()


def nfet(canvas, name, x):
    return canvas.place(name, x, TOP_N - height(canvas, name) / 2)


def pfet(canvas, name, x):
    return canvas.place(name, x, BOTTOM_P + height(canvas, name) / 2, flip=True)


def to_rail(canvas, strip, rail):
    canvas.rect("met1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))


def gate_join(canvas, upper, lower):
    canvas.rect("met1", lower.gate.x - 0.145, lower.gate.bottom, lower.gate.x + 0.145, upper.gate.top)


def gate_via(canvas, device, x, y=GATE_Y):
    gate = device.gate
    canvas.rect("met1", gate.left, min(gate.bottom, y - 0.13), gate.right, max(gate.top, y + 0.13))
    canvas.rect("met1", min(x - 0.16, gate.x), y - 0.13, max(x + 0.16, gate.x), y + 0.13)
    canvas.cut("via1", x, y)


def strip_via(canvas, strip, y=None):
    canvas.cut("via1", strip.x, strip.y if y is None else y, wide="y")


def stack(canvas, x, y):
    canvas.cut("via2", x, y, wide="y")


def riser(canvas, x, y1, y2):
    """A met2 stub from a via at y1 to a via2 at y2."""
    canvas.vline("met2", x, y1, y2, width=0.26)
    stack(canvas, x, y2)


def resets(canvas, integration_x, latch_x, vss, device="small_nfet"):
    """Resets of the integration node and the latch node of one side; returns the end of the xp row and of the
    clock gate."""
    own = LATCH_Y[0]

    # reset of the integration node
    reset = nfet(canvas, device, integration_x)
    to_rail(canvas, reset.right, vss)
    gate_via(canvas, reset, integration_x + 0.45)
    stack(canvas, integration_x + 0.45, GATE_Y)
    strip_via(canvas, reset.left)
    riser(canvas, reset.left.x, reset.left.y, XP_Y)
    xp_end = reset.left.x

    # reset of the latch node
    reset = nfet(canvas, device, latch_x)
    to_rail(canvas, reset.right, vss)
    gate_via(canvas, reset, latch_x + 0.45)
    stack(canvas, latch_x + 0.45, GATE_Y)
    strip_via(canvas, reset.left)
    riser(canvas, reset.left.x, reset.left.y, own)
    return xp_end, latch_x + 0.45


def output_nor(canvas, nfet_name, first_x, second_x, vss, vdd):
    """Output NOR of one side; returns where its output and its two gates end."""
    own = LATCH_Y[0]
    out, back = OUT_Y
    pfet_a, nfet_a = pfet(canvas, "nor_pfet", first_x), nfet(canvas, nfet_name, first_x)
    pfet_b, nfet_b = pfet(canvas, "nor_pfet", second_x), nfet(canvas, nfet_name, second_x)
    gate_join(canvas, pfet_a, nfet_a)
    gate_join(canvas, pfet_b, nfet_b)
    to_rail(canvas, pfet_a.right, vdd)
    canvas.rect("met1", pfet_b.right.left, pfet_b.right.top, pfet_a.left.right, pfet_b.right.top + 0.23)
    to_rail(canvas, nfet_a.left, vss)
    to_rail(canvas, nfet_b.right, vss)
    strip_via(canvas, pfet_b.left)
    strip_via(canvas, nfet_b.left)
    riser(canvas, pfet_b.left.x, pfet_b.left.y, out)
    drain = nfet_a.right
    canvas.rect("met1", drain.left, min(drain.bottom, out - 0.16), drain.right, drain.top)
    canvas.via("met1", "met3", drain.x, out)
    canvas.hline("met3", pfet_b.left.x, drain.x, out)
    gate_via(canvas, nfet_a, first_x - 0.45)
    riser(canvas, first_x - 0.45, GATE_Y, own)
    gate_via(canvas, nfet_b, second_x + 0.45)
    riser(canvas, second_x + 0.45, GATE_Y, back)
    return {"out": pfet_b.left.x, "first": first_x - 0.45, "second": second_x + 0.45}


def band_half(canvas):
    """Resets, latch pair and output NOR of one side, left of the clock; returns where its wires end."""
    own, other = LATCH_Y
    ends = {}

    xp_end, ends["clock"] = resets(canvas, RESET_X, RESET_L, BAND_VSS, "reset_nfet")

    # latch pair, xp on both outer pfet strips and the nfet's drain under the middle one
    upper, lower = pfet(canvas, "latch_pfet", LATCH), nfet(canvas, "latch_nfet", LATCH - LATCH_NFET)
    pads = upper.gates
    canvas.rect("met1", pads[0].left, lower.gate.bottom, pads[-1].right, pads[0].top)
    to_rail(canvas, lower.left, BAND_VSS)
    strip_via(canvas, lower.right)
    canvas.vline("met2", lower.right.x, lower.right.y, own, width=0.26)
    strip_via(canvas, upper.strips[1], own)
    stack(canvas, upper.strips[1].x, own)
    gate_via(canvas, lower, LATCH - 0.5)
    riser(canvas, LATCH - 0.5, GATE_Y, other)
    ends["latch"] = LATCH - 0.5
    for strip in (upper.left, upper.right):
        strip_via(canvas, strip, XP_Y)
        stack(canvas, strip.x, XP_Y)
    canvas.hline("met3", -TRUNK_X, xp_end, XP_Y)

    ends.update(output_nor(canvas, "small_nfet", NOR_A, NOR_B, BAND_VSS, BAND_VDD))
    return ends


def twist(canvas, start, end, own, other):
    """Two mirrored wires, each from its own lane at start to the other lane at -end, crossing on the centre line.

    The right half's wire stays on met3; the left half's leaves met3 at -BRIDGE and rejoins it at BRIDGE,
    on met4 straight above the first, so that each wire spends the same length on each lane.
    """
    canvas.hline("met3", -start, 0, own)
    canvas.vline("met3", 0, own, other)
    canvas.hline("met3", 0, end, other)
    canvas.hline("met3", start, -BRIDGE, own)
    canvas.via("met3", "met4", -BRIDGE, own)
    canvas.hline("met4", -BRIDGE, 0, own)
    canvas.vline("met4", 0, own, other)
    canvas.hline("met4", 0, BRIDGE, other)
    canvas.via("met3", "met4", BRIDGE, other)
    canvas.hline("met3", BRIDGE, -end, other)


def band(canvas):
    """The latch band: pfets in the well above, nfets below, gates joined in the gap; returns where clkb rises."""
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            ends = band_half(canvas)

    # clock inverter, two mirrored halves with their sources inward and their drains on the reset gates' vias
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            upper, lower = pfet(canvas, "inverter_pfet", -CLOCK_X), nfet(canvas, "small_nfet", -CLOCK_X)
            gate_join(canvas, upper, lower)
            to_rail(canvas, upper.right, BAND_VDD)
            to_rail(canvas, lower.right, BAND_VSS)
            strip_via(canvas, upper.left)
            strip_via(canvas, lower.left)
            canvas.vline("met2", upper.left.x, lower.left.y, upper.left.y, width=0.26)
            canvas.rect("met2", RESET_X + 0.45, GATE_Y - 0.185, upper.left.x, GATE_Y + 0.185)
    canvas.rect("met1", -CLOCK_X - 0.145, GATE_Y - 0.13, CLOCK_X + 0.145, GATE_Y + 0.13)
    canvas.cut("via1", 0, GATE_Y)
    canvas.vline("met2", 0, GATE_Y, CLKC_Y, width=0.26)
    canvas.label("met2", "CLKC", 0, CLKC_Y)

    # each half's clkb line ends at its own reset; the halves meet through the tail gate, so that no clkb met3
    # runs under the centre, where lp's lanes are on met3 and lm's on met4
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.hline("met3", ends["clock"], RESET_X + 0.45, GATE_Y)

    # crossing wires: lm and OUTP bridge, lp and OUTN stay on met3
    twist(canvas, ends["first"], ends["latch"], *LATCH_Y)
    twist(canvas, ends["out"], ends["second"], *OUT_Y)
    canvas.label("met3", "OUTP", ends["out"], OUT_Y[0])
    canvas.label("met3", "OUTN", -ends["out"], OUT_Y[0])
    # the latch nodes are named in the top cell, so that a bench can watch them on any extracted layout
    canvas.label("met3", "lm", ends["first"], LATCH_Y[0])
    canvas.label("met3", "lp", -ends["first"], LATCH_Y[0])

    # implants, rails and guard taps
    canvas.rect("nsdm", NOR_B - 0.5, TOP_N - height(canvas, "latch_nfet") - 0.125, 0.5 - NOR_B, TOP_N + 0.125)
    canvas.rect("psdm", NOR_B - 0.5, BOTTOM_P - 0.125, 0.5 - NOR_B, BOTTOM_P + height(canvas, "latch_pfet") + 0.125)
    canvas.tap_line("ptap", -15.5, BAND_VSS, 15.5, BAND_VSS)
    canvas.tap_line("ntap", -BAND_EDGE, BAND_VDD, BAND_EDGE, BAND_VDD)
    for x in (-BAND_EDGE, BAND_EDGE):
        canvas.tap_line("ptap", x, BAND_VSS, x, TOP_N + 0.4, inset=0.36)
    canvas.rect("nwell", -BAND_EDGE - 0.5, TOP_N + 0.9, BAND_EDGE + 0.5, BAND_VDD + 0.5)
    canvas.label("met1", "VDD", NOR_B, BAND_VDD)
    canvas.label("met1", "VSS", NOR_B, BAND_VSS)
    return -upper.left.x


def tail(canvas, clock_x, bottom):
    """The tail device above the band, gate pads down, driven from clkb at -clock_x and clock_x; returns its well tap
    row and its drain."""
    unit = canvas.place("pair_unit", 0, bottom + 2.0, flip=True)
    first, last = unit.gates[0], unit.gates[-1]
    canvas.rect("met1", min(first.left, -clock_x - 0.16), first.bottom, max(last.right, clock_x + 0.16), first.top)
    for x in (-clock_x, clock_x):
        canvas.cut("via1", x, first.y)
        canvas.vline("met2", x, GATE_Y, first.y, width=0.26)
    rail = unit.diff.top + 0.6
    for strip in (unit.strips[0], unit.strips[-1]):
        to_rail(canvas, strip, rail)
    for x in (-BAND_EDGE, BAND_EDGE):
        canvas.tap_line("ntap", x, BOTTOM_P - 0.1, x, BAND_VDD, inset=0.36)
        canvas.tap_line("ntap", x, BAND_VDD, x, rail, inset=0.36)
    canvas.rect("nwell", -BAND_EDGE - 0.5, BAND_VDD, BAND_EDGE + 0.5, rail + 0.5)
    drain = unit.strips[1]
    canvas.via("met1", "met3", drain.x, drain.y)
    return rail, drain


def pair(canvas, bottom):
    """Two rows of input units, ABBA BAAB and BAAB ABBA, dummies at the ends; returns the y of each net's buses."""
    rows = [bottom + 2.55 + 5.6, bottom + 2.55]
    buses = {"xp": [], "xn": [], "INP": [], "INN": [], "tail": []}
    for index, (pattern, y) in enumerate(zip(PAIR_ROWS, rows)):
        upper, lower = ("xp", "xn") if index == 0 else ("xn", "xp")
        near, far = ("INP", "INN") if index == 0 else ("INN", "INP")
        level = {upper: y + 1.2, lower: y - 1.2, near: y + 2.32, far: y + 3.0, "tail": y}
        reach = {net: [] for net in buses}
        units = []
        for position, kind in enumerate(pattern):
            unit = canvas.place("pair_unit", (position - 4.5) * UNIT, y)
            units.append(unit)
            first, last = unit.gates[0], unit.gates[-1]
            canvas.rect("met1", first.left, first.bottom, last.right, first.top)
            if kind == "D":
                canvas.rect("met1", unit.strips[0].left, unit.diff.top, unit.strips[-1].right, first.top)
                outer, edge = (unit.strips[0], -PAIR_EDGE) if position == 0 else (unit.strips[-1], PAIR_EDGE)
                canvas.rect("met1", min(outer.x, edge), y - 0.4, max(outer.x, edge), y + 0.4)
                continue
            drain, gate = ("xp", "INP") if kind == "A" else ("xn", "INN")
            for strip in (unit.strips[0], unit.strips[-1]):
                strip_via(canvas, strip, y)
                reach["tail"].append(strip.x)
            strip_via(canvas, unit.strips[1], level[drain])
            reach[drain].append(unit.strips[1].x)
            if gate == near:
                canvas.cut("via1", unit.diff.x, level[near])
            else:
                canvas.rect("met1", unit.diff.x - 0.13, first.top, unit.diff.x + 0.13, level[far] + 0.16)
                canvas.cut("via1", unit.diff.x, level[far], wide="y")
            reach[gate].append(unit.diff.x)
        canvas.implant("psdm", units)

        # row buses
        canvas.hline("met2", min(reach["tail"]), max(reach["tail"]), y, width=0.5)
        canvas.hline("met2", -TRUNK_X, max(reach["xp"]), level["xp"], width=0.5)
        canvas.hline("met2", min(reach["xn"]), TRUNK_X, level["xn"], width=0.5)
        canvas.hline("met2", -INPUT_X, max(reach["INP"]), level["INP"], width=0.4)
        canvas.hline("met2", min(reach["INN"]), INPUT_X, level["INN"], width=0.4)
        for x, net in ((0, "tail"), (-TRUNK_X, "xp"), (TRUNK_X, "xn"), (-INPUT_X, "INP"), (INPUT_X, "INN")):
            stack(canvas, x, level[net])
            buses[net].append(level[net])

    # supply shields on met2 below the lower row, between the rows and above the upper row, so that each row's
    # buses see the same neighbours as the mirrored buses of the other row
    for y in (rows[1] - 1.9, rows[1] + 3.7, rows[0] + 3.7):
        canvas.hline("met2", -PAIR_EDGE, PAIR_EDGE, y, width=0.3)
        for x in (-PAIR_EDGE, PAIR_EDGE):
            canvas.cut("via1", x, y, wide="y")

    # inputs, well ring
    # each vertical spans both nets' buses, so that the two are as long as each other
    span = buses["INP"] + buses["INN"]
    canvas.vline("met3", -INPUT_X, min(span), max(span))
    canvas.vline("met3", INPUT_X, min(span), max(span))
    canvas.label("met3", "INP", -INPUT_X, buses["INP"][0])
    canvas.label("met3", "INN", INPUT_X, buses["INN"][0])
    top = rows[0] + 3.5
    canvas.ring("ntap", -PAIR_EDGE, bottom, PAIR_EDGE, top)
    canvas.rect("nwell", -PAIR_EDGE - 0.5, bottom - 0.5, PAIR_EDGE + 0.5, top + 0.5)
    return buses


def inverters(canvas, tracks):
    """The five trim inverters, pfets on the lower rail and nfets under the upper one; returns the rails."""
    vdd, vss = -1.5, 2.4
    pfets, nfets = [], []
    for bit in range(BITS):
        x = (bit - 2) * INVERTER_PITCH
        upper = canvas.place("small_nfet", x, 1.61, flip=True)
        lower = canvas.place("inverter_pfet", x, -0.42)
        nfets.append(upper)
        pfets.append(lower)
        gate_join(canvas, upper, lower)
        to_rail(canvas, lower.left, vdd)
        to_rail(canvas, upper.left, vss)
        strip_via(canvas, lower.right)
        strip_via(canvas, upper.right)
        canvas.vline("met2", upper.right.x, lower.right.y, tracks[bit], width=0.26)
        stack(canvas, upper.right.x, tracks[bit])
        canvas.rect("met1", x - 0.61, 0.57, x, 0.83)
        canvas.cut("via1", x - 0.45, 0.7)
        riser(canvas, x - 0.45, 0.7, tracks[bit])

    # implants, rails and guard taps
    canvas.implant("nsdm", nfets)
    canvas.implant("psdm", pfets)
    canvas.tap_line("ptap", -INVERTER_EDGE, vss, INVERTER_EDGE, vss)
    canvas.tap_line("ntap", -INVERTER_EDGE, vdd, INVERTER_EDGE, vdd)
    for x in (-INVERTER_EDGE, INVERTER_EDGE):
        canvas.tap_line("ptap", x, 1.0, x, vss, inset=0.36)
        canvas.tap_line("ntap", x, vdd, x, 0.0, inset=0.36)
    canvas.rect("nwell", -INVERTER_EDGE - 0.5, vdd - 0.5, INVERTER_EDGE + 0.5, 0.5)
    return vdd, vss


def draw(devices, out):
    canvas = Canvas("comparator", devices)
    inverter_y = 2.0
    tracks = {bit: inverter_y + 3.2 + 0.7 * (BITS - 1 - bit) for bit in range(BITS)}
    bank_top = tracks[0] + 0.8 + 0.65 + 3 * SWITCH_ROW + 1.9 + 4 * CAP_ROW + 1.7

    # trim inverters
    with canvas.frame(0, inverter_y):
        vdd, vss = inverters(canvas, {bit: y - inverter_y for bit, y in tracks.items()})
    vdd += inverter_y
    vss += inverter_y

    # trim banks, mirror images, and their select tracks
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            trunk_x, trunk_top, selects = trim_bank(canvas, BANK_INNER, bank_top, tracks)
            canvas.hline("met3", trunk_x, -TRUNK_X, trunk_top)
            canvas.via("met2", "met3", trunk_x, trunk_top)
            canvas.vline("met1", -INVERTER_EDGE, vss, tracks[0] + 0.8, width=0.3)
        for bit in range(BITS):
            inverter_x = (bit - 2) * INVERTER_PITCH
            if mirror:
                canvas.hline("met3", inverter_x + 0.22, -min(selects[bit]), tracks[bit])
            else:
                canvas.hline("met3", min(selects[bit]), inverter_x - 0.45, tracks[bit])
                canvas.label("met3", f"TRIM[{bit}]", min(selects[bit]), tracks[bit])

    # latch band and tail
    band_y = bank_top - BAND_VSS
    with canvas.frame(0, band_y):
        clock_x = band(canvas)
        rail, drain = tail(canvas, clock_x, BAND_VDD + 0.8)
    rail += band_y

    # input pair
    buses = pair(canvas, rail)
    canvas.vline("met3", 0, drain.y + band_y, buses["tail"][0])
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.vline("met3", -TRUNK_X, trunk_top, max(buses["xp"] + buses["xn"]))

    # supply straps
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.hline("met1", -STRAP_X, -INVERTER_EDGE, vdd, width=0.5)
            canvas.vline("met1", -STRAP_X, vdd, rail, width=0.5)
            canvas.hline("met1", -STRAP_X, -PAIR_EDGE, rail, width=0.5)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the comparator from Magic's device cells.")
