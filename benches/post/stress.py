"""Terminal voltages of every MOS device of the converter's analog cells over a transient."""

import re
from dataclasses import dataclass

import numpy as np

from frames import BenchDataError

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
EDGE_GUARD_NS = 3.0


@dataclass
class Device:
    name: str
    kind: str      # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list    # (name, kind, [d, g, s, b])
    instances: list  # (name, cell, [nets])


def spice_lines(text):
    """Logical lines: comments and inline '$' comments dropped, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchDataError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in a SPICE text. Instance words are lowered."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchDataError(f".subckt {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]], [], [])
        elif head == ".ends":
            if current is None:
                raise BenchDataError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchDataError(f"instance line without a cell: {line}")
            *nets, cell = nodes
            mos = MOS_MODEL.match(cell)
            if mos:
                if len(nets) != 4:
                    raise BenchDataError(f"{words[0]} has {len(nets)} terminals, four expected")
                current.devices.append((head, mos.group(1), nets))
            elif not cell.startswith("sky130_fd_pr__"):
                current.instances.append((head, cell, nets))
    if current is not None:
        raise BenchDataError(f".subckt {current.name} has no .ends")
    return found


def flatten(library, cell, prefix, ports, flat_below=False):
    """Devices of cell with simulator node names.

    prefix is the instance path ("xadc.xsamplep."), ports maps the cell's ports to full node
    names. With flat_below, sub-instances are named as an extracted netlist names them
    (x1/n becomes x1_n inside the cell).
    """
    if cell not in library:
        raise BenchDataError(f"no subcircuit {cell}")
    circuit = library[cell]
    if len(ports) != len(circuit.ports):
        raise BenchDataError(f"{prefix}: {len(ports)} nets for the {len(circuit.ports)} ports of {cell}")
    bound = dict(zip(circuit.ports, ports))

    def node(net):
        if net == "0":
            return "0"
        return bound.get(net, prefix + net)

    found = []
    for name, kind, (drain, gate, source, body) in circuit.devices:
        found.append(Device(prefix + name, kind, node(drain), node(gate), node(source), node(body)))
    for name, child, nets in circuit.instances:
        below = prefix + name + ("_" if flat_below else ".")
        found += flatten(library, child, below, [node(net) for net in nets], flat_below)
    return found


def worst(devices, columns, time, keep):
    """Largest terminal-pair voltage and largest junction forward bias over the kept times.

    columns maps node names to arrays; "0" is ground. Returns
    ((volts, device, pair, time), (volts, device, junction, time)).
    """
    if not keep.any():
        raise BenchDataError("no sample is left to judge after the edge windows")

    def wave(node):
        if node == "0":
            return np.zeros_like(time)
        if node not in columns:
            raise BenchDataError(f"the bench data has no node {node}")
        return columns[node]

    stress = (-np.inf, None, None, None)
    forward = (-np.inf, None, None, None)
    for device in devices:
        levels = {"d": wave(device.drain), "g": wave(device.gate), "s": wave(device.source), "b": wave(device.body)}
        for pair in ("dg", "ds", "gs", "gb", "db", "sb"):
            across = np.abs(levels[pair[0]] - levels[pair[1]])[keep]
            index = int(np.argmax(across))
            if across[index] > stress[0]:
                stress = (float(across[index]), device.name, pair, float(time[keep][index]))
        sign = 1.0 if device.kind == "p" else -1.0
        for terminal in ("d", "s"):
            bias = (sign * (levels[terminal] - levels["b"]))[keep]
            index = int(np.argmax(bias))
            if bias[index] > forward[0]:
                forward = (float(bias[index]), device.name, terminal + "b", float(time[keep][index]))
    return stress, forward


def edges(time, clock, threshold):
    """Times at which the clock crosses the threshold, either way."""
    above = clock > threshold
    return time[1:][above[1:] != above[:-1]]


def judged(time, clock_edges, start, guard_ns=EDGE_GUARD_NS):
    """Samples from start on, outside the guard time after each clock edge."""
    keep = time >= start
    for edge in clock_edges:
        keep &= ~((time >= edge) & (time < edge + guard_ns * 1e-9))
    return keep


def read_raw(path):
    """{name: array} from an ngspice binary raw file of one real analysis."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise BenchDataError(f"no bench data: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchDataError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                names = [entry.split()[1] for entry in header[number + 1:] if entry.strip()]
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchDataError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise BenchDataError(f"{path} holds complex data")
    if len(names) != count:
        raise BenchDataError(f"{path} names {len(names)} of {count} variables")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise BenchDataError(f"{path} holds {data.size} values for {count} variables of {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds values that are not finite")
    found = {}
    for column, name in enumerate(names):
        name = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        found[name] = data[:, column]
    return found
