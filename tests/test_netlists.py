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


# cell names

@pytest.mark.parametrize("chosen, expected", [
    (["nand2_1"], ["nand2_1"]),
    (["sky130_fd_sc_hd__nand2_1"], ["nand2_1"]),
    (["xnor2_1", "sky130_fd_sc_hd__clkinv_4"], ["clkinv_4", "xnor2_1"]),
    (["sky130_fd_sc_hd__buf_1", "buf_1"], ["buf_1"]),
    (None, ["clkinv_4", "buf_1", "nand2_1", "nor2_1", "nor3_1", "o21ai_2", "mux2_1",
            "xnor2_1", "dfrtp_1"]),
])
def test_full_and_short_cell_names(sky130, chosen, expected):
    assert netlists.cell_names(sky130, chosen) == expected


@pytest.mark.parametrize("chosen, unknown", [
    (["nokit"], "nokit"),
    (["sky130_fd_sc_hd__nokit"], "sky130_fd_sc_hd__nokit"),
    (["nokit_fd_sc_hd__nand2_1"], "nokit_fd_sc_hd__nand2_1"),
    (["nand2_1", "sky130_fd_sc_hd__"], "sky130_fd_sc_hd__"),
    (["sky130_fd_sc_hd__sky130_fd_sc_hd__nand2_1"], "sky130_fd_sc_hd__sky130_fd_sc_hd__nand2_1"),
])
def test_unknown_cell_names(sky130, chosen, unknown):
    with pytest.raises(DataError, match=re.escape(f"unknown cell {unknown} (cells: clkinv_4,")):
        netlists.cell_names(sky130, chosen)


# device names

KIT_MODEL = re.compile(r"(?<![\w.])(sky130_fd_pr__(?:nfet_01v8|pfet_01v8|pfet_01v8_hvt))(?![\w.])",
                       re.IGNORECASE)
DEVICES = f"""* every fitted device type, written by hand
.subckt {NAME} A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
X4 Y A VGND
+ VNB sky130_fd_pr__nfet_01v8 w=0.65
+ l=0.15
x5 Y A VPWR VPB
* a comment between continuation lines
+sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends {NAME}
"""
RENAMED = f"""* every fitted device type, written by hand
.subckt {NAME} A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt__CARD w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8__CARD w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8__CARD w=1 l=0.15
X3 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
X4 Y A VGND
+ VNB sky130_fd_pr__nfet_01v8__CARD w=0.65
+ l=0.15
x5 Y A VPWR VPB
* a comment between continuation lines
+sky130_fd_pr__pfet_01v8_hvt__CARD w=1 l=0.15
.ends {NAME}
"""


@pytest.mark.parametrize("card", ["ref", "fit"])
def test_rename_every_fitted_type_on_a_small_netlist(sky130, card):
    renamed = netlists.rename(DEVICES, sky130, card)
    assert renamed == RENAMED.replace("CARD", card)
    assert KIT_MODEL.findall(renamed) == []
    assert netlists.ports(renamed, NAME) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_rename_keeps_a_netlist_without_fitted_devices(sky130):
    text = DEVICES.replace("sky130_fd_pr__", "nokit__")
    assert netlists.rename(text, sky130, "fit") == text


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder))
        netlists.write(sky130, ["buf_1"])
    return folder / "sky130"


@pytest.mark.parametrize("card", ["ref", "fit"])
def test_rename_on_an_extracted_netlist(sky130, extracted, card):
    name = netlists.full_name(sky130, "buf_1")
    source = (extracted / "extracted" / f"{name}.spice").read_text()
    written = (extracted / "cells" / card / f"{name}.sp").read_text()
    assert written.replace(f"__{card} ", " ").splitlines()[1:] == source.splitlines()

    # both fitted types of buf_1, each on two devices
    devices = [line.split() for line in written.splitlines() if line[:1] in "xX"]
    assert sorted(fields[5] for fields in devices) == \
        [f"sky130_fd_pr__nfet_01v8__{card}"] * 2 + [f"sky130_fd_pr__pfet_01v8_hvt__{card}"] * 2
    assert KIT_MODEL.findall(written) == []
    assert KIT_MODEL.findall(source)


def test_tt_netlist_keeps_the_kit_names(sky130, extracted):
    name = netlists.full_name(sky130, "buf_1")
    source = (extracted / "extracted" / f"{name}.spice").read_text()
    written = (extracted / "cells" / "tt" / f"{name}.sp").read_text()
    assert written.splitlines()[1:] == source.splitlines()
