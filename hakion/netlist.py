"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

The port order of every cell is read from the kit's own SPICE library, so the
netlist simulates with the kit's transistors.  Supply pins are tied to the
subcircuit's VDD and VSS.
"""

import argparse
import json
import re
from pathlib import Path

from .spice import PDK_ROOT

KIT_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
# output pins that a cell may leave unused, such as the idle side of a tie cell
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO"}
# Synthesis builds no clock tree, so a net with this many loads gets a strong buffer
# (the gated clock and the reset each reach every register).
FANOUT_LIMIT = 8
FANOUT_BUFFER = ("sky130_fd_sc_hd__clkbuf_16", "A", "X")


class NetlistError(RuntimeError):
    pass


def kit_ports(path=KIT_CELLS):
    ports = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no subcircuit in {path}")
    return ports


def bit_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def convert(design, top, ports_of_cells):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    names = {0: "VSS", 1: "VDD", "0": "VSS", "1": "VDD"}
    order = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(reversed(info["bits"])):
            name = bit_name(port, width - 1 - index, width)
            names[bit] = name
            order.append(name)
    for net, info in module.get("netnames", {}).items():
        for index, bit in enumerate(info["bits"]):
            if bit not in names and isinstance(bit, int):
                clean = re.sub(r"[^A-Za-z0-9_]", "_", net.strip("\\"))
                names[bit] = f"n{bit}_{clean}"[:40]

    instances = []
    for number, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of_cells:
            raise NetlistError(f"cell {kind} has no subcircuit in the kit")
        pins = []
        for pin in ports_of_cells[kind]:
            if pin in SUPPLIES:
                pins.append((pin, SUPPLIES[pin]))
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} is {len(bits)} bits wide")
                if bits[0] not in names:
                    raise NetlistError(f"net {bits[0]} on {kind}/{pin} has no name")
                pins.append((pin, names[bits[0]]))
            elif pin in OUTPUTS:
                pins.append((pin, f"unused{number}_{pin}"))
            else:
                raise NetlistError(f"input {pin} of {kind} is not connected")
        instances.append((kind, pins))

    # loads of each net on cell inputs
    loads = {}
    for kind, pins in instances:
        for pin, net in pins:
            if pin not in SUPPLIES and pin not in OUTPUTS:
                loads[net] = loads.get(net, 0) + 1
    buffered = {net for net, count in loads.items() if count >= FANOUT_LIMIT}

    lines = [f".subckt {top} VDD VSS " + " ".join(order)]
    for number, (kind, pins) in enumerate(instances):
        nodes = []
        for pin, net in pins:
            if net in buffered and pin not in SUPPLIES and pin not in OUTPUTS:
                net = f"{net}_buffered"
            nodes.append(net)
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
    buffer, input_pin, output_pin = FANOUT_BUFFER
    for index, net in enumerate(sorted(buffered)):
        nodes = []
        for pin in ports_of_cells[buffer]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin == input_pin:
                nodes.append(net)
            elif pin == output_pin:
                nodes.append(f"{net}_buffered")
            else:
                raise NetlistError(f"buffer {buffer} has an unknown pin {pin}")
        lines.append(f"XFANOUT{index} " + " ".join(nodes) + f" {buffer}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", order


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    design = json.loads(Path(args.json).read_text())
    text, order = convert(design, args.top, kit_ports())
    header = (f"* {args.top} as sky130_fd_sc_hd cells, written by hakion.netlist from {args.json}\n"
              f"* ports: VDD VSS {' '.join(order)}\n")
    Path(args.output).write_text(header + text)


if __name__ == "__main__":
    main()
