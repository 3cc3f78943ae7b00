# Routed netlist to kit cells

import re
import sys
from pathlib import Path

PORTS = ("clk", "en", "trip", "pump_en", "ready", "fault", "boost")
SUBCIRCUIT = "korlin_sequencer"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}
PHYSICAL_ONLY = re.compile(r"^sky130_fd_sc_hd__(tapvpwrvgnd|fill)_\d+$")

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"
INSTANCE = re.compile(rf"^\s*(sky130_fd_sc_hd__\w+)\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER}|\d+'[bh][01])?\s*\)")
PIN = re.compile(r"(?:^|[\s,(])\.\w+\s*\(")
ASSIGN = re.compile(rf"^\s*assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|\d+'[bh][01])\s*$")


class NetlistError(Exception):
    pass


def read_cell_pins(text):
    """Pin order of every subcircuit in the kit's SPICE."""
    pins = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt in the cell SPICE")
    return pins


def cell_definitions(text, cells):
    """The kit's subcircuit of each cell, in the order given."""
    blocks = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2:
            name = words[1]
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    missing = [cell for cell in cells if cell not in blocks]
    if missing:
        raise NetlistError(f"no subcircuit for {', '.join(missing)} in the cell SPICE")
    unended = [cell for cell in cells if not blocks[cell][-1].split()[0].lower() == ".ends"]
    if unended:
        raise NetlistError(f"the subcircuit of {', '.join(unended)} has no .ends")
    return "\n".join("\n".join(blocks[cell]) for cell in cells) + "\n"


def used_cells(text):
    """Cells that the converted subcircuit instantiates, sorted."""
    return sorted({line.split()[-1] for line in text.splitlines() if line.startswith("X")})


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def module_ports(text, module=SUBCIRCUIT):
    """Ports of the routed module in the order of its port list."""
    header = re.search(rf"\bmodule\s+{module}\s*\(([^)]*)\)\s*;", strip_comments(text))
    if header is None:
        raise NetlistError(f"no module {module} with a port list")
    ports = [port.strip() for port in header.group(1).split(",")]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"the routed module's ports {ports} are not {list(PORTS)}")
    return ports


def read_verilog(text, module=SUBCIRCUIT):
    """Instances (cell, name, {pin: net}) and aliases of one flat module."""
    body = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", strip_comments(text), re.S)
    if body is None:
        raise NetlistError(f"no module {module}")
    statements = body.group(1).split(";")[1:]
    instances, aliases = [], []
    for statement in statements:
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire", "supply0", "supply1"):
            continue
        match = ASSIGN.match(statement)
        if match:
            aliases.append((match.group(1), match.group(2)))
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unreadable statement: {' '.join(statement.split())[:80]}")
        cell, name, connections = match.groups()
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            pins[pin] = net or None
        # a pin's dot follows a bracket, a comma or a space; a dot inside an
        # escaped name, such as a flattened port, follows a name character
        if len(PIN.findall(connections)) != len(pins):
            raise NetlistError(f"unreadable connections on {name}")
        instances.append((cell, name, pins))
    if not instances:
        raise NetlistError(f"module {module} holds no cell")
    return instances, aliases


def spice_name(name):
    name = name.lstrip("\\").strip()
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog_text, spice_text):
    """SPICE subcircuit of kit cell instances, without tap and fill cells."""
    pins_of = read_cell_pins(spice_text)
    module_ports(verilog_text)
    instances, aliases = read_verilog(verilog_text)

    # resolve aliases and constants
    parent = {}
    ties = []

    def find(net):
        while net in parent:
            net = parent[net]
        return net

    def fixed(net):
        return net in PORTS or net in CONSTANTS

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue

        # Tie two ports, or a port and a supply, through a 0 V source,
        # because SPICE can't give one node two names.
        if fixed(left) and fixed(right):
            ties.append((left, right))
        elif fixed(right):
            parent[left] = right
        else:
            parent[right] = left

    names = {}

    def net_name(net):
        net = find(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in PORTS:
            return net
        if net not in names:
            name = "n_" + spice_name(net)
            while name in names.values():
                name += "_"
            names[net] = name
        return names[net]

    lines = [f".subckt {SUBCIRCUIT} {' '.join(PORTS)} VDD VSS"]
    used = set()
    skipped = 0
    for cell, name, pins in instances:
        if PHYSICAL_ONLY.match(cell):
            skipped += 1
            continue
        if cell not in pins_of:
            raise NetlistError(f"cell {cell} of {name} is not in the kit SPICE")
        instance = "X" + spice_name(name)
        while instance in used:
            instance += "_"
        used.add(instance)

        nodes = []
        for pin in pins_of[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nodes.append(net_name(pins[pin]))
            else:
                nodes.append(f"nc_{spice_name(name)}_{pin}")
        unknown = set(pins) - set(pins_of[cell])
        if unknown:
            raise NetlistError(f"{name} connects pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    for index, (left, right) in enumerate(ties):
        lines.append(f"Vtie{index} {net_name(left)} {net_name(right)} 0")
    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n", len(used), skipped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m sequencer.netlist NETLIST.v CELLS.spice OUTPUT.spice", file=sys.stderr)
        return 2
    verilog, cells, output = map(Path, argv)
    try:
        cell_text = cells.read_text()
        text, count, skipped = convert(verilog.read_text(), cell_text)
        kinds = used_cells(text)
        definitions = cell_definitions(cell_text, kinds)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    # Copy the kit's transistor netlist of each used cell, so that a deck needs this file alone.
    header = (f"* {SUBCIRCUIT}, routed, in sky130_fd_sc_hd cells\n"
              f"* Generated by sequencer.netlist from {verilog.name} and the kit's {cells.name}.\n")
    output.write_text(header + text + f"\n* kit cells\n{definitions}")
    print(f"netlist: {count} cells of {len(kinds)} kinds into {output}, {skipped} tap and fill cells left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
