import re
import sys
from pathlib import Path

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
