"""The top bench's handover files against the cells they name."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import top_state  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "top_state.py"

MACRO = """.subckt skov_harvest RF STORE VLOAD VSS
Xrect RF STORE VSS rect_core
Xref STORE VSS VREF READY wake_ref
Xdiv STORE VSS TAP wake_div
Xcmp STORE VSS TAP VREF READY OUT wake_cmp
Xsw STORE VSS OUT VLOAD load_switch
XCW1 TAP VSS cparasitic c=8f $ wire
.ends skov_harvest
"""
CELLS = """.subckt rect_core RF OUT VSS
X0 VSS p1 p1 VSS sg13_lv_pmos w=1u l=0.3u
.ends rect_core
.subckt wake_ref STORE VSS VREF READY
XMP PG PG STORE STORE sg13_lv_pmos w=2u l=4u
XR1 VREF mid VSS rhigh w=0.5u l=25u b=9
.ends wake_ref
.subckt wake_div STORE VSS TAP
XR1 STORE tap_1 VSS rhigh w=0.5u l=79.8u b=0
XR2 tap_1 TAP VSS rhigh w=0.5u l=79.8u b=0
.ends wake_div
.subckt wake_cmp STORE VSS INP INN READY OUT
XM1 O1 INP STORE STORE sg13_lv_pmos w=1u l=2u
.ends wake_cmp
.subckt load_switch STORE VSS EN VLOAD
XM1 enb EN STORE STORE sg13_lv_pmos w=1u l=1u
Cgate enb VSS 1f
.ends load_switch
"""


def cells_from(text):
    return top_state.subcircuits(text)


def test_every_inner_net_of_the_wake_path_and_no_pump_node():
    nodes = top_state.wake_nodes(cells_from(MACRO + CELLS))
    assert nodes == ["xdut.out", "xdut.ready", "xdut.tap", "xdut.vref", "xdut.xref.mid", "xdut.xref.pg",
                     "xdut.xdiv.tap_1", "xdut.xcmp.o1", "xdut.xsw.enb", "vload"]


def test_files_name_each_node_under_its_own_parameter():
    nodes = ["xdut.tap", "xdut.xcmp.o1", "vload"]
    netlist = top_state.netlist_text(nodes)
    assert ".if (handover > 0.5)" in netlist
    assert "v(xdut.xcmp.o1)={wake_2}" in netlist
    assert "wake_3=0" in netlist
    handover = top_state.handover_text(nodes)
    assert "find v(vload) at=$&hand_at\nalterparam wake_3 = $&wake_level" in handover
    assert "save v(xdut.tap) v(xdut.xcmp.o1) v(vload)" in top_state.saves_text(nodes)


def test_a_missing_wake_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit load_switch"):
        top_state.wake_nodes(cells_from(MACRO + CELLS.split(".subckt load_switch")[0]))


def test_an_element_the_script_cannot_read_fails():
    with pytest.raises(ValueError, match="element M1"):
        cells_from(".subckt wake_cmp A B\nM1 A B 0 0 nmos\n.ends wake_cmp\n")


def test_committed_files_match_the_cells():
    print("checking benches/ctl/top_state.inc, top_save.ctl and top_state.ctl against cells/")
    done = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    nodes, files = top_state.outputs(top_state.read_cells())
    assert "xdut.xcmp.o1" in nodes and "xdut.xdiv.lower_1" in nodes and "vload" in nodes
    assert not any(".xrect." in node for node in nodes)
