import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import synth_spice  # noqa: E402

BUFFER_PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
KIT = {name: BUFFER_PINS for name in ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2",
                                      "sky130_fd_sc_hd__clkbuf_2")}


def rtl_ports():
    """Port bits of the RTL in declaration order, vectors MSB first, with their directions."""
    text = (ROOT / "rtl/sar_logic.sv").read_text()
    ports = []
    for direction, msb, name in re.findall(r"\b(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text):
        bits = [name] if not msb else [f"{name}{k}" for k in range(int(msb), -1, -1)]
        ports += [(direction, bit) for bit in bits]
    return ports


def test_port_order_follows_rtl():
    ports = rtl_ports()
    assert [bit for _, bit in ports] == synth_spice.PORT_ORDER[:-2]
    assert synth_spice.INPUTS == [bit for direction, bit in ports if direction == "input"]
    assert synth_spice.OUTPUTS == [bit for direction, bit in ports if direction == "output"]


def test_cosim_wrapper_ports_and_bridges():
    lines = synth_spice.cosim_wrapper("sar_logic", KIT).splitlines()
    assert lines[1].split()[2:] == synth_spice.PORT_ORDER
    text = "\n".join(lines).replace("\n+ ", " ")
    control = re.search(r"^acontrol \[([^\]]*)\] \[([^\]]*)\] sar_control$", text, re.M)
    assert control.group(1).split() == [f"{bit}_d" for bit in synth_spice.INPUTS]
    assert control.group(2).split() == [f"{bit}_d" for bit in synth_spice.OUTPUTS]
    # every output port is driven by its own kit cell on transistors
    for port in synth_spice.OUTPUTS:
        cell = [line for line in lines if line.startswith(f"xout_{port} ")]
        assert len(cell) == 1 and cell[0].split()[6] == port


def test_boundary_loads_match_the_wrapper():
    loads = synth_spice.boundary_loads(KIT).splitlines()
    assert loads[1].split()[2:] == synth_spice.OUTPUTS + ["vdd", "vss"]
    wrapper = synth_spice.cosim_wrapper("sar_logic", KIT).splitlines()
    cell_types = {line.split()[0]: line.split()[-1] for line in wrapper if line.startswith("xout_")}
    assert {line.split()[0]: line.split()[-1] for line in loads if line.startswith("xout_")} == cell_types


def test_cells_wrapper_keeps_the_boundary():
    cells = synth_spice.cells_wrapper("sar_logic", KIT, "sar_logic_cells").splitlines()
    cosim = synth_spice.cosim_wrapper("sar_logic", KIT).splitlines()
    assert cells[1] == cosim[1]
    assert [l for l in cells if l.startswith(("xin_", "xout_"))] == [l for l in cosim if l.startswith(("xin_", "xout_"))]
    core = [l for l in cells if l.startswith("xcore ")]
    assert len(core) == 1
    nodes = core[0].split()[1:-1]
    expected = ([f"{bit}_in" for bit in synth_spice.INPUTS] + [f"{bit}_out" for bit in synth_spice.OUTPUTS]
                + ["vdd", "vss"])
    assert nodes == expected
    assert core[0].split()[-1] == "sar_logic_cells"


# FLOW NETLIST
# Pin orders as in the kit's SPICE library
FLOW_KIT = {
    "sky130_fd_sc_hd__buf_2": BUFFER_PINS,
    "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
    "sky130_fd_sc_hd__decap_3": ["VGND", "VNB", "VPB", "VPWR"],
    "sky130_fd_sc_hd__fill_1": ["VGND", "VNB", "VPB", "VPWR"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
    "sky130_fd_sc_hd__dlxtp_1": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
}
FLOW_DEVICES = {"sky130_fd_sc_hd__buf_2": 4, "sky130_fd_sc_hd__clkinv_1": 2, "sky130_fd_sc_hd__conb_1": 2,
                "sky130_fd_sc_hd__decap_3": 2, "sky130_fd_sc_hd__fill_1": 0,
                "sky130_fd_sc_hd__tapvpwrvgnd_1": 0, "sky130_fd_sc_hd__dlxtp_1": 16}
DIRECTIONS = {"sky130_fd_sc_hd__clkinv_1": {"A": "input", "Y": "output"},
              "sky130_fd_sc_hd__conb_1": {"HI": "output", "LO": "output"},
              "sky130_fd_sc_hd__buf_2": {"A": "input", "X": "output"}}


def flow_module(cells):
    """A module with every port bit on its own net, 1 to 41 in port order, an inner net 100 named _000_, and the given cells."""
    ports = {}
    for bit, name in enumerate(synth_spice.PORT_ORDER[:-2], start=1):
        vector = re.fullmatch(r"(dp|dn|dout)\d", name)
        port = ports.setdefault(vector.group(1) if vector else name,
                                {"direction": "input" if name in synth_spice.INPUTS else "output", "bits": []})
        port["bits"].insert(0, bit)  # Yosys lists a vector LSB first
    netnames = {"_000_": {"hide_name": 0, "bits": [100]}}
    return {"ports": ports, "cells": cells, "netnames": netnames}


def cell(cell_type, **connections):
    return {"type": cell_type, "connections": {pin: bits for pin, bits in connections.items()}}


def test_flow_netlist_drops_fill_and_tap_and_keeps_decap():
    module = flow_module({
        "a_buf": cell("sky130_fd_sc_hd__buf_2", A=[1], X=[100]),
        "b_fill": cell("sky130_fd_sc_hd__fill_1"),
        "c_tap": cell("sky130_fd_sc_hd__tapvpwrvgnd_1"),
        "d_decap": cell("sky130_fd_sc_hd__decap_3"),
    })
    lines, flops, dropped = synth_spice.cell_lines(module, FLOW_KIT, FLOW_DEVICES, DIRECTIONS)
    assert dropped == 2 and flops == 0
    assert lines == ["x1 clk vss vss vdd vdd n000 sky130_fd_sc_hd__buf_2",
                     "x4 vss vss vdd vdd sky130_fd_sc_hd__decap_3"]


def test_flow_netlist_leaves_unused_outputs_open():
    module = flow_module({
        "tie": cell("sky130_fd_sc_hd__conb_1", HI=[100]),
        "load": cell("sky130_fd_sc_hd__clkinv_1", A=[1]),
    })
    lines, _, _ = synth_spice.cell_lines(module, FLOW_KIT, FLOW_DEVICES, DIRECTIONS)
    assert lines == ["x1 clk vss vss vdd vdd x1_Y_open sky130_fd_sc_hd__clkinv_1",
                     "x2 vss vss vdd vdd n000 x2_LO_open sky130_fd_sc_hd__conb_1"]


def test_flow_netlist_fails_on_an_open_input_or_a_latch():
    open_input = flow_module({"load": cell("sky130_fd_sc_hd__clkinv_1", Y=[100])})
    with pytest.raises(SystemExit, match="pin A is not connected"):
        synth_spice.cell_lines(open_input, FLOW_KIT, FLOW_DEVICES, DIRECTIONS)
    latch = flow_module({"latch": cell("sky130_fd_sc_hd__dlxtp_1", D=[2], GATE=[1], Q=[100])})
    with pytest.raises(SystemExit, match="not allowed"):
        synth_spice.cell_lines(latch, FLOW_KIT, FLOW_DEVICES, DIRECTIONS)


def test_kit_library_counts_devices(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR\n.ends\n"
                   ".subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR\n"
                   "X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u\n"
                   "X1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=590000u\n.ends\n")
    pins, devices = synth_spice.kit_subckts(kit)
    assert pins["sky130_fd_sc_hd__decap_3"] == ["VGND", "VNB", "VPB", "VPWR"]
    assert devices == {"sky130_fd_sc_hd__fill_1": 0, "sky130_fd_sc_hd__decap_3": 2}
