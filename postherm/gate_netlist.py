# gate netlist to SPICE

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERILOG = ROOT / "build/flow/results/ihp-sg13g2/postherm_cal/base/6_final.v"
OUTPUT = ROOT / "build/flow/postherm_cal_cells.spice"
SUBCKT = "postherm_cal_cells"
PORTS = ["clk", "rst_n", "cmp", "preset", "cal", "eq", "strobe"] + [f"therm[{bit}]" for bit in range(31)] + ["half", "done"]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}


def kit_spice():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValueError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cells(text):
    """Subcircuits of a cell library: name -> (ports, number of devices)."""
    cells = {}
    name = None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {fields[1]} opens inside {name}")
            name = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[name] = [ports, 0]
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            name = None
        elif name is not None and keyword[0] in "xmrcdlq":
            cells[name][1] += 1
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return {cell: (ports, devices) for cell, (ports, devices) in cells.items()}


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])"


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        return token[1:]
    return re.sub(r"\s+", "", token)


def read_verilog(text, top):
    """Ports, instances as (cell, name, {pin: net}) and assign pairs of a flat structural module."""
    body = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", strip_comments(text), re.DOTALL)
    if not body:
        raise ValueError(f"module {top} not found")
    statements = [statement.strip() for statement in body.group(1).split(";")]
    ports = {}
    instances = []
    aliases = []
    for statement in statements[1:]:
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", statement, re.DOTALL)
        if declaration:
            kind, _, high, low, names = declaration.groups()
            for name in re.split(r"\s*,\s*", names.strip()):
                if not re.fullmatch(IDENTIFIER, name):
                    raise ValueError(f"unread declaration: {statement}")
                if kind != "wire":
                    bits = range(min(int(low), int(high)), max(int(low), int(high)) + 1) if high else [None]
                    for bit in bits:
                        ports[name if bit is None else f"{name}[{bit}]"] = kind
            continue
        assign = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", statement)
        if assign:
            aliases.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.DOTALL)
        if not instance:
            raise ValueError(f"unread statement: {' '.join(statement.split())[:80]}")
        cell, name, connections = instance.groups()
        pins = {}
        for connection in re.split(r",(?=\s*\.)", connections.strip()):
            if not connection.strip():
                continue
            match = re.fullmatch(rf"\s*\.(\w+)\s*\(\s*({NET})?\s*\)\s*", connection)
            if not match:
                raise ValueError(f"unread connection of {name}: {connection.strip()}")
            pin, net = match.groups()
            if pin in pins:
                raise ValueError(f"pin {pin} of {name} connected twice")
            pins[pin] = net_name(net) if net else None
        instances.append((cell, net_name(name), pins))
    return ports, instances, aliases


def spice_name(name):
    if name in PORTS:
        return name.replace("[", "").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def write_netlist(verilog_text, cells, source, top="postherm_cal"):
    ports, instances, aliases = read_verilog(verilog_text, top)
    missing = [port for port in PORTS if port not in ports]
    extra = [port for port in ports if port not in PORTS]
    if missing or extra:
        raise ValueError(f"ports differ from the channel's: missing {missing}, extra {extra}")

    # Give nets joined by assign statements one name, a port's where there is one.
    representative = {}

    def find(net):
        while representative.get(net, net) != net:
            net = representative[net]
        return net

    for left, right in aliases:
        if left in CONSTANTS or right in CONSTANTS:
            raise ValueError(f"constant assigned without a tie cell: {left} = {right}")
        left, right = find(left), find(right)
        if left == right:
            continue
        if right in ports and left in ports:
            raise ValueError(f"ports {left} and {right} are joined")
        if right in ports:
            left, right = right, left
        representative[right] = left

    names = {}

    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        net = find(net)
        name = spice_name(net)
        if name.upper() in SUPPLIES:
            raise ValueError(f"net {net} would short a supply")
        if names.setdefault(name, net) != net:
            raise ValueError(f"nets {names[name]} and {net} both become {name}")
        return name

    lines = []
    skipped = {}
    used = set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise ValueError(f"cell {cell} of {name} is not in the cell library")
        cell_ports, devices = cells[cell]
        if devices == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        unknown = [pin for pin in pins if pin not in cell_ports]
        if unknown:
            raise ValueError(f"{name} ({cell}) has pins {unknown} that the cell does not")
        nodes = []
        for pin in cell_ports:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                nodes.append(f"open_{spice_name(name)}_{pin}")
            else:
                nodes.append(node(pins[pin]))
        instance = "X" + spice_name(name)
        if instance in used:
            raise ValueError(f"instance name {instance} repeats")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    connected = {node for line in lines for node in line.split()[1:-1]}
    floating = [port for port in PORTS if spice_name(port) not in connected]
    if floating:
        raise ValueError(f"ports reach no cell: {', '.join(floating)}")

    header = [
        f"* {SUBCKT}: generated by postherm/gate_netlist.py from {source}; do not edit",
        "* The cells are the kit's standard-cell subcircuits, which the including deck reads.",
    ]
    for cell, count in sorted(skipped.items()):
        header.append(f"* left out: {count} x {cell}, which has no devices")
    port_nodes = ["VDD", "VSS"] + [spice_name(port) for port in PORTS]
    body = [f".subckt {SUBCKT} {port_nodes[0]} {port_nodes[1]}"]
    for start in range(2, len(port_nodes), 12):
        body.append("+ " + " ".join(port_nodes[start:start + 12]))
    body += lines
    body.append(f".ends {SUBCKT}")
    return "\n".join(header + body) + "\n", len(lines), skipped


def main():
    parser = argparse.ArgumentParser(description="Write the routed gate netlist as a SPICE subcircuit.")
    parser.add_argument("--verilog", type=Path, default=VERILOG)
    parser.add_argument("--cells", type=Path, default=None, help="the kit's standard-cell SPICE")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    try:
        cells_path = arguments.cells or kit_spice()
        for path in (arguments.verilog, cells_path):
            if not path.is_file():
                raise ValueError(f"missing {path}")
        cells = read_cells(cells_path.read_text())
        text, count, skipped = write_netlist(arguments.verilog.read_text(), cells,
                                             os.path.relpath(arguments.verilog, ROOT))
    except ValueError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"gate_netlist: {count} cells written to {arguments.output}")
    for cell, number in sorted(skipped.items()):
        print(f"note: {number} x {cell} left out, because the cell has no devices")


if __name__ == "__main__":
    main()
