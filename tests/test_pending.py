import shutil
from pathlib import Path

import pytest

from lutrim import pending
from lutrim.errors import DataError

COMMITTED = Path(__file__).resolve().parent.parent / "signoff" / "pending"
SIGNOFF = COMMITTED.parent
CLEAN = "lutrim:release2:screening                not built yet: the screening run\n"


@pytest.fixture
def folder(tmp_path):
    shutil.copy(SIGNOFF / "gates", tmp_path / "gates")
    for name in ("sky130_devices", "sky130_cells"):
        (tmp_path / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    for name in ("sky130_devices", "sky130_cells", "sky130_fit"):
        (tmp_path / f"{name}.limits.toml").write_text('kind = "models"\n')
    return tmp_path


def written(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("row", [
    "lutrim:release2:bank          bank-best worse than the anchor at g2",
    "lutrim:release3:clkinv_4      kit's median delay is 12% off the tables",
    "lutrim:release3:cells         median error against the kit tables above 10%",
    "lutrim:release3:timing        OpenSTA delay 14% off ngspice",
    "lutrim:release3:nand2_1       interpolation error 7% at grid centres",
])
def test_missed_figure_under_own_key_fails(folder, row):
    with pytest.raises(DataError, match="not built yet or not characterised yet"):
        pending.check(written(folder, CLEAN + row + "\n"))


@pytest.mark.parametrize("row", [
    "lutrim:release3:timing_proof   not built yet: the path delay in OpenSTA and its ngspice replay",
    "lutrim:release3:xnor2_1        not characterised yet, so it has no kit median",
    "lutrim:release2:heldout_plots  tool: signoff reads no npz, so tests/test_figures.py stands in",
    "sky130_devices:spec:bank_nfet_01v8  1.04 of the anchor's RRMS, though its held-out row is met",
    "sky130_devices:liberty:clkinv_4/ref/present  left out: its arcs are off the kit median",
    "sky130_*:faults:length_metres  caught only between points of the grid",
])
def test_open_row_passes(folder, row):
    assert len(pending.check(written(folder, CLEAN + "\n" + row + "\n"))) == 2


@pytest.mark.parametrize("row, gate", [
    ("sky130_devices:spec:heldout_bank_nfet_01v8  not built yet", "*:spec:heldout_*"),
    ("sky130_cells:reference  tool: no kit Liberty at the ref corner", "*:reference"),
    ("sky130_cells:reference:clkinv_4/tt  left out: 9% off the kit", "*:reference:*"),
    ("sky130_cells:arcs  not characterised yet", "*:arcs"),
    ("sky130_cells:arcs:clkinv_4/tt  left out: delay 8% off ngspice", "*:arcs:*"),
    ("sky130_cells:arcs:*  not built yet", "*:arcs:*"),
    ("sky130_cells:spec:path_delay_chain  not built yet", "*:spec:path_delay*"),
    ("lutrim:release3:nand2_1:arcs:A  not built yet", "*:arcs:*"),
    ("sky130_*:spec:heldout*  not built yet", "*:spec:heldout_*"),
    ("sky130_devices:spec:*  not built yet", "*:spec:heldout_*"),
    ("sky130_devices:spec  not built yet", "*:spec:heldout_*"),
])
def test_gate_key_fails(folder, row, gate):
    with pytest.raises(DataError, match=r"accuracy gate \(" + gate.replace("*", r"\*")):
        pending.check(written(folder, CLEAN + row + "\n"))


@pytest.mark.parametrize("row, says", [
    ("sky130_fit:spec:bank_nfet_01v8  1.04 of the anchor", "no sign-off configuration sky130_fit"),
    ("asap7_*:liberty  not built yet", "no sign-off configuration asap7_"),
    ("sky130_devices:timing  setup slack is negative", "timing is not a sign-off check"),
    ("sky130_devices:*:bank_nfet_01v8  1.04 of the anchor", r"\* is not a sign-off check"),
    ("release2_screening  not built yet", "neither lutrim:PART nor NAME:CHECK"),
    ("lutrim  not built yet", "neither lutrim:PART nor NAME:CHECK"),
])
def test_unknown_key_fails(folder, row, says):
    with pytest.raises(DataError, match=says):
        pending.check(written(folder, CLEAN + row + "\n"))


def test_every_bad_row_is_named(folder):
    text = CLEAN + "lutrim:release2:screening\n" + "lutrim:release3:timing  OpenSTA delay 14% off ngspice\n"
    with pytest.raises(DataError, match="KEY and a reason") as error:
        pending.check(written(folder, text))
    assert "line 2:" in str(error.value) and "line 3:" in str(error.value)


@pytest.mark.parametrize("name, says", [("pending", "pending list"), ("gates", "gates list")])
def test_missing_file_fails(folder, name, says):
    path = written(folder, CLEAN)
    (folder / name).unlink()
    with pytest.raises(DataError, match=f"{says} .* is missing"):
        pending.check(path)


@pytest.mark.parametrize("gates, says", [
    ("*:spec:heldout_*   held-out rows\n*:arcs\n", "key pattern and its reason"),
    ("held-out rows are gates\n", "key pattern and its reason"),
    ("# only a comment\n\n", "lists no gate"),
])
def test_garbled_gates_fail(folder, gates, says):
    (folder / "gates").write_text(gates)
    with pytest.raises(DataError, match=says):
        pending.check(written(folder, CLEAN))


def test_committed_list_passes():
    assert pending.check(COMMITTED)
