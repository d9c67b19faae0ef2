#!/usr/bin/env python3
"""Check the domino connectivity rules on a structural netlist of omber12t cells."""

import argparse
import re
import sys
from collections import deque
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent


class Cell(NamedTuple):
    kind: str
    pins: dict


# Pin roles:
#   clock       the cell's CLK
#   domino_in   must come straight from a domino output or a tile input declared
#               low while CLK is low
#   config      address or configuration pin, which no domino output may reach
#   input       any other input
#   domino_out  low while CLK is low, rising at most once while CLK is high
#   output      static output
#   supply      VPWR and VGND
#
# Cell kinds, which decide how a signal passes from inputs to outputs:
#   static      every input reaches every output
#   latch       D and GATE reach Q and Q_N (the latch may be transparent)
#   footerless  domino cell with no clocked foot; domino_in pins reach the outputs,
#               and a loop of such cells alone never precharges
#   clocked     no input reaches an output within the cycle, so a loop through
#               it is broken
SUPPLY = {"VPWR": "supply", "VGND": "supply"}
CELLS = {
    "omber12t__inv_1": Cell("static", {"A": "input", "Y": "output", **SUPPLY}),
    "omber12t__cfglatch_1": Cell("latch", {"D": "config", "GATE": "config", "Q": "output", "Q_N": "output",
                                           **SUPPLY}),
    "omber12t__dmux4_1": Cell("footerless", {
        "CLK": "clock",
        "D0": "domino_in", "D1": "domino_in", "D2": "domino_in", "D3": "domino_in",
        "S0": "config", "S0_N": "config", "S1": "config", "S1_N": "config",
        "Y": "domino_out", **SUPPLY}),
}
KINDS = ("static", "latch", "footerless", "clocked")
INPUT_ROLES = ("clock", "domino_in", "config", "input")
OUTPUT_ROLES = ("domino_out", "output")
DIRECTIONS = ("input", "output", "inout")


class NetlistError(Exception):
    pass


# Verilog subset: one module with an ANSI port list, wire declarations and
# instances of our cells connected by name to single bits
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|/\*.*)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<symbol>[()\[\]:;,.])
""", re.VERBOSE | re.DOTALL)


class Token(NamedTuple):
    kind: str
    text: str
    line: int


def tokens(text):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "comment" and match.group().startswith("/*") and not match.group().endswith("*/"):
            raise NetlistError(f"line {line}: comment is not closed")
        if kind not in ("space", "comment"):
            yield Token(kind, match.group(), line)
        line += match.group().count("\n")
        position = match.end()


class Instance(NamedTuple):
    name: str
    cell: str
    pins: dict
    line: int


class Netlist(NamedTuple):
    module: str
    ports: dict
    nets: set
    instances: dict


class Parser:
    def __init__(self, text):
        self.source = tokens(text)
        self.tokens = []
        self.index = 0

    def peek(self):
        while self.index >= len(self.tokens):
            token = next(self.source, None)
            if token is None:
                return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)
            self.tokens.append(token)
        return self.tokens[self.index]

    def take(self, text=None, kind=None, what=None):
        token = self.peek()
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind) \
                or token.kind == "end":
            raise NetlistError(f"line {token.line}: expected {what or repr(text)}, found '{token.text}'")
        self.index += 1
        return token

    def accept(self, text):
        if self.peek().text == text and self.peek().kind != "end":
            self.index += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return None
        first = int(self.take(kind="number", what="a bit index").text)
        self.take(":")
        second = int(self.take(kind="number", what="a bit index").text)
        self.take("]")
        return min(first, second), max(first, second)

    def declare(self, name, bits, declared):
        if name.text in declared:
            raise NetlistError(f"line {name.line}: '{name.text}' is declared twice")
        declared[name.text] = bits

    def module(self):
        self.take("module")
        module = self.take(kind="name", what="a module name").text
        ports = {}
        widths = {}

        # ANSI port list
        self.take("(")
        direction = None
        bits = None
        if not self.accept(")"):
            while True:
                if self.peek().text in DIRECTIONS:
                    direction = self.take().text
                    self.accept("wire")
                    bits = self.range()
                elif direction is None:
                    raise NetlistError(f"line {self.peek().line}: port '{self.peek().text}' has no direction "
                                       "(only ANSI port lists are read)")
                name = self.take(kind="name", what="a port name")
                self.declare(name, bits, widths)
                ports[name.text] = direction
                if self.accept(")"):
                    break
                self.take(",", what="',' or ')'")
        self.take(";")

        # wires and instances
        instances = {}
        while not self.accept("endmodule"):
            token = self.take(kind="name", what="'wire', an instance or 'endmodule'")
            if token.text == "wire":
                bits = self.range()
                while True:
                    self.declare(self.take(kind="name", what="a wire name"), bits, widths)
                    if self.accept(";"):
                        break
                    self.take(",", what="',' or ';'")
            elif token.text in ("module", "assign", "input", "output", "inout", "reg", "parameter", "always",
                                "generate"):
                raise NetlistError(f"line {token.line}: '{token.text}' is not read here")
            else:
                instance = self.instance(token, widths)
                if instance.name in instances:
                    raise NetlistError(f"line {instance.line}: instance '{instance.name}' is declared twice")
                instances[instance.name] = instance
        if self.peek().kind != "end":
            raise NetlistError(f"line {self.peek().line}: '{self.peek().text}' after endmodule "
                               "(one module a file)")

        nets = set()
        for name, bits in widths.items():
            nets |= {name} if bits is None else {f"{name}[{bit}]" for bit in range(bits[0], bits[1] + 1)}
        port_bits = {}
        for name, direction in ports.items():
            bits = widths[name]
            for net in [name] if bits is None else [f"{name}[{bit}]" for bit in range(bits[0], bits[1] + 1)]:
                port_bits[net] = direction
        return Netlist(module, port_bits, nets, instances)

    def instance(self, cell, widths):
        if cell.text not in CELLS:
            raise NetlistError(f"line {cell.line}: unknown cell '{cell.text}'")
        name = self.take(kind="name", what="an instance name")
        known = CELLS[cell.text].pins
        pins = {}
        self.take("(", what="'(' (parameters are not read)")
        if not self.accept(")"):
            while True:
                self.take(".", what="'.PIN(net)' (only named connections are read)")
                pin = self.take(kind="name", what="a pin name")
                if pin.text not in known:
                    raise NetlistError(f"line {pin.line}: cell {cell.text} has no pin '{pin.text}' "
                                       f"(instance {name.text})")
                if pin.text in pins:
                    raise NetlistError(f"line {pin.line}: pin {pin.text} of {name.text} is connected twice")
                self.take("(")
                pins[pin.text] = None if self.peek().text == ")" else self.net(widths)
                self.take(")")
                if self.accept(")"):
                    break
                self.take(",", what="',' or ')'")
        self.take(";")
        return Instance(name.text, cell.text, pins, cell.line)

    def net(self, widths):
        name = self.take(kind="name", what="a net")
        if name.text not in widths:
            raise NetlistError(f"line {name.line}: net '{name.text}' is not declared")
        bits = widths[name.text]
        if not self.accept("["):
            if bits is not None:
                raise NetlistError(f"line {name.line}: '{name.text}' is {bits[1] - bits[0] + 1} bits wide, "
                                   "a pin takes one")
            return name.text
        bit = int(self.take(kind="number", what="a bit index").text)
        self.take("]", what="']' (part selects are not read)")
        if bits is None or not bits[0] <= bit <= bits[1]:
            raise NetlistError(f"line {name.line}: '{name.text}[{bit}]' is outside its declaration")
        return f"{name.text}[{bit}]"


def read_netlist(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read it ({error.strerror if isinstance(error, OSError) else error})")
    parser = Parser(text)
    if parser.peek().kind == "end":
        raise NetlistError("holds no module")
    return parser.module()


# Declaration: the tile inputs that are low while CLK is low, one port or port
# bit a line
DECLARED = re.compile(r"([A-Za-z_][A-Za-z0-9_$]*)(?:\[([0-9]+)\])?")


def read_declared(path, netlist):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read it ({error.strerror if isinstance(error, OSError) else error})")
    declared = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = DECLARED.fullmatch(line)
        if not match:
            raise NetlistError(f"line {number}: '{line}' is not a port or a port bit")
        name, bit = match.groups()
        nets = [name] if name in netlist.ports else \
            sorted(net for net in netlist.ports if net.startswith(f"{name}["))
        if bit is not None:
            nets = [net for net in nets if net == f"{name}[{bit}]"]
        if not nets:
            raise NetlistError(f"line {number}: {netlist.module} has no port '{line}'")
        for net in nets:
            if netlist.ports[net] != "input":
                raise NetlistError(f"line {number}: '{net}' is an {netlist.ports[net]}, not an input")
            if net in declared:
                raise NetlistError(f"line {number}: '{net}' is declared twice")
            declared.add(net)
    return declared


class Pin(NamedTuple):
    instance: str
    pin: str

    def __str__(self):
        return f"{self.instance}.{self.pin}"


class Graph:
    def __init__(self, netlist):
        self.netlist = netlist
        self.drivers = {}
        self.sinks = {}
        for instance in netlist.instances.values():
            for pin, net in instance.pins.items():
                role = CELLS[instance.cell].pins[pin]
                if net is None or role == "supply":
                    continue
                if role in OUTPUT_ROLES:
                    self.drivers.setdefault(net, []).append(Pin(instance.name, pin))
                else:
                    self.sinks.setdefault(net, []).append(Pin(instance.name, pin))

    def role(self, pin):
        return CELLS[self.netlist.instances[pin.instance].cell].pins[pin.pin]

    def cell(self, pin):
        return self.netlist.instances[pin.instance].cell

    def kind(self, name):
        return CELLS[self.netlist.instances[name].cell].kind

    def outputs(self, name):
        instance = self.netlist.instances[name]
        return [Pin(name, pin) for pin, net in sorted(instance.pins.items())
                if net is not None and CELLS[instance.cell].pins[pin] in OUTPUT_ROLES]

    def passes(self, pin):
        """Whether a signal on this input pin reaches the cell's outputs."""
        kind = self.kind(pin.instance)
        role = self.role(pin)
        if kind == "static":
            return role in INPUT_ROLES
        if kind == "latch":
            return role == "config"
        if kind == "footerless":
            return role == "domino_in"
        return False

    def source(self, net):
        """The one driver of a net: a Pin, a port name, or None."""
        drivers = self.drivers.get(net, [])
        if self.netlist.ports.get(net) in ("input", "inout"):
            drivers = [net] + drivers
        return drivers[0] if drivers else None


def structure(graph):
    problems = []
    for net in sorted(graph.netlist.nets):
        drivers = graph.drivers.get(net, [])
        if graph.netlist.ports.get(net) in ("input", "inout"):
            drivers = [f"tile port {net}"] + drivers
        if len(drivers) > 1:
            problems.append(f"net {net} has {len(drivers)} drivers: {', '.join(str(d) for d in drivers)}")
    for instance in graph.netlist.instances.values():
        for pin, role in CELLS[instance.cell].pins.items():
            if role not in INPUT_ROLES or role == "domino_in":
                continue
            net = instance.pins.get(pin)
            if net is None:
                problems.append(f"{instance.name}.{pin}: input pin is not connected")
            elif graph.source(net) is None:
                problems.append(f"{instance.name}.{pin}: input pin is on net {net}, which nothing drives")
    return problems


def static_path(graph, start):
    """Static cells from a net back to a domino output, if the net comes from one through them alone."""
    seen = set()
    queue = deque([(start, [])])
    while queue:
        net, cells = queue.popleft()
        driver = graph.source(net)
        if not isinstance(driver, Pin) or driver.instance in seen:
            continue
        seen.add(driver.instance)
        if graph.role(driver) == "domino_out":
            return driver, cells
        if graph.kind(driver.instance) != "static":
            continue
        instance = graph.netlist.instances[driver.instance]
        for pin, net_in in sorted(instance.pins.items()):
            if net_in is not None and graph.passes(Pin(driver.instance, pin)):
                queue.append((net_in, [driver.instance] + cells))
    return None, None


def domino_inputs(graph, declared):
    problems = []
    for instance in graph.netlist.instances.values():
        for pin, role in CELLS[instance.cell].pins.items():
            if role != "domino_in":
                continue
            where = f"{instance.name}.{pin}"
            net = instance.pins.get(pin)
            driver = None if net is None else graph.source(net)
            if net is None:
                problems.append(f"{where}: domino data pin is not connected")
            elif driver is None:
                problems.append(f"{where}: domino data pin is on net {net}, which nothing drives")
            elif isinstance(driver, str):
                if driver not in declared:
                    problems.append(f"{where}: domino data pin is driven by tile input {driver}, which is not "
                                    "declared low while CLK is low")
            elif graph.role(driver) != "domino_out":
                origin, cells = static_path(graph, net)
                through = "" if origin is None else \
                    f", which is domino output {origin} through {', '.join(cells)}"
                problems.append(f"{where}: domino data pin is driven by {driver} of {graph.cell(driver)}{through}; "
                                "it must come straight from a domino output or a declared tile input")
    return problems


def domino_reach(graph):
    """No domino output may reach an address or configuration pin, directly or through static cells."""
    problems = []
    reported = set()
    for instance in sorted(graph.netlist.instances.values(), key=lambda instance: instance.name):
        for start in graph.outputs(instance.name):
            if graph.role(start) != "domino_out":
                continue
            queue = deque([(instance.pins[start.pin], [])])
            seen = set()
            while queue:
                net, cells = queue.popleft()
                if net in seen:
                    continue
                seen.add(net)
                for sink in graph.sinks.get(net, []):
                    if graph.role(sink) == "config" and sink not in reported:
                        reported.add(sink)
                        through = f" through {', '.join(cells)}" if cells else ""
                        problems.append(f"{sink}: {graph.cell(sink)} address or configuration pin is reached by "
                                        f"domino output {start}{through}")
                    elif graph.kind(sink.instance) == "static" and graph.passes(sink):
                        for output in graph.outputs(sink.instance):
                            queue.append((graph.netlist.instances[sink.instance].pins[output.pin],
                                          cells + [sink.instance]))
    return problems


def footerless_loops(graph):
    """Loops that pass through a footerless cell and no clocked one."""
    names = sorted(graph.netlist.instances)
    edges = {name: [] for name in names}
    for name in names:
        for output in graph.outputs(name):
            for sink in graph.sinks.get(graph.netlist.instances[name].pins[output.pin], []):
                if graph.passes(sink):
                    edges[name].append((output, sink))

    # strongly connected components, iteratively (Tarjan)
    order = {}
    low = {}
    stack = []
    on_stack = set()
    components = []
    for root in names:
        if root in order:
            continue
        work = [(root, 0)]
        while work:
            name, position = work.pop()
            if position == 0:
                order[name] = low[name] = len(order)
                stack.append(name)
                on_stack.add(name)
            if position < len(edges[name]):
                work.append((name, position + 1))
                target = edges[name][position][1].instance
                if target not in order:
                    work.append((target, 0))
                elif target in on_stack:
                    low[name] = min(low[name], order[target])
                continue
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[name])
            if low[name] == order[name]:
                component = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    component.append(member)
                    if member == name:
                        break
                components.append(component)

    problems = []
    for component in components:
        members = set(component)
        footerless = sorted(name for name in component if graph.kind(name) == "footerless")
        looped = len(component) > 1 or any(sink.instance == component[0] for _, sink in edges[component[0]])
        if not footerless or not looped:
            continue

        # shortest loop through the first footerless member, for the message
        first = footerless[0]
        previous = {}
        queue = deque([first])
        closing = None
        while queue and closing is None:
            name = queue.popleft()
            for output, sink in edges[name]:
                if sink.instance == first:
                    closing = (output, sink)
                    break
                if sink.instance in members and sink.instance not in previous:
                    previous[sink.instance] = (output, sink)
                    queue.append(sink.instance)
        steps = [closing]
        while steps[0][0].instance != first:
            steps.insert(0, previous[steps[0][0].instance])
        path = ", ".join(f"{output} drives {sink}" for output, sink in steps)
        problems.append(f"{first}: footerless loop with no clocked cell: {path}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "tile" / "omber12t_tile.v",
                        help="structural Verilog netlist")
    parser.add_argument("--domino", type=Path,
                        help="tile inputs that are low while CLK is low, one port or port bit a line "
                             "(default: the netlist's name with .domino)")
    args = parser.parse_args()
    declaration = args.domino or args.netlist.with_suffix(".domino")

    try:
        netlist = read_netlist(args.netlist)
    except NetlistError as error:
        print(f"check_connectivity: {args.netlist}: {error}", file=sys.stderr)
        return 1
    try:
        declared = read_declared(declaration, netlist)
    except NetlistError as error:
        print(f"check_connectivity: {declaration}: {error}", file=sys.stderr)
        return 1

    graph = Graph(netlist)
    problems = structure(graph)
    if not problems:
        problems = domino_inputs(graph, declared) + domino_reach(graph) + footerless_loops(graph)
    if problems:
        for problem in problems:
            print(f"check_connectivity: {problem}", file=sys.stderr)
        return 1

    footerless = sum(graph.kind(name) == "footerless" for name in netlist.instances)
    data = sum(role == "domino_in" for instance in netlist.instances.values()
               for role in CELLS[instance.cell].pins.values())
    print(f"check_connectivity: {netlist.module} passes: {len(netlist.instances)} instances, "
          f"{footerless} footerless domino cells, {data} domino data pins, {len(declared)} declared inputs, "
          "no domino output on a configuration pin, no footerless loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
