#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

PORT_ORDER = (
    ["clk", "rst_n", "narrow", "auto_range", "release_sel1", "release_sel0", "cmp", "smp", "smp_top", "conv"]
    + [f"dp{k}" for k in range(9, -1, -1)]
    + [f"dn{k}" for k in range(9, -1, -1)]
    + ["clkc", "narrow_q"]
    + [f"dout{k}" for k in range(9, -1, -1)]
    + ["eoc", "dout_narrow", "vdd", "vss"]
)
INPUTS = PORT_ORDER[:7]
OUTPUTS = PORT_ORDER[7:-2]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# Kit cells on transistors at the boundary of the co-simulated control
INPUT_CELL = {"clk": "sky130_fd_sc_hd__clkbuf_2"}
DEFAULT_INPUT_CELL = "sky130_fd_sc_hd__buf_1"
OUTPUT_CELL = "sky130_fd_sc_hd__buf_2"
CONSTANT = {"0": "vss", "1": "vdd"}
# Latches and clock-gate latches start unknown, and low-power cells have
# supplies of their own.
FORBIDDEN = re.compile(r"__(dlx|dlr|dlclkp|sdl|lpflow|probe)")
FLOP = re.compile(r"__(df|edf|sdf)")


def fail(message):
    sys.exit(f"synth_spice: {message}")


def kit_subckts(path):
    """Pin order and device count of every kit cell in the kit's SPICE library."""
    pins, devices = {}, {}
    cell = None
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and fields[1].startswith("sky130_fd_sc_hd__"):
                cell = fields[1]
                pins[cell] = fields[2:]
                devices[cell] = 0
            elif keyword == ".ends":
                cell = None
            elif cell and keyword[0] in "xmrcdq":
                devices[cell] += 1
    if not pins:
        fail(f"no sky130_fd_sc_hd cells found in {path}")
    return pins, devices


def spice_name(name):
    # A node such as 000 could be taken for ground, so names start with a letter.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    return name if name[:1].isalpha() else f"n{name}"


def net_names(module):
    names = {}

    # ports, bus bits as name plus index
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            spice = port if len(bits) == 1 else f"{port}{index}"
            if spice not in PORT_ORDER:
                fail(f"port bit {spice} is not in the subcircuit port list")
            if isinstance(bit, str):
                fail(f"port bit {spice} is the constant {bit}, it needs a tie cell")
            if bit in names:
                fail(f"ports {names[bit]} and {spice} are the same net")
            names[bit] = spice
    missing = set(PORT_ORDER) - set(names.values()) - {"vdd", "vss"}
    if missing:
        fail(f"ports missing from the netlist: {sorted(missing)}")

    # internal nets, public names first
    taken = set(names.values()) | {"vdd", "vss"}
    for hidden in (0, 1):
        for name, info in module["netnames"].items():
            if info.get("hide_name", 0) != hidden:
                continue
            bits = info["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, str) or bit in names:
                    continue
                if hidden:
                    spice = f"net{bit}"
                elif len(bits) == 1:
                    spice = spice_name(name)
                else:
                    spice = f"{spice_name(name)}_{index}"
                while spice in taken:
                    spice += "_"
                names[bit] = spice
                taken.add(spice)
    return names


def instance_line(index, cell, kit_pins, names, directions=None):
    cell_type = cell["type"]
    connections = {pin: bits for pin, bits in cell["connections"].items() if bits}
    directions = {**(directions or {}), **cell.get("port_directions", {})}
    unknown = set(connections) - set(kit_pins)
    if unknown:
        fail(f"{cell_type} has pins {sorted(unknown)} that the kit subcircuit lacks")
    nodes = []
    for pin in kit_pins:
        if pin in SUPPLY:
            nodes.append(SUPPLY[pin])
            continue
        if pin not in connections and directions.get(pin) == "output":
            nodes.append(f"x{index}_{pin}_open")  # unused output, such as a tie cell's LO or a clock-tree load's Y
            continue
        if pin not in connections or len(connections[pin]) != 1:
            fail(f"{cell_type} pin {pin} is not connected to exactly one net")
        bit = connections[pin][0]
        if isinstance(bit, str):
            if bit not in CONSTANT:
                fail(f"{cell_type} pin {pin} is driven by {bit}")
            nodes.append(CONSTANT[bit])
        elif bit in names:
            nodes.append(names[bit])
        else:
            fail(f"{cell_type} pin {pin} is on net bit {bit}, which the netlist does not name")
    return f"x{index} {' '.join(nodes)} {cell_type}"


def cell_lines(module, kit, devices, directions=None):
    """Instance lines of the kit cells. Cells with no signal pin are dropped
    unless the kit gives them devices: fill and tap cells go, decaps stay.
    directions gives each cell type's pin directions, for pins left open."""
    directions = directions or {}
    names = net_names(module)
    lines, flops, dropped = [], 0, 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        cell_type = cell["type"]
        if cell_type not in kit:
            fail(f"cell {name} of type {cell_type} has no kit subcircuit")
        if FORBIDDEN.search(cell_type):
            fail(f"cell {name} of type {cell_type} is not allowed in this netlist")
        if all(pin in SUPPLY for pin in kit[cell_type]) and not devices.get(cell_type):
            dropped += 1
            continue
        if FLOP.search(cell_type):
            flops += 1
        lines.append(instance_line(index, cell, kit[cell_type], names, directions.get(cell_type)))
    return lines, flops, dropped


def check_written(path, kit):
    # Reread every instance and compare its nodes with the kit's own pin order.
    with open(path) as netlist:
        for line in netlist:
            if not line.startswith("x"):
                continue
            fields = line.split()
            cell_type, nodes = fields[-1], fields[1:-1]
            pins = kit.get(cell_type)
            if pins is None:
                fail(f"{cell_type} is not a kit cell")
            if len(nodes) != len(pins):
                fail(f"{fields[0]} has {len(nodes)} nodes, the kit's {cell_type} has {len(pins)}")
            for pin, node in zip(pins, nodes):
                if pin in SUPPLY and node != SUPPLY[pin]:
                    fail(f"{fields[0]} pin {pin} is on {node}, not {SUPPLY[pin]}")


def buffer_line(kit, instance, pin_in, pin_out, cell_type):
    nodes = {"A": pin_in, "X": pin_out}
    nodes.update(SUPPLY)
    return f"{instance} {' '.join(nodes[pin] for pin in kit[cell_type])} {cell_type}"


def boundary_wrapper(top, kit, control):
    """Boundary kit cells on every port of the kit-cell netlist's port order, around the given control lines."""
    def cell(instance, pin_in, pin_out, cell_type):
        return buffer_line(kit, instance, pin_in, pin_out, cell_type)

    lines = [
        "* Generated by scripts/synth_spice.py, do not edit",
        f".subckt {top} {' '.join(PORT_ORDER)}",
        "",
        "* INPUT CELLS",
    ]
    lines += [cell(f"xin_{port}", port, f"{port}_in", INPUT_CELL.get(port, DEFAULT_INPUT_CELL)) for port in INPUTS]
    lines += ["", "* CONTROL"] + control + ["", "* OUTPUT CELLS"]
    lines += [cell(f"xout_{port}", f"{port}_out", port, OUTPUT_CELL) for port in OUTPUTS]
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def cosim_wrapper(top, kit):
    """The co-simulation wrapper: boundary kit cells, bridges and d_cosim, with the kit-cell netlist's ports."""
    return boundary_wrapper(top, kit, [
        "* The model sar_control (d_cosim running the gate netlist in Icarus) is defined in the bench deck,",
        "* because a cell's schematic cannot name the project's folder.",
        f"aread [{' '.join(f'{port}_in' for port in INPUTS)}] [{' '.join(f'{port}_d' for port in INPUTS)}] read_bridge",
        f"acontrol [{' '.join(f'{port}_d' for port in INPUTS)}]",
        f"+ [{' '.join(f'{port}_d' for port in OUTPUTS)}] sar_control",
        f"awrite [{' '.join(f'{port}_d' for port in OUTPUTS)}]",
        f"+ [{' '.join(f'{port}_out' for port in OUTPUTS)}] write_bridge",
        ".model read_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}",
        ".model write_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
    ])


def cells_wrapper(top, kit, cells_name):
    """The wrapper's boundary cells around the kit-cell netlist in place of the
    bridges and d_cosim, for the whole-frame deck with the logic on transistors."""
    core = [f"{port}_in" for port in INPUTS] + [f"{port}_out" for port in OUTPUTS] + ["vdd", "vss"]
    return boundary_wrapper(top, kit, [f"xcore {' '.join(core)} {cells_name}"])


def boundary_loads(kit, name="sar_logic_loads"):
    """The wrapper's output cells alone, as the load that the logic drives in the co-simulated deck."""
    lines = [
        "* Generated by scripts/synth_spice.py, do not edit",
        f".subckt {name} {' '.join(OUTPUTS)} vdd vss",
    ]
    lines += [buffer_line(kit, f"xout_{port}", port, f"{port}_out", OUTPUT_CELL) for port in OUTPUTS]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the SAR logic as a SPICE netlist of kit cells, and its wrappers.")
    parser.add_argument("--json", default=None, help="Yosys JSON of a gate netlist on kit cells")
    parser.add_argument("--out", default=None, help="the kit-cell netlist typed out from --json")
    parser.add_argument("--origin", default="rtl/sar_logic.sv through Yosys (rtl/synth.tcl)",
                        help="where the netlist of --json came from, for the header")
    parser.add_argument("--top", default="sar_logic")
    parser.add_argument("--cells-name", default="sar_logic_cells", help="subcircuit name of the kit-cell netlist")
    parser.add_argument("--cosim", default=None, help="also write the co-simulation wrapper, named as --top")
    parser.add_argument("--loads", default=None, help="also write the wrapper's output cells alone")
    parser.add_argument("--on-cells", default=None,
                        help="also write the wrapper's boundary around the kit-cell netlist, named as --top")
    args = parser.parse_args()
    if bool(args.json) != bool(args.out):
        fail("--json and --out go together")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kit_path = os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    kit, devices = kit_subckts(kit_path)

    if args.json:
        with open(args.json) as source:
            design = json.load(source)
        if args.top not in design["modules"]:
            fail(f"module {args.top} not in {args.json}")
        directions = {name: {pin: port["direction"] for pin, port in module["ports"].items()}
                      for name, module in design["modules"].items() if name != args.top}
        lines, flops, dropped = cell_lines(design["modules"][args.top], kit, devices, directions)
        with open(args.out, "w") as netlist:
            netlist.write(f"* Generated by scripts/synth_spice.py from {args.origin}, do not edit\n")
            netlist.write(f".subckt {args.cells_name} {' '.join(PORT_ORDER)}\n")
            netlist.write("\n".join(lines) + "\n")
            netlist.write(f".ends {args.cells_name}\n")
        check_written(args.out, kit)
        print(f"cells = {len(lines)}")
        print(f"flops = {flops}")
        print(f"dropped = {dropped}")
    if args.cosim:
        with open(args.cosim, "w") as wrapper:
            wrapper.write(cosim_wrapper(args.top, kit))
        check_written(args.cosim, kit)
    if args.on_cells:
        with open(args.on_cells, "w") as wrapper:
            wrapper.write(cells_wrapper(args.top, kit, args.cells_name))
    if args.loads:
        with open(args.loads, "w") as loads:
            loads.write(boundary_loads(kit))
        check_written(args.loads, kit)


if __name__ == "__main__":
    main()
