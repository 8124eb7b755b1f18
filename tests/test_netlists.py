import re

import pytest

from lutrim.cells import netlists
from lutrim.errors import DataError

NAME = "sky130_fd_sc_hd__inv_1"
NETLIST = f"""* {NAME}, written by hand
.subckt {NAME} A VGND VNB VPB
+ VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends {NAME}
"""


def written(folder, text):
    path = folder / f"{NAME}.spice"
    path.write_text(text)
    return path


def test_good_netlist_gives_its_port_order(tmp_path):
    assert netlists.read_ports(written(tmp_path, NETLIST), NAME) == \
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert netlists.ports(NETLIST, NAME) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_bare_ends_and_a_nested_subcircuit(tmp_path):
    text = NETLIST.replace(f".ends {NAME}", ".ends").replace(
        "X0 ", ".subckt inner a b\nr1 a b 1\n.ends inner\nX0 ")
    assert netlists.read_ports(written(tmp_path, text), NAME)[-1] == "Y"
    cut = text[:text.index(".ends\n")]
    with pytest.raises(DataError, match="no .ends"):
        netlists.read_ports(written(tmp_path, cut), NAME)


@pytest.mark.parametrize("fault, text, message", [
    ("missing", None, "no netlist {path}"),
    ("empty", "", "netlist {path} is empty"),
    ("no subcircuit", NETLIST.replace(NAME, "sky130_fd_sc_hd__buf_1"),
     f"no subcircuit {NAME} in {{path}}"),
    ("truncated", NETLIST[:NETLIST.index("X1 ")],
     f"subcircuit {NAME} in {{path}} has no .ends {NAME}"),
])
def test_each_fault_names_the_path(tmp_path, fault, text, message):
    path = tmp_path / f"{NAME}.spice" if text is None else written(tmp_path, text)
    with pytest.raises(DataError, match=re.escape(message.format(path=path))):
        netlists.read_ports(path, name=NAME)


def test_text_without_its_subcircuit_keeps_its_message():
    with pytest.raises(DataError, match=f"no subcircuit {NAME} in its netlist"):
        netlists.ports("* nothing\n", NAME)


def test_write_refuses_a_truncated_extraction(sky130):
    name = netlists.full_name(sky130, "buf_1")
    source = netlists.extracted(sky130) / f"{name}.spice"
    source.parent.mkdir(parents=True)
    source.write_text(f".subckt {name} A VGND VNB VPB VPWR X\nX0 X A VGND VNB "
                      f"sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    earlier = netlists.netlist(sky130, "tt", "buf_1")
    earlier.parent.mkdir(parents=True)
    earlier.write_text("* an earlier run's netlist\n")
    with pytest.raises(DataError, match=re.escape(f"{source} has no .ends {name}")):
        netlists.write(sky130, ["buf_1"], run_extract=False)
    assert earlier.read_text() == "* an earlier run's netlist\n"
