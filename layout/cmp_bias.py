from cells import Canvas, run

# RC takes segments 0 to 7 from PB to PC and RR segments 8 to 31 from ng to VDD. A segment is joined to the next
# at the bottom after an even index and at the top after an odd one, so every end is a top head.
RC = range(0, 8)
RR = range(8, 32)
PITCH = 0.83

# devices above the ring's upper side, which is on VSS, with their wires on met2 lanes across the top heads
DEVICE_GAP = 0.6
MIRROR_GAP = 0.4
RING_GAP = 0.63
WELL = 0.5
LANE = 0.6

# the generator's rings lie 0.21 um inside the resistor block's bounding box
RING_INSET = 0.21


def to_rail(canvas, strip, rail):
    canvas.rect("met1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))


def strip_via(canvas, strip, y=None):
    canvas.cut("via1", strip.x, strip.y if y is None else y, wide="y")


def diode(canvas, unit, strip):
    """Join a drain strip to the gate pad above it."""
    pad = unit.gate
    inner = pad.left + 0.2 if strip.x < pad.x else pad.right - 0.2
    canvas.rect("met1", min(strip.left, inner), strip.top - 0.1, max(strip.right, inner), pad.top)


def resistors(canvas):
    """The resistor block with its ring's corner on the origin. Returns the top heads by segment and the height of
    the ring's upper side."""
    bbox = canvas.master("bias_resistors")[1]
    block = canvas.place("bias_resistors", bbox.center().x, bbox.center().y)
    heads = sorted(block.strips, key=lambda box: (round(box.x / PITCH), box.y))
    bottoms, tops = heads[0::2], heads[1::2]
    for chain in (RR, RC):
        for index in chain[:-1]:
            ends = bottoms if index % 2 == 0 else tops
            near, far = ends[index], ends[index + 1]
            canvas.rect("met1", near.left, near.y - 0.3, far.right, near.y + 0.3)
    return tops, bbox.top - RING_INSET


def lane(canvas, head, y, strip):
    """A met2 wire from a resistor head at height y across to a device strip and up to its centre."""
    canvas.cut("via1", head.x, y, wide="y")
    canvas.hline("met2", head.x, strip.x, y, width=0.26)
    canvas.vline("met2", strip.x, y, strip.y, width=0.26)
    strip_via(canvas, strip)


def draw(devices, out):
    canvas = Canvas("cmp_bias", devices)
    tops, ring_top = resistors(canvas)
    row = ring_top + DEVICE_GAP

    # diode in its own well at the left, ringed on BOOST, its two fingers' drain and gates joined
    master = canvas.master("bias_diode")[1]
    left = WELL - RING_INSET
    bottom = row + WELL + DEVICE_GAP
    unit = canvas.place("bias_diode", left + RING_GAP + master.width() / 2, bottom + 0.55 + master.height() / 2)
    right = unit.diff.right + RING_GAP
    top = unit.gate.top + 0.7
    canvas.ring("ntap", left, bottom, right, top)
    canvas.rect("nwell", left - WELL, bottom - WELL, right + WELL, top + WELL)
    for strip in unit.strips[0::2]:
        to_rail(canvas, strip, bottom)
    drain = unit.strips[1]
    bar = canvas.rect("met1", unit.gates[0].left, unit.gate.bottom, unit.gates[-1].right, unit.gate.top)
    canvas.rect("met1", drain.left, drain.top - 0.1, drain.right, bar.top)
    canvas.label("met1", "BOOST", left, top)

    # mirror pair right of the well, MNR's drain and gates on ng, sources to the ring between the two
    master = canvas.master("bias_mirror")[1]
    middle = row + master.height() / 2
    reference = canvas.place("bias_mirror", right + WELL + DEVICE_GAP + master.width() / 2, middle)
    sink = canvas.place("bias_mirror", reference.diff.x + master.width() + MIRROR_GAP, middle)
    canvas.implant("nsdm", [reference, sink])
    for strip in (reference.right, sink.left):
        to_rail(canvas, strip, ring_top)
        canvas.cut("mcon", strip.x, ring_top)
    canvas.label("met1", "VSS", sink.left.x, ring_top)
    diode(canvas, reference, reference.left)
    canvas.rect("met1", reference.gate.left, reference.gate.bottom, sink.gate.right, reference.gate.top)

    # PB, ng and PC from the heads, each on its own lane so that no two cross
    height = tops[0].y
    lane(canvas, tops[RC[0]], height + LANE, drain)
    lane(canvas, tops[RR[0]], height, reference.left)
    lane(canvas, tops[RC[-1]], height - LANE, sink.right)
    for net, head in (("PB", tops[RC[0]]), ("PC", tops[RC[-1]])):
        canvas.label("met1", net, head.x, head.y)

    # VDD brought out over the ring's upper side
    head = tops[RR[-1]]
    canvas.rect("met1", head.left, head.y, head.right, row + 0.3)
    canvas.label("met1", "VDD", head.x, row)
    canvas.write(out)


if __name__ == "__main__":
    run(draw, "Place and wire the preamplifier bias from Magic's device cells.")
