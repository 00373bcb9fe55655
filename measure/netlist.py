"""SPICE netlist flattening for kit devices"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")

# Semiconductor elements outside the kit's subcircuits would escape the stress check.
UNJUDGED = set("mdqjzn")


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    origin: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    kind: str
    terminals: dict


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)
    ignored: int = 0
    files: list = field(default_factory=list)
    skipped: list = field(default_factory=list)


def _logical_lines(path, text, skip_title):
    """Join continuation lines and drop comments, yielding (line number, text)."""
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        if skip_title and number == 1:
            continue
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if line.startswith("+"):
            if pending is None:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def _tokens(line):
    """Split on blanks outside quotes and braces, with parameters kept as name=value."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            current += char
        elif char.isspace() and depth <= 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _positional(tokens):
    """Tokens ahead of the first parameter."""
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            return tokens[:index]
    return tokens


def _resolve_include(target, including, root):
    """Find an include file, or return None for model files outside the project."""
    target = target.strip("'\"")
    path = Path(target)
    root = Path(root).resolve()
    if path.is_absolute():
        resolved = path.resolve()
        if root in resolved.parents or resolved == root:
            return resolved
        return None
    for base in (Path(including).parent, root):
        candidate = (base / path).resolve()
        if candidate.is_file():
            return candidate
    raise MeasureError(f"{including}: included file {target} not found beside it "
                       f"or under {root}")


def parse(deck, root=".", netlist=None, skip_title=True):
    """Parse a deck and the project files that it includes."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    text = deck.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{deck}: file is empty")
    netlist = netlist or Netlist()
    netlist.files.append(str(deck))
    stack = []
    in_control = False

    for number, original in _logical_lines(deck, text, skip_title):
        where = f"{deck}:{number}"
        line = original.lower()

        # Skip control blocks
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue

        tokens = _tokens(line)
        keyword = tokens[0]

        # Handle dot cards
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            if len(tokens) < 2:
                raise MeasureError(f"{where}: include without a file")
            target = _resolve_include(original.split(None, 1)[1].strip(), deck, root)
            if target is None:
                netlist.skipped.append(original.split(None, 1)[1].strip())
            else:
                parse(target, root, netlist, skip_title=False)
            continue
        if keyword == ".subckt":
            ports = _positional(tokens)
            if len(ports) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            subcircuit = Subcircuit(ports[1], ports[2:])
            if subcircuit.name in netlist.subcircuits:
                raise MeasureError(f"{where}: subcircuit {subcircuit.name} is defined twice")
            netlist.subcircuits[subcircuit.name] = subcircuit
            stack.append(subcircuit)
            continue
        if keyword == ".ends":
            if not stack:
                raise MeasureError(f"{where}: .ends without .subckt")
            stack.pop()
            continue
        if keyword == ".global":
            netlist.globals.update(tokens[1:])
            continue
        if keyword.startswith("."):
            continue

        # Collect subcircuit instances
        letter = keyword[0]
        if letter == "x":
            positional = _positional(tokens)
            if len(positional) < 2:
                raise MeasureError(f"{where}: instance {keyword} names no subcircuit")
            element = Element(keyword, positional[1:-1], positional[-1], where)
            (stack[-1].elements if stack else netlist.top).append(element)
        elif letter in UNJUDGED:
            raise MeasureError(f"{where}: element {keyword} is not a kit subcircuit, "
                               "so its stress cannot be judged")
        elif letter.isalpha():
            netlist.ignored += 1
        else:
            raise MeasureError(f"{where}: unreadable line: {line[:60]}")

    if stack:
        raise MeasureError(f"{deck}: subcircuit {stack[-1].name} has no .ends")
    return netlist


def _kit_device(name, model, nodes, origin):
    rest = model[len(KIT_PREFIX):]
    if "fet" in rest:
        if "pfet" in rest:
            kind = "pfet"
        elif "nfet" in rest:
            kind = "nfet"
        else:
            raise MeasureError(f"{origin}: cannot tell the polarity of {model}")
        names = ("d", "g", "s", "b")
    elif rest.startswith("cap_mim_m3_"):
        kind, names = "cap", ("c0", "c1")
    elif rest.startswith("res_"):
        kind = "res"
        names = ("p", "m", "b") if len(nodes) == 3 else ("p", "m")
    else:
        raise MeasureError(f"{origin}: kit device {model} is not covered by the stress check")
    if len(nodes) != len(names):
        raise MeasureError(f"{origin}: {model} takes {len(names)} nodes, {name} gives {len(nodes)}")
    return Device(name, model, kind, dict(zip(names, nodes)))


def flatten(netlist):
    """Expand the hierarchy into kit devices with flat node names."""
    devices = []

    def local(node, path, ports):
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in netlist.globals:
            return node
        return path + node

    def visit(elements, path, ports, depth):
        if depth > 64:
            raise MeasureError(f"hierarchy deeper than 64 levels at {path}")
        for element in elements:
            flat = path + element.name
            nodes = [local(node, path, ports) for node in element.nodes]
            if element.model.startswith(KIT_PREFIX):
                devices.append(_kit_device(flat, element.model, nodes, element.origin))
                continue
            subcircuit = netlist.subcircuits.get(element.model)
            if subcircuit is None:
                raise MeasureError(f"{element.origin}: subcircuit {element.model} is not defined")
            if len(subcircuit.ports) != len(nodes):
                raise MeasureError(f"{element.origin}: {element.name} gives {len(nodes)} nodes, "
                                   f"{subcircuit.name} has {len(subcircuit.ports)} ports")
            visit(subcircuit.elements, flat + ".", dict(zip(subcircuit.ports, nodes)), depth + 1)

    visit(netlist.top, "", {}, 0)
    return devices
