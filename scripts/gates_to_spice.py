#!/usr/bin/env python3
"""Turn the Yosys netlist of rutile_sar into the sar_gates SPICE subcircuit.

The cell subcircuits used are copied from the kit SPICE into the output, so a
bench needs only the transistor models beside it.
"""

import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


def rutile_port_map():
    """SPICE port names of sar_gates in order, with the Verilog bit of each."""
    ports = [("CLKL", "clk"), ("RST_N", "rst_n"), ("COMP", "comp"),
             ("SAMPLE", "sample"), ("CAL", "cal"), ("LATCH_EN", "latch_en")]
    ports += [(f"UP{k}", f"dac_up[{k}]") for k in range(8, -1, -1)]
    ports += [(f"DN{k}", f"dac_dn[{k}]") for k in range(8, -1, -1)]
    ports += [(f"T{k}", f"trim[{k}]") for k in range(5, -1, -1)]
    ports += [(f"D{k}", f"data[{k}]") for k in range(9, -1, -1)]
    ports += [("DVALID", "dvalid"), ("DONE", "done")]
    return ports


class NetlistError(Exception):
    pass


# KIT SPICE

def read_kit_cells(text):
    """Map each .subckt of the kit SPICE to its pin list and its body."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("kit SPICE: .subckt without a name")
            current = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[current] = {"pins": pins, "body": [line]}
        elif current is not None:
            cells[current]["body"].append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise NetlistError(f"kit SPICE: {current} has no .ends")
    if not cells:
        raise NetlistError("kit SPICE holds no .subckt")
    return cells


# VERILOG NETLIST

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+ | \d+)
  | (?P<name>[A-Za-z_$][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};,.:=])
  | (?P<other>\S)
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "other":
            raise NetlistError(f"unexpected character {value!r} in netlist")
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends early")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def skip_statement(self):
        while self.take()[1] != ";":
            pass

    def net(self):
        """One bit: a name, a bit select, a constant or nothing."""
        kind, value = self.take()
        if kind == "number":
            bits = re.sub(r"^\d*'[bB]", "", value)
            if bits in ("0", "1"):
                return "1'b" + bits
            raise NetlistError(f"unsupported constant {value!r}")
        if kind != "name":
            raise NetlistError(f"expected a net, found {value!r}")
        if self.peek() == "[":
            self.take("[")
            index_kind, index = self.take()
            if index_kind != "number" or self.peek() == ":":
                raise NetlistError(f"unsupported select on {value!r}")
            self.take("]")
            return f"{value}[{int(index)}]"
        return value

    def declaration_ranges(self):
        """Skip an optional [msb:lsb] and return the bit indices or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take()[1])
        self.take(":")
        lsb = int(self.take()[1])
        self.take("]")
        step = 1 if lsb >= msb else -1
        return list(range(msb, lsb + step, step))

    def top_module(self, top):
        modules = {}
        while self.peek() is not None:
            self.take("module")
            name = self.name()
            modules[name] = self.module_body()
        if not modules:
            raise NetlistError("no module in netlist")
        if top not in modules:
            raise NetlistError(f"module {top} not in netlist")
        return modules[top]

    def module_body(self):
        ports = []
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                ports.append(self.name())
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        body = {"ports": ports, "directions": {}, "instances": [], "assigns": []}
        while True:
            word = self.peek()
            if word is None:
                raise NetlistError("module has no endmodule")
            if word == "endmodule":
                self.take()
                return body
            if word in ("input", "output", "inout"):
                self.take()
                bits = self.declaration_ranges()
                while True:
                    net = self.name()
                    names = [net] if bits is None else [f"{net}[{b}]" for b in bits]
                    for bit_name in names:
                        body["directions"][bit_name] = word
                    if self.peek() != ",":
                        break
                    self.take(",")
                self.take(";")
            elif word in ("wire", "reg", "supply0", "supply1"):
                self.skip_statement()
            elif word == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                body["assigns"].append((left, right))
            else:
                body["instances"].append(self.instance())

    def instance(self):
        cell = self.name()
        if self.peek() == "#":
            raise NetlistError(f"parameterised instance of {cell}")
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            pins[pin] = None if self.peek() == ")" else self.net()
            self.take(")")
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                raise NetlistError(f"bad pin list on {name}")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins}


def bit_name(verilog_port):
    """Yosys splitnets writes dac_up[3] as dac_up_3."""
    return re.sub(r"\[(\d+)\]$", r"_\1", verilog_port)


# CONVERSION

class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(netlist_text, kit_text, port_map, subckt="sar_gates", top="rutile_sar"):
    cells = read_kit_cells(kit_text)
    module = Parser(tokenize(netlist_text)).top_module(top)

    nets = Nets()
    for left, right in module["assigns"]:
        nets.join(left, right)

    # Ports of the subcircuit, with either Verilog spelling of a bus bit
    node_of = {nets.find("1'b0"): "VSS", nets.find("1'b1"): "VDD"}
    declared = module["directions"]
    for spice_name, verilog_bit in port_map:
        candidates = [verilog_bit, bit_name(verilog_bit)]
        found = [c for c in candidates if c in declared]
        if not found:
            raise NetlistError(f"port {verilog_bit} missing from module {top}")
        root = nets.find(found[0])
        if root in node_of:
            raise NetlistError(f"port {verilog_bit} is shorted to {node_of[root]}")
        node_of[root] = spice_name
    extra = set(declared) - {c for _, v in port_map for c in (v, bit_name(v))}
    if extra:
        raise NetlistError(f"module ports not in the port map: {sorted(extra)}")

    used = set(node_of.values())

    def node(net):
        root = nets.find(net)
        if root not in node_of:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", root)
            candidate, suffix = base, 1
            while candidate in used:
                suffix += 1
                candidate = f"{base}_{suffix}"
            node_of[root] = candidate
            used.add(candidate)
        return node_of[root]

    # Instances
    lines = []
    used_cells = []
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise NetlistError(f"cell {cell} ({instance['name']}) is not in the kit SPICE")
        kit_pins = cells[cell]["pins"]
        unknown = set(instance["pins"]) - set(kit_pins)
        if unknown:
            raise NetlistError(f"{instance['name']}: pins {sorted(unknown)} not on {cell}")
        connections = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif instance["pins"].get(pin) is not None:
                connections.append(node(instance["pins"][pin]))
            elif pin in OUTPUT_PINS:
                connections.append(node(f"{instance['name']}.{pin}"))
            else:
                raise NetlistError(f"{instance['name']}: input {pin} of {cell} is not connected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])
        lines.append(f"X{label} {' '.join(connections)} {cell}")
        if cell not in used_cells:
            used_cells.append(cell)
    if not lines:
        raise NetlistError(f"module {top} has no cell instances")

    names = [spice_name for spice_name, _ in port_map] + ["VDD", "VSS"]
    header = [f".subckt {subckt} " + " ".join(names[:12])]
    header += ["+ " + " ".join(names[i:i + 12]) for i in range(12, len(names), 12)]

    out = header + lines + [f".ends {subckt}", ""]
    for cell in sorted(used_cells):
        out += cells[cell]["body"] + [""]
    return "\n".join(out)


def extract_cells(kit_text, names):
    """The named kit cells alone, for benches that place a few drivers by hand."""
    if not names:
        raise NetlistError("no cell named")
    cells = read_kit_cells(kit_text)
    out = []
    for name in names:
        if name not in cells:
            raise NetlistError(f"cell {name} is not in the kit SPICE")
        out += cells[name]["body"] + [""]
    return "\n".join(out)


def cells_main(argv):
    parser = argparse.ArgumentParser(description="Copy named cells out of the kit SPICE.")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("cells", nargs="+", help="full cell names")
    args = parser.parse_args(argv)
    try:
        with open(args.kit_spice) as handle:
            text = extract_cells(handle.read(), args.cells)
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "cells":
        return cells_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys netlist (write_verilog -noattr)")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--subckt", default="sar_gates")
    parser.add_argument("--top", default="rutile_sar")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist_text = handle.read()
        with open(args.kit_spice) as handle:
            kit_text = handle.read()
        text = convert(netlist_text, kit_text, rutile_port_map(), args.subckt, args.top)
    except (OSError, NetlistError, ValueError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
