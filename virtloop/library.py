from dataclasses import dataclass, field
from pathlib import Path

import virtloop.primitives.cmim_array
import virtloop.primitives.guard_ring
import virtloop.primitives.hbt_array
import virtloop.primitives.hv_mirror
import virtloop.primitives.rppd_array
from virtloop import export, primitives, tech
from virtloop.checks import geometry


@dataclass
class Cell:
    """A primitive as its generator drew it, which can be checked and written to GDS.

    design is the laygo2 design. placement is what the generator placed where, and ports holds
    the positions that it reports of the ports, in nm in the cell's frame. box is the area that
    a lone guard ring encloses, (x0, y0, x1, y1) in nm.
    """
    name: str
    design: object
    placement: object = None
    ports: dict = field(default_factory=dict)
    box: tuple = None

    def layout(self):
        """The cell in a new klayout.db layout, the kit's PCells under it; returns the layout and the cell."""
        layout = export.new_layout()
        return layout, export.Exporter(layout).design(self.design, self.name)

    def check(self):
        """Runs the geometry check on the cell and returns its figures; raises GeometryError if it fails."""
        layout, top = self.layout()
        result = geometry.measure_layout(layout, top, f"{self.name}.gds", box=self.box)
        if not result.passed:
            raise geometry.GeometryError(f"{self.name}: {'; '.join(result.failures)}")
        return result

    def write_gds(self, path):
        """Writes the cell and what it holds to a GDS file, the kit's PCells as static cells; returns the path."""
        path = Path(path)
        layout, top = self.layout()
        export.write(layout, top, path)
        return path


def hbt_array(rows=2, columns=2, counts=None, name=None):
    """npn13G2 units in common centroid, ringed by dummies and a ptap1 guard ring on VSS.

    The rows x columns units go to the devices that counts lists, two devices of equal halves by
    default. Devices pair up, the two of a pair with equal counts, and each pair fills an even
    number of whole rows, so rows and columns are even. Device d has the Metal3 ports Cd, Bd and
    Ed, numbered from 1, and Metal4 and Metal5 straps in parallel with each emitter trunk.
    The placement is the device of each core unit, counted from 0, bottom row first.
    """
    counts = [rows * columns // 2] * 2 if counts is None else list(counts)
    name = name or f"hbt_array_{rows}x{columns}"
    design, assignment = primitives.hbt_array.generate(name, rows, columns, counts)
    return Cell(name, design, assignment)


def hv_mirror_p(fingers=6, cascode_fingers=2, length=3.0, cascode_length=1.0, ratio=1, name=None):
    """A low-voltage cascode sg13_hv_pmos mirror of 10 um fingers in an ntap1 ring on VDD.

    The diode side has fingers mirror fingers of length um and cascode_fingers cascode fingers of
    cascode_length um, both counts even, and the output side ratio times as many. Each row is
    interdigitated symmetrically with a dummy at each end. The ports are IN, the diode side, OUT,
    VCAS and VDD. The placement is the pattern of the main and the cascode row.
    """
    return _mirror("pmos", fingers, cascode_fingers, length, cascode_length, ratio, name)


def hv_mirror_n(ratio=2, fingers=4, cascode_fingers=4, length=10.0, cascode_length=1.0, name=None):
    """A low-voltage cascode sg13_hv_nmos mirror of 10 um fingers in a ptap1 ring on VSS.

    The diode side has fingers mirror fingers of length um and cascode_fingers cascode fingers of
    cascode_length um, both counts even, and the output side ratio times as many. Each row is
    interdigitated symmetrically with a dummy at each end. The ports are IN, the diode side, OUT,
    VCAS and VSS. The placement is the pattern of the main and the cascode row.
    """
    return _mirror("nmos", fingers, cascode_fingers, length, cascode_length, ratio, name)


def _mirror(kind, fingers, cascode_fingers, length, cascode_length, ratio, name):
    sizes = f"hv_mirror_{kind[0]}_{fingers}_{cascode_fingers}"
    name = name or (sizes if ratio == 1 else f"{sizes}_1to{ratio}")
    design, rows = primitives.hv_mirror.generate(name, fingers, cascode_fingers, tech.um(length),
                                                 tech.um(cascode_length), kind, ratio)
    return Cell(name, design, rows)


def cmim_array(rows=2, columns=1, size=25.88, name=None):
    """cap_cmim units of size x size um on one Metal5 bottom plate, their top plates joined on TopMetal1.

    The ports are T, every top plate, and VSS, the bottom plate, each a Metal3 segment whose lower
    end is the lowest point of the cell. ports gives these lower ends.
    """
    name = name or f"cmim_array_{rows}x{columns}"
    design, ports = primitives.cmim_array.generate(name, rows, columns, tech.um(size))
    return Cell(name, design, ports=ports)


def rppd_array(a=4, b=15, connection="series", width=2.0, length=20.0, name=None):
    """Resistors A of a and B of b rppd units of width x length um, interleaved in one row in a ptap1 ring.

    The row reads the same from both ends and has a dummy at each end, so that both resistors
    share its centre; a and b may not both be odd. connection is "series" or "parallel". The
    ports are A1 A2 B1 B2 and VSS, the ring, the dummies and the units' body terminal. The
    placement lists the units of the row, dummies included.
    """
    name = name or f"rppd_array_{a}_{b}" + ("_parallel" if connection == "parallel" else "")
    design, units = primitives.rppd_array.generate(name, a, b, connection, tech.um(width), tech.um(length))
    return Cell(name, design, units)


def guard_ring(width=10.0, height=10.0, kind="p", name=None):
    """A closed ptap1 ring on VSS (kind "p") or ntap1 ring on VDD in an n-well (kind "n") round a box.

    The box is width x height um from the cell's origin, and the ring stands outside it grown to
    the placement grid. The port is the ring's net.
    """
    name = name or f"guard_ring_{kind}_{width:g}x{height:g}"
    design, box = primitives.guard_ring.generate(name, tech.um(width), tech.um(height), kind)
    return Cell(name, design, box=box)
