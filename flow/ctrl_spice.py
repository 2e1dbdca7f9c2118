#!/usr/bin/env python3
import argparse
import os
import re
import sys

PORTS = ["clk", "reset_n", "load", "b_in0", "b_in1", "b_in2", "b_in3", "b0", "b1", "b2", "b3", "vdd", "vss"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}\s*(?:\[\d+\])?|1'[bh][01])"


class NetlistError(Exception):
    pass


def cell_pins(spice_text):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def cell_definitions(spice_text, names):
    """The kit's own .subckt blocks of the named cells, so the written netlist stands alone."""
    blocks = {}
    current = None
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] in names:
            current = [line]
            blocks[fields[1]] = current
        elif current is not None:
            current.append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise NetlistError(f"no definition of {' '.join(missing)} in the kit's netlist")
    return "\n".join("\n".join(blocks[name]) for name in sorted(names))


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bare(name):
    """A net's name as written, without the escape and with no space."""
    name = re.sub(r"\s+", "", name)
    return name[1:] if name.startswith("\\") else name


def parse_verilog(text, top):
    """Port bits of the top module, its instances as (type, name, {pin: net}) and its assigns as (left, right)."""
    text = strip_comments(text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, flags=re.S)
    if module is None:
        raise NetlistError(f"module {top} not found")

    ports = []
    instances = []
    assigns = []
    for statement in module.group(1).split(";")[1:]:
        statement = statement.strip()
        if not statement or re.match(r"wire\b", statement):
            continue

        declaration = re.fullmatch(r"(?:input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([\w\s,]+)", statement)
        if declaration:
            for name in declaration.group(3).replace(",", " ").split():
                if declaration.group(1) is None:
                    ports.append(name)
                else:
                    high, low = int(declaration.group(1)), int(declaration.group(2))
                    ports += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
            continue

        assign = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", statement)
        if assign:
            assigns.append((bare(assign.group(1)), bare(assign.group(2))))
            continue

        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if instance is None:
            raise NetlistError(f"statement not understood: {statement[:80]}")
        body = instance.group(3).strip()
        if body and not re.fullmatch(r"\.\w+\s*\([^()]*\)(\s*,\s*\.\w+\s*\([^()]*\))*", body):
            raise NetlistError(f"{bare(instance.group(2))}: connections not understood: {body[:80]}")
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            net = net.strip()
            if net and not re.fullmatch(NET, net):
                raise NetlistError(f"{bare(instance.group(2))}.{pin}: connection not understood: {net}")
            connections[pin] = bare(net) if net else ""
        instances.append((instance.group(1), bare(instance.group(2)), connections))

    if not instances:
        raise NetlistError(f"module {top} has no cells")
    return ports, instances, assigns


def port_names(ports):
    """b_in[2] is b_in2 in the subcircuit; the module must have exactly its ports."""
    names = {port: re.sub(r"\[(\d+)\]$", r"\1", port) for port in ports}
    expected = [port for port in PORTS if port not in SUPPLY_PINS.values()]
    if sorted(names.values()) != sorted(expected):
        raise NetlistError(f"module ports {' '.join(ports)} are not {' '.join(expected)}")
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def classes(assigns):
    """Nets that assigns join, each mapped to the first net of its group."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for left, right in assigns:
        parent[root(left)] = root(right)
    return {net: root(net) for net in parent}


def write_subcircuit(ports, instances, assigns, pins, source):
    port_of = port_names(ports)
    group = classes(assigns)
    members = {}
    for net, head in group.items():
        members.setdefault(head, []).append(net)

    # a group takes a rail's name, else its first port's, else its own
    names = {}
    ties = []
    for head, nets in members.items():
        rails = {CONSTANTS[net] for net in nets if net in CONSTANTS}
        ports = sorted(port_of[net] for net in nets if net in port_of)
        if len(rails) > 1:
            raise NetlistError(f"{head} is tied to both rails")
        name = rails.pop() if rails else ports[0] if ports else "n_" + spice_name(head)
        for port in ports:
            if port != name:
                ties.append(f"v{port}_tie {port} {name} 0")
        names[head] = name

    # internal nets must stay apart once their names are made plain
    internal = {}

    def node(net):
        if net in group:
            return names[group[net]]
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in port_of:
            return port_of[net]
        name = "n_" + spice_name(net)
        if internal.setdefault(name, net) != net:
            raise NetlistError(f"nets {internal[name]} and {net} both become {name}")
        return name

    lines = []
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's netlist")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        order = []
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                order.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                order.append(node(connections[pin]))
            else:
                # an open pin gets a net of its own, so it can only be an output
                order.append(f"n_{spice_name(instance)}_{pin.lower()}_open")
        lines.append(f"x{spice_name(instance)} {' '.join(order)} {cell}")

    instance_names = [line.split()[0] for line in lines]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances map to one name")

    # every port but the rails must reach a cell
    used = {word for line in lines + ties for word in line.split()[1:-1]}
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports not connected to any cell: {' '.join(missing)}")

    header = [
        f"* generated by flow/ctrl_spice.py from {source}",
        f".subckt vco_ctrl {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + ties + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description="transistor-level subcircuit of vco_ctrl from its cell netlist")
    parser.add_argument("netlist", help="structural verilog from yosys or openroad")
    parser.add_argument("output", help="spice file to write")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--top", default="vco_ctrl")
    arguments = parser.parse_args()

    try:
        with open(arguments.cells) as handle:
            cells = handle.read()
        pins = cell_pins(cells)
        with open(arguments.netlist) as handle:
            ports, instances, assigns = parse_verilog(handle.read(), arguments.top)
        text = write_subcircuit(ports, instances, assigns, pins, os.path.basename(arguments.netlist))
        text += "\n* the kit's cells that it uses\n" + cell_definitions(cells, {cell for cell, _, _ in instances}) + "\n"
    except (OSError, NetlistError) as error:
        sys.exit(f"ctrl_spice: {error}")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"ctrl_spice: {len(instances)} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
