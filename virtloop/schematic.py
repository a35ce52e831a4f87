from dataclasses import dataclass, field
from pathlib import Path

from spicelib.editor.spice_editor import SpiceCircuit


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list


def read(path, name=None):
    """Reads one subcircuit of a schematic with spicelib: its ports and its kit devices."""
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise SchematicError(f"no schematic at {path}")
    circuit = SpiceCircuit.find_subckt_in_lib(str(path), name)
    if circuit is None:
        raise SchematicError(f"{path} holds no subcircuit {name}")
    header = str(circuit.netlist[0]).split()
    ports = [p for p in header[2:] if "=" not in p]
    devices = []
    for reference in circuit.get_components("X"):
        params = circuit.get_component_parameters(reference)
        model = str(params.pop("Value", circuit.get_component_value(reference)))
        if "m" in {k.lower() for k in params}:
            raise SchematicError(f"{reference} in {path} carries m=; repeat the instance instead")
        devices.append(Device(reference, circuit.get_component_nodes(reference), model, params))
    if not devices:
        raise SchematicError(f"{name} in {path} has no devices")
    return Schematic(name, ports, devices)
