# ----------------------------------------------------------------------------
# netlist.py   flat device list of a simulated deck
# ----------------------------------------------------------------------------
"""The leaf devices of an ngspice deck, flattened through its subcircuits,
each with its terminals named as ngspice names the nodes in a raw file
(xdut.xcore.xs1_gp). A leaf is an instance of a subcircuit that the deck
does not define, such as the kit's devices."""

import re
from dataclasses import dataclass
from pathlib import Path

GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    """A deck that cannot be read or flattened."""


@dataclass(frozen=True)
class Device:
    """One leaf instance: its full name, its model and its nodes."""

    name: str
    model: str
    nodes: tuple[str, ...]


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    instances: list


def logical_lines(path, inside, seen=None, title=False):
    """The lines of path with continuations joined, comments and .control
    blocks dropped and the .include files under the folder inside read in
    place. Includes outside it, such as the kit's model files, are
    skipped. With title, the first line is the deck's title and is
    dropped too."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    seen = seen | {path}
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: cannot read: {e}") from None

    lines = []
    control = False
    for raw in text.splitlines()[1 if title else 0:]:
        if re.match(r"^\s*\.control\b", raw, re.I):
            control = True
        if control:
            control = not re.match(r"^\s*\.endc\b", raw, re.I)
            continue
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation opens the file")
            lines[-1] += " " + line[1:].lower()
            continue
        found = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if found:
            target = (path.parent / found.group(1)).resolve()
            if target.is_relative_to(Path(inside).resolve()):
                lines += logical_lines(target, inside, seen)
            continue
        lines.append(line.strip().lower())
    return lines


def parse(lines):
    """The subcircuits of lines by name, and the top-level instances."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside "
                                   f"{current.name}")
            if len(words) < 2:
                raise NetlistError(f"'{line}': a subcircuit without a name")
            ports = tuple(w for w in words[2:] if "=" not in w)
            current = Subcircuit(words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(f"'{line}' closes no subcircuit")
            if current.name in subcircuits:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
            continue
        if words[0].startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 2:
                raise NetlistError(f"'{line}': an instance needs nodes and a "
                                   f"subcircuit")
            instance = (words[0], positional[-1], tuple(positional[:-1]))
            (current.instances if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} is never closed")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every leaf instance under the top-level instances, with its nodes
    mapped to the names of the nets that they join."""
    devices = []

    def walk(instances, prefix, nets):
        for name, cell, nodes in instances:
            outer = tuple(nets(node) for node in nodes)
            path = f"{prefix}{name}"
            if cell not in subcircuits:
                devices.append(Device(path, cell, outer))
                continue
            sub = subcircuits[cell]
            if len(sub.ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes on {cell}, "
                                   f"which has {len(sub.ports)} ports")
            ports = dict(zip(sub.ports, outer))
            walk(sub.instances, f"{path}.",
                 lambda node, ports=ports, path=path:
                 node if node in GROUND else ports.get(node, f"{path}.{node}"))

    walk(top, "", lambda node: "0" if node in GROUND else node)
    return devices


def devices_of(deck, inside=None):
    """The leaf devices of the deck at path, following its .include lines
    under the folder inside (the deck's folder unless given)."""
    deck = Path(deck)
    subcircuits, top = parse(logical_lines(deck, inside or deck.parent, title=True))
    if not top:
        raise NetlistError(f"{deck}: no instance at the top level")
    return flatten(subcircuits, top)
