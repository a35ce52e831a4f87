import argparse

import klayout.db as db

# layer and datatype of the kit's drawing layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)

parser = argparse.ArgumentParser(description="Writes a lone nmos gate reached by a Metal2 wire of the given length.")
parser.add_argument("gds")
parser.add_argument("--wire", type=float, default=200.0, help="length of the Metal2 wire in um")
args = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("antenna_gate")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


# a 0.15/0.13 um gate with its poly run out to a contact pad
box(ACTIV, 0, 0, 0.15, 1.0)
box(GATPOLY, -0.18, 0.435, 0.33, 0.565)
box(GATPOLY, 0.33, 0.3, 0.81, 0.7)
box(CONT, 0.49, 0.42, 0.65, 0.58)
box(METAL1, 0.42, 0.35, 0.72, 0.65)

# up to Metal2 and along the wire
box(VIA1, 0.475, 0.405, 0.665, 0.595)
box(METAL2, 0.37, 0.35, 0.77 + args.wire, 0.65)

layout.write(args.gds)
