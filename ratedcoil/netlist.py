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


PARAMETER = re.compile(rf"(\S+?)=({QUOTED.pattern}|\S+)")


@dataclass
class Element:
    """A device of a drawn cell: its nets in pin order, its model or value and its parameters."""

    name: str
    nets: tuple
    model: str
    parameters: dict


def drawn_cell(text, source="netlist"):
    """Ports and {name: Element} of the one cell in a netlist that xschem wrote."""
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    cells = subcircuits(text)
    if len(cells) != 1:
        raise ValueError(f"{source}: {len(cells)} subcircuits, expected the one drawn cell")
    (ports, body), = cells.values()
    elements = {}
    for line in body:
        parameters = dict(PARAMETER.findall(line))
        words = PARAMETER.sub(" ", line).split()
        if words[0].startswith("."):
            raise ValueError(f"{source}: control line inside the cell: {line}")
        if len(words) < 3:
            raise ValueError(f"{source}: device line without nets and model: {line}")
        name = words[0]
        if name in elements:
            raise ValueError(f"{source}: device {name} appears twice")
        elements[name] = Element(name, tuple(words[1:-1]), words[-1], parameters)
    return ports, elements


def symmetric_transistor(element):
    """True for a MOSFET whose drain and source diffusions are drawn alike (odd nf)."""
    if "fet" not in element.model or len(element.nets) != 4:
        return False
    try:
        return int(element.parameters.get("nf", "1")) % 2 == 1
    except ValueError:
        return False


def drawing_differences(before, after):
    """How two netlists of one cell differ as circuits, a line each.

    Devices are matched by name. Ports must keep their names and order, and
    every other net may take a new name as long as one old net becomes exactly
    one new net. A MOSFET with an odd finger count may have its drain and
    source exchanged, since its two diffusions have the same area and
    perimeter and the kit's models are symmetric.
    """
    (ports_before, old), (ports_after, new) = before, after
    differences = []
    if ports_before != ports_after:
        differences.append(f"ports {' '.join(ports_before)} became {' '.join(ports_after)}")
    for name in sorted(old.keys() - new.keys()):
        differences.append(f"{name} is missing")
    for name in sorted(new.keys() - old.keys()):
        differences.append(f"{name} is new")

    forward = {port: port for port in ports_before}
    backward = {port: port for port in ports_before}

    def joined(name, was_nets, now_nets, record):
        problems = []
        trial_forward, trial_backward = dict(forward), dict(backward)
        for pin, (net_before, net_after) in enumerate(zip(was_nets, now_nets), 1):
            if trial_forward.setdefault(net_before, net_after) != net_after:
                problems.append(f"{name}: pin {pin} on {net_after}, "
                                f"expected {trial_forward[net_before]} (earlier {net_before})")
            elif trial_backward.setdefault(net_after, net_before) != net_before:
                problems.append(f"{name}: pin {pin} joins {net_before} to "
                                f"{trial_backward[net_after]} on {net_after}")
        if record:
            forward.update(trial_forward)
            backward.update(trial_backward)
        return problems

    # fix the nets by the devices that cannot swap, then settle the swappable ones
    common = sorted(old.keys() & new.keys(), key=lambda name: (symmetric_transistor(old[name]), name))
    deferred = []
    for name in common:
        was, now = old[name], new[name]
        if was.model != now.model:
            differences.append(f"{name}: model {was.model} became {now.model}")
        if was.parameters != now.parameters:
            changed = sorted(key for key in was.parameters.keys() | now.parameters.keys()
                             if was.parameters.get(key) != now.parameters.get(key))
            differences.append(f"{name}: parameters {', '.join(changed)} differ")
        if len(was.nets) != len(now.nets):
            differences.append(f"{name}: {len(was.nets)} pins became {len(now.nets)}")
        elif symmetric_transistor(was):
            deferred.append(name)
        else:
            differences += joined(name, was.nets, now.nets, record=True)

    def swapped(nets):
        drain, gate, source, body = nets
        return source, gate, drain, body

    def settled(was_nets, now_nets):
        """True when the pins need no net pairing that is not already made."""
        return all(forward.get(net_before) == net_after
                   for net_before, net_after in zip(was_nets, now_nets))

    while deferred:
        progress = False
        for name in list(deferred):
            was, now = old[name], new[name]
            ways = [nets for nets in (now.nets, swapped(now.nets))
                    if not joined(name, was.nets, nets, record=False)]
            if len(ways) == 1 or any(settled(was.nets, nets) for nets in ways):
                chosen = next((nets for nets in ways if settled(was.nets, nets)), ways[0])
                joined(name, was.nets, chosen, record=True)
            elif not ways:
                differences += joined(name, was.nets, now.nets, record=True)
            else:
                continue
            deferred.remove(name)
            progress = True
        if not progress:
            name = deferred.pop(0)
            joined(name, old[name].nets, new[name].nets, record=True)
    return differences
