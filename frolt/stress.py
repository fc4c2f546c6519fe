"""Voltage stress on the bootstrap devices."""

from pathlib import Path

import numpy as np

from frolt.measure import MeasureError, Trace

SUBCKT = "frolt_sampling_network"

# Boot capacitors, the devices around them, and the switches whose gates they lift
BOOT_PREFIXES = ("XB", "XCB")
BOOT_SWITCHES = ("XS1", "XS2", "XSF", "XDZ")
GROUND = ("vss", "0")
THICK_OXIDE = "g5v0d10v5"


def read_devices(path, subckt=SUBCKT):
    """Name, terminals and model of every bootstrap device in a subcircuit; ports come first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    ports, devices, inside = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == subckt:
            ports, inside = [field.lower() for field in fields[2:]], True
        elif keyword == ".ends" and inside:
            break
        elif inside and fields[0].startswith(BOOT_PREFIXES + BOOT_SWITCHES):
            name = fields[0]
            if not (name.startswith(BOOT_PREFIXES) or name in BOOT_SWITCHES):
                continue
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            terminals, model = nodes[:-1], nodes[-1] if nodes else ""
            if len(terminals) not in (2, 4):
                raise MeasureError(f"{path}: line {number}, {name} has {len(terminals)} terminals")
            devices.append((name, terminals, model))
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {subckt}")
    if not devices:
        raise MeasureError(f"{path}: no bootstrap device in {subckt}")
    return ports, devices


def node_columns(ports, connections, instance):
    """Column of each subcircuit node: a port takes its connection, an inner node instance.node."""
    if len(connections) != len(ports):
        raise MeasureError(f"{len(connections)} connections for {len(ports)} ports")
    mapping = dict(zip(ports, (name.lower() for name in connections)))
    return lambda node: mapping.get(node, f"{instance}.{node}")


def largest_stress(trace, devices, column, bulk=False):
    """max over time of max |V(a) - V(b)| over drain, gate and source, or over a bulk and the rest.

    Gate to bulk is left out of the first: once the channel is inverted the oxide sees the
    gate against the channel, and while it is not, the gate sits within the rails.
    """
    stress = {}
    for name, terminals, _ in devices:
        if len(terminals) == 4:
            terminals = terminals if bulk else terminals[:3]
        elif bulk:
            continue
        waves = []
        for node in terminals:
            name_in_file = column(node)
            if name_in_file in GROUND:
                waves.append(np.zeros(len(trace)))
            elif name_in_file in trace.columns:
                waves.append(trace.columns[name_in_file])
            else:
                raise MeasureError(f"{trace.path.name}: no column {name_in_file} for {name}")
        stacked = np.vstack(waves)
        if bulk:
            across = np.max(np.abs(stacked[[0, 2]] - stacked[3]), axis=0)
        else:
            across = stacked.max(axis=0) - stacked.min(axis=0)
        stress[name] = float(np.max(across))
    return stress


def boot_stress(path, netlist, connections, instance):
    """Worst voltage across any two terminals of each bootstrap device."""
    ports, devices = read_devices(netlist)
    column = node_columns(ports, connections, instance)
    needed = sorted({column(node) for _, terminals, _ in devices for node in terminals} - set(GROUND))
    trace = Trace(path, needed)
    thick = {name for name, _, model in devices if THICK_OXIDE in model}
    return largest_stress(trace, devices, column), largest_stress(trace, devices, column, bulk=True), thick
