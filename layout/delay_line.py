# Delay line layout

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Stage column, in um about the stage centre (x along the line, y = 0 on the pair's axis)
PITCH = 12.0
PAIR_Y = 7.3
TRACK_Y = 4.5
RISE_X = -2.0
DROP_X = 2.105
EMITTER_X = -1.13
SOURCE_X = 4.5
RESISTOR_X = -4.5
LOAD_Y = 12.3
BASE_Y = 0.75
CAP_ORIGIN = (-3.95, 9.9)

# Tap-0 driver, four stages and the dummy; odd stages are wired with both sides exchanged,
# so the wire on each side of the axis carries these nets, left to right
STAGES = 6
TAP_NAMES = [("tap0_n", "tap0_p"), ("tap1_p", "tap1_n"), ("tap2_n", "tap2_p"), ("tap3_p", "tap3_n"),
             ("tap4_n", "tap4_p")]

# Bias, right of the replica: the swing ladder above the axis, the error amplifier below it, and
# under the amplifier one Metal3 track per net; Metal4 straps take the rails down to the tracks
STRAPS = {"vcml": 82.6, "load_gate": 83.4, "replica_drain": 84.2}
TRACKS = ["load_gate", "vcml", "replica_drain", "swing_reference", "sense_shifted", "reference_shifted",
          "emitter_sense", "emitter_reference", "amp_tail", "amp_bias", "mirror_gate", "compensation"]
TRACK_TOP = -13.4
REFERENCE_RIGHT = 99.0
BIAS_RIGHT = 138.0
REPLICA_TAP_X = 69.5
REFERENCE_ORIGIN = (86.0, 7.6)
REFERENCE_VIA_Y = 5.6
COMPENSATION_ORIGIN = (120.0, -22.5)
RHIGH_Y = -29.5
LADDER_X = 85.5
LADDER_PITCH = 1.9
LADDER_UNITS = 8
LADDER_Y = 9.5
ROW_Y = -7.0

# Swing sink, right of the ladder's last unit, on a vss rail of its own
SWING_CASCODE = (104.0, 4.5)
SINK_X = (108.0, 119.5)
SINK_Y = 2.0
SINK_TAP_X = 129.5
ISWING_X = 118.3
SWING_VSS_Y = 0.0
VSS_STRAP_X = 131.6

# Tail row, below the stages
TAIL_BOTTOM = -24.0
VSS_Y = -26.5

# Cascode bias under the tail row: the copy of a tail finger with its cascode, the thick-oxide PMOS
# mirror and the cascode's diode pair, each NMOS in the tail row above its npn
BIAS_NPN_Y = -30.5
COPY_X = 46.3
CASCODE_BIAS_X = 71.7
MIRROR_X = (50.67, 60.39)
MIRROR_Y = -33.0
VCML_DROP_X = 59.0
BASE_CAP_ORIGIN = (63.5, -33.23)
BASE_TIE_Y = -28.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
_devices = {}


def layer(name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def nm(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def wire(cell, name, points, width):
    """Manhattan wire through the points, each segment extended by half its width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pad(cell, name, x, y, size):
    box(cell, name, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def via(cell, x, y, bottom, top):
    """Single cuts from one metal to another, with pads large enough for minimum area."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last):
        cut = CUTS[index]
        if cut == "TopVia1":
            pad(cell, "TopVia1", x, y, (0.42, 0.42))
            pad(cell, "Metal5", x, y, (0.62, 0.62))
            pad(cell, "TopMetal1", x, y, (1.64, 1.64))
            continue
        pad(cell, cut, x, y, (0.19, 0.19))
        for metal in (METALS[index], METALS[index + 1]):
            pad(cell, metal, x, y, (0.31, 0.31) if metal == "Metal1" else (0.39, 0.39))


def contact(cell, x, y):
    pad(cell, "Cont", x, y, (0.16, 0.16))
    pad(cell, "Metal1", x, y, (0.31, 0.31))


def label(cell, name, text, x, y, width=0.3):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 2)).insert(pya.Box(nm(x - width / 2), nm(y - width / 2), nm(x + width / 2), nm(y + width / 2)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(pya.Point(nm(x), nm(y)))))


def device(kind, **parameters):
    key = (kind, tuple(sorted(parameters.items())))
    if key not in _devices:
        text = {name: value if isinstance(value, int) else str(value) for name, value in parameters.items()}
        _devices[key] = layout.create_cell(kind, "SG13_dev", text)
    return _devices[key]


class Placed:
    """A placed kit PCell: its shapes in its own frame, and the frame's transform."""

    def __init__(self, pcell, transform):
        self.transform = transform
        self.local = {}
        for name in ("Metal1", "Metal2", "GatPoly"):
            found = []
            iterator = pcell.begin_shapes_rec(layer(name))
            while not iterator.at_end():
                shape = iterator.shape()
                if not shape.is_text():
                    found.append(shape.dbbox().transformed(iterator.dtrans()))
                iterator.next()
            unique = {(round(one.left, 3), round(one.bottom, 3), round(one.right, 3), round(one.top, 3)): one for one in found}
            self.local[name] = sorted(unique.values(), key=lambda one: (one.center().x, one.center().y))

    def parent(self, shape):
        return shape.transformed(self.transform)


def place(cell, kind, x, y, rotation=0, mirror=False, **parameters):
    pcell = device(kind, **parameters)
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))
    return Placed(pcell, transform)


def strips(placed):
    """Source and drain strips of a MOS, in the order of its own frame."""
    return [placed.parent(one) for one in placed.local["Metal1"]]


def gate_bar(cell, placed, below):
    """Join the gate fingers of a MOS with poly and one contact each, beyond one end of the channel (own frame)."""
    fingers = placed.local["GatPoly"]
    centres = [finger.center().x for finger in fingers]
    left, right = min(fingers[0].left, centres[0] - 0.15), max(fingers[-1].right, centres[-1] + 0.15)
    edge = fingers[0].bottom if below else fingers[0].top
    sign = -1 if below else 1
    bar = pya.DBox(left, edge, right, edge + sign * 0.36)
    centre_y = edge + sign * 0.2
    metal = pya.DBox(centres[0] - 0.155, centre_y - 0.155, centres[-1] + 0.155, centre_y + 0.155)
    shape_box(cell, "GatPoly", placed.parent(bar))
    shape_box(cell, "Metal1", placed.parent(metal))
    for centre in centres:
        spot = placed.parent(pya.DBox(centre - 0.08, centre_y - 0.08, centre + 0.08, centre_y + 0.08))
        shape_box(cell, "Cont", spot)
    return placed.parent(metal).center()


def shape_box(cell, name, one):
    box(cell, name, one.left, one.bottom, one.right, one.top)


def npn_pins(placed):
    """Collector, base and emitter of an npn13G2, each as its shape in the parent."""
    metal1 = sorted(placed.local["Metal1"], key=lambda one: one.center().y)
    base, collector = metal1[0], metal1[-1]
    emitter = max(placed.local["Metal2"], key=lambda one: one.width() * one.height())
    return placed.parent(collector), placed.parent(base), placed.parent(emitter)


def narrow_via1(cell, x, y, metal2_height):
    """Via1 under a 0.2 um Metal2 strip, where a square pad would crowd the npn emitter."""
    pad(cell, "Via1", x, y, (0.19, 0.19))
    pad(cell, "Metal1", x, y, (0.31, 0.31))
    pad(cell, "Metal2", x, y, (0.2, metal2_height))


def sources_to_vss(cell, sources):
    """Strap the source strips of a tail transistor down to the vss rail of the tail row."""
    for strip in sources:
        x = strip.center().x
        via(cell, x, strip.bottom + 0.3, "Metal1", "Metal2")
        wire(cell, "Metal2", [(x, strip.bottom + 0.3), (x, VSS_Y)], 0.2)
        via(cell, x, VSS_Y, "Metal2", "Metal3")


def half(cell, side):
    """One side of a stage, above the axis (side 1) or mirrored below it (side -1)."""
    def at(value):
        return side * value

    mirror = side < 0

    # pair transistor
    pair = place(cell, "npn13G2", 0, at(PAIR_Y), mirror=mirror, Nx=1)
    collector, base, emitter = npn_pins(pair)
    collector_y, base_y = collector.center().y, base.center().y
    vcml_y = at(abs(collector_y) + 9.06)

    # input from the previous stage
    box(cell, "Metal1", RISE_X - 0.155, base.bottom, base.left + 0.05, base.top)
    via(cell, RISE_X, base_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(RISE_X, base_y), (RISE_X, at(TRACK_Y))], 0.3)
    via(cell, RISE_X, at(TRACK_Y), "Metal2", "Metal3")

    # output to the next stage
    box(cell, "Metal1", RESISTOR_X - 0.48, collector.bottom, DROP_X + 0.155, collector.top)
    wire(cell, "Metal2", [(DROP_X, collector_y), (DROP_X, at(TRACK_Y))], 0.3)
    via(cell, DROP_X, at(TRACK_Y), "Metal2", "Metal3")
    wire(cell, "Metal3", [(DROP_X, at(TRACK_Y)), (PITCH + RISE_X, at(TRACK_Y))], 0.3)

    # emitter to the cascode collector on the axis
    near = emitter.bottom if side > 0 else emitter.top
    box(cell, "Metal2", EMITTER_X - 0.1, 0, EMITTER_X + 0.1, at(abs(emitter.center().y) + 0.15))
    box(cell, "Metal2", EMITTER_X - 0.1, near, emitter.left + 0.1, at(abs(emitter.center().y) + 0.15))
    narrow_via1(cell, EMITTER_X, at(0.45), 0.5)

    # load resistor, from the collector to vcml
    y0 = abs(collector_y) + 0.28
    place(cell, "rppd", RESISTOR_X - 0.5, at(y0), mirror=mirror, w="1u", l="8.5u")
    via(cell, RESISTOR_X, vcml_y, "Metal1", "Metal3")

    # triode load
    load = place(cell, "pmos", -0.66, at(LOAD_Y), mirror=mirror, w="3u", l="0.13u", ng="2")
    source_a, drain, source_b = strips(load)
    box(cell, "Metal1", -0.12, min(collector_y, drain.center().y), 0.12, max(collector_y, drain.center().y))
    gate = gate_bar(cell, load, below=False)
    via(cell, gate.x, gate.y, "Metal1", "Metal3")
    for strip in (source_a, source_b):
        x = strip.center().x
        via(cell, x, at(LOAD_Y + 0.3), "Metal1", "Metal2")
        wire(cell, "Metal2", [(x, at(LOAD_Y + 0.3)), (x, vcml_y)], 0.2)
        via(cell, x, vcml_y, "Metal2", "Metal3")

    # well tap and well
    place(cell, "ntap1", 1.6, at(LOAD_Y), mirror=mirror, w="1u", l="1u")
    via(cell, 2.1, at(LOAD_Y + 0.5), "Metal1", "Metal2")
    wire(cell, "Metal2", [(2.1, at(LOAD_Y + 0.5)), (2.1, vcml_y)], 0.2)
    via(cell, 2.1, vcml_y, "Metal2", "Metal3")
    box(cell, "NWell", -0.97, at(LOAD_Y - 0.31), 2.84, at(LOAD_Y + 1.81))

    # load capacitor, top plate on the output through the drop's via stack
    place(cell, "cmim", CAP_ORIGIN[0], at(CAP_ORIGIN[1]), mirror=mirror, w="6.9u", l="6.9u")
    via(cell, DROP_X, collector_y, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", DROP_X - 0.82, collector_y, DROP_X + 0.82, at(CAP_ORIGIN[1] + 6.0))
    box(cell, "Metal5", CAP_ORIGIN[0] - 0.6, at(CAP_ORIGIN[1] + 6.9), CAP_ORIGIN[0] + 7.5, vcml_y + at(0.31))
    for x in (-3.0, -1.0, 1.0, 3.0):
        via(cell, x, vcml_y, "Metal3", "Metal5")

    # rails
    box(cell, "Metal3", -PITCH / 2, gate.y - 0.15, PITCH / 2, gate.y + 0.15)
    box(cell, "Metal3", -PITCH / 2, vcml_y - 0.2, PITCH / 2, vcml_y + 0.2)
    box(cell, "Metal3", -PITCH / 2, at(BASE_Y) - 0.15, PITCH / 2, at(BASE_Y) + 0.15)
    return {"load_gate": gate.y, "vcml": vcml_y, "track": at(TRACK_Y)}


def stage_cell():
    cell = layout.create_cell("line_stage")
    rails = {side: half(cell, side) for side in (1, -1)}

    # cascode on the axis, collector to the left
    cascode = place(cell, "npn13G2", 0, 0, rotation=90, Nx=1)
    collector, base, emitter = npn_pins(cascode)
    for side in (1, -1):
        narrow_via1(cell, 1.14, side * BASE_Y, 0.72)
        pad(cell, "Via2", 1.14, side * BASE_Y, (0.19, 0.19))
        pad(cell, "Metal3", 1.14, side * BASE_Y, (0.39, 0.39))

    # source to the tail
    box(cell, "Metal2", emitter.right - 0.1, -0.12, SOURCE_X + 0.12, 0.12)
    tail = place(cell, "nmos", SOURCE_X - 0.88, TAIL_BOTTOM, w="8.6u", l="0.35u", ng="2")
    source_a, drain, source_b = strips(tail)
    box(cell, "Metal2", SOURCE_X - 0.12, drain.top - 0.3, SOURCE_X + 0.12, 0.12)
    via(cell, SOURCE_X, drain.top - 0.3, "Metal1", "Metal2")
    gate = gate_bar(cell, tail, below=True)
    via(cell, gate.x, gate.y, "Metal1", "Metal3")
    sources_to_vss(cell, (source_a, source_b))
    place(cell, "ptap1", SOURCE_X - 0.5, VSS_Y - 0.5, w="1u", l="1u")
    via(cell, SOURCE_X, VSS_Y, "Metal1", "Metal3")
    box(cell, "Metal3", -PITCH / 2, gate.y - 0.15, PITCH / 2, gate.y + 0.15)
    box(cell, "Metal3", -PITCH / 2, VSS_Y - 0.3, PITCH / 2, VSS_Y + 0.3)
    rails["itail"] = gate.y
    return cell, rails


def replica_column(cell, x0, rails):
    """Half stage at half current beside the dummy stage, its two resistors in series."""
    pair = place(cell, "npn13G2", x0, PAIR_Y, Nx=1)
    collector, base, emitter = npn_pins(pair)
    collector_y, base_y = collector.center().y, base.center().y
    vcml_y = rails[1]["vcml"]

    # base on vcml, through the well tap's strap
    box(cell, "Metal1", base.right - 0.05, base.bottom, x0 + 2.255, base.top)
    via(cell, x0 + 2.1, base_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(x0 + 2.1, base_y), (x0 + 2.1, vcml_y)], 0.2)

    # emitter to the cascode on the axis
    box(cell, "Metal2", x0 + EMITTER_X - 0.1, 0, x0 + EMITTER_X + 0.1, emitter.center().y + 0.15)
    box(cell, "Metal2", x0 + EMITTER_X - 0.1, emitter.bottom, emitter.left + 0.1, emitter.center().y + 0.15)
    narrow_via1(cell, x0 + EMITTER_X, 0.45, 0.5)
    cascode = place(cell, "npn13G2", x0, 0, rotation=90, Nx=1)
    _, _, cascode_emitter = npn_pins(cascode)
    narrow_via1(cell, x0 + 1.14, BASE_Y, 0.72)
    pad(cell, "Via2", x0 + 1.14, BASE_Y, (0.19, 0.19))
    pad(cell, "Metal3", x0 + 1.14, BASE_Y, (0.39, 0.39))
    box(cell, "Metal2", cascode_emitter.right - 0.1, -0.12, x0 + SOURCE_X + 0.12, 0.12)

    # resistors, collector to the middle on the left, middle to vcml on the right
    y0 = collector_y + 0.28
    place(cell, "rppd", x0 + RESISTOR_X - 0.5, y0, w="1u", l="8.5u")
    place(cell, "rppd", x0 - RESISTOR_X - 0.5, y0, w="1u", l="8.5u")
    box(cell, "Metal1", x0 + RESISTOR_X - 0.48, collector.bottom, collector.right - 0.05, collector.top)
    box(cell, "Metal1", x0 + RESISTOR_X, vcml_y - 0.15, x0 - RESISTOR_X, vcml_y + 0.15)
    box(cell, "Metal1", x0 - RESISTOR_X, collector_y - 0.155, x0 - RESISTOR_X + 0.905, collector_y + 0.155)
    via(cell, x0 - RESISTOR_X + 0.75, collector_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(x0 - RESISTOR_X + 0.75, collector_y), (x0 - RESISTOR_X + 0.75, vcml_y)], 0.2)
    via(cell, x0 - RESISTOR_X + 0.75, vcml_y, "Metal2", "Metal3")

    # triode load, a single finger of the stage's
    load = place(cell, "pmos", x0 - 0.66, LOAD_Y, w="1.5u", l="0.13u", ng="1")
    source, drain = strips(load)
    box(cell, "Metal1", drain.center().x - 0.12, collector_y, drain.center().x + 0.12, drain.center().y)
    box(cell, "Metal1", drain.center().x - 0.12, collector.bottom, x0 + 0.12, collector.top)
    gate = gate_bar(cell, load, below=False)
    via(cell, gate.x, gate.y, "Metal1", "Metal3")
    x = source.center().x
    via(cell, x, LOAD_Y + 0.3, "Metal1", "Metal2")
    wire(cell, "Metal2", [(x, LOAD_Y + 0.3), (x0 - 1.1, LOAD_Y + 0.3), (x0 - 1.1, vcml_y)], 0.2)
    via(cell, x0 - 1.1, vcml_y, "Metal2", "Metal3")
    place(cell, "ntap1", x0 + 1.6, LOAD_Y, w="1u", l="1u")
    via(cell, x0 + 2.1, LOAD_Y + 0.5, "Metal1", "Metal2")
    via(cell, x0 + 2.1, vcml_y, "Metal2", "Metal3")
    box(cell, "NWell", x0 - 0.97, LOAD_Y - 0.31, x0 + 2.84, LOAD_Y + 1.81)

    # tail, half a stage's
    tail = place(cell, "nmos", x0 + SOURCE_X - 0.88, TAIL_BOTTOM, w="4.3u", l="0.35u", ng="1")
    tail_source, tail_drain = strips(tail)
    tail_drain_x = tail_drain.center().x
    box(cell, "Metal2", x0 + SOURCE_X - 0.12, -0.12, x0 + SOURCE_X + 0.12, 0.12)
    box(cell, "Metal2", min(x0 + SOURCE_X, tail_drain_x) - 0.12, -0.12, max(x0 + SOURCE_X, tail_drain_x) + 0.12, 0.12)
    box(cell, "Metal2", tail_drain_x - 0.12, tail_drain.top - 0.3, tail_drain_x + 0.12, 0.12)
    via(cell, tail_drain_x, tail_drain.top - 0.3, "Metal1", "Metal2")
    gate = gate_bar(cell, tail, below=True)
    box(cell, "Metal1", gate.x, gate.y - 0.155, tail_drain_x + 0.555, gate.y + 0.155)
    via(cell, tail_drain_x + 0.4, gate.y, "Metal1", "Metal3")
    sources_to_vss(cell, (tail_source,))
    rails["replica_drain"] = collector_y
    return collector_y


def tail_diode(cell, x0):
    """Diode of the tail mirror, in the tail row."""
    diode = place(cell, "nmos", x0 - 0.88, TAIL_BOTTOM, w="8.6u", l="0.35u", ng="2")
    source_a, drain, source_b = strips(diode)
    gate = gate_bar(cell, diode, below=True)
    via(cell, gate.x, gate.y, "Metal1", "Metal3")
    box(cell, "Metal1", drain.left, gate.y, drain.right, drain.bottom + 0.1)
    sources_to_vss(cell, (source_a, source_b))


def tail_finger(cell, x):
    """One tail finger in the tail row, drain strip at x, drain taken down on Metal2 from its foot."""
    finger = place(cell, "nmos", x - 0.88, TAIL_BOTTOM, w="4.3u", l="0.35u", ng="1")
    source, drain = strips(finger)
    sources_to_vss(cell, (source,))
    via(cell, x, drain.bottom + 0.3, "Metal1", "Metal2")
    return finger, source, drain


def bias_copy(cell):
    """Copy of one tail finger and its cascode on vdd, which feed the mirror's diode."""
    finger, source, drain = tail_finger(cell, COPY_X)

    # gate on itail_in, its via clear of the two Metal2 straps
    gate = gate_bar(cell, finger, below=True)
    gate_x = source.center().x - 0.55
    box(cell, "Metal1", gate_x - 0.155, gate.y - 0.155, gate.x, gate.y + 0.155)
    via(cell, gate_x, gate.y, "Metal1", "Metal3")

    # cascode: emitter up to the drain, base on the vdd rail, collector out to the mirror
    cascode = place(cell, "npn13G2", COPY_X, BIAS_NPN_Y, Nx=1)
    collector, base, _ = npn_pins(cascode)
    wire(cell, "Metal2", [(COPY_X, drain.bottom + 0.3), (COPY_X, BIAS_NPN_Y)], 0.2)
    base_y = base.center().y
    box(cell, "Metal1", COPY_X - 1.755, base.bottom, base.left + 0.05, base.top)
    via(cell, COPY_X - 1.6, base_y, "Metal1", "Metal3")
    link_x = COPY_X + 2.1
    box(cell, "Metal1", collector.right - 0.05, collector.bottom, link_x + 0.155, collector.top)
    via(cell, link_x, collector.center().y, "Metal1", "Metal2")
    return base_y, (link_x, collector.center().y)


def mirror(cell, rails, link):
    """Thick-oxide PMOS mirror on vcml, diode on the left, one well with its tap between the two."""
    diode = place(cell, "pmosHV", MIRROR_X[0], MIRROR_Y, w="40u", l="0.45u", ng="8")
    copy = place(cell, "pmosHV", MIRROR_X[1], MIRROR_Y, w="40u", l="0.45u", ng="8")
    diode_strips, copy_strips = strips(diode), strips(copy)
    drain_y, source_y = MIRROR_Y + 0.4, MIRROR_Y + 4.6

    # gates joined, the diode's first drain down to them
    left = gate_bar(cell, diode, below=True)
    right = gate_bar(cell, copy, below=True)
    box(cell, "Metal1", left.x, left.y - 0.155, right.x, left.y + 0.155)
    first = diode_strips[1]
    box(cell, "Metal1", first.left, left.y, first.right, first.bottom + 0.1)

    # drains on Metal2, the diode's back to the copy's cascode collector
    for strip in diode_strips[1::2] + copy_strips[1::2]:
        via(cell, strip.center().x, drain_y, "Metal1", "Metal2")
    link_x, link_y = link
    wire(cell, "Metal2", [(link_x, link_y), (link_x, drain_y), (diode_strips[-2].center().x, drain_y)], 0.2)
    copy_end = (CASCODE_BIAS_X + 1.6, drain_y)
    wire(cell, "Metal2", [(copy_strips[1].center().x, drain_y), copy_end], 0.2)

    # sources and well tap on Metal2, up to the stages' vcml rail on Metal4
    for strip in diode_strips[0::2] + copy_strips[0::2]:
        via(cell, strip.center().x, source_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(diode_strips[0].center().x, source_y), (copy_strips[-1].center().x, source_y)], 0.2)
    place(cell, "ntap1", VCML_DROP_X - 0.5, source_y - 0.5, w="1u", l="1u")
    via(cell, VCML_DROP_X, source_y, "Metal1", "Metal4")
    vcml_y = rails[-1]["vcml"]
    wire(cell, "Metal4", [(VCML_DROP_X, source_y), (VCML_DROP_X, vcml_y)], 0.3)
    via(cell, VCML_DROP_X, vcml_y, "Metal3", "Metal4")
    box(cell, "NWell", MIRROR_X[0] - 0.62, MIRROR_Y - 0.62, MIRROR_X[1] + 7.56, MIRROR_Y + 5.62)
    return copy_end


def cascode_bias(cell, copy_end, strap_x):
    """Diode pair that sets cascode_base, its capacitor, and their ties to the base strap."""
    finger, _, drain = tail_finger(cell, CASCODE_BIAS_X)
    gate = gate_bar(cell, finger, below=True)
    box(cell, "Metal1", gate.x, gate.y - 0.155, drain.right, gate.y + 0.155)
    box(cell, "Metal1", drain.left, gate.y, drain.right, drain.bottom + 0.1)

    # npn diode: emitter up to the NMOS, base and collector joined on the right
    npn = place(cell, "npn13G2", CASCODE_BIAS_X, BIAS_NPN_Y, Nx=1)
    collector, base, _ = npn_pins(npn)
    wire(cell, "Metal2", [(CASCODE_BIAS_X, drain.bottom + 0.3), (CASCODE_BIAS_X, BIAS_NPN_Y)], 0.2)
    joint_x = CASCODE_BIAS_X + 1.6
    base_y, collector_y = base.center().y, collector.center().y
    box(cell, "Metal1", base.right - 0.05, base.bottom, joint_x + 0.155, base.top)
    box(cell, "Metal1", collector.right - 0.05, collector.bottom, strap_x + 0.155, collector.top)
    box(cell, "Metal1", joint_x - 0.155, base_y, joint_x + 0.155, collector_y)
    via(cell, joint_x, base_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [copy_end, (joint_x, base_y)], 0.2)
    via(cell, strap_x, collector_y, "Metal1", "Metal4")

    # capacitor over the mirror's copy, bottom plate down to the vss rail beside the MIM
    x0, y0 = BASE_CAP_ORIGIN
    place(cell, "cmim", x0, y0, w="10u", l="10u")
    via(cell, x0 + 10.25, VSS_Y, "Metal3", "Metal5")
    box(cell, "TopMetal1", x0 + 9.9, BASE_TIE_Y - 0.82, strap_x + 0.82, BASE_TIE_Y + 0.82)
    via(cell, strap_x, BASE_TIE_Y, "Metal4", "TopMetal1")
    return collector_y


def line_cell():
    cell = layout.create_cell("delay_line")
    stage, rails = stage_cell()
    for index in range(STAGES):
        cell.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(index * PITCH, 0)))
    replica_x = STAGES * PITCH
    replica_column(cell, replica_x, rails)
    tail_diode(cell, (STAGES - 1) * PITCH / 2 + SOURCE_X)

    # cascode bias under the tail row
    start, end = STAGES * PITCH - PITCH / 2, STAGES * PITCH + PITCH / 2 + 0.2
    vdd_y, link = bias_copy(cell)
    copy_end = mirror(cell, rails, link)
    base_low = cascode_bias(cell, copy_end, end - 2.1)

    # rails past the last stage, joined across the axis on Metal4 beside the replica
    for key, width in (("vcml", 0.4), ("load_gate", 0.3)):
        box(cell, "Metal3", start, rails[-1][key] - width / 2, end, rails[-1][key] + width / 2)
    box(cell, "Metal3", start, rails[1]["vcml"] - 0.2, REFERENCE_RIGHT, rails[1]["vcml"] + 0.2)
    box(cell, "Metal3", start, rails[1]["load_gate"] - 0.15, STRAPS["load_gate"] + 0.2, rails[1]["load_gate"] + 0.15)
    for y in (BASE_Y, -BASE_Y):
        box(cell, "Metal3", start, y - 0.15, end, y + 0.15)
    box(cell, "Metal3", start, rails["itail"] - 0.15, end, rails["itail"] + 0.15)
    box(cell, "Metal3", start, VSS_Y - 0.3, BIAS_RIGHT, VSS_Y + 0.3)
    for x, ys in ((end - 0.5, (rails[1]["load_gate"], rails[-1]["load_gate"])),
                  (end - 1.3, (rails[1]["vcml"], rails[-1]["vcml"])),
                  (end - 2.1, (BASE_Y, -BASE_Y))):
        wire(cell, "Metal4", [(x, max(ys)), (x, min(ys))], 0.3)
        for y in ys:
            via(cell, x, y, "Metal3", "Metal4")
    wire(cell, "Metal4", [(end - 2.1, -BASE_Y), (end - 2.1, base_low)], 0.3)

    # dummy loads on the last stage's wires, to vss
    end_x = STAGES * PITCH + RISE_X
    for side in (1, -1):
        via(cell, end_x, side * TRACK_Y, "Metal3", "TopMetal1")
        place(cell, "cmim", end_x + 1.3, side * (TRACK_Y - 1.4), mirror=side < 0, w="2.8u", l="2.8u")
        box(cell, "TopMetal1", end_x - 0.82, side * TRACK_Y - 0.82, end_x + 2.0, side * TRACK_Y + 0.82)
    strap_x = end_x + 4.7
    box(cell, "Metal5", strap_x - 0.25, VSS_Y, strap_x + 0.25, TRACK_Y + 2.0)
    via(cell, strap_x, VSS_Y, "Metal3", "Metal5")

    # input wires of the tap-0 driver
    for side in (1, -1):
        wire(cell, "Metal3", [(-PITCH + DROP_X, side * TRACK_Y), (RISE_X, side * TRACK_Y)], 0.3)

    iswing = bias(cell, rails, vdd_y, end)

    # labels
    middle = (DROP_X + PITCH + RISE_X) / 2
    label(cell, "Metal3", "in_p", -PITCH + DROP_X + 0.3, TRACK_Y)
    label(cell, "Metal3", "in_n", -PITCH + DROP_X + 0.3, -TRACK_Y)
    for index in range(STAGES - 1):
        names = TAP_NAMES[index]
        label(cell, "Metal3", names[0], index * PITCH + middle, TRACK_Y)
        label(cell, "Metal3", names[1], index * PITCH + middle, -TRACK_Y)
    label(cell, "Metal3", "vcml", -PITCH / 2 + 0.5, rails[1]["vcml"])
    label(cell, "Metal3", "vdd", COPY_X - 1.6, vdd_y)
    label(cell, "Metal3", "vss", -PITCH / 2 + 0.5, VSS_Y)
    label(cell, "Metal3", "itail_in", -PITCH / 2 + 0.5, rails["itail"])
    label(cell, "Metal3", "iswing_in", *iswing)
    return cell


class Tracks:
    """Metal3 tracks under the amplifier, one per net, each as long as its pins need."""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {}

    def y(self, net):
        return TRACK_TOP - 0.8 * TRACKS.index(net)

    def mark(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y, bottom="Metal1"):
        """Take a pin down (or up) to its track on Metal2."""
        if bottom == "Metal1":
            via(self.cell, x, y, "Metal1", "Metal2")
        wire(self.cell, "Metal2", [(x, y), (x, self.y(net))], 0.2)
        via(self.cell, x, self.y(net), "Metal2", "Metal3")
        self.mark(net, x)

    def draw(self):
        for net, (low, high) in self.reach.items():
            box(self.cell, "Metal3", low - 0.2, self.y(net) - 0.15, high + 0.2, self.y(net) + 0.15)


def to_rail(cell, x, y, rail_y, bottom="Metal1"):
    """Take a pin straight to a rail on Metal2."""
    if bottom == "Metal1":
        via(cell, x, y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(x, y), (x, rail_y)], 0.2)
    via(cell, x, rail_y, "Metal2", "Metal3")


def row_npn(cell, tracks, x, collector_net, base_net, emitter_net):
    npn = place(cell, "npn13G2", x, ROW_Y, Nx=1)
    collector, base, emitter = npn_pins(npn)
    box(cell, "Metal1", x - 1.655, base.bottom, base.left + 0.05, base.top)
    tracks.drop(base_net, x - 1.5, base.center().y)
    box(cell, "Metal1", collector.right - 0.05, collector.bottom, x + 1.655, collector.top)
    tracks.drop(collector_net, x + 1.5, collector.center().y)
    tracks.drop(emitter_net, x, emitter.bottom + 0.1, bottom="Metal2")


def row_resistor(cell, tracks, x, y, length, bottom_net, top_net):
    resistor = place(cell, "rppd", x, y, w="1u", l=length)
    bottom, top = sorted((resistor.parent(one) for one in resistor.local["Metal1"]), key=lambda one: one.center().y)
    tracks.drop(bottom_net, x + 0.2, bottom.center().y)
    tracks.drop(top_net, x + 0.8, top.center().y)


def swing_sink(cell, top, rail_end):
    """Cascode and NMOS sink of the swing current, right of the ladder's last unit."""
    x0, y0 = SWING_CASCODE
    cascode = place(cell, "npn13G2", x0, y0, Nx=1)
    collector, base, emitter = npn_pins(cascode)

    # collector up to the ladder's last unit
    link_x = x0 - 2.8
    top_y = top.center().y
    box(cell, "Metal1", top.left, top.bottom, link_x + 0.155, top.top)
    via(cell, link_x, top_y, "Metal1", "Metal2")
    box(cell, "Metal1", link_x - 0.155, collector.bottom, collector.left + 0.05, collector.top)
    via(cell, link_x, collector.center().y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(link_x, collector.center().y), (link_x, top_y)], 0.2)

    # base down to the upper cascode base rail, carried on from the replica
    base_x = x0 - 1.6
    box(cell, "Metal1", base_x - 0.155, base.bottom, base.left + 0.05, base.top)
    to_rail(cell, base_x, base.center().y, BASE_Y)
    box(cell, "Metal3", rail_end, BASE_Y - 0.15, base_x + 0.2, BASE_Y + 0.15)

    # sink and diode, gates joined below the channels
    sink = place(cell, "nmos", SINK_X[0], SINK_Y, w="10u", l="4u", ng="2")
    diode = place(cell, "nmos", SINK_X[1], SINK_Y, w="10u", l="4u", ng="2")
    sink_a, sink_drain, sink_b = strips(sink)
    diode_a, diode_drain, diode_b = strips(diode)
    left = gate_bar(cell, sink, below=True)
    right = gate_bar(cell, diode, below=True)
    box(cell, "Metal1", left.x, left.y - 0.155, right.x, left.y + 0.155)
    box(cell, "Metal1", diode_drain.left, right.y, diode_drain.right, diode_drain.bottom + 0.1)
    via(cell, ISWING_X, left.y, "Metal1", "Metal3")

    # emitter across to the sink's drain
    wire(cell, "Metal2", [(emitter.right - 0.1, y0), (sink_drain.center().x, y0)], 0.2)
    via(cell, sink_drain.center().x, y0, "Metal1", "Metal2")

    # sources and substrate tap to a local vss rail, down to the main one on Metal4
    for strip in (sink_a, sink_b, diode_a, diode_b):
        to_rail(cell, strip.center().x, strip.bottom + 0.3, SWING_VSS_Y)
    place(cell, "ptap1", SINK_TAP_X, SINK_Y + 0.5, w="1u", l="1u")
    to_rail(cell, SINK_TAP_X + 0.5, SINK_Y + 1.0, SWING_VSS_Y)
    box(cell, "Metal3", sink_a.center().x - 0.2, SWING_VSS_Y - 0.15, VSS_STRAP_X + 0.2, SWING_VSS_Y + 0.15)
    wire(cell, "Metal4", [(VSS_STRAP_X, SWING_VSS_Y), (VSS_STRAP_X, VSS_Y)], 0.3)
    via(cell, VSS_STRAP_X, SWING_VSS_Y, "Metal3", "Metal4")
    via(cell, VSS_STRAP_X, VSS_Y, "Metal3", "Metal4")
    return ISWING_X, left.y


def bias(cell, rails, vdd_y, rail_end):
    tracks = Tracks(cell)
    vcml_y, load_gate_y = rails[1]["vcml"], rails[1]["load_gate"]

    # straps from the line's rails and the replica
    for net, rail_y in (("vcml", vcml_y), ("load_gate", load_gate_y)):
        x = STRAPS[net]
        via(cell, x, rail_y, "Metal3", "Metal4")
        wire(cell, "Metal4", [(x, rail_y), (x, tracks.y(net))], 0.3)
        via(cell, x, tracks.y(net), "Metal3", "Metal4")
        tracks.mark(net, x)
    replica_y = rails["replica_drain"]
    via(cell, REPLICA_TAP_X, replica_y, "Metal1", "Metal3")
    box(cell, "Metal3", REPLICA_TAP_X, replica_y - 0.15, STRAPS["replica_drain"] + 0.2, replica_y + 0.15)
    x = STRAPS["replica_drain"]
    via(cell, x, replica_y, "Metal3", "Metal4")
    wire(cell, "Metal4", [(x, replica_y), (x, tracks.y("replica_drain"))], 0.3)
    via(cell, x, tracks.y("replica_drain"), "Metal3", "Metal4")
    tracks.mark("replica_drain", x)

    # swing ladder, 8 units from vcml in a serpentine, its last unit's top to the sink
    ends = []
    for index in range(LADDER_UNITS):
        resistor = place(cell, "rppd", LADDER_X + LADDER_PITCH * index, LADDER_Y, w="1u", l="7u")
        ends.append(sorted((resistor.parent(one) for one in resistor.local["Metal1"]), key=lambda one: one.center().y))
    for index in range(LADDER_UNITS - 1):
        which = 0 if index % 2 == 0 else 1
        left, right = ends[index][which], ends[index + 1][which]
        box(cell, "Metal1", left.left, left.bottom, right.right, right.top)
    first_top = ends[0][1]
    box(cell, "Metal1", first_top.left, first_top.bottom, first_top.right, vcml_y + 0.155)
    via(cell, first_top.center().x, vcml_y, "Metal1", "Metal3")
    iswing = swing_sink(cell, ends[-1][1], rail_end)

    # swing reference: the bottom joint of units 3 and 4, to the reference capacitor and down on Metal4
    joint = (ends[2][0].center().x + ends[3][0].center().x) / 2
    joint_y = ends[2][0].center().y
    via(cell, joint, joint_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(joint, joint_y), (joint, REFERENCE_VIA_Y)], 0.2)
    via(cell, joint, REFERENCE_VIA_Y, "Metal2", "TopMetal1")
    place(cell, "cmim", REFERENCE_ORIGIN[0], REFERENCE_ORIGIN[1], w="10u", l="10u")
    box(cell, "TopMetal1", joint - 0.82, REFERENCE_VIA_Y, joint + 0.82, REFERENCE_ORIGIN[1] + 1.0)
    for x in (REFERENCE_ORIGIN[0] + 2.0, REFERENCE_ORIGIN[0] + 8.0):
        via(cell, x, vcml_y, "Metal3", "Metal5")
    wire(cell, "Metal4", [(joint, REFERENCE_VIA_Y), (joint, tracks.y("swing_reference"))], 0.3)
    via(cell, joint, tracks.y("swing_reference"), "Metal3", "Metal4")
    tracks.mark("swing_reference", joint)

    # followers and amplifier pair
    row_npn(cell, tracks, 88.0, "vcml", "replica_drain", "sense_shifted")
    row_npn(cell, tracks, 95.2, "mirror_gate", "sense_shifted", "emitter_sense")
    row_resistor(cell, tracks, 99.2, ROW_Y - 1.0, "1.7u", "emitter_sense", "amp_tail")
    row_resistor(cell, tracks, 106.5, ROW_Y - 1.0, "1.7u", "emitter_reference", "amp_tail")
    row_npn(cell, tracks, 111.5, "load_gate", "reference_shifted", "emitter_reference")
    row_npn(cell, tracks, 118.7, "vcml", "swing_reference", "reference_shifted")

    # amplifier tail
    tail = place(cell, "nmos", 101.5, ROW_Y - 3.5, w="14u", l="1u", ng="2")
    source_a, drain, source_b = strips(tail)
    gate = gate_bar(cell, tail, below=False)
    box(cell, "Metal1", gate.x, gate.y - 0.155, 105.355, gate.y + 0.155)
    tracks.drop("amp_bias", 105.2, gate.y)
    tracks.drop("amp_tail", drain.center().x, drain.bottom + 0.3)
    for strip in (source_a, source_b):
        to_rail(cell, strip.center().x, strip.bottom + 0.3, VSS_Y)
    place(cell, "ptap1", 100.5, ROW_Y - 5.8, w="1u", l="1u")
    to_rail(cell, 101.0, ROW_Y - 5.3, VSS_Y)

    # mirror on vcml, diode on the left
    diode = place(cell, "pmos", 123.0, ROW_Y - 1.0, w="2u", l="0.5u", ng="1")
    output = place(cell, "pmos", 125.5, ROW_Y - 1.0, w="2u", l="0.5u", ng="1")
    diode_source, diode_drain = strips(diode)
    output_source, output_drain = strips(output)
    left = gate_bar(cell, diode, below=False)
    right = gate_bar(cell, output, below=False)
    box(cell, "Metal1", left.x, left.y - 0.155, right.x, left.y + 0.155)
    box(cell, "Metal1", diode_drain.left, diode_drain.top - 0.1, diode_drain.right, left.y)
    tracks.drop("mirror_gate", 124.8, left.y)
    tracks.drop("load_gate", output_drain.center().x, output_drain.bottom + 0.3)
    for strip in (diode_source, output_source):
        tracks.drop("vcml", strip.center().x, strip.bottom + 0.3)
    place(cell, "ntap1", 127.3, ROW_Y - 0.8, w="1u", l="1u")
    tracks.drop("vcml", 127.8, ROW_Y - 0.3)
    box(cell, "NWell", 122.69, ROW_Y - 1.31, 128.54, ROW_Y + 1.31)

    # bias diode of the amplifier tail
    bias_diode = place(cell, "nmos", 130.0, ROW_Y - 3.0, w="4u", l="1u", ng="1")
    bias_source, bias_drain = strips(bias_diode)
    gate = gate_bar(cell, bias_diode, below=False)
    box(cell, "Metal1", gate.x, gate.y - 0.155, bias_drain.right + 0.08, gate.y + 0.155)
    box(cell, "Metal1", bias_drain.left, bias_drain.top - 0.1, bias_drain.right, gate.y)
    tracks.drop("amp_bias", bias_drain.center().x, bias_drain.bottom + 0.3)
    to_rail(cell, bias_source.center().x, bias_source.bottom + 0.3, VSS_Y)
    place(cell, "ptap1", 132.2, ROW_Y - 5.8, w="1u", l="1u")
    to_rail(cell, 132.7, ROW_Y - 5.3, VSS_Y)

    # compensation, resistor in the row and capacitor over the tracks
    row_resistor(cell, tracks, 134.0, ROW_Y - 3.0, "5u", "load_gate", "compensation")
    place(cell, "cmim", COMPENSATION_ORIGIN[0], COMPENSATION_ORIGIN[1], w="5u", l="5u")
    plate_x = COMPENSATION_ORIGIN[0] - 0.1
    box(cell, "Metal5", plate_x - 0.5, COMPENSATION_ORIGIN[1] + 5.0, plate_x + 0.5, tracks.y("vcml") + 0.31)
    via(cell, plate_x, tracks.y("vcml"), "Metal3", "Metal5")
    tracks.mark("vcml", plate_x)
    top_x = COMPENSATION_ORIGIN[0] + 8.0
    via(cell, top_x, tracks.y("compensation"), "Metal3", "TopMetal1")
    tracks.mark("compensation", top_x)
    y = tracks.y("compensation")
    box(cell, "TopMetal1", COMPENSATION_ORIGIN[0] + 3.335, y - 0.82, top_x + 0.82, COMPENSATION_ORIGIN[1] + 4.975)

    # tail bias resistor and follower loads, under the vss rail
    for right_x, width, length, inner_net, outer in ((98.0, "1u", "14u", "amp_bias", "vdd"),
                                                     (114.0, "0.5u", "10u", "sense_shifted", "vss"),
                                                     (127.0, "0.5u", "10u", "reference_shifted", "vss")):
        resistor = place(cell, "rhigh", right_x, RHIGH_Y, rotation=90, w=width, l=length)
        near, far = sorted((resistor.parent(one) for one in resistor.local["Metal1"]), key=lambda one: -one.center().x)
        tracks.drop(inner_net, near.center().x, near.center().y)
        to_rail(cell, far.center().x, far.center().y, vdd_y if outer == "vdd" else VSS_Y)
        if outer == "vdd":
            box(cell, "Metal3", COPY_X - 1.9, vdd_y - 0.15, far.center().x + 0.2, vdd_y + 0.15)

    tracks.draw()
    return iswing


if "out" in globals():
    line_cell()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    print(f"delay_line: wrote {out}", flush=True)
