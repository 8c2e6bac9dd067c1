import math
from pathlib import Path

import klayout.db as db

from cells import Canvas, run
from comparator import (BITS, CAP_ROW, CLOCK_X, GATE_Y, INPUT_X, LATCH_Y, OUT_Y, PAIR_EDGE, STRAP_X,
                        SWITCH_ROW, TRUNK_X, TOP_N, BOTTOM_P, UNIT, XP_Y, gate_join, inverters, nfet, pfet,
                        output_nor, resets, riser, stack, strip_via, to_rail, trim_bank, twist)

# latch band, in its own frame, with the first comparator's gap and lanes but taller devices
BAND_VSS, BAND_VDD = -3.1, 6.5
RESET_X, RESET_L, LATCH, NOR_A, NOR_B = -1.5, -2.7, -5.06, -7.62, -9.02
BAND_EDGE = 10.1
LATCH_NFET = 0.86
CLOCK_DROP = 2.0

# input pair: A is XMINP (xp, gp), B is XMINN (xn, gm), D a dummy
PAIR_ROWS = ["DABD", "DBAD"]

# switch band between the pair and the preamplifier, in its own frame: nfet tops, pfet bottoms, met2 lanes
SWITCH_N, SWITCH_P = 0.0, 2.4
CLOCK_LANE, RESET_LANE = 0.8, 1.45
OUT_LANE, GATE_LANE = -1.35, -1.9
SWITCH_VSS, SWITCH_VDD = -2.6, 4.95
DUMMY_X, PASS_X, HOLD_X, CLEAR_X, INVERTER_X = 1.6, 3.0, 4.4, 5.8, 8.5
JOG = 0.55
SWITCH_EDGE = 9.6

# Pins and edges of the sub-cells in their own frames, as their placement scripts draw them. A change to one of
# those scripts that moves a pin must be followed here; DRC and LVS of this cell will catch one that is not.
PREAMP_HALF, PREAMP_TOP, PREAMP_WELL = 11.75, 25.3, 0.5
PREAMP_BIAS_Y = 5.25
PREAMP_TRUNK_X, PREAMP_TRUNK_Y = 10.85, 22.0
PREAMP_INPUT = (11.55, 20.0)
PREAMP_RING = (-10.0, 0.0)
BIAS_RIGHT, BIAS_LEFT, BIAS_TOP = 0.21, 27.42, 48.675
BIAS_PB, BIAS_PC, BIAS_BOOST, BIAS_VDD = (0.74, 41.74), (6.55, 40.54), (0.5, 48.175), (26.47, 43.0)
BIAS_RING = (27.21, 20.0)
PUMP_LENGTH, PUMP_WELL = 42.66, 0.6
PUMP_RING, PUMP_TAP = (16.7, 9.0), (17.5, 9.0)
PUMP_CLK, PUMP_VDD, PUMP_VSS = (2.45, 2.1), (9.0, 0.0), (2.2, 3.8)
DELAY_RIGHT = 5.99
DELAY_OUT, DELAY_IN, DELAY_INB, DELAY_VDD, DELAY_VSS = (6.05, 1.65), (5.04, 0.55), (1.0, 1.2), (6.8, 6.0), (5.78, -1.1)

# blocks around the core
BLOCK_GAP = 2.95
TRUNK_VDD = -18.2
BIAS_VDD_Y = 60.0
CLOCK_LEFT = 17.3
RING_MARGIN = 1.5


def drop(canvas, lower, x, y):
    """A via stack from a lower metal up to met4, its lone met3 pad stretched to the minimum area."""
    canvas.via(lower, "met4", x, y)
    canvas.rect("met3", x - 0.165, y - 0.4, x + 0.165, y + 0.4)


def band_half(canvas):
    """Resets, latch pair and output NOR of one side, left of the clock; returns where its wires end."""
    own, other = LATCH_Y
    ends = {}

    xp_end, ends["clock"] = resets(canvas, RESET_X, RESET_L, BAND_VSS)

    # latch pair: four pfet fingers with xp on the outer and middle strips, two nfets under the drain strips
    upper = pfet(canvas, "latch_pfet", LATCH)
    lowers = [nfet(canvas, "latch_nfet", LATCH - LATCH_NFET), nfet(canvas, "latch_nfet", LATCH + LATCH_NFET)]
    for strip in upper.strips[0::2]:
        strip_via(canvas, strip, XP_Y)
        stack(canvas, strip.x, XP_Y)
    for strip in upper.strips[1::2]:
        strip_via(canvas, strip, own)
        stack(canvas, strip.x, own)
    for lower, drain, source in ((lowers[0], lowers[0].right, lowers[0].left),
                                 (lowers[1], lowers[1].left, lowers[1].right)):
        to_rail(canvas, source, BAND_VSS)
        strip_via(canvas, drain)
        canvas.vline("met2", drain.x, drain.y, own, width=0.26)
        gate = lower.gate
        canvas.rect("met1", gate.left, gate.bottom, gate.right, GATE_Y)
    pads = upper.gates
    canvas.rect("met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    canvas.rect("met1", lowers[0].gate.left, GATE_Y - 0.13, lowers[1].gate.right, pads[0].top)
    canvas.cut("via1", LATCH, GATE_Y)
    riser(canvas, LATCH, GATE_Y, other)
    ends["latch"] = LATCH
    canvas.hline("met3", -TRUNK_X, xp_end, XP_Y)

    ends.update(output_nor(canvas, "nor_nfet", NOR_A, NOR_B, BAND_VSS, BAND_VDD))
    return ends


def band(canvas):
    """The latch band; returns where clkb rises to the tail and where clkl comes in below the band."""
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            ends = band_half(canvas)

    # clock inverter, two mirrored halves, driven from clkl below the band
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
    clock_bottom = BAND_VSS - CLOCK_DROP
    canvas.vline("met2", 0, GATE_Y, clock_bottom, width=0.26)
    drop(canvas, "met2", 0, clock_bottom)

    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.hline("met3", ends["clock"], RESET_X + 0.45, GATE_Y)

    # crossing wires: lm and OUTP bridge, lp and OUTN stay on met3
    twist(canvas, ends["first"], ends["latch"], *LATCH_Y)
    twist(canvas, ends["out"], ends["second"], *OUT_Y)
    canvas.label("met3", "OUTP", ends["out"], OUT_Y[0])
    canvas.label("met3", "OUTN", -ends["out"], OUT_Y[0])
    canvas.label("met3", "lm", ends["first"], LATCH_Y[0])
    canvas.label("met3", "lp", -ends["first"], LATCH_Y[0])

    # implants, rails and guard taps
    canvas.rect("nsdm", NOR_B - 0.5, TOP_N - 3.125, 0.5 - NOR_B, TOP_N + 0.125)
    canvas.rect("psdm", NOR_B - 0.5, BOTTOM_P - 0.125, 0.5 - NOR_B, BOTTOM_P + 4.125)
    canvas.tap_line("ptap", -15.5, BAND_VSS, 15.5, BAND_VSS)
    canvas.tap_line("ntap", -BAND_EDGE, BAND_VDD, BAND_EDGE, BAND_VDD)
    for x in (-BAND_EDGE, BAND_EDGE):
        canvas.tap_line("ptap", x, BAND_VSS, x, TOP_N + 0.4, inset=0.36)
    canvas.rect("nwell", -BAND_EDGE - 0.5, TOP_N + 0.9, BAND_EDGE + 0.5, BAND_VDD + 0.5)
    return -upper.left.x, clock_bottom


def tail(canvas, clock_x, bottom):
    """The tail device above the band, gate pads down, driven from clkb; returns its well tap row and drain."""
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
    """Two rows of input units, AB and BA, dummies at the ends; returns the y of each net's buses and the ring top."""
    rows = [bottom + 2.55 + 5.6, bottom + 2.55]
    buses = {"xp": [], "xn": [], "gp": [], "gm": [], "tail": []}
    middle = (len(PAIR_ROWS[0]) - 1) / 2
    for index, (pattern, y) in enumerate(zip(PAIR_ROWS, rows)):
        upper, lower = ("xp", "xn") if index == 0 else ("xn", "xp")
        near, far = ("gp", "gm") if index == 0 else ("gm", "gp")
        level = {upper: y + 1.2, lower: y - 1.2, near: y + 2.32, far: y + 3.0, "tail": y}
        reach = {net: [] for net in buses}
        units = []
        for position, kind in enumerate(pattern):
            unit = canvas.place("pair_unit", (position - middle) * UNIT, y)
            units.append(unit)
            first, last = unit.gates[0], unit.gates[-1]
            canvas.rect("met1", first.left, first.bottom, last.right, first.top)
            if kind == "D":
                canvas.rect("met1", unit.strips[0].left, unit.diff.top, unit.strips[-1].right, first.top)
                outer, edge = (unit.strips[0], -PAIR_EDGE) if position == 0 else (unit.strips[-1], PAIR_EDGE)
                canvas.rect("met1", min(outer.x, edge), y - 0.4, max(outer.x, edge), y + 0.4)
                continue
            drain, gate = ("xp", "gp") if kind == "A" else ("xn", "gm")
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

        # row buses, gp out to the right and gm to the left, towards the preamplifier outputs they follow; each gate
        # bus reaches as far past the centre as the other, so that gp and gm stay mirror images
        inner = max(abs(x) for x in reach["gp"] + reach["gm"])
        canvas.hline("met2", min(reach["tail"]), max(reach["tail"]), y, width=0.5)
        canvas.hline("met2", -TRUNK_X, max(reach["xp"]), level["xp"], width=0.5)
        canvas.hline("met2", min(reach["xn"]), TRUNK_X, level["xn"], width=0.5)
        canvas.hline("met2", -inner, INPUT_X, level["gp"], width=0.4)
        canvas.hline("met2", -INPUT_X, inner, level["gm"], width=0.4)
        for x, net in ((0, "tail"), (-TRUNK_X, "xp"), (TRUNK_X, "xn"), (INPUT_X, "gp"), (-INPUT_X, "gm")):
            stack(canvas, x, level[net])
            buses[net].append(level[net])

    # supply shields on met2 below, between and above the rows
    for y in (rows[1] - 1.9, rows[1] + 3.7, rows[0] + 3.7):
        canvas.hline("met2", -PAIR_EDGE, PAIR_EDGE, y, width=0.3)
        for x in (-PAIR_EDGE, PAIR_EDGE):
            canvas.cut("via1", x, y, wide="y")

    # the top side is raised 0.25 um, as the preamplifier's is, since at 3.5 um above the upper row it coupled 9 %
    # more VDD to gm than to gp
    top = rows[0] + 3.75
    canvas.ring("ntap", -PAIR_EDGE, bottom, PAIR_EDGE, top)
    canvas.rect("nwell", -PAIR_EDGE - 0.5, bottom - 0.5, PAIR_EDGE + 0.5, top + 0.5)
    return buses, top


def switch_gate(canvas, device, lane, jog=0.0):
    """Take a gate pad to a met2 lane in the gap; a pfet's pad is first moved sideways by jog."""
    gate = device.gate
    x = gate.x + jog
    if jog:
        canvas.rect("met1", min(gate.left, x - 0.145), gate.bottom, max(gate.right, x + 0.145), gate.top)
    low, high = sorted((gate.y, lane))
    canvas.rect("met1", x - 0.145, low - 0.13, x + 0.145, high + 0.13)
    canvas.cut("via1", x, lane)


def to_lane(canvas, strip, lane):
    """A drain or source strip down to a met2 lane below the nfets."""
    strip_via(canvas, strip)
    canvas.vline("met2", strip.x, strip.y, lane, width=0.26)


def over_lane(canvas, strip, lane):
    """A strip taken over the other lanes on met3 and down to its own met2 lane."""
    strip_via(canvas, strip)
    stack(canvas, strip.x, strip.y)
    canvas.vline("met3", strip.x, strip.y, lane, width=0.3)
    stack(canvas, strip.x, lane)


def switch_half(canvas):
    """Isolation switch, dummy, hold and clear of the op side, right of the centre."""
    def lower(name, x):
        return canvas.place(name, x, SWITCH_N - canvas.master(name)[1].height() / 2)

    def upper(name, x):
        return canvas.place(name, x, SWITCH_P + canvas.master(name)[1].height() / 2, flip=True)

    # dummy on op
    dummy = lower("pass_nfet", DUMMY_X)
    for strip in dummy.strips:
        to_lane(canvas, strip, OUT_LANE)
    switch_gate(canvas, dummy, CLOCK_LANE)

    # isolation nfet and hold, joined on gp by a met1 bridge whose column drops to the gp lane
    passing = lower("pass_nfet", PASS_X)
    to_lane(canvas, passing.left, OUT_LANE)
    switch_gate(canvas, passing, CLOCK_LANE)
    hold = lower("small_nfet", HOLD_X)
    to_rail(canvas, hold.right, SWITCH_VSS)
    switch_gate(canvas, hold, RESET_LANE)
    bridge_y = hold.diff.y
    canvas.rect("met1", passing.right.left, bridge_y - 0.13, hold.left.right, bridge_y + 0.13)
    bridge_x = (passing.right.x + hold.left.x) / 2
    canvas.cut("via1", bridge_x, bridge_y)
    stack(canvas, bridge_x, bridge_y)
    canvas.vline("met3", bridge_x, bridge_y, GATE_LANE, width=0.3)
    stack(canvas, bridge_x, GATE_LANE)

    # clear
    clear = lower("clear_nfet", CLEAR_X)
    to_rail(canvas, clear.left, SWITCH_VSS)
    to_lane(canvas, clear.right, OUT_LANE)
    switch_gate(canvas, clear, RESET_LANE)

    # pfet of the isolation switch, moved out so that its gp strip lands on the bridge column
    complement = upper("pass_pfet", bridge_x - 0.32)
    over_lane(canvas, complement.left, OUT_LANE)
    canvas.rect("met2", passing.left.x, OUT_LANE - 0.185, complement.left.x, OUT_LANE + 0.185)
    strip_via(canvas, complement.right)
    stack(canvas, complement.right.x, complement.right.y)
    canvas.vline("met3", complement.right.x, complement.right.y, bridge_y, width=0.3)
    switch_gate(canvas, complement, RESET_LANE, jog=JOG)

    # op and gp lanes out to their trunks
    canvas.hline("met2", min(dummy.left.x, 0.22), PREAMP_TRUNK_X, OUT_LANE, width=0.26)
    canvas.hline("met2", bridge_x, INPUT_X, GATE_LANE, width=0.26)


def switches(canvas):
    """The switch band, with the reset inverter at its right end."""
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            switch_half(canvas)

    # output short, its nfet and pfet both from om on the left to op on the right
    short_n = canvas.place("short_nfet", 0, SWITCH_N - canvas.master("short_nfet")[1].height() / 2)
    short_p = canvas.place("short_pfet", 0, SWITCH_P + canvas.master("short_pfet")[1].height() / 2, flip=True)
    for strip in short_n.strips:
        to_lane(canvas, strip, OUT_LANE)
    for strip in short_p.strips:
        over_lane(canvas, strip, OUT_LANE)
    switch_gate(canvas, short_n, RESET_LANE)
    switch_gate(canvas, short_p, CLOCK_LANE, jog=JOG)

    # reset inverter at the right end, CLKC in and reset out on met3 over the clock lane
    inverter_n = canvas.place("small_nfet", INVERTER_X, SWITCH_N - canvas.master("small_nfet")[1].height() / 2)
    inverter_p = canvas.place("inverter_pfet", INVERTER_X,
                              SWITCH_P + canvas.master("inverter_pfet")[1].height() / 2, flip=True)
    gate_join(canvas, inverter_p, inverter_n)
    canvas.rect("met1", INVERTER_X - 0.145, CLOCK_LANE - 0.13, INVERTER_X + 0.145, CLOCK_LANE + 0.13)
    canvas.cut("via1", INVERTER_X, CLOCK_LANE)
    to_rail(canvas, inverter_n.left, SWITCH_VSS)
    to_rail(canvas, inverter_p.left, SWITCH_VDD)
    for strip in (inverter_n.right, inverter_p.right):
        strip_via(canvas, strip)
        stack(canvas, strip.x, strip.y)
    out_x = inverter_n.right.x
    canvas.rect("met3", out_x - 0.15, inverter_n.right.y, inverter_p.right.x + 0.15, inverter_p.right.y)
    stack(canvas, out_x, RESET_LANE)

    # implants, rails and taps
    canvas.rect("nsdm", -SWITCH_EDGE + 0.4, SWITCH_N - 2.125, SWITCH_EDGE - 0.4, SWITCH_N + 0.125)
    canvas.rect("psdm", -SWITCH_EDGE + 0.4, SWITCH_P - 0.125, SWITCH_EDGE - 0.4, SWITCH_P + 2.125)
    canvas.tap_line("ptap", -SWITCH_EDGE, SWITCH_VSS, SWITCH_EDGE, SWITCH_VSS)
    canvas.tap_line("ntap", -SWITCH_EDGE, SWITCH_VDD, SWITCH_EDGE, SWITCH_VDD)
    canvas.rect("nwell", -SWITCH_EDGE - 0.5, SWITCH_P - 0.5, SWITCH_EDGE + 0.5, SWITCH_VDD + 0.5)
    for lane in (CLOCK_LANE, RESET_LANE):
        canvas.hline("met2", -7.0, 7.0, lane, width=0.26)


def instance(canvas, folder, name, x, y, mirror=False, flip=False, turn=False):
    """Read a laid-out cell's GDS from folder and place it as an instance, mirrored about its vertical axis, flipped
    about its horizontal one or turned a quarter anticlockwise if asked."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"cell {path} is missing")
    source = db.Layout()
    source.read(str(path))
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    rotation = db.DTrans.M90 if mirror else db.DTrans.M0 if flip else db.DTrans.R90 if turn else db.DTrans.R0
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def draw(devices, out):
    canvas = Canvas("comparator_preamp", devices)
    cells = Path(out).parent
    inverter_y = 2.0
    tracks = {bit: inverter_y + 3.2 + 0.7 * (BITS - 1 - bit) for bit in range(BITS)}
    bank_top = tracks[0] + 0.8 + 0.65 + 3 * SWITCH_ROW + 1.9 + 4 * CAP_ROW + 1.7

    # trim inverters and banks as in the first comparator
    with canvas.frame(0, inverter_y):
        vdd, vss = inverters(canvas, {bit: y - inverter_y for bit, y in tracks.items()})
    vdd += inverter_y
    vss += inverter_y
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            trunk_x, trunk_top, selects = trim_bank(canvas, -2.6, bank_top, tracks)
            canvas.hline("met3", trunk_x, -TRUNK_X, trunk_top)
            canvas.via("met2", "met3", trunk_x, trunk_top)
            canvas.vline("met1", -3.8, vss, tracks[0] + 0.8, width=0.3)
        for bit in range(BITS):
            inverter_x = (bit - 2) * 1.1
            if mirror:
                canvas.hline("met3", inverter_x + 0.22, -min(selects[bit]), tracks[bit])
            else:
                canvas.hline("met3", min(selects[bit]), inverter_x - 0.45, tracks[bit])
                canvas.label("met3", f"TRIM[{bit}]", min(selects[bit]), tracks[bit])
    bank_bottom = tracks[0] + 0.8

    # latch band, tail and pair
    band_y = bank_top - BAND_VSS
    with canvas.frame(0, band_y):
        clock_x, clock_bottom = band(canvas)
        rail, drain = tail(canvas, clock_x, BAND_VDD + 0.8)
    rail += band_y
    clock_y = band_y + clock_bottom
    buses, pair_top = pair(canvas, rail)
    canvas.vline("met3", 0, drain.y + band_y, buses["tail"][0])
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.vline("met3", -TRUNK_X, trunk_top, max(buses["xp"] + buses["xn"]))
            canvas.hline("met1", -STRAP_X, -3.8, vdd, width=0.5)
            canvas.vline("met1", -STRAP_X, vdd, rail, width=0.5)
            canvas.hline("met1", -STRAP_X, -PAIR_EDGE, rail, width=0.5)

    # switch band and preamplifier, op and gp on the right, om and gm on the left
    switch_y = pair_top + 4.05
    with canvas.frame(0, switch_y):
        switches(canvas)

    # the preamplifier is flipped so that its pair and output trunks face the switch band
    preamp_y = switch_y + 6.8 + PREAMP_TOP
    instance(canvas, cells, "cmp_preamp", 0, preamp_y, flip=True)
    span = buses["gp"] + buses["gm"]
    for mirror in (False, True):
        with canvas.frame(0, 0, mirror):
            canvas.vline("met3", INPUT_X, min(span), switch_y + GATE_LANE)
            canvas.vline("met3", PREAMP_TRUNK_X, switch_y + OUT_LANE, preamp_y - PREAMP_TRUNK_Y)
            for x, lane in ((INPUT_X, GATE_LANE), (PREAMP_TRUNK_X, OUT_LANE)):
                stack(canvas, x, switch_y + lane)
    input_x, input_y = PREAMP_INPUT
    canvas.label("met3", "INP", -input_x, preamp_y - input_y)
    canvas.label("met3", "INN", input_x, preamp_y - input_y)

    # pump in the lower left, turned so that its VDD rail faces the core, and the bias above it, mirrored so that
    # PB, PC and BOOST face the preamplifier
    pump_x, pump_y = -PREAMP_HALF - BLOCK_GAP - 4.8 - PUMP_WELL, 0.4
    instance(canvas, cells, "cmp_pump", pump_x, pump_y, turn=True)
    bias_x = -PREAMP_HALF - BLOCK_GAP - 4.8 - BIAS_RIGHT
    bias_y = pump_y + PUMP_LENGTH + 1.25
    instance(canvas, cells, "cmp_bias", bias_x, bias_y, mirror=True)

    def pump_point(pin):
        return pump_x - pin[1], pump_y + pin[0]

    def bias_point(pin):
        return bias_x - pin[0], bias_y + pin[1]

    # PB down beside the preamplifier on met3, PC over it on met4
    (pb_x, pb_y), (pc_x, pc_y) = bias_point(BIAS_PB), bias_point(BIAS_PC)
    preamp_pb = preamp_y - PREAMP_BIAS_Y
    beside = PREAMP_HALF + 0.55
    stack(canvas, pb_x, pb_y)
    canvas.hline("met3", pb_x, -beside, pb_y)
    canvas.vline("met3", -beside, preamp_pb, pb_y)
    stack(canvas, -beside, preamp_pb)
    canvas.hline("met2", -beside, -PREAMP_HALF + 0.15, preamp_pb, width=0.26)
    drop(canvas, "met2", pc_x, pc_y)
    canvas.hline("met4", pc_x, beside + 0.2, pc_y)
    drop(canvas, "met2", beside + 0.2, pc_y)
    canvas.vline("met2", beside + 0.2, preamp_pb, pc_y, width=0.26)
    canvas.hline("met2", beside + 0.2, PREAMP_HALF - 0.15, preamp_pb, width=0.26)

    # BOOST from the pump's well ring, the bias diode's ring and the preamplifier's tail ring, on met2
    _, boost_y = bias_point(BIAS_BOOST)
    well_x, well_y = pump_point(PUMP_RING)
    tap_x, tap_y = pump_point(PUMP_TAP)
    canvas.rect("met1", well_x - 0.145, well_y, tap_x + 0.145, tap_y + 0.16)
    canvas.cut("via1", tap_x, tap_y)
    riser_x = pump_x + 1.0
    canvas.hline("met2", tap_x, riser_x, tap_y, width=0.26)
    canvas.vline("met2", riser_x, tap_y, boost_y, width=0.26)
    canvas.cut("via1", *bias_point(BIAS_BOOST))
    ring_x, ring_y = PREAMP_RING[0], preamp_y - PREAMP_RING[1]
    canvas.hline("met2", bias_point(BIAS_BOOST)[0], ring_x, boost_y, width=0.26)
    canvas.vline("met2", ring_x, ring_y, boost_y, width=0.26)
    canvas.cut("via1", ring_x, ring_y)

    # delay at the right, mirrored so that clkl leaves towards the core
    delay_x, delay_y = 20.7, switch_y + 4.0
    instance(canvas, cells, "cmp_delay", delay_x, delay_y, mirror=True)

    def delay_point(pin):
        return delay_x - pin[0], delay_y + pin[1]

    # clkl down the right side and in under the band
    out_x, out_y = delay_point(DELAY_OUT)
    drop(canvas, "met2", out_x, out_y)
    canvas.vline("met4", out_x, out_y, clock_y)
    canvas.hline("met4", out_x, 0, clock_y)

    # reset to the delay's INB; CLKC to its IN, to the port and down the left side to the pump
    reset_x, reset_y = delay_point(DELAY_INB)
    canvas.hline("met2", 7.0, reset_x, switch_y + RESET_LANE, width=0.26)
    stack(canvas, reset_x, switch_y + RESET_LANE)
    canvas.vline("met3", reset_x, switch_y + RESET_LANE, reset_y)
    clock_x, clock_in_y = delay_x + DELAY_IN[0], delay_y + DELAY_IN[1]
    canvas.hline("met2", 7.0, clock_x, switch_y + CLOCK_LANE, width=0.26)
    stack(canvas, clock_x, switch_y + CLOCK_LANE)
    canvas.vline("met3", clock_x, switch_y + CLOCK_LANE, clock_in_y)
    canvas.via("met1", "met3", clock_x, clock_in_y)
    canvas.label("met3", "CLKC", clock_x, switch_y + CLOCK_LANE)
    clock_left = -CLOCK_LEFT
    canvas.hline("met2", clock_left, -7.0, switch_y + CLOCK_LANE, width=0.26)
    stack(canvas, clock_left, switch_y + CLOCK_LANE)
    pump_clock_x, pump_clock_y = pump_point(PUMP_CLK)
    canvas.vline("met3", clock_left, pump_clock_y, switch_y + CLOCK_LANE)
    canvas.hline("met3", pump_clock_x, clock_left, pump_clock_y)
    canvas.cut("via2", pump_clock_x, pump_clock_y)

    # VDD trunk on met4 at the left of the core, with the bias, the pump, the switch band and the core on it
    vdd_rail = switch_y + SWITCH_VDD
    delay_vdd_x, delay_vdd_y = delay_point(DELAY_VDD)
    canvas.vline("met4", TRUNK_VDD, vdd, vdd_rail)
    canvas.hline("met1", TRUNK_VDD, delay_vdd_x, vdd_rail, width=0.29)
    drop(canvas, "met1", TRUNK_VDD, vdd_rail)
    for y in (vdd, band_y):
        canvas.hline("met4", TRUNK_VDD, -STRAP_X, y)
        drop(canvas, "met1", -STRAP_X, y)
    pump_vdd_x, pump_vdd_y = pump_point(PUMP_VDD)
    canvas.hline("met1", pump_vdd_x, TRUNK_VDD, pump_vdd_y, width=0.29)
    drop(canvas, "met1", TRUNK_VDD, pump_vdd_y)
    bias_vdd_x, bias_vdd_y = bias_point(BIAS_VDD)
    canvas.via("met1", "met3", bias_vdd_x, bias_vdd_y)
    canvas.vline("met3", bias_vdd_x, BIAS_VDD_Y, bias_vdd_y)
    canvas.hline("met3", bias_vdd_x, TRUNK_VDD, BIAS_VDD_Y)
    canvas.via("met3", "met4", TRUNK_VDD, BIAS_VDD_Y)
    canvas.rect("met1", delay_vdd_x - 0.2, delay_vdd_y - 0.145, delay_vdd_x + 0.1, delay_vdd_y + 0.145)
    canvas.cut("via1", delay_vdd_x, delay_vdd_y)
    canvas.cut("via1", delay_vdd_x, vdd_rail)
    canvas.vline("met2", delay_vdd_x, vdd_rail, delay_vdd_y, width=0.26)
    canvas.label("met4", "VDD", TRUNK_VDD, vdd)

    # substrate ring on VSS round everything, with the blocks' own VSS taps tied to it
    left = bias_x - BIAS_LEFT - RING_MARGIN
    right = delay_x + DELAY_RIGHT + RING_MARGIN
    bottom = -RING_MARGIN
    # the ring's ends are kept on a 10 nm grid, so that its contacts centre on the 5 nm grid
    top = math.ceil((max(bias_y + BIAS_TOP, preamp_y + PREAMP_WELL) + RING_MARGIN) * 100) / 100
    canvas.ring("ptap", left, bottom, right, top)
    for x, y in ((-15.5, bank_bottom), (-15.5, bottom), (15.5, bank_bottom), (right, bank_bottom)):
        canvas.cut("via1", x, y)
    canvas.vline("met2", -15.5, bottom, bank_bottom, width=0.26)
    canvas.hline("met2", 15.5, right, bank_bottom, width=0.26)
    canvas.hline("met1", SWITCH_EDGE, right, switch_y + SWITCH_VSS, width=0.29)
    # stubs of VSS and reset on the left, so that gm and om cross them as gp and op cross their lines to the right
    canvas.hline("met1", -SWITCH_EDGE, -INPUT_X - 0.6, switch_y + SWITCH_VSS, width=0.29)
    canvas.hline("met2", -7.0, -INPUT_X - 0.1, switch_y + RESET_LANE, width=0.26)
    delay_vss_x, delay_vss_y = delay_x + DELAY_VSS[0], delay_y + DELAY_VSS[1]
    canvas.hline("met1", delay_vss_x, right, delay_vss_y, width=0.29)
    pump_vss_x, pump_vss_y = pump_point(PUMP_VSS)
    canvas.vline("met1", pump_vss_x, bottom, pump_vss_y, width=0.29)
    bias_ring_x, bias_ring_y = bias_point(BIAS_RING)
    canvas.hline("met1", left, bias_ring_x, bias_ring_y, width=0.29)
    canvas.cut("mcon", bias_ring_x, bias_ring_y)
    canvas.label("met1", "VSS", left, bottom)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the comparator with a preamplifier.")
