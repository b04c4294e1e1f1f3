"""Terminal voltages of the devices in one cell."""

import re
from pathlib import Path

import numpy as np

from newdip.records import RecordError

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


def subcircuit_devices(netlist, cell):
    """MOS devices of one subcircuit as (name, drain, gate, source) tuples."""
    path = Path(netlist)
    if not path.is_file():
        raise RecordError(f"{path} is missing")

    # Join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the subcircuit and its ports
    devices = []
    ports = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
                ports = [field for field in fields[2:] if "=" not in field]
            continue
        if keyword.startswith(".ends"):
            break

        # Keep the kit's MOS instances
        if keyword[0] in "xm" and len(fields) >= 6 and MOS_MODEL.match(fields[5].lower()):
            devices.append((fields[0], fields[1], fields[2], fields[3]))

    if ports is None:
        raise RecordError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise RecordError(f"{path}: subcircuit {cell} holds no MOS device")
    return ports, devices


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text().splitlines()

    # Read the header
    count = points = None
    names = []
    line_number = 0
    while line_number < len(text):
        line = text[line_number]
        line_number += 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise RecordError(f"{path}: variables before their count")
            for _ in range(count):
                fields = text[line_number].split()
                line_number += 1
                names.append(fields[1].lower())
        elif line.startswith("Values:"):
            break
    else:
        raise RecordError(f"{path}: no Values section")
    if count is None or points is None or len(names) != count:
        raise RecordError(f"{path}: header is incomplete")

    # Read the points
    numbers = []
    for line in text[line_number:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise RecordError(f"{path}: unreadable value {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise RecordError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite value")
    return {name: table[:, index] for index, name in enumerate(names)}


def node_vector(vectors, node, instance, ports):
    """Waveform of a subcircuit node, a port by its bench net of the same name."""
    if node in ("0", "gnd"):
        return 0.0
    name = node.lower() if node in ports else f"{instance}.{node}".lower()
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise RecordError(f"node {node} ({name}) was not saved")


def worst_terminal_voltage(vectors, devices, instance, ports):
    """Largest gate-source, gate-drain or drain-source voltage, with its device and pair."""
    worst = (-np.inf, None, None)
    for name, drain, gate, source in devices:
        terminals = {
            "drain": node_vector(vectors, drain, instance, ports),
            "gate": node_vector(vectors, gate, instance, ports),
            "source": node_vector(vectors, source, instance, ports),
        }
        for first, second in (("gate", "source"), ("gate", "drain"), ("drain", "source")):
            value = float(np.max(np.abs(np.asarray(terminals[first] - terminals[second]))))
            if value > worst[0]:
                worst = (value, name, f"{first}-{second}")
    return worst
