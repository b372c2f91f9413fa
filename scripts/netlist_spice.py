"""Writes a kit-cell netlist of the logic (Yosys JSON) as a SPICE subcircuit with supplies, a
gate-level Verilog module with the same instance names, and the list of its flip-flops."""

import argparse
import json
import re
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"VSS": "1'b0", "VDD": "1'b1"}


def kit_ports(spice_file):
    ports = {}
    for line in Path(spice_file).read_text().splitlines():
        match = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)", line, re.I)
        if match:
            ports[match[1]] = match[2].split()
    return ports


def instance_name(name):
    return "x" + re.sub(r"\W", "_", name).strip("_").lower()


def port_order(module, reference):
    """The module's ports in the reference's order, which the benches' subcircuit calls follow."""
    if reference is None:
        return list(module["ports"])
    order = list(reference["ports"])
    widths = {name: len(port["bits"]) for name, port in module["ports"].items()}
    if widths != {name: len(port["bits"]) for name, port in reference["ports"].items()}:
        raise SystemExit("the netlist's ports differ from the reference's")
    return order


def main(json_file, spice_file, out_stem, ports_like=None, top="pulser_logic"):
    module = json.loads(Path(json_file).read_text())["modules"][top]
    reference = json.loads(Path(ports_like).read_text())["modules"][top] if ports_like else None
    ports = kit_ports(spice_file)
    names, pins, verilog_ports = {}, [], []
    for name in port_order(module, reference):
        port = module["ports"][name]
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {name} share one net; buffer them apart (insbuf)")
            names[bit] = name if len(bits) == 1 else f"{name}_{index}"
        pins += [names[bit] for bit in reversed(bits)]
        width = f"[{len(bits) - 1}:0] " if len(bits) > 1 else ""
        verilog_ports.append(f"    {port['direction']} wire {width}{name}")

    inner = set()

    def node(bit):
        if bit in ("0", "x", "z"):
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit not in names:
            names[bit] = f"n{bit}"
            inner.add(names[bit])
        return names[bit]

    spice = [f"* {top} in sky130_fd_sc_hd cells; written by scripts/netlist_spice.py from {json_file}",
             f".subckt {top} {' '.join(pins)} VDD VSS"]
    verilog = [f"// {top} in sky130_fd_sc_hd cells; written by scripts/netlist_spice.py from {json_file}",
               "`timescale 1ns/1ps", f"module {top} (", ",\n".join(verilog_ports), ");"]
    for name in port_order(module, reference):
        port = module["ports"][name]
        if len(port["bits"]) > 1:
            for index in range(len(port["bits"])):
                verilog.append(f"    wire {name}_{index};")
                verilog.append(f"    assign {name}_{index} = {name}[{index}];" if port["direction"] == "input"
                               else f"    assign {name}[{index}] = {name}_{index};")
    flops = []
    labels = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{kind} is not in {spice_file}")
        label = instance_name(name)
        if label in labels:
            raise SystemExit(f"two cells are both written as {label}")
        labels.add(label)
        wired = cell["connections"]
        nodes = [SUPPLIES.get(pin) or (node(wired[pin][0]) if pin in wired else f"open_{label}_{pin.lower()}") for pin in ports[kind]]
        spice.append(f"{label} {' '.join(nodes)} {kind}")
        connections = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                continue
            net = node(wired[pin][0]) if pin in wired else ""
            connections.append(f".{pin}({CONSTANTS.get(net, net)})")
        verilog.append(f"    {kind} {label} ({', '.join(connections)});")
        if re.match(r"sky130_fd_sc_hd__df", kind):
            flops.append(f"{label} {kind}")
    body_start = verilog.index(");") + 1
    verilog[body_start:body_start] = [f"    wire {net};" for net in sorted(inner)]
    verilog += ["endmodule", ""]
    spice += [".ends", ""]
    Path(f"{out_stem}.spice").write_text("\n".join(spice))
    Path(f"{out_stem}_gates.v").write_text("\n".join(verilog))
    Path(f"{out_stem}_flops.txt").write_text("\n".join(flops) + "\n")
    dump = [f'$fdisplay(state_file, "{flop.split()[0]} %b", dut.{flop.split()[0]}.Q);' for flop in flops]
    Path(f"{out_stem}_dump.vh").write_text("\n".join(dump) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("json_file")
    parser.add_argument("spice_file")
    parser.add_argument("out_stem")
    parser.add_argument("--ports-like", help="Yosys JSON of the RTL, whose port order the subcircuit takes")
    arguments = parser.parse_args()
    main(arguments.json_file, arguments.spice_file, arguments.out_stem, arguments.ports_like)
