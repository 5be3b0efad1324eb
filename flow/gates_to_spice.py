import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORT = re.compile(r"^\s*(input|output)\s+(\\?\w+)(?:\[(\d+)\])?\s*;", re.M)
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]*)\s*\)")


def kit_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt sky130_fd_sc_hd__"):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    return orders


def module_ports(text):
    """The module's name and its port bits in declaration order, a bus bit named as its bus with the index."""
    header = re.search(r"^module\s+(\w+)\s*\(", text, re.M)
    if not header:
        sys.exit("the netlist holds no module")
    ports = [f"{name.lstrip(chr(92))}{index or ''}" for _, name, index in PORT.findall(text)]
    if not ports:
        sys.exit("the module declares no ports")
    return header.group(1), ports


def node_name(net, ports):
    net = net.lstrip("\\").strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match and f"{match.group(1)}{match.group(2)}" in ports:
        return f"{match.group(1)}{match.group(2)}"
    if net in ports:
        return net
    return "n" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(verilog_path, spice_path, kit_spice_path):
    text = pathlib.Path(verilog_path).read_text()
    module, ports = module_ports(text)
    subckt = f"{module}_gates"
    orders = kit_pin_orders(kit_spice_path)
    body = text[text.index(");") + 2:]

    lines = []
    cells = {}
    seen_nodes = set()
    for cell, name, connections in INSTANCE.findall(body):
        if cell not in orders:
            sys.exit(f"cell {cell} is not in the kit's spice library")
        pins = dict(CONNECTION.findall(connections))
        for pin, net in pins.items():
            if not net or "'" in net:
                sys.exit(f"{name}.{pin} is tied to a constant or left empty: {net!r}")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(node_name(pins[pin], ports))
            else:
                nodes.append(f"nopen_{node_name(name, ports)[1:]}_{pin}")
        seen_nodes.update(nodes)
        lines.append(f"X{node_name(name, ports)[1:]} {' '.join(nodes)} {cell}")
        cells[cell] = cells.get(cell, 0) + 1

    if len(lines) != len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", body, re.M)):
        sys.exit("some cell instances were not parsed")
    missing = [port for port in ports if port not in seen_nodes]
    if missing:
        sys.exit(f"ports without a connection: {missing}")

    header = [
        f"* {subckt}: {module} synthesised to sky130_fd_sc_hd, {len(lines)} cells",
        f".subckt {subckt} {' '.join(ports + ['VDD', 'VSS'])}",
    ]
    pathlib.Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(spice_path).write_text("\n".join(header + lines + [f".ends {subckt}", ""]))
    return len(lines), cells


def main():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parser = argparse.ArgumentParser()
    parser.add_argument("--verilog", default=ROOT / "build/synth/funcal_ctrl_gates.v")
    parser.add_argument("--spice", default=ROOT / "build/synth/funcal_ctrl_gates.spice")
    parser.add_argument("--kit", default=kit)
    arguments = parser.parse_args()
    count, cells = convert(arguments.verilog, arguments.spice, arguments.kit)
    flops = sum(n for cell, n in cells.items() if "__df" in cell)
    clock_gates = sum(n for cell, n in cells.items() if "__dlclkp" in cell)
    latches = sum(n for cell, n in cells.items() if "__dl" in cell) - clock_gates
    print(f"cells = {count}")
    print(f"flops = {flops}")
    print(f"latches = {latches}")
    print(f"clock_gates = {clock_gates}")


if __name__ == "__main__":
    main()
