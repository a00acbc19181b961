# ----------------------------------------------------------------------------
# sections.py   the LNA cut into cascaded sections
# ----------------------------------------------------------------------------
"""The whole circuit (the top level with the package's input bonds and
pads, and the netlist of its core) is cut at the interstage nets into five
sections: the package's input path, the input network, then stages 1, 2
and 3, each with its loads, tanks and inductors. A section owns its nets,
its outputs among them, and every element that touches one of them; an
element that also touches the previous section may touch only that
section's outputs, which are this section's inputs. Elements on the rails
and the bias alone belong to no section, since each section's run holds
the rails at the whole circuit's operating point."""

from typing import NamedTuple

from .rawfile import RawFileError


class Section(NamedTuple):
    name: str
    inputs: tuple[str, str]
    outputs: tuple[str, str]
    nets: tuple[str, ...]


SECTIONS = (
    Section("package", ("inp", "inn"),  ("pin_inp", "pin_inn"),
            ("inp", "inn", "pin_inp", "pin_inn")),
    Section("input",  ("pin_inp", "pin_inn"), ("in1p", "in1n"),
            ("lgp", "lgn", "in1p", "in1n")),
    Section("stage1", ("in1p", "in1n"), ("d1p", "d1n"),
            ("xs1_gp", "xs1_gn", "s1p", "s1n", "t1", "d1p", "d1n")),
    Section("stage2", ("d1p", "d1n"),   ("d2p", "d2n"),
            ("t2", "d2p", "d2n")),
    Section("stage3", ("d2p", "d2n"),   ("outp", "outn"),
            ("t3", "outp", "outn")),
)

# Sections that hold no transistor, taken as linear
LINEAR = ("package", "input")

# Rails and bias, held or unused in the section runs
RAILS = ("vss", "vdd", "vreg", "rep", "vdd3", "vss3")
BIAS = RAILS + ("iref", "trim4", "trim3", "trim2", "trim1", "trim0", "ibias",
                "sense_dac")

# The replica's source node is internal to the core. It couples under
# 2 fF to the signal nets and is taken as ground in the sections.
INTERNAL_BIAS = {"xrep_src": "vss"}

# The supply bank's plates sit behind their damping resistors on nets that
# the extraction names by position, since the two halves match either way
# round. A net of no section that only capacitance ties to anything but
# the rails is taken as vdd in the sections.
BANK_RAIL = "vdd"


# The self-trim detector and comparator sit on the pads and outputs with
# en low in every run of the model. Their taps move S21 by 0.2 dB at most
# and span the whole cascade, so the sections leave them out.
SELF_TRIM = ("orcette_detector", "orcette_comparator")

# The package's die pins on the top level's own rails and inputs, and in
# a section run on the die's rails behind the bonds to the bench's board
PACKAGE_PINS = {"pin_vdd": "vdd", "pin_vss": "vss", "pin_vss3": "vss3"}
BONDED = {"vdd": "vdd", "gnd": "0", "pin_vdd": "dvdd", "pin_vss": "dvss",
          "pin_vss3": "dvss3"}
TOP_INPUTS = {"inp": "pin_inp", "inn": "pin_inn"}


class Element(NamedTuple):
    line: str
    name: str
    nets: tuple[str, ...]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subcircuit(text, name, where):
    """Ports and element lines of `.subckt name` in a netlist, with
    continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and \
                words[1] == name:
            found = k
            break
    if found is None:
        raise RawFileError(f"{where}: no subcircuit {name}")
    ports = tuple(w for w in lines[found].split()[2:] if "=" not in w)
    body = []
    for line in lines[found + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, [element(b, where) for b in body]
        if words and words[0][0] not in "*$.":
            body.append(line.split("$")[0].rstrip())
        elif words and words[0].lower().startswith(".subckt"):
            raise RawFileError(f"{where}: subcircuit {name} has no .ends")
    raise RawFileError(f"{where}: subcircuit {name} has no .ends")


def element(line, where):
    """An element line's name and nets: two for R, C, L and V, and for a
    subcircuit instance every word before the subcircuit's name."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "rclv" and len(words) >= 4:
        return Element(line, words[0], tuple(words[1:3]))
    if kind == "x":
        names = [w for w in words[1:] if "=" not in w]
        if len(names) >= 2:
            return Element(line, words[0], tuple(names[:-1]))
    raise RawFileError(f"{where}: cannot read the element line '{line}'")


# ----------------------------------------------------------------------------
# Partition
# ----------------------------------------------------------------------------

def internal_bias(elements):
    """INTERNAL_BIAS and the bank nets among elements, each on its rail."""
    known = set(BIAS) | set(INTERNAL_BIAS) | {n for s in SECTIONS for n in s.nets}
    found = dict(INTERNAL_BIAS)
    for net in sorted({n for e in elements for n in e.nets} - known):
        ties = [e for e in elements if net in e.nets and not e.name.upper().startswith("C")]
        if ties and all(set(e.nets) - {net} <= set(BIAS) for e in ties):
            found[net] = BANK_RAIL
    return found


def owner(nets, where, internal=INTERNAL_BIAS):
    """The index of the section that an element on nets belongs to, or None
    for an element on the rails and bias alone."""
    signal = [n for n in nets if n not in BIAS and n not in internal]
    owners = set()
    for net in signal:
        found = [k for k, s in enumerate(SECTIONS) if net in s.nets]
        if not found:
            raise RawFileError(f"{where}: net {net} is in no section and is "
                               f"not a rail or bias net")
        owners.add(found[0])
    if not owners:
        return None
    k = max(owners)
    allowed = set(SECTIONS[k].nets) | set(SECTIONS[k].inputs)
    if not set(signal) <= allowed:
        raise RawFileError(f"{where}: nets {', '.join(signal)} span sections "
                           f"that the cascade cannot hold")
    return k


def partition(elements, where, internal=None):
    """The elements of each section, by index, and those of no section;
    internal gives the nets taken as rails, by default internal_bias of
    the elements."""
    parts = {k: [] for k in range(len(SECTIONS))}
    rest = []
    if internal is None:
        internal = internal_bias(elements)
    for e in elements:
        k = owner(e.nets, f"{where}: {e.name}", internal)
        (rest if k is None else parts[k]).append(e)
    return parts, rest


def renamed(e, names=INTERNAL_BIAS):
    """An element line with its nets renamed; by default the core's
    internal bias nets go on their rails."""
    words = e.line.split()
    count = 1 + len(e.nets)
    words[1:count] = [names.get(n, n) for n in e.nets]
    return " ".join(words)


def packaged(top_text, package_text, top="orcette", package="orcette_package"):
    """The top level with the package's input bonds and pads in front of
    its input pins, as the subcircuit `top` whose inputs are the board's,
    and the definitions that the package's instances need. The supply and
    ground bonds are left out, since each section's run holds the die's
    rails."""
    ports, elements = subcircuit(top_text, top, "top level")
    _, package_elements = subcircuit(package_text, package, "package")
    inputs = set(TOP_INPUTS.values())
    front = [renamed(e, PACKAGE_PINS) for e in package_elements
             if inputs & set(e.nets)]
    if len(front) < len(inputs):
        raise RawFileError(f"package: no bond or pad on {', '.join(sorted(inputs))}")
    body = [renamed(e, TOP_INPUTS) for e in elements]
    text = "\n".join([f".subckt {top} {' '.join(ports)}", *front, *body,
                      f".ends {top}"]) + "\n"
    return text, definitions(package_text, package)


def rail_bonds(package_text, package="orcette_package"):
    """The package's supply and ground bonds as element lines, from the
    board's vdd and ground (node 0) to the die nodes dvdd, dvss and dvss3."""
    _, package_elements = subcircuit(package_text, package, "package")
    inputs = set(TOP_INPUTS) | set(TOP_INPUTS.values())
    bonds = [renamed(e, BONDED) for e in package_elements
             if not inputs & set(e.nets)]
    for die in ("dvdd", "dvss", "dvss3"):
        if not any(die in line.split() for line in bonds):
            raise RawFileError(f"package: no bond to {die}")
    return "\n".join(bonds) + "\n"


def definitions(package_text, package):
    """The package file less the subcircuit `package`: its parameters and
    the subcircuits that the package instantiates."""
    lines, inside = [], False
    for line in package_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", package]:
            inside = True
        if not inside:
            lines.append(line)
        if words[:1] == [".ends"] and inside:
            inside = False
    if inside:
        raise RawFileError(f"package: subcircuit {package} has no .ends")
    return "\n".join(lines) + "\n"


def section_netlist(netlist_text, top_text, index, core="orcette_core",
                    top="orcette"):
    """One section as the subcircuit orcette_NAME, whose ports are its
    inputs, its outputs and the rails: the core's own elements in it, as a
    subcircuit of the core ports that they use, and the top level's."""
    core_ports, core_elements = subcircuit(netlist_text, core, "netlist")
    _, top_elements = subcircuit(top_text, top, "top level")
    section = SECTIONS[index]
    internal = internal_bias(core_elements)
    parts, _ = partition(core_elements, f"core {core}", internal)
    inside = [renamed(e, internal) for e in parts[index]]
    used = set().union(*(e.nets for e in parts[index]))
    ports = [p for p in core_ports if p in used]

    instances = [e for e in top_elements if e.line.split()[-1] == core]
    if len(instances) != 1:
        raise RawFileError(f"top level: {len(instances)} instances of {core}, "
                           f"one expected")
    wiring = dict(zip(core_ports, instances[0].nets))
    if len(wiring) != len(core_ports) or len(instances[0].nets) != len(core_ports):
        raise RawFileError(f"top level: {core} has {len(core_ports)} ports, "
                           f"its instance {len(instances[0].nets)} nets")
    rest = [e for e in top_elements
            if e is not instances[0] and e.line.split()[-1] not in SELF_TRIM]
    top_parts, _ = partition(rest, f"top level {top}")

    name = f"{core}_{section.name}"
    lines = [f".subckt {name} {' '.join(ports)}", *inside, f".ends {name}",
             f".subckt {top}_model_{section.name} {' '.join(section.inputs)} "
             f"{' '.join(section.outputs)} {' '.join(RAILS)}",
             f"xcore {' '.join(wiring[p] for p in ports)} {name}",
             *(e.line for e in top_parts[index]),
             f".ends {top}_model_{section.name}"]
    return "\n".join(lines) + "\n"
