"""SPICE netlists as the benches simulate them, read into subcircuits and flattened elements."""

import re
from dataclasses import dataclass
from pathlib import Path

FET_FAMILY = re.compile(r"sky130_fd_pr__[np]fet_\w+")
GROUND = "0"

# Nodes of the primitive elements that the circuits and benches use, by first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                   "e": 4, "g": 4, "m": 4, "q": 3}


class NetlistError(ValueError):
    """A netlist that cannot be read as ngspice reads it."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclass(frozen=True)
class Element:
    """One element of the flattened circuit.

    nets are the top-level names. block is the outermost enclosing cell among
    the blocks asked for, and local holds the nets as that block names them
    (its ports and its own nets), so a rule written against the block's nets
    holds for its schematic and its extraction alike. A leaf is a primitive
    or an instance of a cell that the netlists do not define, such as a kit device.
    """
    path: str
    cell: str
    nets: tuple
    block: str = ""
    block_path: str = ""
    local: tuple = ()
    leaf: bool = True

    @property
    def is_mos(self):
        return bool(FET_FAMILY.fullmatch(self.cell)) and len(self.nets) == 4


# Reading

def spice_lines(text):
    """Logical lines of a SPICE file, with comments and control sections dropped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif not in_control:
            lines.append(re.sub(r"\s*=\s*", "=", line))
    return lines


def read_spice(texts, definitions=None):
    """Subcircuit definitions and top-level lines of SPICE texts read in order.

    The first definition of a name wins, as in ngspice, which ignores a
    redefinition with a warning.
    """
    definitions = {} if definitions is None else definitions
    top = []
    for text in texts:
        stack = []
        for line in spice_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"a .subckt line without a name: {line[:80]!r}")
                ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
                stack.append(Subcircuit(fields[1].lower(), ports, []))
            elif keyword == ".ends":
                if not stack:
                    raise NetlistError(".ends without .subckt")
                finished = stack.pop()
                definitions.setdefault(finished.name, finished)
            elif stack:
                stack[-1].lines.append(line)
            else:
                top.append(line)
        if stack:
            raise NetlistError(f"subcircuit {stack[-1].name} has no .ends")
    return definitions, top


def read_files(paths):
    """read_spice over files, each of which must exist and hold text."""
    texts = []
    for path in map(Path, paths):
        if not path.is_file():
            raise NetlistError(f"netlist {path} does not exist")
        try:
            texts.append(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"netlist {path} cannot be read: {error}") from None
    return read_spice(texts)


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    fields = line.split()
    positional = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        positional.append(field.lower())
    if len(positional) < 2:
        raise NetlistError(f"an instance without a subcircuit: {line[:80]!r}")
    return positional[0], positional[1:-1], positional[-1]


# Flattening

def _primitive(line):
    fields = [field.lower() for field in line.split()]
    count = PRIMITIVE_NODES.get(fields[0][0], 0)
    nodes = [field for field in fields[1:1 + count] if "=" not in field]
    model = fields[1 + count] if fields[0][0] in "dmq" and len(fields) > 1 + count else ""
    return fields[0], nodes, model


def elements(definitions, top, blocks=()):
    """Every element of the circuit, instances of defined subcircuits included, with flattened nets."""
    blocks = {block.lower() for block in blocks}
    found = []

    def walk(lines, prefix, global_of, local_of, block, block_path, trail):
        for line in lines:
            letter = line[0].lower()
            if letter == ".":
                continue
            if letter == "x":
                name, nodes, cell = instance(line)
            else:
                name, nodes, cell = _primitive(line)
            path = prefix + name
            nets = tuple(global_of(node) for node in nodes)
            local = tuple(local_of(node) for node in nodes)
            leaf = letter != "x" or cell not in definitions
            entering = not block and cell in blocks and not leaf
            if entering:
                found.append(Element(path, cell, nets, cell, path, (), False))
            else:
                found.append(Element(path, cell, nets, block, block_path, local if block else (), leaf))
            if leaf:
                continue

            if cell in trail:
                raise NetlistError(f"subcircuit {cell} instantiates itself")
            child = definitions[cell]
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{path} has {len(nodes)} nodes, but {cell} has {len(child.ports)} ports")
            outer = dict(zip(child.ports, nets))
            if entering:
                inner_local = dict(zip(child.ports, child.ports))
                child_block, child_block_path, relative = cell, path, ""
            else:
                inner_local = dict(zip(child.ports, local))
                child_block, child_block_path = block, block_path
                relative = path[len(block_path) + 1:] + "." if block else ""

            def child_global(node, outer=outer, path=path):
                return GROUND if node == GROUND else outer.get(node, f"{path}.{node}")

            def child_local(node, inner_local=inner_local, relative=relative):
                return GROUND if node == GROUND else inner_local.get(node, relative + node)

            walk(child.lines, path + ".", child_global, child_local, child_block, child_block_path,
                 trail | {cell})

    walk(top, "", lambda node: node, lambda node: node, "", "", frozenset())
    return found
