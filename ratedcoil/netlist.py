"""Devices of a SPICE netlist, flattened."""

import re
from dataclasses import dataclass
from pathlib import Path

THICK_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


@dataclass
class Device:
    """A transistor with its hierarchical name and its drain, gate, source and body nets."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(*texts):
    """{name: (ports, body lines)} of every .subckt in the texts, names in lower case."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text.lower()):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {current} is not closed before {words[1]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = words[1]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None:
                found[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return found


def thick_oxide_devices(library, cell, path, nets):
    """Every g5v0d10v5 transistor under an instance of cell, with top-level net names.

    path is the instance's name at the top (for example xdut), and nets its
    connections. Nets inside a subcircuit are named as ngspice names them
    (path.net), and ground stays 0.
    """
    ports, body = library[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {len(nets)} connections for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in mapping:
            return mapping[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    devices = []
    for line in body:
        words = [word for word in QUOTED.sub("q", line).split() if "=" not in word]
        if not words[0].startswith("x"):
            continue
        name, connections, model = f"{path}.{words[0]}", words[1:-1], words[-1]
        if THICK_OXIDE.match(model):
            if len(connections) != 4:
                raise ValueError(f"{name}: {len(connections)} terminals on a {model}")
            devices.append(Device(name, model, *map(net, connections)))
        elif model in library:
            devices += thick_oxide_devices(library, model, name, [net(node) for node in connections])
    return devices


def read_devices(files, cell, path, nets):
    """thick_oxide_devices over the subcircuits of several netlist files."""
    library = subcircuits(*(Path(file).read_text() for file in files))
    if cell not in library:
        raise ValueError(f"no subcircuit {cell} in {', '.join(map(str, files))}")
    return thick_oxide_devices(library, cell, path, [net.lower() for net in nets])
