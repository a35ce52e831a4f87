import laygo2
from laygo2.object.physical import Pin, Rect

from virtloop import tech, templates
from virtloop.primitives import guard_ring
from virtloop.primitives.common_centroid import PlacementError

# Both rows hold pmosHV or nmosHV units of w = 10 um with one finger each, source strip on the
# left and drain strip on the right. The main row interleaves the two sides symmetrically with a
# dummy at each end, the cascode row the same with its own dummies.
UNIT_WIDTH = 10000
RING = guard_ring.BAR
# the kit draws finger lengths on a 10 nm grid
LENGTH_GRID = 10

# supply and ring of each kind, the pmos in its n-well and the nmos on the substrate
SUPPLY = {"pmos": "VDD", "nmos": "VSS"}
RING_TAP = {"pmos": "ntap1", "nmos": "ptap1"}
MAIN_Y = 2250
CASCODE_Y = 13950
TOP_RING_Y = 25200
MARGIN_X = 2250

# Metal2 tracks (absolute y, nm): the source band of the main row and one bus per net
SOURCE_TRACKS = [2925, 3375, 3825, 4275, 4725]
MAIN_DRAIN = {"N1": 5625, "N2": 6525}
CASCODE_SOURCE = {"N1": 15075, "N2": 15975}
CASCODE_DRAIN = {"IN": 21825, "OUT": 22725}

# the gate head over each finger: Metal1 pad, contacts and poly, above the active area
HEAD_M1 = (200, 460)
HEAD_CONT = (250, 410)
HEAD_POLY_TOP = 480
HEAD_INSET = 260

VIA_HALF = tech.RULES["V1.a"] // 2
STRIP_PAD = VIA_HALF + tech.RULES["V1.c"]
STRIP_END = VIA_HALF + tech.RULES["V1.c1"]


def interdigitated(fingers, ratio=1):
    """fingers of A and ratio x fingers of B, symmetric about the row's centre, one dummy at each end.

    A 1:1 row is A B B A repeated. In a wider ratio each half spreads its A fingers evenly among
    its B fingers and the other half mirrors it. fingers must be even.
    """
    if fingers < 2 or fingers % 2:
        raise PlacementError(f"{fingers} fingers per device do not make an A B B A pattern")
    check_ratio(ratio)
    pattern = []
    if ratio == 1:
        for k in range(fingers):
            pattern += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    else:
        a, slots = fingers // 2, fingers // 2 * (1 + ratio)
        half = ["A" if (k + 1) * a // slots > k * a // slots else "B" for k in range(slots)]
        pattern = half + half[::-1]
    return ["dummy"] + pattern + ["dummy"]


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise PlacementError(f"a ratio of {ratio} is not a whole number of output fingers for each "
                             "diode finger, so the row cannot hold it")


def check_length(length, what):
    if length <= 0 or length % LENGTH_GRID:
        raise PlacementError(f"a {what} of {length / 1000:g} um is off the kit's {LENGTH_GRID} nm grid of "
                             "finger lengths")


def generate(name, fingers=6, cascode_fingers=2, length=3000, cascode_length=1000, kind="pmos", ratio=1):
    """A low-voltage cascode sg13_hv_pmos mirror in an ntap1 ring, or sg13_hv_nmos in a ptap1 ring.

    Device A is the diode side: its cascode's drain is IN, which also drives the gates of
    both main devices. Device B is the output, ratio times as wide, and its cascode's drain is
    OUT. The cascode gates are VCAS. Sources, dummies and ring are on the supply, VDD with the
    n-well of a pmos mirror and VSS for an nmos one. Returns the laygo2 design and the two rows'
    patterns.
    """
    if kind not in SUPPLY:
        raise PlacementError(f"no {kind} mirror, the kinds are {' and '.join(SUPPLY)}")
    check_length(length, "length")
    check_length(cascode_length, "cascode length")
    supply = SUPPLY[kind]
    main_row = interdigitated(fingers, ratio)
    cascode_row = interdigitated(cascode_fingers, ratio)
    main = templates.mos(kind, UNIT_WIDTH, length)
    cascode = templates.mos(kind, UNIT_WIDTH, cascode_length)
    placement = tech.placement_grid()
    vias = templates.via_templates()
    design = laygo2.object.database.Design(name=name, libname="virtloop")

    main_pitch = _pitch(main)
    cascode_pitch = _pitch(cascode)
    main_span = (len(main_row) - 1) * main_pitch + _active(main)[2]
    # the ring clears the thick oxide, which overhangs the active area by 620 nm, by TGO.b
    clearance = 620 + tech.RULES["TGO.b"]
    ring_right = -(-(MARGIN_X + main_span + clearance) // tech.PITCH) * tech.PITCH
    width = ring_right + RING
    height = TOP_RING_Y + RING
    cascode_span = (len(cascode_row) - 1) * cascode_pitch + _active(cascode)[2]
    centre = MARGIN_X + main_span // 2
    cascode_x = ((centre - cascode_span // 2) // tech.PITCH) * tech.PITCH

    def box(layer, x0, y0, x1, y1, net=None):
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))

    def via(template, x, y):
        inst = vias[template].generate()
        inst.xy = [x, y]
        design.append(inst)

    # devices
    rows = []
    for row, template, x0, y0, pitch, tag in (
        (main_row, main, MARGIN_X, MAIN_Y, main_pitch, "M"),
        (cascode_row, cascode, cascode_x, CASCODE_Y, cascode_pitch, "C"),
    ):
        placed = []
        for k, device in enumerate(row):
            x = x0 + k * pitch
            inst = template.generate(name=f"{tag}{device}{k}")
            design.place(inst, placement, mn=[x // tech.PITCH, y0 // tech.PITCH])
            placed.append((device, x, _strips(template, x)))
        rows.append((placed, template, y0))

    # gate heads, and the dummies' three terminals joined on Metal1
    for placed, template, y0 in rows:
        gate = _gate(template)
        top = y0 + UNIT_WIDTH
        for device, x, (source, drain) in placed:
            g0, g1 = x + gate[0], x + gate[1]
            box("GatPoly", g0, top, g1, top + HEAD_POLY_TOP)
            pad0, pad1 = g0 + HEAD_INSET, g1 - HEAD_INSET
            cx = pad0 + 80
            while cx + tech.RULES["Cnt.a"] + tech.RULES["M1.c1"] <= pad1:
                box("Cont", cx, top + HEAD_CONT[0], cx + tech.RULES["Cnt.a"], top + HEAD_CONT[1])
                cx += tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
            box("Metal1", pad0, top + HEAD_M1[0], pad1, top + HEAD_M1[1])
            if device == "dummy":
                box("Metal1", source[0], top - 300, drain[1], top + HEAD_M1[1], supply)

    # implant and n-well of a pmos mirror, thick oxide over both rows
    main_placed, _, _ = rows[0]
    left = MARGIN_X
    right = main_placed[-1][1] + _active(main)[2]
    if kind == "pmos":
        box("pSD", left - 180, MAIN_Y - 400, right + 180, CASCODE_Y + UNIT_WIDTH + 650)
    box("ThickGateOx", left - 620, MAIN_Y - 620, right + 620, CASCODE_Y + UNIT_WIDTH + 620)
    if kind == "pmos":
        box("NWell", -240, -240, width + 240, height + 240)

    # gate buses: IN over the main fingers, VCAS over the cascode fingers
    for (placed, template, y0), net in zip(rows, ("IN", "VCAS")):
        gate = _gate(template)
        active = [x for device, x, _ in placed if device != "dummy"]
        top = y0 + UNIT_WIDTH
        box("Metal1", active[0] + gate[0] + HEAD_INSET, top + HEAD_M1[0],
            active[-1] + gate[1] - HEAD_INSET, top + HEAD_M1[1], net)

    # main sources on the Metal2 band, main drains on their buses
    band = (SOURCE_TRACKS[0] - STRIP_END, SOURCE_TRACKS[-1] + STRIP_END)
    box("Metal2", 0, band[0], width, band[1], supply)
    for device, x, (source, drain) in main_placed:
        _strip_pad(box, source, SOURCE_TRACKS[0], SOURCE_TRACKS[-1])
        for y in SOURCE_TRACKS:
            via("via12", (source[0] + source[1]) // 2, y)
        if device == "dummy":
            continue
        net = "N1" if device == "A" else "N2"
        y = MAIN_DRAIN[net]
        _strip_pad(box, drain, y, y)
        via("via12", (drain[0] + drain[1]) // 2, y)

    # cascode sources and drains on their buses
    cascode_placed, _, _ = rows[1]
    for device, x, (source, drain) in cascode_placed:
        if device == "dummy":
            continue
        for strip, net in ((source, "N1" if device == "A" else "N2"),
                           (drain, "IN" if device == "A" else "OUT")):
            y = (CASCODE_SOURCE | CASCODE_DRAIN)[net]
            _strip_pad(box, strip, y, y)
            via("via12", (strip[0] + strip[1]) // 2, y)

    # Metal3 risers between the rows, one track apart in the middle of the cascode row
    middle = ((cascode_placed[0][1] + cascode_placed[-1][1]) // 2 // tech.PITCH) * tech.PITCH
    risers = {"N1": middle - 2 * tech.PITCH, "N2": middle, "IN": middle + 2 * tech.PITCH}
    main_gate_y = MAIN_Y + UNIT_WIDTH + sum(HEAD_M1) // 2
    ends = {"N1": (MAIN_DRAIN["N1"], CASCODE_SOURCE["N1"]),
            "N2": (MAIN_DRAIN["N2"], CASCODE_SOURCE["N2"]),
            "IN": (main_gate_y, CASCODE_DRAIN["IN"])}
    for net, x in risers.items():
        low, high = ends[net]
        box("Metal3", x - 100, low - tech.END, x + 100, high + tech.END, net)
        via("via123" if net == "IN" else "via23", x, low)
        via("via23", x, high)

    # buses span their vias and risers
    for net, y, placed, strip_index in (
        ("N1", MAIN_DRAIN["N1"], main_placed, 1), ("N2", MAIN_DRAIN["N2"], main_placed, 1),
        ("N1", CASCODE_SOURCE["N1"], cascode_placed, 0), ("N2", CASCODE_SOURCE["N2"], cascode_placed, 0),
        ("IN", CASCODE_DRAIN["IN"], cascode_placed, 1), ("OUT", CASCODE_DRAIN["OUT"], cascode_placed, 1),
    ):
        xs = [(s[strip_index][0] + s[strip_index][1]) // 2 for d, _, s in placed if d != "dummy"]
        if net in risers:
            xs.append(risers[net])
        if net == "OUT":
            xs.append(width - RING // 2)
        box("Metal2", min(xs) - tech.END, y - 100, max(xs) + tech.END, y + 100, net)

    # cascode dummies reach the source band on Metal3
    top = CASCODE_Y + UNIT_WIDTH + sum(HEAD_M1) // 2
    for device, x, (source, drain) in cascode_placed:
        if device != "dummy":
            continue
        cx = ((source[0] + drain[1]) // 2 // tech.PITCH) * tech.PITCH
        via("via123", cx, top)
        via("via23", cx, SOURCE_TRACKS[2])
        box("Metal3", cx - 100, SOURCE_TRACKS[2] - tech.END, cx + 100, top + tech.END, supply)

    # ntap1 or ptap1 ring round both rows
    guard_ring.draw(design, RING_TAP[kind], 0, 0, width, height, supply, RING)
    for y in SOURCE_TRACKS:
        for x in (RING // 2, ring_right + RING // 2):
            via("via12", x, y)

    # ports
    design.append(Pin(xy=[[0, band[0]], [RING, band[1]]], layer=["Metal2", "pin"], netname=supply))
    x = risers["IN"]
    design.append(Pin(xy=[[x - 100, main_gate_y + 1000], [x + 100, main_gate_y + 1600]],
                      layer=["Metal3", "pin"], netname="IN"))
    y = CASCODE_DRAIN["OUT"]
    design.append(Pin(xy=[[width - RING, y - 100], [width - RING // 2 + tech.END, y + 100]],
                      layer=["Metal2", "pin"], netname="OUT"))
    gate = _gate(cascode)
    first = next(x for device, x, _ in cascode_placed if device != "dummy")
    y0 = CASCODE_Y + UNIT_WIDTH
    design.append(Pin(xy=[[first + gate[0] + HEAD_INSET, y0 + HEAD_M1[0]],
                          [first + gate[1] - HEAD_INSET, y0 + HEAD_M1[1]]],
                      layer=["Metal1", "pin"], netname="VCAS"))
    return design, {"main": main_row, "cascode": cascode_row}


def _active(template):
    return templates._extent(template.kit_boxes[tech.layer("Activ")])


def _gate(template):
    left, _, right, _ = templates._extent(template.kit_boxes[tech.layer("GatPoly")])
    return left, right


def _pitch(template):
    """The active area and Act.b, rounded up to the placement grid."""
    width = _active(template)[2]
    return -(-(width + tech.RULES["Act.b"]) // tech.PITCH) * tech.PITCH


def _strips(template, x):
    strips = sorted(b for b in template.kit_boxes[tech.layer("Metal1", "pin")])
    if len(strips) != 2:
        raise PlacementError(f"{template.name} has {len(strips)} source and drain strips, not 2")
    return [(x + b[0], x + b[2]) for b in strips]


def _strip_pad(box, strip, low, high):
    """Widens a 160 nm source or drain strip under one or more Via1 cuts (V1.c, V1.c1)."""
    centre = (strip[0] + strip[1]) // 2
    box("Metal1", centre - STRIP_PAD, low - STRIP_END, centre + STRIP_PAD, high + STRIP_END)


def finger_positions(fingers=6, length=3000, kind="pmos", ratio=1):
    """Gate centres of the main row's fingers, in nm, with their device letters."""
    main = templates.mos(kind, UNIT_WIDTH, length)
    gate = _gate(main)
    pitch = _pitch(main)
    return [(device, MARGIN_X + k * pitch + (gate[0] + gate[1]) // 2)
            for k, device in enumerate(interdigitated(fingers, ratio)) if device != "dummy"]
