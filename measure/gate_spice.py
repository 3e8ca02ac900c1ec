# ==============================================================================
# gate_spice.py             mapped Verilog onto the kit's SPICE cells
# ==============================================================================
"""A gate-level netlist from Yosys (write_verilog -noattr) as a SPICE
subcircuit on the kit's sky130_fd_sc_hd cell netlists. Each instance takes
its pin order from the cell's own .subckt line in the kit's file, and its
well and supply pins from the subcircuit's two rails (VPWR and VPB to
VPWR, VGND and VNB to VGND).

The kit's cell netlists carry no junction areas or perimeters. With
W x 0.29 um added to every device, the state machine's current at ff_hot
rose by 1.1%, so they are used as they are.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from measure.wave import MeasureError

KIT_FILE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
RAILS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)|(\S))")
DIRECTIONS = ("input", "output", "inout")


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)        # (name, direction, bit indices or None)
    wires: dict = field(default_factory=dict)        # name -> bit indices or None
    instances: list = field(default_factory=list)    # (cell, name, {pin: net or None})
    assigns: list = field(default_factory=list)      # (net, net)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root) / KIT_FILE


def read_subcircuits(path):
    """{name: (ports, text)} of every .subckt in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current:
                raise MeasureError(f"{path}:{number}: .subckt {current[0]} has no .ends")
            if len(words) < 3 or any("=" in word for word in words[1:]):
                raise MeasureError(f"{path}:{number}: garbled line {line.strip()!r}")
            current = (words[1], words[2:], [line])
        elif current:
            current[2].append(line)
            if keyword == ".ends":
                name, ports, text = current
                if name in found:
                    raise MeasureError(f"{path}: .subckt {name} is defined twice")
                found[name] = (ports, "\n".join(text))
                current = None
        elif keyword == ".ends":
            raise MeasureError(f"{path}:{number}: .ends outside a .subckt")
    if current:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    if not found:
        raise MeasureError(f"{path}: no .subckt")
    return found


def read_liberty(path):
    """{cell: (output pins, whether it holds state)} from a Liberty file.
    An instance may leave an output pin unconnected."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cells, cell, pin = {}, None, None
    for line in path.read_text(errors="replace").splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line):
            cell, pin = match[1], None
            cells[cell] = (set(), [False])
        elif not cell:
            continue
        elif match := re.match(r'\s*pin\s*\(\s*"?([\w$]+)"?\s*\)', line):
            pin = match[1]
        elif pin and (match := re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)):
            if match[1] == "output":
                cells[cell][0].add(pin)
            pin = None
        elif re.match(r"\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", line):
            cells[cell][1][0] = True
    if not cells:
        raise MeasureError(f"{path}: no cell")
    return {name: (outputs, storage[0]) for name, (outputs, storage) in cells.items()}


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"(?m)//.*$", "", text)
    found = []
    for match in TOKEN.finditer(text):
        escaped, word, number, mark = match.groups()
        if escaped:
            found.append(escaped)
        elif mark in ("`", "#"):
            raise MeasureError(f"{source}: unsupported Verilog {mark!r}")
        else:
            found.append(word or number or mark)
    return found


class Parser:
    def __init__(self, text, source):
        self.words = tokens(text, source)
        self.place = 0
        self.source = source

    def peek(self):
        return self.words[self.place] if self.place < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None or (expected is not None and word != expected):
            raise MeasureError(f"{self.source}: expected {expected or 'more'} but found "
                               f"{word or 'the end'} near {' '.join(self.words[max(0, self.place - 6):self.place])!r}")
        self.place += 1
        return word

    def name(self):
        word = self.take()
        if not re.match(r"[A-Za-z_\\]", word):
            raise MeasureError(f"{self.source}: expected a name but found {word!r}")
        return word

    def integer(self):
        word = self.take()
        if not word.isdigit():
            raise MeasureError(f"{self.source}: expected a number but found {word!r}")
        return int(word)

    def bits(self):
        """Indices of a range such as [15:0], in its written order."""
        if self.peek() != "[":
            return None
        self.take("[")
        left = self.integer()
        self.take(":")
        right = self.integer()
        self.take("]")
        step = -1 if left > right else 1
        return list(range(left, right + step, step))

    def net(self):
        """A one-bit net: NAME, NAME[INDEX] or a one-bit constant."""
        word = self.take()
        if constant := re.fullmatch(r"1'[bBhHdD]([01])", word):
            return constant[1]
        if not re.match(r"[A-Za-z_\\]", word):
            raise MeasureError(f"{self.source}: expected a one-bit net but found {word!r}")
        if self.peek() == "[":
            self.take("[")
            index = self.integer()
            self.take("]")
            return f"{word}[{index}]"
        return word


def read_verilog(text, source="netlist"):
    """The one module of a mapped netlist."""
    parser = Parser(text, source)
    parser.take("module")
    module = Module(parser.name())
    order = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            order.append(parser.name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    declared = {}
    while (word := parser.peek()) != "endmodule":
        if word is None:
            raise MeasureError(f"{source}: no endmodule")
        if word in DIRECTIONS + ("wire",):
            parser.take()
            bits = parser.bits()
            while True:
                name = parser.name()
                if word == "wire":
                    module.wires[name] = bits
                else:
                    declared[name] = (word, bits)
                if parser.take() == ";":
                    break
        elif word == "assign":
            parser.take()
            left = parser.net()
            parser.take("=")
            module.assigns.append((left, parser.net()))
            parser.take(";")
        else:
            cell, name = parser.name(), parser.name()
            pins = {}
            parser.take("(")
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = None if parser.peek() == ")" else parser.net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, name, pins))
    parser.take("endmodule")
    if parser.peek() is not None:
        raise MeasureError(f"{source}: more than one module")

    missing = [name for name in order if name not in declared]
    if missing:
        raise MeasureError(f"{source}: port {missing[0]} has no direction")
    module.ports = [(name, *declared[name]) for name in order]
    return module


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def port_bits(module):
    """(direction, net) of every port bit in port order."""
    return [(direction, name if bits is None else f"{name}[{index}]")
            for name, direction, bits in module.ports for index in (bits or [None])]


def node(net):
    return re.sub(r"\W", "_", net.replace("[", "_").replace("]", ""))


@dataclass
class Netlist:
    text: str
    ports: list          # SPICE ports less VPWR and VGND
    nodes: dict          # Verilog net -> SPICE node inside the subcircuit
    stored: list         # Verilog nets on the outputs of flops and latches


def spice_netlist(module, kit, liberty):
    """The kit subcircuits that the module uses and one .subckt of the
    module, whose ports are its port bits and then VPWR and VGND. liberty
    is read_liberty() of the mapping Liberty."""
    ports = [net for _, net in port_bits(module)]

    # Aliases from assign, kept under a port's name where there is one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.assigns:
        first, second = sorted((root(left), root(right)),
                               key=lambda net: (net not in CONSTANTS, net not in ports))
        if first in CONSTANTS and second in CONSTANTS and first != second:
            raise MeasureError(f"assign ties {left} to {right}, 0 to 1")
        parent[second] = first

    names = {"VPWR": "VPWR", "VGND": "VGND"}
    nodes = {}

    def claim(net):
        text = node(net)
        if names.setdefault(text, net) != net:
            raise MeasureError(f"nets {names[text]} and {net} both become SPICE node {text}")
        return text

    def spice_node(net):
        top = root(net)
        nodes[net] = CONSTANTS[top] if top in CONSTANTS else claim(top)
        return nodes[net]

    # Ports joined to another port or a constant go through 0 V sources
    lines = [f".subckt {module.name} {' '.join(claim(net) for net in ports)} VPWR VGND"]
    lines += [f"V{node(net)}_alias {spice_node(net)} {node(net)} 0" for net in ports if root(net) != net]
    for net in ports:
        spice_node(net)

    used, stored = {}, []
    for cell, name, pins in module.instances:
        if cell not in kit:
            raise MeasureError(f"cell {cell} of instance {name} is not in the kit's netlists")
        if cell not in liberty:
            raise MeasureError(f"cell {cell} of instance {name} is not in the Liberty")
        cell_ports, text = kit[cell]
        outputs, storage = liberty[cell]
        extra = [pin for pin in pins if pin not in cell_ports or pin in RAILS]
        if extra:
            raise MeasureError(f"instance {name} connects pin {extra[0]}, which is no signal pin of {cell}")
        connections = []
        for pin in cell_ports:
            if pin in RAILS:
                connections.append(RAILS[pin])
            elif pins.get(pin) is not None:
                connections.append(spice_node(pins[pin]))
                if storage and pin in outputs:
                    stored.append(pins[pin])
            elif pin in outputs:
                connections.append(claim(f"{name}_{pin}_open"))
            else:
                raise MeasureError(f"input {pin} of instance {name} ({cell}) is not connected")
        lines.append(f"X{node(name)} {' '.join(connections)} {cell}")
        used[cell] = text
    lines.append(f".ends {module.name}")
    text = "\n\n".join([*used.values(), "\n".join(lines)]) + "\n"
    return Netlist(text, [node(net) for net in ports], nodes, stored)


def write_spice(verilog, output, liberty, kit=None):
    """Convert a Yosys netlist file mapped on the given Liberty; returns
    the module and its Netlist."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise MeasureError(f"{verilog}: no such file")
    module = read_verilog(verilog.read_text(errors="replace"), str(verilog))
    netlist = spice_netlist(module, read_subcircuits(kit or kit_file()), read_liberty(liberty))
    Path(output).write_text(f"* {module.name} on the kit's cells, from {verilog.name}\n\n{netlist.text}")
    return module, netlist
