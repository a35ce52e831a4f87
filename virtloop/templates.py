import shutil
import sys
import tempfile
from functools import lru_cache

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from virtloop import kit, tech

KIT_LIBRARY = "SG13_dev"
OWN_LIBRARY = "virtloop"


class TemplateError(ValueError):
    pass


@lru_cache(maxsize=1)
def kit_library():
    """Loads the kit's PCell library SG13_dev into the standalone klayout module."""
    python = kit.path("libs.tech", "klayout", "python")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # The kit's library writes its preprocessed modules under fixed names in the temporary folder
    # and deletes them after loading, so builds running side by side, as signoff's faults do,
    # overwrite each other's. Give this process a folder of its own while the library loads.
    private = tempfile.mkdtemp(prefix="virtloop-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise TemplateError("the kit's PCell library SG13_dev did not register")
    return library


@lru_cache(maxsize=None)
def _pcell_shapes(cellname, params):
    """Draws one PCell variant in a scratch layout and returns its boxes by layer, in nm."""
    kit_library()
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(cellname, KIT_LIBRARY, dict(params))
    if cell is None:
        raise TemplateError(f"the kit has no PCell {cellname}")
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        boxes = []
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.polygon.transformed(it.trans()).bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            it.next()
        if boxes:
            shapes[(info.layer, info.datatype)] = boxes
    return shapes


def pcell_shapes(cellname, params):
    return _pcell_shapes(cellname, tuple(sorted(params.items())))


def _extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def snap_out(box, pitch=tech.PITCH):
    """Grows a box outwards to the placement grid."""
    left, bottom, right, top = box
    return (
        (left // pitch) * pitch,
        (bottom // pitch) * pitch,
        -((-right) // pitch) * pitch,
        -((-top) // pitch) * pitch,
    )


class PCellTemplate(NativeInstanceTemplate):
    """A kit PCell variant, with its origin moved to the lower left corner of its boundary.

    The boundary is the extent of the layers in `boundary_layers`, grown to the placement grid,
    and the pins are the PCell's own pin shapes, named in `pin_names` by their order on the
    pin layer (lowest first, then leftmost).
    """

    def __init__(self, name, cellname, params, boundary_layers, pin_layers, pin_names, boundary=None):
        shapes = pcell_shapes(cellname, params)
        if boundary is None:
            drawn = [b for key in boundary_layers for b in shapes.get(tech.layer(key), [])]
            if not drawn:
                raise TemplateError(f"{cellname} draws none of {boundary_layers}")
            boundary = snap_out(_extent(drawn))
        left, bottom, right, top = boundary
        if (left % tech.PITCH or bottom % tech.PITCH or right % tech.PITCH or top % tech.PITCH):
            raise TemplateError(f"{name}: boundary {boundary} is off the {tech.PITCH} nm placement grid")
        self.offset = (-left, -bottom)
        self.pcell_params = dict(params)
        self.kit_boxes = shapes
        pins = {}
        for layer_name, names in zip(pin_layers, pin_names):
            found = sorted(shapes.get(tech.layer(layer_name, "pin"), []), key=lambda b: (b[1], b[0]))
            if len(found) != len(names):
                raise TemplateError(f"{cellname}: {len(found)} pins on {layer_name}, expected {names}")
            for pin_name, b in zip(names, found):
                if pin_name is None:
                    continue
                xy = [[b[0] - left, b[1] - bottom], [b[2] - left, b[3] - bottom]]
                pins[pin_name] = Pin(xy=xy, layer=[layer_name, "pin"], netname=pin_name)
        super().__init__(libname=KIT_LIBRARY, cellname=cellname,
                         bbox=[[0, 0], [right - left, top - bottom]], pins=pins)
        self.name = name

    def pins(self, params=None):
        return {k: Pin(xy=np.array(p.xy), layer=list(p.layer), netname=p.netname)
                for k, p in self._pins.items()}

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        return super().generate(name=name, shape=shape, pitch=pitch, transform=transform,
                                netmap=netmap,
                                params={"pcell": self.pcell_params, "offset": self.offset})


class ViaTemplate(NativeInstanceTemplate):
    """A via stack of the project's own, drawn by `draw_via` when a layout is exported.

    `layers` runs from the bottom metal to the top one. Each metal is given as the pad drawn
    around the cut, (x half size, y half size) in nm.
    """

    def __init__(self, name, layers, pads):
        self.layers = list(layers)
        self.pads = list(pads)
        super().__init__(libname=OWN_LIBRARY, cellname=name, bbox=[[0, 0], [0, 0]], pins={})
        self.name = name

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        return super().generate(name=name, shape=shape, pitch=pitch, transform="R0", netmap=netmap,
                                params={"via": self.name})


def _pad(metal, cut_layer):
    """Half sizes of a metal pad around one cut, long along the metal's routing direction."""
    cut = tech.RULES["V1.a"] // 2
    rule = "V1" if cut_layer == "Via1" and metal == "Metal1" else "Vn"
    along, across = cut + tech.RULES[f"{rule}.c1"], cut + tech.RULES[f"{rule}.c"]
    if metal == "Metal1":
        across = max(across, tech.RULES["M1.a"] // 2)
    else:
        across = max(across, tech.WIRE[metal] // 2)
    return (across, along) if metal == "Metal3" else (along, across)


def via_templates():
    """Single cuts between neighbouring metals, and the Metal1 to Metal3 stack of the HBT pins.

    A pad follows the wire that meets it: Metal1, Metal2 and Metal4 pads are long in x and
    Metal3 pads long in y, so that the 50 nm end enclosure (V1.c1, Vn.c1) lies along the wire.
    The stack's Metal2 island is 730 nm long so that it meets the Metal2 area rule (Mn.d) alone.
    """
    half_width = tech.WIRE["Metal2"] // 2
    island = (-(-tech.RULES["Mn.d"] // (4 * half_width * 5)) * 5 + 5, half_width)
    return {
        "via12": ViaTemplate("via12", ["Metal1", "Metal2"],
                             [_pad("Metal1", "Via1"), _pad("Metal2", "Via1")]),
        "via23": ViaTemplate("via23", ["Metal2", "Metal3"],
                             [_pad("Metal2", "Via2"), _pad("Metal3", "Via2")]),
        "via34": ViaTemplate("via34", ["Metal3", "Metal4"],
                             [_pad("Metal3", "Via3"), _pad("Metal4", "Via3")]),
        "via123": ViaTemplate("via123", ["Metal1", "Metal2", "Metal3"],
                              [_pad("Metal1", "Via1"), island, _pad("Metal3", "Via2")]),
    }


def draw_via(layout, template):
    """Writes a via template as a cell of the layout."""
    cell = layout.create_cell(template.name)
    cut = tech.RULES["V1.a"] // 2
    for metal, pad in zip(template.layers, template.pads):
        index = layout.layer(*tech.layer(metal))
        cell.shapes(index).insert(db.Box(-pad[0], -pad[1], pad[0], pad[1]))
    for lower, upper in zip(template.layers, template.layers[1:]):
        index = layout.layer(*tech.layer(tech.VIAS[(lower, upper)]))
        cell.shapes(index).insert(db.Box(-cut, -cut, cut, cut))
    return cell


def npn13g2():
    """One npn13G2 emitter (Nx = 1). Its boundary is the outer edge of its substrate ring."""
    return PCellTemplate(
        "npn13G2", "npn13G2", {"Nx": 1},
        boundary_layers=["Activ"],
        pin_layers=["Metal1", "Metal2"],
        pin_names=[["B", "C"], ["E"]],
    )


def tap(kind, width, length):
    """A ptap1 or ntap1 of width x length nm of active area, its origin on the grid."""
    if kind not in ("ptap1", "ntap1"):
        raise TemplateError(f"no tap called {kind}")
    params = {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"}
    shapes = pcell_shapes(kind, params)
    active = _extent(shapes[tech.layer("Activ")])
    if active[0] % tech.PITCH or active[1] % tech.PITCH:
        raise TemplateError(f"{kind} active area does not start on the grid")
    boundary = snap_out(active)
    # ntap1 draws its Metal1 pin twice, once a little narrower
    names = [["sub"]] if kind == "ptap1" else [["well", None]]
    return PCellTemplate(f"{kind}_{width}x{length}", kind, params, boundary_layers=["Activ"],
                         pin_layers=["Metal1"], pin_names=names, boundary=boundary)


def mos(kind, width, length, fingers=1):
    """An sg13_hv_nmos (nmosHV) or sg13_hv_pmos (pmosHV) of total width `width` nm.

    The PCell marks only its first two strips as pins, so the strips of further fingers
    are taken from its Metal1 and named on from there, sources even and drains odd.
    """
    cellname = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    params = {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "ng": fingers}
    template = PCellTemplate(f"{kind}_{width}_{length}_{fingers}", cellname, params,
                             boundary_layers=["Activ"], pin_layers=["Metal1"],
                             pin_names=[["S0", "D0"]])
    strips = sorted(b for b in template.kit_boxes[tech.layer("Metal1")]
                    if b[3] - b[1] > b[2] - b[0])
    if len(strips) != fingers + 1:
        raise TemplateError(f"{cellname} with {fingers} fingers draws {len(strips)} strips")
    left, bottom = (-v for v in template.offset)
    for i, b in enumerate(strips[2:], start=2):
        pin_name = f"{'SD'[i % 2]}{i // 2}"
        xy = [[b[0] - left, b[1] - bottom], [b[2] - left, b[3] - bottom]]
        template._pins[pin_name] = Pin(xy=xy, layer=["Metal1", "pin"], netname=pin_name)
    return template
