"""Join gate netlists into one top-level netlist wired as an RTL top module wires its instances."""

import argparse
import re
import sys
from pathlib import Path

RTL_MODULE = re.compile(r"^module\s+(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\);(.*?)^endmodule", re.S | re.M)
RTL_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$", re.M)
RTL_WIRE = re.compile(r"^\s*logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;", re.M)
RTL_INSTANCE = re.compile(r"^\s*(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*(\w+)\s*\(([^;]*?)\);", re.S | re.M)
RTL_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")

GATE_MODULE = re.compile(r"^module\s+(\w+)\s*\(", re.M)
GATE_PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)\s*;", re.M)
BIT_NAME = re.compile(r"\\(\w+)\[(\d+)\]")


class JoinError(Exception):
    pass


def width(msb, lsb):
    if msb is None or msb == "":
        return 1
    if int(lsb) != 0:
        raise JoinError(f"bus [{msb}:{lsb}] does not end at bit 0")
    return int(msb) + 1


def rtl_top(text, name):
    """The top module's ports, its internal nets and its instances with their connections."""
    for module, header, inside in RTL_MODULE.findall(text):
        if module != name:
            continue
        ports = {port: (direction, width(msb, lsb)) for direction, msb, lsb, port in RTL_PORT.findall(header)}
        wires = {wire: width(msb, lsb) for msb, lsb, wire in RTL_WIRE.findall(inside)}
        instances = []
        for cell, instance, connections in RTL_INSTANCE.findall(inside):
            pairs = RTL_CONNECTION.findall(connections)
            if not pairs:
                continue
            instances.append((cell, instance, dict(pairs)))
        if not ports or not instances:
            raise JoinError(f"module {name} has no ports or no instances")
        return ports, wires, instances
    raise JoinError(f"no module {name} in the rtl")


def gate_ports(text):
    """The netlist's module name and its ports as {name: (direction, width, split)}."""
    header = GATE_MODULE.search(text)
    if not header:
        raise JoinError("the netlist holds no module")
    ports = {}
    bits = {}
    for direction, msb, lsb, port in GATE_PORT.findall(text):
        bit = BIT_NAME.fullmatch(port)
        if bit:
            base, index = bit.group(1), int(bit.group(2))
            bits.setdefault(base, (direction, set()))
            if bits[base][0] != direction:
                raise JoinError(f"the bits of {base} are not all of one direction")
            bits[base][1].add(index)
        else:
            ports[port.lstrip("\\")] = (direction, width(msb, lsb), False)
    for base, (direction, indices) in bits.items():
        if indices != set(range(len(indices))):
            raise JoinError(f"the bits of {base} are not 0 to {len(indices) - 1}")
        if base in ports:
            raise JoinError(f"{base} is declared both as a bus and as bits")
        ports[base] = (direction, len(indices), True)
    if not ports:
        raise JoinError(f"module {header.group(1)} declares no ports")
    return header.group(1), ports


def connection(port, net, size, split):
    if not split:
        return [f".{port}({net})"]
    return [f".\\{port}[{index}] ({net}[{index}])" for index in range(size)]


def join(rtl, top, netlists):
    ports, wires, instances = rtl_top(rtl, top)
    modules = dict(gate_ports(text) for text in netlists)
    nets = dict((name, size) for name, (_, size) in ports.items())
    nets.update(wires)

    lines = [f"module {top} ({', '.join(ports)});"]
    for name, (direction, size) in ports.items():
        bus = f"[{size - 1}:0] " if size > 1 else ""
        lines.append(f"  {direction} {bus}{name};")
    for name, size in wires.items():
        bus = f"[{size - 1}:0] " if size > 1 else ""
        lines.append(f"  wire {bus}{name};")

    driven = {}
    used = set()
    for cell, instance, pairs in instances:
        if cell not in modules:
            raise JoinError(f"no netlist for {cell}, instance {instance}")
        cell_ports = modules[cell]
        missing = sorted(set(cell_ports) - set(pairs))
        extra = sorted(set(pairs) - set(cell_ports))
        if missing or extra:
            raise JoinError(f"{instance}: ports {missing} left open, {extra} not in the netlist")
        terms = []
        for port, (direction, size, split) in cell_ports.items():
            net = pairs[port]
            if net not in nets:
                raise JoinError(f"{instance}.{port} goes to {net}, which the top does not declare")
            if nets[net] != size:
                raise JoinError(f"{instance}.{port} is {size} bits wide and {net} {nets[net]}")
            if direction == "output":
                if net in driven or ports.get(net, ("",))[0] == "input":
                    raise JoinError(f"{net} has more than one driver")
                driven[net] = f"{instance}.{port}"
            used.add(net)
            terms += connection(port, net, size, split)
        body = ",\n    ".join(terms)
        lines.append(f"  {cell} {instance} (\n    {body}\n  );")
    lines.append("endmodule")

    for net in nets:
        outside = ports.get(net, ("",))[0]
        if net not in used:
            raise JoinError(f"{net} reaches no instance")
        if outside != "input" and net not in driven:
            raise JoinError(f"{net} has no driver")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        text = join(Path(args.rtl).read_text(), args.top, [Path(name).read_text() for name in args.netlist])
    except (JoinError, OSError) as error:
        print(f"join: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
