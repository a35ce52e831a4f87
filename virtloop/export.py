import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from virtloop import tech, templates

# laygo2 transform names as klayout rotations and mirrors about the x axis
TRANSFORMS = {
    "R0": db.Trans.R0,
    "R90": db.Trans.R90,
    "R180": db.Trans.R180,
    "R270": db.Trans.R270,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
}


class ExportError(ValueError):
    pass


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    return layout


class Exporter:
    """Turns laygo2 designs into klayout.db cells that hold the kit's PCells as subcells."""

    def __init__(self, layout):
        self.layout = layout
        self.variants = {}
        self.vias = {}
        self.via_templates = templates.via_templates()

    def pcell(self, cellname, params):
        key = (cellname, tuple(sorted(params.items())))
        if key not in self.variants:
            templates.kit_library()
            cell = self.layout.create_cell(cellname, templates.KIT_LIBRARY, dict(params))
            if cell is None:
                raise ExportError(f"the kit has no PCell {cellname}")
            self.variants[key] = cell
        return self.variants[key]

    def via(self, name):
        if name not in self.vias:
            if name not in self.via_templates:
                raise ExportError(f"no via template {name}")
            self.vias[name] = templates.draw_via(self.layout, self.via_templates[name])
        return self.vias[name]

    def box(self, cell, layer_pair, xy):
        (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0).tolist()
        if x0 == x1 or y0 == y1:
            raise ExportError(f"empty shape on {layer_pair} at {xy}")
        cell.shapes(self.layout.layer(*layer_pair)).insert(db.Box(x0, y0, x1, y1))

    def rect(self, cell, rect):
        xy = np.sort(np.asarray(rect.xy), axis=0)
        xy = xy + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
        self.box(cell, tech.layer(rect.layer[0], rect.layer[1]), xy)

    def pin(self, cell, pin):
        metal = str(pin.layer[0])
        xy = np.sort(np.asarray(pin.xy), axis=0)
        self.box(cell, tech.layer(metal), xy)
        self.box(cell, tech.layer(metal, "pin"), xy)
        centre = xy.mean(axis=0).astype(int)
        text = db.Text(pin.netname, db.Trans(int(centre[0]), int(centre[1])))
        text.size = 100
        cell.shapes(self.layout.layer(*tech.layer(metal, "pin"))).insert(text)

    def instance(self, cell, inst, origin=(0, 0), outer="R0"):
        params = inst.params or {}
        rotation = TRANSFORMS[inst.transform]
        if "pcell" in params:
            target = self.pcell(inst.cellname, params["pcell"])
            offset = params["offset"]
        elif "via" in params:
            target = self.via(params["via"])
            offset = (0, 0)
        else:
            raise ExportError(f"instance {inst.name} of {inst.cellname} has no PCell or via to draw")
        outer_trans = db.Trans(TRANSFORMS[outer], db.Vector(*origin))
        positions = [np.asarray(inst.xy)]
        if inst.shape is not None:
            pitch = np.asarray(inst.pitch)
            positions = [np.asarray(inst.xy) + pitch * np.array([i, j])
                         for i in range(inst.shape[0]) for j in range(inst.shape[1])]
        for xy in positions:
            local = db.Trans(rotation, db.Vector(int(xy[0]), int(xy[1]))) * db.Trans(db.Vector(*offset))
            cell.insert(db.CellInstArray(target.cell_index(), outer_trans * local))

    def design(self, design, name=None):
        cell = self.layout.create_cell(name or design.cellname)
        for inst in design.instances.values():
            self.instance(cell, inst)
        for virtual in design.virtual_instances.values():
            self.virtual(cell, virtual)
        for rect in design.rects.values():
            self.rect(cell, rect)
        for pin in design.pins.values():
            self.pin(cell, pin)
        return cell

    def virtual(self, cell, virtual):
        for element in virtual.native_elements.values():
            if isinstance(element, Instance) and not isinstance(element, VirtualInstance):
                self.instance(cell, element, origin=tuple(int(v) for v in virtual.xy),
                              outer=virtual.transform)
            elif isinstance(element, Rect):
                trans = db.Trans(TRANSFORMS[virtual.transform], db.Vector(*[int(v) for v in virtual.xy]))
                xy = np.sort(np.asarray(element.xy), axis=0)
                xy = xy + np.array([[-element.hextension, -element.vextension],
                                    [element.hextension, element.vextension]])
                box = trans * db.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))
                cell.shapes(self.layout.layer(*tech.layer(*element.layer))).insert(box)
            elif isinstance(element, Pin):
                continue
            else:
                raise ExportError(f"cannot draw {type(element).__name__} of {virtual.name}")


def write(layout, cell, path):
    """Writes one top cell and what it holds, with PCells turned into static cells."""
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    options.write_context_info = False
    # fixed timestamps, so that the same source gives the same file
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
