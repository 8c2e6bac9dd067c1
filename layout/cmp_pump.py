from cells import Canvas, run

# clock inverters XI1 to XI3, pfets on the VDD rail below and nfets flipped under the VSS rail
INVERTERS = (3.0, 4.6, 6.2)
BAND_VDD, BAND_VSS = 0.0, 3.8
BOTTOM_P, BOTTOM_N = 0.6, 2.75
GATE_Y = 2.1
WELL_TOP = 2.0
STUB = 0.55

# met2 lanes below the isolated well
PHASEB_Y, PHASEA_Y, CLAMP_Y = 4.6, 5.2, 6.0
PHASEA_X, PHASEB_X = 9.0, 10.0
CAP_TURN_Y = 15.0

# The cross nfets have their bulk on VDD, so they sit in a p-well isolated by a deep n-well. The deep n-well is
# held on VDD as well, so that no junction around the p-well is forward biased while the boost starts from below
# VDD. Its n-well ring reaches 0.4 um out and 1.03 um in, and every other n-well keeps 4.5 um from the deep n-well.
DEEP_X, DEEP_Y, DEEP_W, DEEP_H = 0.0, 6.6, 5.6, 4.8
WELL_OUT, WELL_IN = 0.4, 1.03
RING_INSET = 0.315
TAP_ROW, NFET_BOTTOM, CROSS_RISE = 1.55, 2.0, 0.73
COLUMNS = (1.9, 3.5)
VDD_X = 1.8

# cross pfets and the first clamp diode in their own well on BOOST, right of the deep n-well
BOOST_COLUMNS = (11.8, 13.4, 15.3)
BOOST_RING_Y = 7.5
BOOST_Y = 9.0
RING_GAP = 0.63
WELL = 0.5

# second clamp diode in its own well on clamp, right of the inverters
CLAMP_X = 12.0
CLAMP_TAP_X = 13.3

# flying capacitors above the wells and the reservoir to the right. Other met3 keeps 1.34 um from a capacitor
# and 1.2 um from its lower plate.
FLYING_Y = 16.5
FLYING_X = (0.0, 9.2)
NODEA_Y, NODEB_Y = 14.9, 14.2
RESERVOIR_X, RESERVOIR_Y = 18.4, 0.1
SUPPLY_X = 16.3


def height(canvas, name):
    return canvas.master(name)[1].height()


def place_up(canvas, name, x, bottom):
    return canvas.place(name, x, bottom + height(canvas, name) / 2)


def place_down(canvas, name, x, bottom):
    return canvas.place(name, x, bottom + height(canvas, name) / 2, flip=True)


def to_rail(canvas, strip, rail):
    canvas.rect("met1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))


def strip_via(canvas, strip, y=None):
    canvas.cut("via1", strip.x, strip.y if y is None else y, wide="y")


def gate_join(canvas, upper, lower):
    """Join the gate pads of two devices facing each other across a gap."""
    canvas.rect("met1", lower.gate.x - 0.145, lower.gate.bottom, lower.gate.x + 0.145, upper.gate.top)


def gate_tap(canvas, device, x, y):
    gate = device.gate
    canvas.rect("met1", gate.x - 0.145, min(gate.bottom, y - 0.13), gate.x + 0.145, max(gate.top, y + 0.13))
    canvas.rect("met1", min(x - 0.16, gate.x), y - 0.13, max(x + 0.16, gate.x), y + 0.13)
    canvas.cut("via1", x, y)


def diode(canvas, unit, strip):
    """Join a drain strip to the gate pad beside it."""
    pad = unit.gate
    inner = pad.left + 0.2 if strip.x < pad.x else pad.right - 0.2
    canvas.rect("met1", min(strip.left, inner), min(strip.bottom, pad.bottom),
                max(strip.right, inner), max(strip.top, pad.top))


def landing(canvas, x, y):
    """A via stack from met2 to met4, its met3 widened to the minimum area."""
    canvas.via("met2", "met4", x, y)
    canvas.hline("met3", x - 0.25, x + 0.25, y)


def capacitor(canvas, name, left, bottom):
    """Place a MIM capacitor by its lower left corner."""
    box = canvas.master(name)[1]
    canvas.place(name, left + box.width() / 2, bottom + box.height() / 2)


def inverters(canvas):
    """XI1 to XI3, returning the x of each output riser."""
    outputs = []
    for x in INVERTERS:
        upper = place_down(canvas, "inverter_nfet", x, BOTTOM_N)
        lower = place_up(canvas, "inverter_pfet", x, BOTTOM_P)
        gate_join(canvas, upper, lower)
        to_rail(canvas, lower.left, BAND_VDD)
        to_rail(canvas, upper.left, BAND_VSS)
        strip_via(canvas, lower.right)
        strip_via(canvas, upper.right)
        canvas.vline("met2", lower.right.x, lower.right.y, upper.right.y, width=0.26)
        gate_tap(canvas, lower, x - STUB, GATE_Y)
        outputs.append((lower.right.x, upper.right.y))
    left, right = INVERTERS[0] - 0.8, INVERTERS[-1] + 0.7
    canvas.tap_line("ntap", left, BAND_VDD, right, BAND_VDD)
    canvas.tap_line("ptap", left, BAND_VSS, right, BAND_VSS)
    canvas.rect("nwell", left - 0.6, BAND_VDD - 0.6, right + 0.6, WELL_TOP)
    canvas.label("met1", "VSS", left, BAND_VSS)

    # CLK in, clkb and phasea to the next gate
    canvas.label("met2", "CLK", INVERTERS[0] - STUB, GATE_Y)
    for (x, _), gate in zip(outputs, INVERTERS[1:]):
        canvas.hline("met2", x, gate - STUB, GATE_Y, width=0.26)
    return [x for x, _ in outputs]


def cross_pair(canvas, name, columns, bottom, rail):
    """Two devices with their pads up and their sources on a rail, each output driving the other's gate. Returns
    the x of the nodea and nodeb risers, which leave upwards from the output strips."""
    devices = [place_up(canvas, name, x, bottom) for x in columns]
    for unit in devices:
        to_rail(canvas, unit.left, rail)
        strip_via(canvas, unit.right)
    nodea, nodeb = (unit.right.x for unit in devices)

    # nodea to gate B on met2, nodeb to gate A over it on met3
    cross_y = devices[0].diff.top + CROSS_RISE
    gate_tap(canvas, devices[1], columns[1] - STUB, cross_y)
    canvas.hline("met2", nodea, columns[1] - STUB, cross_y, width=0.26)
    gate_tap(canvas, devices[0], columns[0] - STUB, cross_y)
    for x in (columns[0] - STUB, nodeb):
        canvas.cut("via2", x, cross_y)
    canvas.hline("met3", columns[0] - STUB, nodeb, cross_y)
    return (nodea, devices[0].right.y), (nodeb, devices[1].right.y)


def isolated(canvas):
    """The cross nfets in the p-well over the deep n-well, ring and taps on VDD. Returns the nodea and nodeb risers
    and the heights of the ring's lower side and of the tap line."""
    left, bottom, right, top = DEEP_X, DEEP_Y, DEEP_X + DEEP_W, DEEP_Y + DEEP_H
    canvas.rect("dnwell", left, bottom, right, top)
    width = WELL_OUT + WELL_IN
    canvas.rect("nwell", left - WELL_OUT, bottom - WELL_OUT, left + WELL_IN, top + WELL_OUT)
    canvas.rect("nwell", right - WELL_IN, bottom - WELL_OUT, right + WELL_OUT, top + WELL_OUT)
    canvas.rect("nwell", left - WELL_OUT, bottom - WELL_OUT, right + WELL_OUT, bottom - WELL_OUT + width)
    canvas.rect("nwell", left - WELL_OUT, top + WELL_OUT - width, right + WELL_OUT, top + WELL_OUT)
    canvas.ring("ntap", left + RING_INSET, bottom + RING_INSET, right - RING_INSET, top - RING_INSET)
    tap_y = bottom + TAP_ROW
    canvas.tap_line("ptap", left + WELL_IN + 0.6, tap_y, right - WELL_IN - 0.6, tap_y)
    risers = cross_pair(canvas, "cross_nfet", COLUMNS, bottom + NFET_BOTTOM, tap_y)
    return risers, bottom + RING_INSET, tap_y


def boosted(canvas):
    """The cross pfets and the first clamp diode in their well on BOOST. Returns the nodea and nodeb risers, the
    drain strip of the clamp diode and the x of the ring's right side."""
    bottom = BOOST_RING_Y
    risers = cross_pair(canvas, "cross_pfet", BOOST_COLUMNS[:2], bottom + 0.55, bottom)
    clamp = place_up(canvas, "clamp_pfet", BOOST_COLUMNS[2], bottom + 0.55)
    to_rail(canvas, clamp.right, bottom)
    diode(canvas, clamp, clamp.left)
    strip_via(canvas, clamp.left)
    left = BOOST_COLUMNS[0] - canvas.master("cross_pfet")[1].width() / 2 - RING_GAP
    right = clamp.diff.right + RING_GAP
    top = bottom + 0.55 + height(canvas, "cross_pfet") + CROSS_RISE + 0.6
    canvas.ring("ntap", left, bottom, right, top)
    canvas.rect("nwell", left - WELL, bottom - WELL, right + WELL, top + WELL)
    canvas.label("met1", "BOOST", left, top)
    return risers, clamp.left, right


def draw(devices, out):
    canvas = Canvas("cmp_pump", devices)
    outputs = inverters(canvas)
    (low_a, low_b), ring_y, tap_y = isolated(canvas)
    (high_a, high_b), clamp_strip, boost_x = boosted(canvas)

    # nodea and nodeb from both pairs up to met4 under the flying capacitors, then to their upper plates
    for (x, y), top in ((low_a, NODEA_Y), (high_a, NODEA_Y), (low_b, NODEB_Y), (high_b, NODEB_Y)):
        canvas.vline("met2", x, y, top, width=0.26)
        landing(canvas, x, top)
    canvas.hline("met4", low_a[0], high_a[0], NODEA_Y)
    canvas.hline("met4", low_b[0], high_b[0], NODEB_Y)
    canvas.vline("met4", low_a[0], NODEA_Y, FLYING_Y + 1.0)
    canvas.vline("met4", high_b[0], NODEB_Y, FLYING_Y + 1.0)

    # second clamp diode in its own well, drain and gate on VDD, source and well on clamp
    clamp = place_up(canvas, "clamp_pfet", CLAMP_X, BOTTOM_P)
    to_rail(canvas, clamp.left, BAND_VDD)
    diode(canvas, clamp, clamp.left)
    strip_via(canvas, clamp.right)
    canvas.tap_line("ntap", CLAMP_TAP_X, BOTTOM_P + 0.1, CLAMP_TAP_X, BOTTOM_P + 0.9)
    canvas.rect("met1", clamp.right.left, clamp.right.y - 0.15, CLAMP_TAP_X, clamp.right.y + 0.15)
    canvas.rect("nwell", clamp.diff.left - 0.6, BAND_VDD + 0.3, CLAMP_TAP_X + 0.6, clamp.gate.top + 0.5)

    # clamp between the diodes
    canvas.vline("met2", clamp_strip.x, CLAMP_Y, clamp_strip.y, width=0.26)
    canvas.hline("met2", clamp_strip.x, clamp.right.x, CLAMP_Y, width=0.26)
    canvas.vline("met2", clamp.right.x, clamp.right.y, CLAMP_Y, width=0.26)

    # VDD rail on to the ring and tap line of the isolated well, and to the reservoir
    canvas.rect("met1", VDD_X - 0.16, BAND_VDD - 0.145, SUPPLY_X + 0.16, BAND_VDD + 0.145)
    for y in (BAND_VDD, ring_y, tap_y):
        canvas.cut("via1", VDD_X, y, wide="y")
    canvas.vline("met2", VDD_X, BAND_VDD, tap_y, width=0.26)
    canvas.label("met1", "VDD", SUPPLY_X, BAND_VDD)

    # phases up to the flying capacitors' lower plates on met3
    _, phasea, phaseb = outputs
    for x, lane, riser in ((phasea, PHASEA_Y, PHASEA_X), (phaseb, PHASEB_Y, PHASEB_X)):
        canvas.vline("met2", x, GATE_Y, lane, width=0.26)
        canvas.hline("met2", x, riser, lane, width=0.26)
        canvas.cut("via2", riser, lane)
    for x in FLYING_X:
        capacitor(canvas, "flying_cap", x, FLYING_Y)
    turn_x = FLYING_X[0] + 6.0
    canvas.vline("met3", PHASEA_X, PHASEA_Y, CAP_TURN_Y)
    canvas.hline("met3", turn_x, PHASEA_X, CAP_TURN_Y)
    canvas.vline("met3", turn_x, CAP_TURN_Y, FLYING_Y + 0.3)
    canvas.vline("met3", PHASEB_X, PHASEB_Y, FLYING_Y + 0.3)

    # reservoir, upper plate on BOOST from the ring over met4 and lower plate on VDD from the rail over met3
    capacitor(canvas, "reservoir_cap", RESERVOIR_X, RESERVOIR_Y)
    canvas.cut("via1", boost_x, BOOST_Y)
    landing(canvas, boost_x, BOOST_Y)
    canvas.hline("met4", boost_x, RESERVOIR_X + 1.0, BOOST_Y)
    canvas.via("met1", "met3", SUPPLY_X, BAND_VDD)
    canvas.rect("met3", SUPPLY_X - 0.165, BAND_VDD - 0.165, RESERVOIR_X + 0.4, RESERVOIR_Y + 1.0)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the charge pump from Magic's device cells.")
