import laygo2
from laygo2.object.physical import Pin, Rect

from virtloop import tech, templates
from virtloop.primitives.common_centroid import PlacementError

# Both plates come down beside each other under the array, the top plate's stack on the left.
# Each ends in a vertical Metal3 segment at least this long, whose lower end is the lowest
# point of the primitive.
SEGMENT = 1000
STACK_GAP = 4 * tech.PITCH


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def unit(size):
    """One cmim of size x size nm.

    Its boundary is the largest whole number of placement pitches that its Metal5 plate
    spans, so that the plates of neighbouring units overlap or abut into one.
    """
    value = f"{size / 1000:g}u"
    params = {"w": value, "l": value}
    shapes = templates.pcell_shapes("cmim", params)
    mim = extent(shapes[tech.layer("MIM")])
    plate = extent(shapes[tech.layer("Metal5")])
    top = extent(shapes[tech.layer("TopMetal1")])
    if top[2] - top[0] < tech.RULES["TM1.a"]:
        raise PlacementError(f"a cmim of {size} nm has a top plate narrower than its TopMetal1 tab")
    pitch = (plate[2] - plate[0]) // tech.PITCH * tech.PITCH
    if pitch - (mim[2] - mim[0]) < tech.RULES["MIM.b"]:
        raise PlacementError(f"cmim units of {size} nm at a pitch of {pitch} nm are closer than MIM.b")
    left = round(((mim[0] + mim[2]) / 2 - pitch / 2) / tech.PITCH) * tech.PITCH
    bottom = round(((mim[1] + mim[3]) / 2 - pitch / 2) / tech.PITCH) * tech.PITCH
    return templates.PCellTemplate(f"cmim_{size}", "cmim", params, boundary_layers=["MIM"],
                                   pin_layers=[], pin_names=[],
                                   boundary=(left, bottom, left + pitch, bottom + pitch))


def generate(name, rows, columns, size):
    """rows x columns cmim units of size x size nm, every top plate on T and every bottom plate on VSS.

    Returns the laygo2 design and the lower ends of the T and VSS Metal3 segments, in nm.
    """
    if rows < 1 or columns < 1:
        raise PlacementError(f"an array of {rows} x {columns} units has no units")
    template = unit(size)
    pitch = int(template.bbox()[1][0])
    placement = tech.placement_grid()
    design = laygo2.object.database.Design(name=name, libname="virtloop")

    def box(layer, x0, y0, x1, y1, net=None):
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))

    def cut(layer, x, y, width, net):
        box(layer, x - width // 2, y - width // 2, x + width // 2, y + width // 2, net)

    # units
    for r in range(rows):
        for c in range(columns):
            design.place(template.generate(name=f"C{r}_{c}"), placement,
                         mn=[c * pitch // tech.PITCH, r * pitch // tech.PITCH])

    # one bottom plate and one top plate sheet over all units
    dx, dy = template.offset
    unit_plate = extent(template.kit_boxes[tech.layer("Metal5")])
    unit_top = extent(template.kit_boxes[tech.layer("TopMetal1")])
    far_x, far_y = (columns - 1) * pitch + dx, (rows - 1) * pitch + dy
    plate = (unit_plate[0] + dx, unit_plate[1] + dy, unit_plate[2] + far_x, unit_plate[3] + far_y)
    sheet = (unit_top[0] + dx, unit_top[1] + dy, unit_top[2] + far_x, unit_top[3] + far_y)
    box("Metal5", *plate, "VSS")
    box("TopMetal1", *sheet, "T")

    centre = (plate[0] + plate[2]) // 2
    top_x = (centre - STACK_GAP // 2) // tech.PITCH * tech.PITCH
    bottom_x = top_x + STACK_GAP
    tab_half = tech.RULES["TM1.a"] // 2
    if top_x - tab_half < sheet[0] or bottom_x + tech.WIRE["Metal4"] // 2 > plate[2]:
        raise PlacementError(f"the down-stacks do not fit under {columns} columns of {size} nm")

    # top plate: TopMetal1 tab down to a Metal5 island below the bottom plate
    via = tech.RULES["Vn.a"]
    top_via = tech.RULES["TV1.a"]
    island_top = plate[1] - tech.RULES["Mn.e"]
    top_via_y = island_top - tech.RULES["TV1.c"] - top_via // 2
    island_via_y = top_via_y - tech.PITCH
    island_half = top_via // 2 + tech.RULES["TV1.c"]
    box("TopMetal1", top_x - tab_half, top_via_y - top_via // 2 - tech.RULES["TV1.d"], top_x + tab_half, sheet[1], "T")
    cut("TopVia1", top_x, top_via_y, top_via, "T")
    box("Metal5", top_x - island_half, island_via_y - tech.END, top_x + island_half, island_top, "T")
    cut("Via4", top_x, island_via_y, via, "T")

    # bottom plate: Via4 in its margin under the bottom row
    bottom_via_y = plate[1] + tech.RULES["MIM.c"] // 2
    cut("Via4", bottom_x, bottom_via_y, via, "VSS")

    # Metal4 down to a Via3 one or more pitches lower, so that the top plate's short piece meets Mn.d
    wire = tech.WIRE["Metal4"] // 2
    least_drop = tech.RULES["Mn.d"] // tech.WIRE["Metal4"] - 2 * tech.END
    drop = -(-least_drop // tech.PITCH) * tech.PITCH
    via3_y = island_via_y - drop
    for x, y, net in ((top_x, island_via_y, "T"), (bottom_x, bottom_via_y, "VSS")):
        box("Metal4", x - wire, via3_y - tech.END, x + wire, y + tech.END, net)
        cut("Via3", x, via3_y, via, net)

    # Metal3 segments and their pins
    end_y = (via3_y + tech.END - SEGMENT) // tech.PITCH * tech.PITCH
    half = tech.WIRE["Metal3"] // 2
    ports = {}
    for x, net in ((top_x, "T"), (bottom_x, "VSS")):
        box("Metal3", x - half, end_y, x + half, via3_y + tech.END, net)
        design.append(Pin(xy=[[x - half, end_y], [x + half, end_y + SEGMENT]], layer=["Metal3", "pin"], netname=net))
        ports[net] = (x, end_y)
    return design, ports
