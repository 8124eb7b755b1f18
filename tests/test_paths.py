import contextlib
import json
import os
import re
import shutil
import subprocess

import pytest

from lutrim import cli, ngspice
from lutrim.cells import char, grid, liberty, netlists, proof, replay, ring, sta
from lutrim.config import ROOT
from lutrim.errors import DataError, SimulationError

from extraction import copy_netlists, extract
from processes import ctrl_c_at

TT_LIBS = sorted((ROOT / "libs" / "sky130" / "tt").glob("*.lib"))
INVERTER = ROOT / "libs" / "sky130" / "tt" / "sky130_fd_sc_hd__clkinv_4.lib"
PORT_LINES = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y
.ends
"""


def opensta(folder, libraries=TT_LIBS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.subckt").write_text(PORT_LINES)
    (folder / "models.sp").write_text("*\n")
    sta.run(proof.PATH_TCL, folder, libraries, proof.DESIGN,
            {"LUTRIM_SUBCKT": str(folder / "cells.subckt")})
    return folder


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """The chain timed by OpenSTA on the committed tt libraries."""
    return opensta(tmp_path_factory.mktemp("sta"))


def library_copies(folder, card, change=None):
    """The committed tt libraries rendered into folder, each naming card, and the text
    of each passed through change(name, text) where given."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in TT_LIBS:
        library = liberty.read(path)
        library["card"] = card
        text = liberty.render(library)
        (folder / path.name).write_text(change(path.name, text) if change else text)
    return folder


@pytest.fixture(scope="module")
def named_libs(sky130, tmp_path_factory):
    """The tt libraries as make libs writes them, naming the tt card."""
    return library_copies(tmp_path_factory.mktemp("libs"), char.card_digest(sky130, "tt"))


@pytest.fixture
def libs_from(monkeypatch):
    """The proof's libraries taken from a folder of the test's."""
    def take(folder):
        monkeypatch.setattr(proof, "libraries",
                            lambda config, corner, where=None: sorted(folder.glob("*.lib")))
    return take


# OpenSTA's reports


def test_report_dcalc_delay_against_our_table_by_hand(timed):
    arc = sta.read_dcalc(timed / "dcalc_2.rpt")
    assert (arc.cell, arc.from_pin, arc.to_pin) == ("sky130_fd_sc_hd__clkinv_4", "A", "Y")
    edge = arc.edges["fall"]

    # the four entries round the slew and load that OpenSTA gives stage1, and the
    # interpolation written out: first along the load in both rows, then along the slew
    group = liberty.read(INVERTER)["cells"][0]["outputs"]["Y"]["timing"][0]
    slews, loads, table = group["index_1"], group["index_2"], group["cell_fall"]
    i = max(k for k in range(len(slews) - 1) if slews[k] <= edge.transition)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= edge.load)
    along_load = (edge.load - loads[j]) / (loads[j + 1] - loads[j])
    along_slew = (edge.transition - slews[i]) / (slews[i + 1] - slews[i])
    low = table[i][j] + along_load * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + along_load * (table[i + 1][j + 1] - table[i + 1][j])
    by_hand = low + along_slew * (high - low)

    assert 0 < along_load < 1 and 0 < along_slew < 1
    assert edge.delay == pytest.approx(by_hand, abs=1e-5)
    assert grid.bilinear(slews, loads, table, edge.transition, edge.load) == \
        pytest.approx(by_hand, abs=1e-12)


def test_every_dcalc_value_is_our_tables(timed):
    checked = proof.check_tables(sta.read_arcs(timed), proof.library_data(TT_LIBS), "tt")
    # CLK to Q and eight inverters, each a rise and a fall edge with delay and slew
    assert len(checked) == 9 * 2 * 2


def test_another_library_read_last_fails(tmp_path):
    # OpenSTA names the library of the first definition and takes the tables of the last,
    # with no warning
    other = liberty.read(INVERTER)
    other["name"] = "other"
    for group in other["cells"][0]["outputs"]["Y"]["timing"]:
        for key in ("cell_rise", "cell_fall"):
            group[key] = [[value * 1.1 for value in row] for row in group[key]]
    path = tmp_path / "other.lib"
    path.write_text(liberty.render(other))
    folder = opensta(tmp_path / "sta", TT_LIBS + [path])

    arcs = sta.read_arcs(folder)
    assert arcs[1][2].library == "sky130_fd_sc_hd__clkinv_4__tt"
    with pytest.raises(DataError, match="OpenSTA timed with other tables"):
        proof.check_tables(arcs, proof.library_data(TT_LIBS), "tt")


def test_path_report_reads_both_senses(timed):
    rise, fall = (sta.read_path(timed / f"path_{sense}.rpt") for sense in proof.SENSES)
    assert (rise.startpoint, rise.endpoint) == ("launch", "capture")
    assert rise.clock_slew == 0.05 and rise.period == 5.0
    assert [stage.edge for stage in rise.pins[1:]] == ["rise", "fall"] * 4 + ["rise"] * 2
    assert [stage.edge for stage in fall.pins[1:]] == ["fall", "rise"] * 4 + ["fall"] * 2
    assert rise.arrival == pytest.approx(sum(stage.delay for stage in rise.pins), abs=1e-5)


@pytest.mark.parametrize("name, reader, change", [
    ("path_rise.rpt", sta.read_path,
     lambda text: text.replace("data arrival time", "data arival time", 1)),
    ("path_rise.rpt", sta.read_path, lambda text: text.replace("^ launch/Q", "? launch/Q")),
    ("dcalc_2.rpt", sta.read_dcalc, lambda text: text.replace("Table value", "Table velue", 1)),
    ("dcalc_2.rpt", sta.read_dcalc, lambda text: text + "Warning: something else\n"),
])
def test_unparsed_opensta_line_fails(timed, tmp_path, name, reader, change):
    path = tmp_path / name
    path.write_text(change((timed / name).read_text()))
    with pytest.raises(sta.StaFailure, match="unparsed OpenSTA line"):
        reader(path)


ANNOTATED = """                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            12          12           0
internal net arcs                     9           9           0
----------------------------------------------------------------
                                     21          21           0
"""


def test_annotated_counts(tmp_path):
    path = tmp_path / "annotated.rpt"
    path.write_text(ANNOTATED)
    assert sta.not_annotated(path) == 0
    path.write_text(ANNOTATED.replace("21          21           0", "21          20           1"))
    assert sta.not_annotated(path) == 1
    path.write_text(ANNOTATED.replace("                                     21          21"
                                      "           0\n", ""))
    with pytest.raises(sta.StaFailure, match="no total row"):
        sta.not_annotated(path)
    path.write_text(ANNOTATED.replace("12          12", "12          twelve"))
    with pytest.raises(sta.StaFailure, match="unparsed OpenSTA line"):
        sta.not_annotated(path)
    path.write_text(ANNOTATED.replace("12          12", "12          11"))
    with pytest.raises(sta.StaFailure, match="total is not annotated plus not annotated"):
        sta.not_annotated(path)


@pytest.mark.parametrize("name, reader", [("path_rise.rpt", sta.read_path),
                                          ("dcalc_2.rpt", sta.read_dcalc)])
def test_missing_or_cut_report_fails(timed, tmp_path, name, reader):
    with pytest.raises(sta.StaFailure, match=f"OpenSTA wrote no {name}"):
        reader(tmp_path / name)
    lines = (timed / name).read_text().splitlines(keepends=True)
    (tmp_path / name).write_text("".join(lines[:len(lines) // 3]))
    with pytest.raises(sta.StaFailure, match="not a whole|no whole arc|lacks"):
        reader(tmp_path / name)


def test_path_report_and_dcalc_must_agree(timed):
    report = sta.read_path(timed / "path_rise.rpt")
    arcs = sta.read_arcs(timed)
    assert len(proof.stage_arcs(report, arcs)) == 9
    report.pins[3].delay += 1e-5
    with pytest.raises(DataError, match="delay at stage2/Y"):
        proof.stage_arcs(report, arcs)


def test_sdf_read_back_with_a_warning_fails(timed, tmp_path):
    folder = tmp_path / "sdf"
    folder.mkdir()
    text = (timed / "chain.sdf").read_text()
    # an entry for an instance that the design does not hold
    extra = text.replace("(INSTANCE capture)", "(INSTANCE nosuch)", 1)
    (folder / "chain.sdf").write_text(text.rstrip()[:-1] + extra[extra.index(" (CELL"):])
    with pytest.raises(sta.StaFailure, match="sdf.tcl failed"):
        sta.run(proof.SDF_TCL, folder, TT_LIBS, proof.DESIGN)

    (folder / "chain.sdf").write_text(text)
    sta.run(proof.SDF_TCL, folder, TT_LIBS, proof.DESIGN)
    assert sta.not_annotated(folder / "annotated.rpt") == 0
    # the SDF's six decimals, 0.01 ps
    assert sta.read_path(folder / "sdf_rise.rpt").arrival == pytest.approx(
        sta.read_path(timed / "path_rise.rpt").arrival, abs=1e-5)


def test_missing_library_fails_before_opensta(tmp_path):
    with pytest.raises(DataError, match="is missing"):
        sta.run(proof.PATH_TCL, tmp_path, [tmp_path / "nokit.lib"], proof.DESIGN)


# the launch flop's senses and the figures


def landing(own, other, how, value):
    """A CLK to Q on the line through the two entries: a share of the way from its own
    entry towards the other's, or nearer its own than the other's by a share of its own
    entry (negative when nearer the other's)."""
    if how == "gap":
        value = (1 - value * own / abs(other - own)) / 2
    return own + value * (other - own)


def sense_tables(order):
    """Linear tables whose rise side is twice the fall side, or half of it."""
    tables = linear_tables()
    if order == "fall larger":
        tables["cell_rise"], tables["cell_fall"] = tables["cell_fall"], tables["cell_rise"]
    return tables


ON = ("toward", 0)


@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
@pytest.mark.parametrize("rise, fall, message", [
    # each on its own entry, then each a tenth of the way to the other
    (ON, ON, None),
    (("toward", 0.1), ("toward", 0.1), None),
    # just inside and just outside the gap, in each sense and on each side
    (("gap", 0.0201), ON, None),
    (("gap", 0.0199), ON, "Q rise took [^;]*undecided because it lies nearer the rise "
                          "entry by only 1.99%"),
    (ON, ("gap", 0.0201), None),
    (ON, ("gap", 0.0199), "Q fall took [^;]*undecided because it lies nearer the fall "
                          "entry by only 1.99%"),
    (("gap", -0.0199), ON, "Q rise took [^;]*undecided because it lies nearer the fall "
                           "entry by only 1.99%"),
    (("gap", -0.0201), ON, "Q rise took [^;]*nearer the fall entry by 2.0% of its own: "
                           "an edge is swapped"),
    (ON, ("gap", -0.0201), "Q fall took [^;]*nearer the rise entry by 2.0% of its own: "
                           "an edge is swapped"),
    # both senses swapped
    (("toward", 1), ("toward", 1), "Q rise took [^;]*an edge is swapped; Q fall took "
                                   "[^;]*an edge is swapped"),
])
def test_launch_senses_lie_nearer_their_own_entries(order, rise, fall, message):
    entries = proof.launch_entries(sense_tables(order), 0.1, 0.05)
    assert max(entries.values()) == pytest.approx(2 * min(entries.values()))
    launched = {"rise": landing(entries["rise"], entries["fall"], *rise),
                "fall": landing(entries["fall"], entries["rise"], *fall)}
    if message is None:
        found = proof.check_launch(launched, entries, "tt")
        for sense, (how, value) in (("rise", rise), ("fall", fall)):
            if how == "gap":
                assert found[sense]["gap_pct"] == pytest.approx(value * 100)
    else:
        with pytest.raises(DataError, match=message):
            proof.check_launch(launched, entries, "tt")


# The fall entry lies above the rise one by the spread, a share of the rise entry,
# which is a smaller share of the fall entry: 2.05% of the rise entry is 2.009% of the
# fall one.
@pytest.mark.parametrize("spread, message", [
    (1.015, "Q rise took [^;]*undecided because the table's senses differ by only 1.50%"),
    (1.0199, "Q rise took [^;]*undecided because the table's senses differ by only 1.99%"),
    (1.0205, None)])
def test_launch_senses_too_close_are_undecided(spread, message):
    tables = linear_tables()
    tables["cell_fall"] = [[value * spread for value in row] for row in tables["cell_rise"]]
    entries = proof.launch_entries(tables, 0.1, 0.05)
    # each on its own entry, which no gap smaller than the spread can tell apart
    launched = dict(entries)
    if message is None:
        proof.check_launch(launched, entries, "tt")
    else:
        with pytest.raises(DataError, match=message) as caught:
            proof.check_launch(launched, entries, "tt")
        assert "swapped" not in str(caught.value)


def test_error_is_over_the_ngspice_value():
    # 0.8 against 0.75: 0.05 / 0.75
    assert proof.error_pct(0.8, 0.75) == pytest.approx(6.6666667)
    assert proof.error_pct(0.75, 0.8) == pytest.approx(6.25)
    with pytest.raises(DataError, match="not positive"):
        proof.error_pct(0.8, 0.0)


def test_failed_proof_prints_no_figure(monkeypatch, capsys):
    def fails(config, corner, count=None, where=None):
        raise SimulationError("ngspice reported: error")
    monkeypatch.setattr(proof, "run", fails)
    assert cli.main(["paths", "--kit", "sky130", "--corner", "tt", "--figures"]) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "ngspice reported" in err


# the export


def test_missing_export_fails(tmp_path):
    with pytest.raises(replay.ExportError, match="wrote no"):
        replay.read_export(tmp_path / "export_rise_1.sp")


def test_export_with_an_unread_line_fails(timed, tmp_path):
    text = (timed / "export_rise_1.sp").read_text()
    path = tmp_path / "export_rise_1.sp"
    path.write_text(text.replace("* Load pins", "C1 stage1/Y 0 1f", 1))
    with pytest.raises(replay.ExportError, match="unread line"):
        replay.read_export(path)


def test_export_reads_gates_in_order(timed):
    export = replay.read_export(timed / "export_fall_1.sp")
    assert [gate.instance for gate in export.gates] == ["launch"] + [
        f"stage{k}" for k in range(1, 9)]
    assert export.ties["launch/D"] == 0.0
    joined = replay.nets(export)
    assert joined["launch/CLK"] == joined["capture/CLK"] == "clk"
    assert joined["stage8/Y"] == joined["capture/D"]


# the ring estimate


def linear_tables():
    """Tables that bilinear interpolation reads exactly, whose rise side is twice the
    fall side: cell_rise = 0.04 + 0.2 s + 4 C, cell_fall = 0.02 + 0.1 s + 2 C,
    rise_transition = 0.02 + 0.5 s + 2 C, fall_transition = 0.01 + 0.25 s + C."""
    slews, loads = [0.001, 0.1, 0.3], [0.001, 0.02, 0.05]
    terms = {"cell_rise": (0.04, 0.2, 4), "cell_fall": (0.02, 0.1, 2),
             "rise_transition": (0.02, 0.5, 2), "fall_transition": (0.01, 0.25, 1)}
    found = {"index_1": slews, "index_2": loads}
    for name, (a, b, c) in terms.items():
        found[name] = [[a + b * s + c * load for load in loads] for s in slews]
    return found


def test_ring_estimate_against_a_hand_sum():
    caps = {"rise": 0.010, "fall": 0.012}
    # A rising output drives 10 fF and a falling one 12 fF. The slews settle where
    # s_rise = 0.02 + 0.5 s_fall + 0.02 and s_fall = 0.01 + 0.25 s_rise + 0.012, so
    # s_rise = 0.051 / 0.875 = 0.0582857 and s_fall = 0.0365714. A rising output follows
    # a falling input: 0.04 + 0.2 * 0.0365714 + 0.04 = 0.0873143, and a falling one
    # 0.02 + 0.1 * 0.0582857 + 0.024 = 0.0498286. Eleven of each: 1.5085714 ns.
    found = ring.walk(ring.lookup_of(linear_tables()), caps, 0.001)
    assert found["period"] == pytest.approx(1.5085714, abs=1e-6)
    assert found["rise_delay"] == pytest.approx(0.0873143, abs=1e-6)
    assert found["fall_delay"] == pytest.approx(0.0498286, abs=1e-6)

    # rise and fall swapped, in the tables or in the loads, are seen
    tables = linear_tables()
    swapped = dict(tables, cell_rise=tables["cell_fall"], cell_fall=tables["cell_rise"],
                   rise_transition=tables["fall_transition"],
                   fall_transition=tables["rise_transition"])
    assert abs(ring.walk(ring.lookup_of(swapped), caps, 0.001)["period"] / 1.5085714 - 1) > 0.01
    assert ring.walk(ring.lookup_of(tables), {"rise": 0.012, "fall": 0.010},
                     0.001)["period"] > 1.5085714 * 1.005


def drifting(step_ns, stops_after=None):
    """A lookup whose slews move by step_ns a lap, until lap stops_after, and whose
    delays are constant."""
    calls = {"transition": 0}

    def lookup(name, slew, load):
        if name.startswith("cell_"):
            return 0.04
        lap = calls["transition"] // 22
        calls["transition"] += 1
        if stops_after is not None:
            lap = min(lap, stops_after - 1)
        return 0.03 + step_ns * lap
    return lookup


def test_walk_that_cycles_in_its_last_digit_stops_by_the_tolerance():
    calls = {"count": 0}

    def lookup(name, slew, load):
        if name.startswith("cell_"):
            return 0.04
        calls["count"] += 1
        # 22 lookups a lap against a cycle of 3: no lap repeats the one before exactly
        return 0.03 + 1e-15 * (calls["count"] % 3)
    found = ring.walk(lookup, {"rise": 0.01, "fall": 0.01}, 0.03)
    assert found["laps"] == 2
    assert found["period"] == pytest.approx(22 * 0.04)


@pytest.mark.parametrize("step_ps, laps", [(0.0099, 2), (0.0101, None)])
def test_walk_tolerance_is_a_hundredth_of_a_picosecond(step_ps, laps):
    lookup = drifting(step_ps * 1e-3)
    if laps is None:
        with pytest.raises(DataError, match="after 20 laps"):
            ring.walk(lookup, {"rise": 0.01, "fall": 0.01}, 0.03)
    else:
        assert ring.walk(lookup, {"rise": 0.01, "fall": 0.01}, 0.03)["laps"] == laps


@pytest.mark.parametrize("stops_after, laps", [(19, 20), (20, None)])
def test_walk_lap_limit(stops_after, laps):
    lookup = drifting(0.02e-3, stops_after)
    if laps is None:
        with pytest.raises(DataError, match="after 20 laps"):
            ring.walk(lookup, {"rise": 0.01, "fall": 0.01}, 0.03)
    else:
        assert ring.walk(lookup, {"rise": 0.01, "fall": 0.01}, 0.03)["laps"] == laps


def test_walk_refuses_an_even_ring_and_a_slew_off_the_table():
    with pytest.raises(DataError, match="does not oscillate"):
        ring.walk(ring.lookup_of(linear_tables()), {"rise": 0.01, "fall": 0.01}, 0.01, 10)
    with pytest.raises(DataError, match="outside the index"):
        ring.walk(ring.lookup_of(linear_tables()), {"rise": 0.01, "fall": 0.01}, 0.5)


def test_ring_estimate_of_the_committed_tt_inverter():
    found = ring.estimate(INVERTER, "sky130_fd_sc_hd__clkinv_4", "A", "Y")
    assert 3 <= found["laps"] < ring.MOST_LAPS
    assert found["period"] == pytest.approx(
        11 * (found["rise_delay"] + found["fall_delay"]), rel=1e-9)


@pytest.mark.parametrize("first, second, passed", [
    (0.8560, 0.8560 * 1.0009, True), (0.8560, 0.8560 * 1.0011, False),
    (0.8560 * 1.0011, 0.8560, False)])
def test_ring_periods_at_two_nodes_must_agree(sky130, first, second, passed, built):
    oscillator = ring.Ring(sky130, "tt", "clkinv_4")
    found = {"first_a": 1e-9, "last_a": 1e-9 + 10 * first * 1e-9,
             "first_b": 2e-9, "last_b": 2e-9 + 10 * second * 1e-9}
    if passed:
        assert oscillator.result(found)["period"] == pytest.approx(first)
    else:
        with pytest.raises(DataError, match="differ by more than"):
            oscillator.result(found)


# in ngspice


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    return extract(sky130, tmp_path_factory.mktemp("netlists"), ["clkinv_4", "dfrtp_1"])


@pytest.fixture
def built(extracted, build_folder):
    copy_netlists(extracted, build_folder)
    return build_folder


@pytest.fixture(scope="module")
def proved(sky130, extracted, named_libs, tmp_path_factory):
    """The timing proof at tt, as lutrim paths runs it."""
    folder = tmp_path_factory.mktemp("proof")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder))
        patch.setattr(proof, "libraries",
                      lambda config, corner, where=None: sorted(named_libs.glob("*.lib")))
        copy_netlists(extracted, folder)
        return proof.run(sky130, "tt"), folder / "sky130" / "paths" / "tt"


def test_replay_sees_both_edges_with_the_timed_clock_slew(proved):
    record, folder = proved
    launch = sta.read_arcs(folder / "sta")[0][2]
    for sense in proof.SENSES:
        found = record["paths"][sense]
        # the export's own CLK ramp is the first slew index, 10 ps
        assert found["ngspice_clock_slew_ns"] == pytest.approx(
            launch.edges[sense].transition, abs=5e-5)
        assert launch.edges[sense].transition == pytest.approx(0.05)
        assert [stage["edge"] for stage in found["stages"]] == (
            [sense, "fall" if sense == "rise" else "rise"] * 5)[:9]
        assert found["error_pct"] < 10


@pytest.mark.parametrize("sense, q_before, end_level, message", [
    ("rise", 0.17, 1.7, None), ("rise", 0.19, 1.7, "before the launching edge"),
    ("rise", 0.17, 1.61, "ended at"), ("fall", 1.63, 0.1, None),
    ("fall", 1.61, 0.1, "before the launching edge"), ("fall", 1.7, 0.19, "ended at")])
def test_replay_levels_before_and_after(timed, sky130, built, sense, q_before, end_level,
                                        message):
    path_plan = replay.plan(sta.read_path(timed / f"path_{sense}.rpt"), sense)
    replayed = replay.Replay(sky130, "tt", timed / f"export_{sense}_1.sp", path_plan)
    found = {name: 1e-10 for name in replayed.names()}
    found.update(q_before=q_before, end_level=end_level)
    if message is None:
        assert replayed.result(found)["path"] == pytest.approx(0.1)
    else:
        with pytest.raises(DataError, match=message):
            replayed.result(found)


def test_replay_refuses_an_export_of_the_other_sense(timed, sky130, built):
    path_plan = replay.plan(sta.read_path(timed / "path_rise.rpt"), "rise")
    with pytest.raises(replay.ExportError, match="not to the launched level"):
        replay.Replay(sky130, "tt", timed / "export_fall_1.sp", path_plan)


@pytest.mark.xfail(strict=True, reason="a listed miss: at tt the Q fall replay's CLK to Q "
                                       "is 411.1 ps, 12.9 ps short of report_dcalc's 424.1 ps "
                                       "and nearer its Q rise 404.5 ps, because clkinv_4's "
                                       "falling input draws less charge by Q's 50% point "
                                       "than its capacitance of charge over the whole swing")
def test_replay_clk_to_q_lies_nearer_its_own_sense(proved):
    record, folder = proved
    launch = sta.read_arcs(folder / "sta")[0][2]
    for sense, other in (("rise", "fall"), ("fall", "rise")):
        value = record["paths"][sense]["stages"][0]["ngspice_ns"]
        assert abs(value - launch.edges[sense].delay) < abs(value - launch.edges[other].delay)


def test_launch_flop_senses_in_the_proof(proved):
    record, folder = proved
    launch = sta.read_arcs(folder / "sta")[0][2]
    group = proof.launch_group(proof.library_data(TT_LIBS), launch)
    found = record["launch"]
    assert found["load_pf"] == group["index_2"][-1] and found["clock_slew_ns"] == 0.05
    entries = proof.launch_entries(group, 0.05, found["load_pf"])
    for sense, other in (("rise", "fall"), ("fall", "rise")):
        senses = found["senses"][sense]
        assert (senses["own_ns"], senses["other_ns"]) == (entries[sense], entries[other])
        assert senses["gap_pct"] >= proof.SENSE_GAP * 100
    assert (folder / "launch_rise" / "s0" / "session.cir").read_text().startswith(
        "* lutrim launch flop with Q rise into 0.174876 pF at the tt corner")


def test_ring_period_at_two_nodes_of_one_run(proved):
    record, _ = proved
    found = record["ring"]
    assert found["nodes"] == ["n0", "n5"]
    assert found["ngspice_other_node_ns"] == pytest.approx(found["ngspice_ns"], rel=1e-4)
    assert found["error_pct"] < 10


HAND_DECK = """* the chain with Q rising, written out by hand
.lib "{lib}" tt
.include {netlists}/sky130_fd_sc_hd__dfrtp_1.sp
.include {netlists}/sky130_fd_sc_hd__clkinv_4.sp
.temp 25
vpwr vpwr 0 dc 1.8
vgnd vgnd 0 dc 0
* a 50 ps clock (83.33 ps rail to rail) rising at 0.2 ns, falling at 2.7 ns, rising at 5.2 ns
vclk clk 0 pwl(0 0 0.158333n 0 0.241667n 1.8 2.658333n 1.8 2.741667n 0 5.158333n 0 5.241667n 1.8)
vd d 0 pwl(0 0 3.7n 0 3.783333n 1.8)
xlaunch clk d vpwr vgnd vgnd vpwr vpwr n0 sky130_fd_sc_hd__dfrtp_1
x1 n0 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__clkinv_4
x2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__clkinv_4
x3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__clkinv_4
x4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__clkinv_4
x5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__clkinv_4
x6 n5 vgnd vgnd vpwr vpwr n6 sky130_fd_sc_hd__clkinv_4
x7 n6 vgnd vgnd vpwr vpwr n7 sky130_fd_sc_hd__clkinv_4
x8 n7 vgnd vgnd vpwr vpwr n8 sky130_fd_sc_hd__clkinv_4
xcapture clk n8 vpwr vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
* the launch flop again, its Q falling into a capacitor of clkinv_4's fall_capacitance
vdf df 0 pwl(0 1.8 3.7n 1.8 3.783333n 0)
xcap clk df vpwr vgnd vgnd vpwr vpwr m0 sky130_fd_sc_hd__dfrtp_1
cload m0 0 {cap}p
.control
set num_threads=1
tran 1p 6.5n 0 1p
meas tran path trig v(clk) val=0.9 rise=2 targ v(n8) val=0.9 rise=1 td=5n
meas tran clk_to_q trig v(clk) val=0.9 rise=2 targ v(m0) val=0.9 fall=1 td=5n
quit
.endc
.end
"""


def test_replay_against_a_deck_written_by_hand(proved, sky130, tmp_path):
    record, folder = proved
    netlist_folder = folder.parent.parent / "cells" / "tt"
    launch = sta.read_arcs(folder / "sta")[0][2]
    inverter = liberty.read(INVERTER)["cells"][0]["inputs"]["A"]
    found = by_hand(HAND_DECK.format(lib=ngspice_lib(sky130), netlists=netlist_folder.resolve(),
                                     cap=repr(inverter["fall_capacitance"])), tmp_path)

    assert found["path"] == pytest.approx(record["paths"]["rise"]["ngspice_ns"], abs=2e-4)
    # Into a capacitor of the Liberty value, CLK to Q with Q falling lands within 1% of
    # report_dcalc's, so the 13 ps that the replay is short comes from the inverter load.
    assert found["clk_to_q"] == pytest.approx(launch.edges["fall"].delay, rel=0.01)


FALL_DECK = """* the chain with Q falling, written out by hand
.lib "{lib}" tt
.include {netlists}/sky130_fd_sc_hd__dfrtp_1.sp
.include {netlists}/sky130_fd_sc_hd__clkinv_4.sp
.temp 25
vpwr vpwr 0 dc 1.8
vgnd vgnd 0 dc 0
* the clock of the Q rise deck, and D falling in its low phase
vclk clk 0 pwl(0 0 0.158333n 0 0.241667n 1.8 2.658333n 1.8 2.741667n 0 5.158333n 0 5.241667n 1.8)
vd d 0 pwl(0 1.8 3.7n 1.8 3.783333n 0)
xlaunch clk d vpwr vgnd vgnd vpwr vpwr n0 sky130_fd_sc_hd__dfrtp_1
{inverters}
xcapture clk n8 vpwr vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
tran 1p 6.5n 0 1p
meas tran clk_to_q trig v(clk) val=0.9 rise=2 targ v(n0) val=0.9 fall=1 td=5n
meas tran path trig v(clk) val=0.9 rise=2 targ v(n8) val=0.9 fall=1 td=5n
quit
.endc
.end
"""


def test_q_fall_clk_to_q_against_a_deck_written_by_hand(proved, sky130, tmp_path):
    record, folder = proved
    netlist_folder = folder.parent.parent / "cells" / "tt"
    inverters = "\n".join(f"x{k} n{k - 1} vgnd vgnd vpwr vpwr n{k} sky130_fd_sc_hd__clkinv_4"
                          for k in range(1, 9))
    found = by_hand(FALL_DECK.format(lib=ngspice_lib(sky130), netlists=netlist_folder.resolve(),
                                     inverters=inverters), tmp_path)
    replayed = record["paths"]["fall"]

    # CLK to Q with Q rising lies 6.6 ps (report_dcalc) and 8.9 ps (its replay) below the
    # Q fall replay's at tt, so 0.2 ps tells the senses apart.
    for rise in record["paths"]["rise"]["stages"][0]["opensta_ns"], \
            record["paths"]["rise"]["stages"][0]["ngspice_ns"]:
        assert abs(rise - replayed["stages"][0]["ngspice_ns"]) > 5e-3
    assert found["clk_to_q"] == pytest.approx(replayed["stages"][0]["ngspice_ns"], abs=2e-4)
    assert found["path"] == pytest.approx(replayed["ngspice_ns"], abs=2e-4)


RING_DECK = """* eleven clkinv_4 in a ring, written out by hand
.lib "{lib}" tt
.include {netlists}/sky130_fd_sc_hd__clkinv_4.sp
.temp 25
vpwr vpwr 0 dc 1.8
vgnd vgnd 0 dc 0
{stages}
.ic v(a0)=1.8
.control
set num_threads=1
tran 1p 12n 0 1p
* one period, the tenth, at the fourth node
meas tran period trig v(a3) val=0.9 fall=10 targ v(a3) val=0.9 fall=11
quit
.endc
.end
"""


def test_ring_period_against_a_deck_written_by_hand(proved, sky130, tmp_path):
    record, folder = proved
    netlist_folder = folder.parent.parent / "cells" / "tt"
    stages = "\n".join(f"x{k} a{k} vgnd vgnd vpwr vpwr a{(k + 1) % 11} sky130_fd_sc_hd__clkinv_4"
                       for k in range(11))
    found = by_hand(RING_DECK.format(lib=ngspice_lib(sky130), netlists=netlist_folder.resolve(),
                                     stages=stages), tmp_path)
    assert found["period"] == pytest.approx(record["ring"]["ngspice_ns"], rel=0.002)


def by_hand(text, folder):
    """The measures (ns) that a deck written out in a test prints."""
    deck = folder / "hand.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True)
    assert done.returncode == 0
    names = re.findall(r"^meas tran (\w+)", text, re.M)
    found = {m.group(1): float(m.group(2)) * 1e9
             for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)
             if m.group(1) in names}
    assert sorted(found) == sorted(names)
    return found


def ngspice_lib(config):
    from lutrim.kits import adapter
    return adapter(config).lib_file


def test_replay_that_fails_in_ngspice_keeps_the_earlier_record(sky130, built, named_libs,
                                                               libs_from):
    libs_from(named_libs)
    earlier = proof.record_file(sky130, "tt")
    earlier.parent.mkdir(parents=True)
    earlier.write_text("{}")
    path = netlists.netlist(sky130, "tt", "clkinv_4")
    path.write_text(path.read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    # the two replays and the ring each fail, and whichever ends first is reported
    with pytest.raises(SimulationError, match="unknown subckt"):
        proof.run(sky130, "tt")
    assert earlier.read_text() == "{}"
    assert [entry.name for entry in earlier.parent.parent.iterdir()] == ["tt"]


# a failed proof keeps the last good one


def files_of(folder):
    return {str(path.relative_to(folder)): path.read_bytes()
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def earlier(proved, extracted, named_libs, libs_from, build_folder):
    """A build holding the proved record and reports as an earlier proof, whose record
    names a command of its own. Gives the corner's folder."""
    _, proved_folder = proved
    libs_from(named_libs)
    copy_netlists(extracted, build_folder)
    folder = build_folder / "sky130" / "paths" / "tt"
    shutil.copytree(proved_folder, folder)
    record = json.loads((folder / "record.json").read_text())
    record["made_by"]["command"] = "the earlier proof"
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return folder


def warm(proved, build_folder):
    """The proved run's cache, from which a clean run takes its ngspice results."""
    _, proved_folder = proved
    shutil.copytree(proved_folder.parents[2] / "cache", build_folder / "cache",
                    dirs_exist_ok=True)


def replaced(folder, before):
    """The corner's folder holds the record and reports of a later run and none of the
    earlier files, whose ngspice sets the later run took from the cache, and nothing is
    left beside it."""
    record = json.loads((folder / "record.json").read_text())
    assert record["made_by"]["command"] != "the earlier proof"
    reports = {name for name in before if name.startswith("sta/")}
    assert set(files_of(folder)) == reports | {"record.json"}
    assert [entry.name for entry in folder.parent.iterdir()] == ["tt"]


def path_of(tools, folder):
    """A PATH that holds only the named tools, in a folder of links."""
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


@pytest.mark.parametrize("case, message", [
    ("sta", "sta \\(OpenSTA\\) is not on PATH"),
    ("ngspice", "ngspice is not on PATH"),
    ("missing netlist", "no netlist .*clkinv_4.sp; run lutrim netlists"),
    ("truncated netlist", "clkinv_4.sp has no .ends .*truncated.*; run lutrim netlists"),
    ("other subckt", "no subcircuit sky130_fd_sc_hd__clkinv_4 in .*; run lutrim netlists"),
    ("missing library", "holds no library of sky130_fd_sc_hd__clkinv_4"),
])
def test_failed_proof_keeps_the_earlier_one(case, message, sky130, earlier, proved, named_libs,
                                            libs_from, build_folder, tmp_path, monkeypatch,
                                            capsys):
    before = files_of(earlier)
    netlist = netlists.netlist(sky130, "tt", "clkinv_4")
    text = netlist.read_text()
    search = os.environ["PATH"]
    if case in ("sta", "ngspice"):
        kept = [tool for tool in ("sta", "ngspice") if tool != case]
        monkeypatch.setenv("PATH", path_of(kept, tmp_path / "bin"))
    elif case == "missing netlist":
        netlist.unlink()
    elif case == "truncated netlist":
        netlist.write_text(text[:len(text) // 2])
    elif case == "other subckt":
        netlist.write_text(text.replace("sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__other"))
    else:
        fewer = tmp_path / "libs"
        fewer.mkdir()
        for path in named_libs.glob("*.lib"):
            if "clkinv_4" not in path.name:
                shutil.copy(path, fewer)
        libs_from(fewer)

    assert cli.main(["paths", "--kit", "sky130", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and re.search(message, error), error
    assert files_of(earlier) == before
    assert [entry.name for entry in earlier.parent.iterdir()] == ["tt"]

    # the input restored, a clean run replaces the earlier proof
    monkeypatch.setenv("PATH", search)
    libs_from(named_libs)
    netlist.write_text(text)
    warm(proved, build_folder)
    assert cli.main(["paths", "--kit", "sky130", "--corner", "tt"]) == 0
    replaced(earlier, before)


@contextlib.contextmanager
def unwritable(*folders):
    """Folders in which no file can be made, by their mode or, for root, whom a mode
    does not stop, by the immutable attribute."""
    def writable():
        probe = folders[0] / "probe"
        try:
            probe.mkdir()
        except OSError:
            return False
        probe.rmdir()
        return True

    for folder in folders:
        folder.chmod(0o555)
    immutable = writable() and shutil.which("chattr") is not None
    if immutable:
        subprocess.run(["chattr", "+i", *map(str, folders)], capture_output=True)
    try:
        if writable():
            pytest.fail("neither a folder's mode nor chattr makes a folder unwritable here, "
                        "so the message of an unwritable build folder cannot be tested")
        yield
    finally:
        if immutable:
            subprocess.run(["chattr", "-i", *map(str, folders)], capture_output=True)
        for folder in folders:
            folder.chmod(0o755)


def test_unwritable_build_folder_gives_one_line(sky130, earlier, proved, build_folder, capsys):
    before = files_of(earlier)
    with unwritable(earlier.parent, earlier):
        assert cli.main(["paths", "--kit", "sky130", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "cannot be written" in error, error
    assert files_of(earlier) == before

    warm(proved, build_folder)
    assert cli.main(["paths", "--kit", "sky130", "--corner", "tt"]) == 0
    replaced(earlier, before)


def test_interrupted_proof_keeps_the_earlier_one(sky130, earlier, proved, named_libs,
                                                 build_folder, terminal_interrupt):
    before = files_of(earlier)
    # Ctrl-C once the first of the five ngspice jobs has cached its set. The build's cache
    # is empty, so the ring still has seconds to run, and the session that cached the set
    # is held until the runner stops.
    arguments = ["paths", "--kit", "sky130", "--corner", "tt", "--libs", str(named_libs)]
    status, out, error = ctrl_c_at(1, arguments, ROOT,
                                   dict(os.environ, LUTRIM_BUILD=str(build_folder)))
    assert status == 130, (out, error)
    assert error.splitlines() == ["lutrim: interrupted; finished sets are cached, so a rerun "
                                  "resumes"]
    assert files_of(earlier) == before
    assert [entry.name for entry in earlier.parent.iterdir()] == ["tt"]

    warm(proved, build_folder)
    assert cli.main(["paths", "--kit", "sky130", "--corner", "tt", "--libs",
                     str(named_libs)]) == 0
    replaced(earlier, before)


# our reader before OpenSTA


def first_values(text, table):
    """The position of the first number of a table's values in a library's text."""
    found = re.search(rf"{table} \(\"\w+\"\) \{{.*?values \( \\\n\s*\"", text, re.S)
    return found.end()


def nan_in_cell_fall(name, text):
    if "clkinv_4" not in name:
        return text
    at = first_values(text, "cell_fall")
    return text[:at] + "nan" + text[at:][text[at:].index(","):]


def negative_fall_transition(name, text):
    if "clkinv_4" not in name:
        return text
    at = first_values(text, "fall_transition")
    return text[:at] + "-" + text[at:]


@pytest.mark.parametrize("change, twice, message", [
    (nan_in_cell_fall, False,
     "sky130_fd_sc_hd__clkinv_4.lib: cell sky130_fd_sc_hd__clkinv_4 pin Y timing from A "
     "negative_unate cell_fall\\[0\\]\\[0\\] is nan"),
    (negative_fall_transition, False,
     "sky130_fd_sc_hd__clkinv_4.lib: cell sky130_fd_sc_hd__clkinv_4 pin Y timing from A "
     "negative_unate fall_transition\\[0\\]\\[0\\] .* is -0.0090518 ns; a transition "
     "cannot be negative"),
    (None, True, "cell sky130_fd_sc_hd__clkinv_4 is defined twice, in .*/"
                 "sky130_fd_sc_hd__clkinv_4.lib and .*/sky130_fd_sc_hd__clkinv_4_again.lib"),
])
def test_our_reader_names_a_garbled_library_before_opensta(change, twice, message, sky130,
                                                           built, libs_from, tmp_path,
                                                           monkeypatch):
    folder = library_copies(tmp_path / "libs", char.card_digest(sky130, "tt"), change)
    if twice:
        shutil.copy(folder / INVERTER.name, folder / "sky130_fd_sc_hd__clkinv_4_again.lib")
    libs_from(folder)

    def opensta_ran(*args, **kwargs):
        raise AssertionError("OpenSTA ran before our reader")
    monkeypatch.setattr(sta, "run", opensta_ran)
    with pytest.raises(DataError, match=message):
        proof.run(sky130, "tt")


# libraries and records tied to their card


@pytest.mark.parametrize("card, message", [
    ("0123456789abcdef", "sky130_fd_sc_hd__buf_1.lib was made with card 0123456789abcdef, "
                         "while the tt corner replays with card {digest} \\(9 of 9 libraries "
                         "differ\\); run make libs"),
    (None, "sky130_fd_sc_hd__buf_1.lib names no card, because it was made before libraries "
           "named their card \\(9 of 9 libraries\\); run make libs"),
])
def test_libraries_of_another_card_are_refused(card, message, sky130, built, libs_from,
                                               tmp_path, monkeypatch):
    libs_from(library_copies(tmp_path / "libs", card))

    def opensta_ran(*args, **kwargs):
        raise AssertionError("OpenSTA ran on libraries of another card")
    monkeypatch.setattr(sta, "run", opensta_ran)
    with pytest.raises(DataError, match=message.format(digest=char.card_digest(sky130, "tt"))):
        proof.run(sky130, "tt")


def write_record(config, record):
    path = proof.record_file(config, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def test_report_refuses_a_record_of_another_card(proved, sky130, capsys):
    record, _ = proved
    digest = char.card_digest(sky130, "tt")
    assert record["card"] == digest
    write_record(sky130, dict(record, card="0123456789abcdef"))
    with pytest.raises(DataError, match=f"made with card 0123456789abcdef, while the tt "
                                        f"corner's card is now {digest}"):
        proof.read_record(sky130, "tt")
    assert cli.main(["report", "--kit", "sky130", "--only", "paths"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "0123456789abcdef" in error, error


def hollowed(record, entry):
    """A copy of the record with one entry taken out (a dotted name, a list index in
    brackets) or, with =value, set to value."""
    record = json.loads(json.dumps(record))
    entry, _, value = entry.partition("=")
    keys = [int(key) if key.isdigit() else key for key in re.split(r"[.\[\]]+", entry) if key]
    holder = record
    for key in keys[:-1]:
        holder = holder[key]
    if value:
        holder[keys[-1]] = json.loads(value)
    else:
        del holder[keys[-1]]
    return record


@pytest.mark.parametrize("entry, message", [
    ("made_by.command", "lacks made_by.command"),
    ("card", "lacks card"),
    ("paths.fall.ngspice_ns", "lacks paths.fall.ngspice_ns"),
    ("paths.rise.stages[3].load_pf", "lacks paths.rise.stages\\[3\\].load_pf"),
    ("paths.rise.stages=[]", "holds no list of entries at paths.rise.stages"),
    ("ring.laps=\"four\"", "holds no number at ring.laps"),
    ("launch.senses.fall.gap_pct", "lacks launch.senses.fall.gap_pct"),
    ("figures=[]", "holds no table at figures"),
])
def test_hollow_record_gives_one_line(entry, message, proved, sky130, capsys):
    record, _ = proved
    path = write_record(sky130, hollowed(record, entry))
    assert cli.main(["report", "--kit", "sky130", "--only", "paths"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1, error
    assert re.search(f"timing proof record {re.escape(str(path))} {message}; run lutrim "
                     f"paths --kit sky130 --corner tt", error), error


def test_report_renders_every_corner_from_the_records(proved, sky130):
    record, _ = proved
    records = {}
    for corner in ("tt", "ref", "fit"):
        records[corner] = dict(record, corner=corner)
    text = proof.render(sky130, records)
    for corner in ("tt", "ref", "fit"):
        assert f"| {corner} | rise | " in text
    assert "## Fit against ref" in text and "## Ring oscillator" in text
    assert "## Launch flop senses" in text and text.count("| tt | fall | ") == 2
    assert text.count("| path | ") == 2
    assert record["made_by"]["command"] in text


def test_runner_is_the_projects(proved):
    # the replays, the launch flop alone and the ring ran through the runner, one
    # session each
    _, folder = proved
    for name in ("replay_rise", "replay_fall", "launch_rise", "launch_fall", "ring"):
        assert (folder / name / "s0" / "ngspice.log").is_file()
    assert ngspice.THREADS.strip() in (folder / "ring" / "s0" / ".spiceinit").read_text()
