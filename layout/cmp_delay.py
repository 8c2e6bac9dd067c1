from cells import Canvas, run

# columns of the logic band, each an nfet under a flipped pfet with their gates joined in the gap
CLEAR_X, INVERTER_X, NOR_A, NOR_B = 0.0, 2.0, 4.0, 6.0
TOP_N, BOTTOM_P = 0.5, 2.9
BAND_VSS, BAND_VDD = -1.1, 6.0
BAND_LEFT, BAND_RIGHT = -0.7, 6.7

# met2 lanes in the gap, with INB on met3 over the first
LANE = (1.2, 1.65, 2.1)
STUB = 0.6

# resistor block, whose ring lies 0.21 um inside its bounding box
RESISTOR_GAP = 1.6
RING_INSET = 0.21


def height(canvas, name):
    return canvas.master(name)[1].height()


def nfet(canvas, name, x):
    return canvas.place(name, x, TOP_N - height(canvas, name) / 2)


def pfet(canvas, name, x):
    return canvas.place(name, x, BOTTOM_P + height(canvas, name) / 2, flip=True)


def to_rail(canvas, strip, rail):
    canvas.rect("met1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))


def strip_via(canvas, strip, y=None):
    canvas.cut("via1", strip.x, strip.y if y is None else y, wide="y")


def gate_join(canvas, upper, lower):
    canvas.rect("met1", lower.gate.x - 0.145, lower.gate.bottom, lower.gate.x + 0.145, upper.gate.top)


def gate_tap(canvas, device, x, y):
    """A met1 stub from a gate column at height y out to x, with a via1 there."""
    gate = device.gate
    canvas.rect("met1", gate.x - 0.145, min(gate.bottom, y - 0.13), gate.x + 0.145, max(gate.top, y + 0.13))
    canvas.rect("met1", min(x - 0.16, gate.x), y - 0.13, max(x + 0.16, gate.x), y + 0.13)
    canvas.cut("via1", x, y)


def resistor(canvas, right):
    """The delay resistor left of x = right, with its ring's lower side on the VSS rail and its four segments joined
    in series at alternate ends. Returns the heads of IN and ramp and the x of the ring's sides."""
    bbox = canvas.master("delay_resistor")[1]
    block = canvas.place("delay_resistor", right - bbox.width() / 2, BAND_VSS + bbox.height() / 2 - RING_INSET)
    heads = sorted(block.strips, key=lambda box: (box.x, box.y))
    bottoms, tops = heads[0::2], heads[1::2]
    for first, second, ends in ((0, 1, tops), (1, 2, bottoms), (2, 3, tops)):
        near = ends[first]
        canvas.rect("met1", near.left, near.y - 0.3, ends[second].right, near.y + 0.3)
    ring_left = block.diff.left + RING_INSET
    ring_right = block.diff.right - RING_INSET
    return bottoms[0], bottoms[3], (ring_left, ring_right)


def draw(devices, out):
    canvas = Canvas("cmp_delay", devices)

    # clear nfet, its drain on ramp at the left
    clear = nfet(canvas, "clear_nfet", CLEAR_X)
    to_rail(canvas, clear.right, BAND_VSS)
    ramp_x = clear.left.x
    strip_via(canvas, clear.left)

    # inverter, drains on middle
    inverter_p, inverter_n = pfet(canvas, "inverter_pfet", INVERTER_X), nfet(canvas, "inverter_nfet", INVERTER_X)
    gate_join(canvas, inverter_p, inverter_n)
    to_rail(canvas, inverter_p.left, BAND_VDD)
    to_rail(canvas, inverter_n.left, BAND_VSS)
    strip_via(canvas, inverter_p.right)
    strip_via(canvas, inverter_n.right)
    middle_x = inverter_n.right.x
    canvas.vline("met2", middle_x, inverter_n.right.y, inverter_p.right.y, width=0.26)

    # nor, pull-ups in series through mid above the pfets, pull-downs sharing OUT below the nfets
    pfet_a, nfet_a = pfet(canvas, "nor_pfet", NOR_A), nfet(canvas, "nor_nfet", NOR_A)
    pfet_b, nfet_b = pfet(canvas, "nor_pfet", NOR_B), nfet(canvas, "nor_nfet", NOR_B)
    gate_join(canvas, pfet_a, nfet_a)
    gate_join(canvas, pfet_b, nfet_b)
    to_rail(canvas, pfet_a.left, BAND_VDD)
    to_rail(canvas, nfet_a.left, BAND_VSS)
    to_rail(canvas, nfet_b.right, BAND_VSS)
    canvas.rect("met1", pfet_a.right.left, pfet_a.right.top, pfet_b.left.right, pfet_a.right.top + 0.23)
    canvas.rect("met1", nfet_a.right.left, nfet_a.right.bottom - 0.23, nfet_b.left.right, nfet_a.right.bottom)

    # middle to the first nor input
    gate_tap(canvas, nfet_a, NOR_A - 0.5, LANE[0])
    canvas.hline("met2", middle_x, NOR_A - 0.5, LANE[0], width=0.26)

    # OUT from the upper drain down to the shared lower one
    strip_via(canvas, pfet_b.right)
    strip_via(canvas, nfet_b.left)
    canvas.vline("met2", pfet_b.right.x, LANE[1], pfet_b.right.y, width=0.26)
    canvas.hline("met2", nfet_b.left.x, pfet_b.right.x, LANE[1], width=0.26)
    canvas.vline("met2", nfet_b.left.x, nfet_b.left.y, LANE[1], width=0.26)
    canvas.label("met2", "OUT", pfet_b.right.x, LANE[1])

    # INB on met3 from the second nor input to the clear gate
    inb_left, inb_right = CLEAR_X + STUB, NOR_B - 0.75
    gate_tap(canvas, clear, inb_left, LANE[0])
    gate_tap(canvas, nfet_b, inb_right, LANE[0])
    for x in (inb_left, inb_right):
        canvas.cut("via2", x, LANE[0])
    canvas.hline("met3", inb_left, inb_right, LANE[0])
    canvas.label("met3", "INB", inb_left, LANE[0])

    # ramp to the inverter input
    gate_tap(canvas, inverter_n, INVERTER_X - STUB, LANE[2])
    canvas.hline("met2", ramp_x, INVERTER_X - STUB, LANE[2], width=0.26)

    # gate capacitor above the VDD rail, source, drain and well on VDD
    capacitor = canvas.place("delay_capacitor", (NOR_B + INVERTER_X) / 2 - 0.5,
                             BAND_VDD + 0.55 + height(canvas, "delay_capacitor") / 2)
    for strip in capacitor.strips:
        to_rail(canvas, strip, BAND_VDD)
    first, last = capacitor.gates[0], capacitor.gates[-1]
    canvas.rect("met1", ramp_x - 0.16, first.bottom, last.right, first.top)
    canvas.cut("via1", ramp_x, first.y)
    canvas.vline("met2", ramp_x, clear.left.y, first.y, width=0.26)
    canvas.implant("psdm", [inverter_p, pfet_a, pfet_b])

    # resistor, from IN at its first head to ramp at its last
    head_in, head_ramp, (ring_left, ring_right) = resistor(canvas, CLEAR_X - RESISTOR_GAP)
    canvas.rect("met1", head_ramp.left, clear.left.y - 0.15, clear.left.right, clear.left.y + 0.15)
    canvas.label("met1", "IN", head_in.x, head_in.y)

    # rails, the VSS rail carried on over the resistor ring and tied to its lower side through mcons
    canvas.tap_line("ptap", BAND_LEFT, BAND_VSS, BAND_RIGHT, BAND_VSS)
    canvas.rect("met1", ring_left, BAND_VSS - 0.145, BAND_LEFT, BAND_VSS + 0.145)
    for index in range(int((ring_right - ring_left - 0.4) / 0.5) + 1):
        canvas.cut("mcon", ring_left + 0.2 + index * 0.5, BAND_VSS)
    canvas.tap_line("ntap", BAND_LEFT, BAND_VDD, BAND_RIGHT, BAND_VDD)
    canvas.rect("nwell", BAND_LEFT - 0.5, BOTTOM_P - 1.0, BAND_RIGHT + 0.5, capacitor.gates[0].top + 0.3)
    canvas.label("met1", "VDD", BAND_RIGHT, BAND_VDD)
    canvas.label("met1", "VSS", BAND_RIGHT, BAND_VSS)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the latch-clock delay from Magic's device cells.")
