import re
import shutil
from pathlib import Path

import pytest

from lutrim import pending
from lutrim.errors import DataError

COMMITTED = Path(__file__).resolve().parent.parent / "signoff" / "pending"
SIGNOFF = COMMITTED.parent
TESTS = COMMITTED.parent.parent / "tests"
CLEAN = "lutrim:release2:screening                not built yet: the screening run\n"


@pytest.fixture
def folder(tmp_path):
    shutil.copy(SIGNOFF / "gates", tmp_path / "gates")
    for name in ("sky130_devices", "sky130_cells"):
        (tmp_path / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    for name in ("sky130_devices", "sky130_cells", "sky130_fit"):
        (tmp_path / f"{name}.limits.toml").write_text('kind = "models"\n')
    (tmp_path / "tests").mkdir()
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
        pending.check(written(folder, CLEAN + row + "\n"), folder / "tests")


@pytest.mark.parametrize("row", [
    "lutrim:release3:timing_proof   not built yet: the path delay in OpenSTA and its ngspice replay",
    "lutrim:release3:xnor2_1        not characterised yet, so it has no kit median",
    "lutrim:release2:heldout_plots  tool: signoff reads no npz, so tests/test_figures.py stands in",
    "sky130_devices:spec:bank_nfet_01v8  1.04 of the anchor's RRMS, though its held-out row is met",
    "sky130_devices:liberty:clkinv_4/ref/present  left out: its arcs are off the kit median",
    "sky130_*:faults:length_metres  caught only between points of the grid",
])
def test_open_row_passes(folder, row):
    assert len(pending.check(written(folder, CLEAN + "\n" + row + "\n"), folder / "tests")) == 2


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
        pending.check(written(folder, CLEAN + row + "\n"), folder / "tests")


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
        pending.check(written(folder, CLEAN + row + "\n"), folder / "tests")


def test_every_bad_row_is_named(folder):
    text = CLEAN + "lutrim:release2:screening\n" + "lutrim:release3:timing  OpenSTA delay 14% off ngspice\n"
    with pytest.raises(DataError, match="KEY and a reason") as error:
        pending.check(written(folder, text), folder / "tests")
    assert "line 2:" in str(error.value) and "line 3:" in str(error.value)


@pytest.mark.parametrize("name, says", [("pending", "pending list"), ("gates", "gates list")])
def test_missing_file_fails(folder, name, says):
    path = written(folder, CLEAN)
    (folder / name).unlink()
    with pytest.raises(DataError, match=f"{says} .* is missing"):
        pending.check(path, folder / "tests")


@pytest.mark.parametrize("gates, says", [
    ("*:spec:heldout_*   held-out rows\n*:arcs\n", "key pattern and its reason"),
    ("held-out rows are gates\n", "key pattern and its reason"),
    ("# only a comment\n\n", "lists no gate"),
])
def test_garbled_gates_fail(folder, gates, says):
    (folder / "gates").write_text(gates)
    with pytest.raises(DataError, match=says):
        pending.check(written(folder, CLEAN), folder / "tests")


def test_committed_list_passes():
    assert pending.check(COMMITTED, TESTS)


# listed misses: a strict expected failure in tests/ and its row, matched by the test's name

EDGES = '''import pytest


@pytest.mark.xfail(strict=True, reason="the fall edge lands nearer the rise")
def test_slow_edge():
    assert False


@pytest.mark.xfail(reason="not strict, so no listed miss")
def test_loose_edge():
    assert False


def test_plain_edge():
    assert True
'''
LISTED = ("lutrim:sky130:paths:slow_edge  listed miss: the fall edge is {figure} short of "
          "its table, so {test} stays in as a strict expected failure\n")


def listed(figure="12.9 ps (3.0%)", test="tests/test_edges.py::test_slow_edge"):
    return LISTED.format(figure=figure, test=test)


@pytest.fixture
def edges(folder):
    (folder / "tests" / "test_edges.py").write_text(EDGES)
    return folder


def test_listed_miss_passes(edges):
    rows = pending.check(written(edges, CLEAN + listed()), edges / "tests")
    assert [key for _, key, _ in rows] == ["lutrim:release2:screening",
                                           "lutrim:sky130:paths:slow_edge"]


@pytest.mark.parametrize("figure, passes", [
    ("12.9 ps", True), ("3.0%", True), ("3 %", True), ("1.04 V", True), ("2e-3 s", True),
    ("12.9", False), ("a little", False), ("twelve ps", False), ("12.9 px", False),
    ("P4", False),
])
def test_listed_miss_gives_its_figure(edges, figure, passes):
    path = written(edges, CLEAN + listed(figure))
    if passes:
        assert len(pending.check(path, edges / "tests")) == 2
    else:
        with pytest.raises(DataError, match="gives its measured figure, a number with its "
                                            "unit or %"):
            pending.check(path, edges / "tests")


@pytest.mark.parametrize("test, says", [
    ("tests/test_edges.py::test_fast_edge", "is no strict expected failure"),
    ("tests/test_edges.py::test_loose_edge", "is no strict expected failure"),
    ("tests/test_edges.py::test_plain_edge", "is no strict expected failure"),
    ("tests/test_other.py::test_slow_edge", "is no strict expected failure"),
    ("test_slow_edge", "names exactly one test"),
    ("tests/test_edges.py::test_slow_edge and tests/test_edges.py::test_plain_edge",
     "names exactly one test"),
])
def test_listed_miss_names_its_test(edges, test, says):
    with pytest.raises(DataError, match=says) as error:
        pending.check(written(edges, CLEAN + listed(test=test)), edges / "tests")
    assert "line 2: lutrim:sky130:paths:slow_edge" in str(error.value)


def test_expected_failure_without_its_row_fails(edges):
    with pytest.raises(DataError, match=r"lacks a listed miss: row for these strict expected "
                                        r"failures of .*tests:\n  tests/test_edges.py::"
                                        r"test_slow_edge$"):
        pending.check(written(edges, CLEAN), edges / "tests")

    # a row that speaks of the test without being its listed miss leaves it unlisted
    text = CLEAN + "lutrim:sky130:paths:slow_edge  tool: test_slow_edge is 12.9 ps short\n"
    with pytest.raises(DataError, match="test_edges.py::test_slow_edge$"):
        pending.check(written(edges, text), edges / "tests")

    # one case of a parametrized test and a method count as well
    (edges / "tests" / "test_cases.py").write_text(
        "import pytest\n\n\n"
        "@pytest.mark.parametrize('load', [1, pytest.param(2, marks=pytest.mark.xfail("
        "strict=True))])\n"
        "def test_load(load):\n    assert load == 1\n\n\n"
        "class TestEdges:\n"
        "    @pytest.mark.xfail(strict=True, reason='slow')\n"
        "    def test_fall(self):\n        assert False\n")
    with pytest.raises(DataError) as error:
        pending.check(written(edges, CLEAN + listed()), edges / "tests")
    assert str(error.value).splitlines()[1:] == ["  tests/test_cases.py::test_load",
                                                 "  tests/test_cases.py::TestEdges::test_fall"]


def test_one_test_two_rows_fails(edges):
    second = listed().replace("paths:slow_edge", "paths:slow_edge_again")
    with pytest.raises(DataError, match="line 3: .*\n.*test_slow_edge is named by line 2 too"):
        pending.check(written(edges, CLEAN + listed() + second), edges / "tests")


@pytest.mark.parametrize("row, says", [
    ("sky130_cells:spec:slow_edge  " + listed().split("  ", 1)[1],
     "a listed miss stands under our own key"),
    ("lutrim:release3:nand2_1:arcs:A  " + listed().split("  ", 1)[1],
     r"accuracy gate \(\*:arcs:\*"),
])
def test_listed_miss_under_another_key_fails(edges, row, says):
    with pytest.raises(DataError, match=says):
        pending.check(written(edges, CLEAN + row), edges / "tests")


def test_missing_or_garbled_tests_fail(edges):
    path = written(edges, CLEAN + listed())
    with pytest.raises(DataError, match=r"^tests folder .*absent is missing$"):
        pending.check(path, edges / "absent")
    garbled = edges / "tests" / "test_cut.py"
    garbled.write_text("def test_cut(:\n")
    with pytest.raises(DataError, match=f"^{re.escape(str(garbled))} cannot be read for "
                                        f"its expected failures: "):
        pending.check(path, edges / "tests")


def test_committed_list_names_each_listed_miss(capsys):
    from lutrim import cli
    failures = pending.expected_failures(TESTS)
    assert "tests/test_paths.py::test_replay_clk_to_q_lies_nearer_its_own_sense" in failures
    assert cli.main(["pending", str(COMMITTED)]) == 0
    assert capsys.readouterr().out.splitlines()[1] == (
        f"{COMMITTED}: every strict expected failure in tests/ ({len(failures)}) stands as "
        f"a listed miss")
