"""SPICE netlist reader"""

import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise NetlistError(f"{self.name} holds no element {name}")


def logical_lines(text):
    """Join continuation lines and drop comments, lower-cased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def _element(line):
    tokens = line.replace("(", " ").replace(")", " ").split()
    name = tokens[0]
    kind = name[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes and subcircuit: {line}")
        return Element(name, positional[:-1], model=positional[-1], params=params)
    if kind == "m":
        if len(positional) < 5:
            raise NetlistError(f"MOSFET without four nodes and a model: {line}")
        return Element(name, positional[:4], model=positional[4])
    if kind in "rcl":
        if len(positional) < 2:
            raise NetlistError(f"two-terminal element without nodes: {line}")
        return Element(name, positional[:2], value=positional[2] if len(positional) > 2 else "")
    return Element(name, positional)


def parse(text):
    """Return the subcircuits of a netlist by name."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"subcircuit {current.name} is not closed before {line}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports)
            if current.name in subckts:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
        elif line.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif line.startswith("."):
            continue
        elif current is not None:
            current.elements.append(_element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} is never closed")
    return subckts


def merge(*libraries):
    """Merge subcircuit libraries, refusing a cell defined twice."""
    merged = {}
    for library in libraries:
        for name, subckt in library.items():
            if name in merged:
                raise NetlistError(f"subcircuit {name} is defined twice")
            merged[name] = subckt
    return merged


def pieces(net, name):
    """True when net is the named net or one of its extracted pieces (NAME__N)."""
    return net == name or net.startswith(name + "__")


def resolve(subckts, top, path, net):
    """Return the flat name of a net inside an instance path.

    path is a list of (instance, subcircuit) pairs below the top level, whose elements top
    holds. A net that is a port of a level takes the name that the level above connects to it.
    """
    if net in ("0", "gnd"):
        return "0"
    levels = [top]
    for _, cell in path:
        if cell not in subckts:
            raise NetlistError(f"no subcircuit {cell}")
        levels.append(subckts[cell])
    for depth in range(len(path), 0, -1):
        cell = levels[depth]
        if net not in cell.ports:
            return ".".join(instance for instance, _ in path[:depth]) + "." + net
        connection = levels[depth - 1].element(path[depth - 1][0])
        if len(connection.nodes) != len(cell.ports):
            raise NetlistError(
                f"{connection.name} connects {len(connection.nodes)} nodes to the {len(cell.ports)} ports of {cell.name}")
        net = connection.nodes[cell.ports.index(net)]
        if net in ("0", "gnd"):
            return "0"
    return net


def top_level(text):
    """The elements of a deck outside every subcircuit, as a subcircuit without ports."""
    top = Subckt("(top)", [])
    depth = 0
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not line.startswith("."):
            top.elements.append(_element(line))
    return top


def width(element):
    """The drawn width of a kit device in um."""
    try:
        return float(element.params["w"])
    except (KeyError, ValueError):
        raise NetlistError(f"{element.name} gives no width") from None


def kit_device(element):
    """The ngspice name of a kit device inside its instance, or None for other elements."""
    if element.name.startswith("x") and re.match(r"sky130_fd_pr__[np]fet_", element.model):
        return f"m{element.model}"
    return None
