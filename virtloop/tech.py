import numpy as np
from laygo2.object.grid import (
    CircularMapping,
    CircularMappingArray,
    OneDimGrid,
    PlacementGrid,
    RoutingGrid,
)

from virtloop import kit

KIT = kit.NAME
kit_root = kit.root

# Coordinates are integers in nanometres, the database unit of every GDS written here.
DBU_UM = 0.001


def um(value):
    return int(round(value / DBU_UM))


# layer and datatype of each purpose, from the kit's KLayout layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": {"drawing": (1, 0)},
    "GatPoly": {"drawing": (5, 0), "pin": (5, 2)},
    "Cont": {"drawing": (6, 0)},
    "nSD": {"drawing": (7, 0)},
    "Metal1": {"drawing": (8, 0), "pin": (8, 2), "text": (8, 25)},
    "Metal2": {"drawing": (10, 0), "pin": (10, 2), "text": (10, 25)},
    "pSD": {"drawing": (14, 0)},
    "Via1": {"drawing": (19, 0)},
    "TRANS": {"drawing": (26, 0)},
    "Via2": {"drawing": (29, 0)},
    "Metal3": {"drawing": (30, 0), "pin": (30, 2), "text": (30, 25)},
    "NWell": {"drawing": (31, 0), "pin": (31, 2)},
    "nBuLay": {"drawing": (32, 0)},
    "EmWind": {"drawing": (33, 0)},
    "MIM": {"drawing": (36, 0)},
    "Substrate": {"drawing": (40, 0)},
    "ThickGateOx": {"drawing": (44, 0)},
    "Via3": {"drawing": (49, 0)},
    "Metal4": {"drawing": (50, 0), "pin": (50, 2), "text": (50, 25)},
    "TEXT": {"drawing": (63, 0)},
    "Via4": {"drawing": (66, 0)},
    "Metal5": {"drawing": (67, 0), "pin": (67, 2), "text": (67, 25)},
    "TopVia1": {"drawing": (125, 0)},
    "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "text": (126, 25)},
    "PolyRes": {"drawing": (128, 0)},
    "prBoundary": {"drawing": (189, 0)},
}


def layer(name, purpose="drawing"):
    return LAYERS[name][purpose]


# rule values in nm (areas in nm2), each under its name in the kit's layout rules document
RULES = {
    "Act.b": 210,
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.c": 70,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Gat.b": 180,
    "Gat.d": 70,
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,
    "M1.d": 90000,
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.d": 144000,
    "Mn.e": 240,
    "V1.a": 190,
    "V1.b": 220,
    "V1.c": 10,
    "V1.c1": 50,
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.b1": 290,
    "Vn.c": 5,
    "Vn.c1": 50,
    "TV1.a": 420,
    "TV1.c": 100,
    "TV1.d": 420,
    "TM1.a": 1640,
    "MIM.b": 600,
    "MIM.c": 600,
    "NW.b": 620,
    "NW.c": 310,
    "NW.e": 240,
    "pSD.c1": 30,
    "Sal.b": 420,
    "npnG2.c": 200,
    "TGO.b": 270,
    "NBL.a": 1000,
    "LU.a": 20000,
    "LU.b": 20000,
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}

# One track pitch serves Metal1 to Metal4. 450 nm holds a 200 nm Metaln wire with 250 nm
# of space, and it divides the npn13G2 unit (6.30 x 6.75 um) so that its collector and
# base strips, 2.25 um apart, both fall on horizontal tracks.
PITCH = 450
HALF = PITCH // 2
WIRE = {"Metal1": 200, "Metal2": 200, "Metal3": 200, "Metal4": 200}

# a via centred on a wire end needs this much metal past its centre
END = RULES["Vn.a"] // 2 + RULES["Vn.c1"]


def placement_grid():
    gx = OneDimGrid(name="placement_x", scope=[0, PITCH], elements=[0])
    gy = OneDimGrid(name="placement_y", scope=[0, PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=gx, hgrid=gy)


def routing_grid(vertical, horizontal, via_template):
    """Vertical tracks at whole pitches, horizontal tracks half a pitch above them."""
    gx = OneDimGrid(name=f"{vertical}_x", scope=[0, PITCH], elements=[0])
    gy = OneDimGrid(name=f"{horizontal}_y", scope=[0, PITCH], elements=[HALF])
    return RoutingGrid(
        name=f"routing_{vertical}_{horizontal}",
        vgrid=gx,
        hgrid=gy,
        vwidth=CircularMapping([WIRE[vertical]]),
        hwidth=CircularMapping([WIRE[horizontal]]),
        vextension=CircularMapping([END]),
        hextension=CircularMapping([END]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via_template]]), dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([END]),
        hextension0=CircularMapping([END]),
    )


def routing_grids(templates):
    """Metal2 runs horizontally and Metal3 vertically; Metal1 and Metal4 complete the stack."""
    return {
        "routing_12": routing_grid("Metal1", "Metal2", templates["via12"]),
        "routing_23": routing_grid("Metal3", "Metal2", templates["via23"]),
        "routing_34": routing_grid("Metal3", "Metal4", templates["via34"]),
    }
