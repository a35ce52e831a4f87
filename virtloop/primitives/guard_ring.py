import laygo2
from laygo2.object.physical import Pin, Rect

from virtloop import tech, templates
from virtloop.primitives.common_centroid import PlacementError

# A bar of either kind is 1 um wide, because the kit rejects a narrower ntap1 by the nBuLay
# that it draws (NBL.a). The ring's band is three tracks wide, so that both its outer edge and
# the box inside it lie on the placement grid with 350 nm between the bar and the box.
BAR = tech.RULES["NBL.a"]
BAND = 3 * tech.PITCH
# the tap's Metal1 sits this far inside the side bars, and the side Metal1 stops this far from the ends
INSET = 80
END = 160
# the n-well grows past the ntap1 active area as the PCell's own does (NW.e)
WELL = tech.RULES["NW.e"]

KINDS = {"p": ("ptap1", "VSS"), "n": ("ntap1", "VDD")}


def draw(design, kind, x, y, width, height, net, bar=BAR):
    """Four tap bars of a closed ring whose outer corner is (x, y), width x height nm overall.

    The bottom and top bars run the whole width, and the side bars stand between them. The side
    bars start one bar width above the corner, which is off the placement grid, so they are
    placed directly. Metal1 runs the length of each side across the joints to the end bars,
    which closes the ring's Metal1 at the corners. Returns the x of the right bar.
    """
    right = x + width - bar
    for name, w, l, x0, y0 in (
        ("ring_bottom", width, bar, x, y),
        ("ring_top", width, bar, x, y + height - bar),
        ("ring_left", bar, height - 2 * bar, x, y + bar),
        ("ring_right", bar, height - 2 * bar, right, y + bar),
    ):
        inst = templates.tap(kind, w, l).generate(name=name)
        inst.xy = [x0, y0]
        design.append(inst)
    for x0 in (x, right):
        design.append(Rect(xy=[[x0 + INSET, y + END], [x0 + bar - INSET, y + height - END]],
                           layer=["Metal1", "drawing"], netname=net))
    return right


def outline(box):
    """The ring's outer corner, width and height round a box (x0, y0, x1, y1) on the grid, in nm."""
    x0, y0, x1, y1 = box
    return x0 - BAND, y0 - BAND, x1 - x0 + 2 * BAND, y1 - y0 + 2 * BAND


def check_box(width, height):
    """Refuses a box that has no area."""
    if width <= 0 or height <= 0:
        raise PlacementError(f"a box of {width} x {height} nm is empty, and a ring needs one to enclose")


def grown(box):
    """The box grown up and right to whole placement pitches from its lower left corner."""
    x0, y0, x1, y1 = box
    return x0, y0, x0 - (-(x1 - x0) // tech.PITCH) * tech.PITCH, y0 - (-(y1 - y0) // tech.PITCH) * tech.PITCH


def around(design, box, kind="p"):
    """Draws a ring of the kind round a box, with its n-well and its net's pin; returns the ring's outline.

    The outline is the outer corner, width and height of the ring's active area in nm.
    """
    tap, net = KINDS[kind]
    x, y, width, height = outline(grown(box))
    draw(design, tap, x, y, width, height, net)
    if kind == "n":
        design.append(Rect(xy=[[x - WELL, y - WELL], [x + width + WELL, y + height + WELL]],
                           layer=["NWell", "drawing"]))
    design.append(Pin(xy=[[x + INSET, y + height // 2 - 500], [x + BAR - INSET, y + height // 2 + 500]],
                      layer=["Metal1", "pin"], netname=net))
    return x, y, width, height


def generate(name, width, height, kind="p"):
    """A stand-alone ptap1 ring on VSS, or an ntap1 ring on VDD in an n-well, round a width x height box.

    The box's lower left corner is the cell's origin. The ring's band lies outside the box grown
    to whole placement pitches, so that its outer edge is on the grid. The n-well of an ntap1
    ring covers the box as well, so that pmos devices placed in the box sit in the ring's well.
    The ring's net is labelled on the Metal1 of its left bar. Returns the laygo2 design and the
    box (x0, y0, x1, y1) in nm.
    """
    if kind not in KINDS:
        raise PlacementError(f"no guard ring of kind {kind!r}; a ring is of kind 'p' (ptap1) or 'n' (ntap1)")
    check_box(width, height)
    design = laygo2.object.database.Design(name=name, libname="virtloop")
    box = (0, 0, width, height)
    around(design, box, kind)
    return design, box
