import contextlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
import pytest

from lutrim import cache, cards, cli, config, ngspice, paths
from lutrim.cells import char, grid, liberty, logic, netlists
from lutrim.errors import ConfigError, DataError, KitError, LutrimError, SimulationError
from lutrim.kits import adapter
from extraction import copy_netlists, extract
from processes import ctrl_c_at

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_1"
INVERTER = "sky130_fd_sc_hd__clkinv_4"

# indices and table of the interpolation tests
SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 4.0, 8.0]
TABLE = [[1.0, 1.5, 2.5, 4.0],
         [2.0, 2.8, 4.1, 6.5],
         [3.5, 4.6, 6.4, 9.9]]


def small_config(folder, check_pct, most=5, start=5):
    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    for old, new in (("most_points = 13", f"most_points = {most}"),
                     ("start_points = 5", f"start_points = {start}"),
                     ("check_pct = 4.0", f"check_pct = {check_pct}")):
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / "sky130.toml"
    path.write_text(text)
    return config.load("sky130", path)


def earlier_library(build, corner="tt"):
    """A library of buf_1 from an earlier run, which a failed run must leave as it is."""
    path = build / "sky130" / "lib" / corner / f"{BUF}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* an earlier run's {corner} library */\n")
    return path, path.read_text()


def unchanged(earlier):
    path, text = earlier
    assert path.read_text() == text
    if path.suffix == ".lib":
        # no other library, whole or partial, at any corner
        assert sorted(path.parents[1].rglob("*.lib")) == [path]


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    """The extracted netlists of buf_1 and clkinv_4 at every corner."""
    return extract(sky130, tmp_path_factory.mktemp("netlists"), ["buf_1", "clkinv_4"])


@pytest.fixture
def built(extracted, build_folder):
    copy_netlists(extracted, build_folder)
    return build_folder


def characterised(tmp_path_factory, extracted, check_pct):
    folder = tmp_path_factory.mktemp("char")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder / "build"))
        copy_netlists(extracted, folder / "build")
        earlier_library(folder / "build")
        small = small_config(folder, check_pct)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            char.run(small, "tt", ["buf_1"])
    return small, folder / "build" / "sky130", printed.getvalue()


@pytest.fixture(scope="module")
def missed_run(tmp_path_factory, extracted):
    # With a bound this tight only the 1.6 ps floor is left, which five points cannot meet.
    return characterised(tmp_path_factory, extracted, 0.01)


@pytest.fixture(scope="module")
def passed_run(tmp_path_factory, extracted):
    return characterised(tmp_path_factory, extracted, 100)


# interpolation


@pytest.mark.parametrize("slew, load, expected", [
    # rows 1.0 + 0.8 * 0.5 = 1.4 and 2.0 + 0.8 * 0.8 = 2.64, then 1.4 + 0.25 * 1.24
    (0.15, 1.8, 1.71),
    # rows 2.8 + 0.25 * 1.3 = 3.125 and 4.6 + 0.25 * 1.8 = 5.05, then 3.125 + 0.75 * 1.925
    (0.6, 2.5, 4.56875),
    # last intervals: rows 4.1 + 0.75 * 2.4 = 5.9 and 6.4 + 0.75 * 3.5 = 9.025
    (0.4, 7.0, 6.68125),
    (0.7, 8.0, 9.9),
    (0.3, 4.0, 4.1),
    (0.1, 2.0, 1.5),
])
def test_bilinear_by_hand(slew, load, expected):
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.05, 2.0), (0.8, 2.0), (0.2, 0.5), (0.2, 9.0)])
def test_bilinear_refuses_points_outside(slew, load):
    with pytest.raises(DataError, match="outside the index"):
        grid.bilinear(SLEWS, LOADS, TABLE, slew, load)


@pytest.mark.parametrize("slews", [[0.1, 0.3, 0.3], [0.1, 0.7, 0.3]])
def test_bilinear_refuses_an_index_that_does_not_increase(slews):
    with pytest.raises(DataError, match="not increasing"):
        grid.bilinear(slews, LOADS, TABLE, 0.2, 2.0)


# centre check


@pytest.mark.parametrize("simulated, interpolated, past", [
    (1.000, 1.0401, True),
    (1.000, 1.0399, False),
    (1.000, 0.9599, True),
    (1.000, 0.9601, False),
    (0.010, 0.01161, True),
    (0.010, 0.01159, False),
    (0.010, 0.00839, True),
    (0.010, 0.00841, False),
])
def test_centre_bound(simulated, interpolated, past):
    assert (grid.off(simulated, interpolated, 4.0, 1.6) > 1) == past


def test_centre_ratio():
    assert grid.off(1.0, 1.0401, 4.0, 1.6) == pytest.approx(40.1 / 40)
    assert grid.off(0.010, 0.01159, 4.0, 1.6) == pytest.approx(1.59 / 1.6)
    with pytest.raises(DataError, match="not finite"):
        grid.off(1.0, math.nan, 4.0, 1.6)


def added_intervals(axis, grown):
    """The intervals of axis that grow split, each at its own midpoint."""
    assert set(axis) <= set(grown)
    assert all(b > a for a, b in zip(grown, grown[1:]))
    added = [point for point in grown if point not in axis]
    found = [grid.interval(axis, point) for point in added]
    assert added == [grid.midpoint(axis[k], axis[k + 1]) for k in found]
    return found


def test_grow_takes_the_worst_intervals_first():
    axis = [1.0, 2.0, 4.0, 8.0, 16.0]
    marked = {0: 1.5, 1: 3.0, 2: 2.0, 3: 1.2}
    assert added_intervals(axis, grid.grow(axis, marked, 9)) == [1, 2]

    # room for one point, then for none
    assert added_intervals(axis, grid.grow(axis, marked, 6)) == [1]
    assert grid.grow(axis, marked, 5) == axis
    assert grid.grow(axis, {}, 9) == axis


def test_grow_stops_at_most():
    axis = [1.0, 2.0, 4.0, 8.0, 16.0]
    sizes = []
    for _ in range(5):
        axis = grid.grow(axis, {k: 2.0 for k in range(len(axis) - 1)}, 9)
        sizes.append(len(axis))
    assert sizes == [7, 8, 9, 9, 9]


def test_grow_adds_the_midpoint_that_was_checked():
    axis = [0.01, 0.0349964, 0.122474]
    grown = grid.grow(axis, {1: 2.0}, 13)
    assert grown == [0.01, 0.0349964, grid.midpoint(0.0349964, 0.122474), 0.122474]
    assert [c for _, (c, _) in grid.centres(axis, [1.0, 2.0])][1] == grown[2]


def test_bilinear_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(DataError, match="shape"):
        grid.bilinear(SLEWS, LOADS, [row[:3] for row in TABLE], 0.2, 2.0)
    with pytest.raises(DataError, match="shape"):
        grid.bilinear(SLEWS, LOADS, TABLE[:2], 0.2, 2.0)


# axis to split, with a bound of 1: half of it is 0.5


@pytest.mark.parametrize("along, full, expected", [
    ((0.5001, 0.1), (False, False), [True, False]),
    ((0.4999, 0.1), (False, False), [True, False]),
    ((0.1, 0.5001), (False, False), [False, True]),
    ((0.1, 0.4999), (False, False), [False, True]),
    ((0.5001, 0.5001), (False, False), [True, True]),
    ((0.6, 0.4999), (False, False), [True, False]),
    ((0.4999, 0.6), (False, False), [False, True]),
    ((0.3, 0.2), (False, False), [True, False]),
    ((0.2, 0.3), (False, False), [False, True]),
    ((0.6, 0.1), (True, False), [True, True]),
    ((0.1, 0.6), (False, True), [True, True]),
])
def test_axes_blamed(along, full, expected):
    assert char.blamed(along, 1.0, full) == expected


# grid growth on synthetic arcs


RULES = {"check_pct": 4.0, "check_ps": 1.6, "most_points": 13}
START_SLEWS = grid.spaced(0.01, 1.5, 5)
START_LOADS = grid.spaced(0.0005, 0.17, 5)


def measures(rise, fall, q_rise=-2e-15, q_fall=2e-15, vdd=1.8):
    """The measures of a point whose first output edge (for the input's rise) takes rise
    ns and whose second takes fall ns, with slews equal to the delays."""
    return {"d1": rise * 1e-9, "d2": fall * 1e-9, "t1": rise * 1e-9, "t2": fall * 1e-9,
            "e1": 0.0, "e2": vdd, "q1": q_rise, "q2": q_fall}


def synthetic(function, delay, rules=RULES):
    """Grids of one cell whose points come from delay(pin, state, slew, load), grown to
    their end. The second edge takes twice the first edge's time."""
    cell = char.Grids(logic.arcs(function), START_SLEWS, START_LOADS, rules, 1.8)

    def simulate(number, pending):
        return [[measures(delay(*point), 2 * delay(*point)) for point in points]
                for _, points in pending]

    return cell, char.grow([cell], simulate)


def steep(slew, load, k):
    """A delay that bends sharply in transition and is straight in load."""
    return 0.02 + 0.05 * math.exp(k * slew) + 5 * load


def test_growth_past_nine_points_reaches_the_bound():
    cell, rounds = synthetic("!A", lambda pin, state, s, c: steep(s, c, 3.0))
    [arc] = cell.arcs
    slews, loads = cell.grids[arc.name]
    assert cell.status[arc.name] == "passed"
    assert 9 < len(slews) <= 13 and loads == START_LOADS
    assert cell.history[arc.name][-1]["worst"]["ratio"] <= 1

    # every point added is a centre of the grid before it, and that centre was off
    old = list(START_SLEWS)
    for entry in cell.history[arc.name]:
        assert entry["points"] == [len(old), len(loads)]
        table = [[steep(s, c, 3.0) for c in loads] for s in old]
        for added in entry["added"]:
            assert added["axis"] == "transition"
            k = grid.interval(old, added["value"])
            assert added["value"] == grid.midpoint(old[k], old[k + 1])
            off = max(grid.off(steep(added["value"], centre, 3.0),
                               grid.bilinear(old, loads, table, added["value"], centre),
                               RULES["check_pct"], RULES["check_ps"])
                      for centre in (grid.midpoint(a, b) for a, b in zip(loads, loads[1:])))
            assert off > 1
        old = sorted(old + [added["value"] for added in entry["added"]])
    assert old == slews and rounds == len(cell.history[arc.name])


def test_growth_that_cannot_reach_the_bound_is_missed():
    cell, _ = synthetic("!A", lambda pin, state, s, c: steep(s, c, 5.0))
    [arc] = cell.arcs
    slews, loads = cell.grids[arc.name]
    assert cell.status[arc.name] == "missed"
    assert len(slews) == len(loads) == 13
    worst = cell.worst_miss()
    assert worst is cell.history[arc.name][-1]["worst"] and worst["ratio"] > 1
    assert worst["group"] == "default"


def test_worst_miss_over_arcs_in_both_orders():
    cell = char.Grids(logic.arcs("!(A&B)"), START_SLEWS, START_LOADS, RULES, 1.8)
    names = [arc.name for arc in cell.arcs]
    for ratios in ((1.5, 2.5), (2.5, 1.5)):
        for name, ratio in zip(names, ratios):
            cell.status[name] = "missed"
            cell.history[name] = [{"worst": {"ratio": 9.0, "arc": name}},
                                  {"worst": {"ratio": ratio, "arc": name}}]
        worst = cell.worst_miss()
        assert worst["ratio"] == 2.5 and worst["arc"] == names[ratios.index(2.5)]

    # an arc that passed does not count, however far its earlier rounds were off
    cell.status[names[0]] = "passed"
    assert cell.worst_miss()["arc"] == names[1]
    cell.status[names[1]] = "passed"
    assert cell.worst_miss() is None


# side states


O21AI = "!((A1|A2)&B1)"


def o21ai_cell():
    """An o21ai cell whose B1 arc (negative unate, three side states) is filled at one
    point. The input's rise gives the output's fall (d1) and its fall the output's rise
    (d2), which takes twice as long. State 1 is slowest on the fall, state 2 on the
    rise."""
    cell = char.Grids(logic.arcs(O21AI), START_SLEWS, START_LOADS, RULES, 1.8)
    arc = cell.arcs[2]
    assert arc.pin == "B1" and arc.sense == "negative_unate" and len(arc.states) == 3
    falls, rises = (0.030, 0.034, 0.031), (0.060, 0.058, 0.067)
    for state, fall, rise in zip(arc.states, falls, rises):
        cell.points[("B1", state, 0.1, 0.01)] = measures(fall, rise)
    return cell, arc


def test_edge_of_a_negative_unate_arc_with_several_states():
    cell, arc = o21ai_cell()
    assert cell.edge(arc, arc.states[0], 0.1, 0.01, "fall") == pytest.approx((0.030, 0.030))
    assert cell.edge(arc, arc.states[0], 0.1, 0.01, "rise") == pytest.approx((0.060, 0.060))

    tables, chosen = cell.table(arc, [0.1], [0.01])
    assert tables["cell_fall"] == [[pytest.approx(0.034)]]
    assert tables["cell_rise"] == [[pytest.approx(0.067)]]
    assert chosen == {"rise": [[2]], "fall": [[1]]}

    own, _ = cell.table(arc, [0.1], [0.01], arc.states[0])
    assert own["cell_fall"] == [[pytest.approx(0.030)]]
    assert own["rise_transition"] == [[pytest.approx(0.060)]]


def test_conditions_of_side_states():
    cell, arc = o21ai_cell()
    assert [char.when(state) for state in arc.states] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert cell.groups(arc) == [None, *arc.states]
    assert cell.groups(cell.arcs[0]) == [None]


def mux_cell(config):
    """mux2 filled on a 2 by 2 grid. On A0 to X, the delay is longer and the slew shorter
    with A1 low than with A1 high, so the default group's slew understates that of the A1
    high state."""
    cell = char.Grids(logic.arcs("(A0&!S)|(A1&S)"), [0.1, 0.3], [0.01, 0.04], RULES, 1.8)
    cell.config, cell.corner, cell.name = config, "tt", "sky130_fd_sc_hd__mux2_1"
    cell.output, cell.function = "X", "(A0&!S)|(A1&S)"
    for arc in cell.arcs:
        for k, state in enumerate(arc.states):
            for i, s in enumerate((0.1, 0.3)):
                for j, c in enumerate((0.01, 0.04)):
                    delay = 0.05 + 0.1 * i + 0.2 * j + (0.01 if k == 0 else 0.0)
                    slew = 0.03 + 0.05 * i + 0.4 * j + (0.0 if k == 0 else 0.006)
                    first = 1.8 if arc.sense == "positive_unate" else 0.0
                    cell.points[(arc.pin, state, s, c)] = {
                        "d1": delay * 1e-9, "d2": 2 * delay * 1e-9,
                        "t1": slew * 1e-9, "t2": 2 * slew * 1e-9,
                        "e1": first, "e2": 1.8 - first, "q1": -2e-15, "q2": 2e-15}
    arc = cell.arcs[0]
    assert arc.pin == "A0" and [dict(s) for s in arc.states] == [{"A1": 0, "S": 0},
                                                                  {"A1": 1, "S": 0}]
    return cell, arc


def test_conditional_tables_keep_each_state_slew(sky130):
    cell, arc = mux_cell(sky130)
    found = cell.conditional(arc)
    assert [entry["when"] for entry in found] == ["!A1&!S", "A1&!S"]
    assert [entry["state"] for entry in found] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]

    # the default group has the slower state's delay (A1 low) and that state's slew
    tables, _ = cell.table(arc, [0.1, 0.3], [0.01, 0.04])
    assert tables["cell_rise"] == [[pytest.approx(0.06), pytest.approx(0.26)],
                                   [pytest.approx(0.16), pytest.approx(0.36)]]
    assert tables["rise_transition"] == found[0]["tables"]["rise_transition"]
    assert found[1]["tables"]["rise_transition"][0] == [pytest.approx(0.036),
                                                        pytest.approx(0.436)]
    assert found[1]["tables"]["cell_fall"][1][1] == pytest.approx(2 * 0.35)

    # states that give the same tables get no groups
    for point in list(cell.points):
        if point[0] == "A0" and point[1] == arc.states[1]:
            cell.points[point] = cell.points[(point[0], arc.states[0], *point[2:])]
    assert cell.conditional(arc) == []


def test_conditional_groups_in_a_library(sky130, tmp_path):
    cell, _ = mux_cell(sky130)
    data = char.library(cell, "written by the cell tests")
    timing = data["cells"][0]["outputs"]["X"]["timing"]
    assert [(entry["related_pin"], entry.get("when")) for entry in timing] == [
        ("A0", None), ("A0", "!A1&!S"), ("A0", "A1&!S"),
        ("A1", None), ("A1", "!A0&S"), ("A1", "A0&S"),
        ("S", None), ("S", None)]
    assert timing[2]["rise_transition"][0][1] == pytest.approx(0.436)
    assert timing[0]["rise_transition"][0][1] == pytest.approx(0.430)

    path = tmp_path / "mux2.lib"
    liberty.write(path, data)
    read = liberty.read(path)["cells"][0]["outputs"]["X"]["timing"]
    assert [entry.get("when") for entry in read] == [entry.get("when") for entry in timing]
    for written, back in zip(timing, read):
        for name in liberty.TABLES:
            assert back[name] == [pytest.approx(row, rel=1e-9) for row in written[name]]

    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in said and "Error" not in said, said


# pin capacitance


def test_capacitance_is_the_mean_over_side_states():
    cell, arc = o21ai_cell()
    slew, load = cell.capacitance_point()
    # charges of 3.6, 5.4 and 7.2 fC on the rise and 1.8, 3.6 and 9.0 fC on the fall
    for k, state in enumerate(arc.states):
        cell.points[("B1", state, slew, load)] = measures(
            0.03, 0.06, q_rise=-(3.6 + 1.8 * k) * 1e-15, q_fall=(1.8, 3.6, 9.0)[k] * 1e-15)
    for other in cell.arcs[:2]:
        for state in other.states:
            cell.points[(other.pin, state, slew, load)] = measures(0.03, 0.06)
    found = cell.capacitance()["B1"]
    # means of 2, 3 and 4 fF, and of 1, 2 and 5 fF
    assert found["rise_capacitance"] == pytest.approx(0.003)
    assert found["fall_capacitance"] == pytest.approx(0.0026666667)
    assert found["capacitance"] == pytest.approx((0.003 + 0.0026666667) / 2)
    assert cell.capacitance()["A1"]["capacitance"] == pytest.approx(2e-15 / 1.8 * 1e12)


@pytest.mark.parametrize("rise, fall", [(2e-15, 2e-15), (-2e-15, -2e-15)])
def test_capacitance_of_the_wrong_sign_fails(rise, fall):
    cell, arc = o21ai_cell()
    slew, load = cell.capacitance_point()
    for each in cell.arcs:
        for k, state in enumerate(each.states):
            wrong = each.pin == "B1" and k == 1
            cell.points[(each.pin, state, slew, load)] = measures(
                0.03, 0.06, q_rise=rise if wrong else -2e-15, q_fall=fall if wrong else 2e-15)
    with pytest.raises(DataError, match="pin B1: input charge of the wrong sign"):
        cell.capacitance()


# reading a point


READ_SENSES = {("A", ()): "negative_unate"}
GOOD_POINT = {"d1": "1.5e-11", "d2": "2.5e-11", "t1": "2e-11", "t2": "3e-11",
              "e1": "0.0", "e2": "1.8", "q1": "-3e-15", "q2": "3e-15"}


def point_file(folder, values, extra=""):
    text = "".join(f"{name} = {value}\n" for name, value in values.items()) + extra
    (folder / "s4_meas.txt").write_text(text)
    return char.read_point(1.8, READ_SENSES)(folder, 4, {"pin": "A", "state": ()})


def test_read_point(tmp_path):
    found = point_file(tmp_path, GOOD_POINT)
    assert found["d1"] == 1.5e-11 and found["q2"] == 3e-15


@pytest.mark.parametrize("change, extra, message", [
    ({}, "d3 is 4\n", "unparsed line"),
    ({"t2": None}, "", "lacks t2"),
    ({"d2": "nan"}, "", "not finite"),
    ({"q1": "-3e-15x"}, "", "unparsed value"),
    # 1% of 1.8 V is 18 mV
    ({"e1": "0.01801"}, "", "stood at 0.018 V"),
    ({"e2": "1.78199"}, "", "stood at 1.782 V"),
])
def test_read_point_refuses(tmp_path, change, extra, message):
    values = {k: v for k, v in {**GOOD_POINT, **change}.items() if v is not None}
    with pytest.raises(ValueError, match=message):
        point_file(tmp_path, values, extra)


@pytest.mark.parametrize("change", [{"e1": "0.01799"}, {"e2": "1.78201"}])
def test_read_point_takes_an_output_just_inside_its_rail(tmp_path, change):
    assert point_file(tmp_path, {**GOOD_POINT, **change})


def test_read_point_without_its_file(tmp_path):
    with pytest.raises(ValueError, match="was not written"):
        char.read_point(1.8, READ_SENSES)(tmp_path, 4, {"pin": "A", "state": ()})


# slowest side state


def test_slowest_side_state():
    assert char.slowest([1.0, 2.0]) == 1
    assert char.slowest([2.0, 1.0]) == 0
    assert char.slowest([1.0, 3.0, 3.0]) == 1
    for delays in ([], [1.0, math.nan], [math.nan, 1.0]):
        with pytest.raises(DataError):
            char.slowest(delays)


# logic


def test_arcs_of_o21ai():
    found = logic.arcs("!((A1|A2)&B1)", ["A1", "A2", "B1"])
    assert found == [
        logic.Arc("A1", "negative_unate", ((("A2", 0), ("B1", 1)),)),
        logic.Arc("A2", "negative_unate", ((("A1", 0), ("B1", 1)),)),
        logic.Arc("B1", "negative_unate", ((("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)),
                                           (("A1", 1), ("A2", 1)))),
    ]


def test_arcs_of_mux2():
    found = logic.arcs("(A0&!S)|(A1&S)", ["A0", "A1", "S"])
    assert found == [
        logic.Arc("A0", "positive_unate", ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))),
        logic.Arc("A1", "positive_unate", ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1)))),
        logic.Arc("S", "positive_unate", ((("A0", 0), ("A1", 1)),)),
        logic.Arc("S", "negative_unate", ((("A0", 1), ("A1", 0)),)),
    ]


def test_arcs_of_xnor2():
    assert logic.arcs("!(A^B)") == [
        logic.Arc("A", "positive_unate", ((("B", 1),),)),
        logic.Arc("A", "negative_unate", ((("B", 0),),)),
        logic.Arc("B", "positive_unate", ((("A", 1),),)),
        logic.Arc("B", "negative_unate", ((("A", 0),),)),
    ]


@pytest.mark.parametrize("text", ["A&", "A#B", "(A", "A B", "&A", "(A|B))"])
def test_garbled_function(text):
    with pytest.raises(ConfigError):
        logic.arcs(text)


@pytest.mark.parametrize("order", [["A", "C"], ["A"], ["A", "B", "C"]])
def test_order_of_other_pins(order):
    with pytest.raises(ConfigError, match="reads A, B"):
        logic.arcs("!(A&B)", order)


# characterisation


def test_cell_that_misses_is_left_out(missed_run):
    _, build, printed = missed_run
    assert not (build / "lib" / "tt" / f"{BUF}.lib").exists()
    record = json.loads((build / "char" / "tt" / f"{BUF}.json").read_text())
    left_out = record["left_out"]
    assert left_out["arcs"] == ["A_positive_unate"]
    arc = record["arcs"]["A_positive_unate"]
    assert arc["status"] == "missed"
    assert len(arc["index_1"]) == len(arc["index_2"]) == 5

    # the worst centre, read again from the record's own table
    worst = left_out["worst"]
    assert worst == arc["rounds"][-1]["worst"] and worst["ratio"] > 1
    estimate = grid.bilinear(arc["index_1"], arc["index_2"], arc["tables"][worst["table"]],
                             worst["transition"], worst["load"])
    assert estimate == pytest.approx(worst["interpolated_ns"], rel=1e-12)
    assert worst["error_ps"] == pytest.approx((estimate - worst["ngspice_ns"]) * 1e3)

    line = next(line for line in printed.splitlines() if "left out" in line)
    assert f"left out of the tt library: {BUF} (A_positive_unate" in line
    assert f"off by {worst['error_ps']:.2f} ps" in line
    assert "tt: 0 of 1 cells written" in printed


def test_written_library_reads_back(passed_run):
    _, build, printed = passed_run
    assert "tt: 1 of 1 cells written" in printed
    record = json.loads((build / "char" / "tt" / f"{BUF}.json").read_text())
    assert "left_out" not in record
    library = liberty.read(build / "lib" / "tt" / f"{BUF}.lib")
    assert library["corner"] == "tt" and [c["name"] for c in library["cells"]] == [BUF]
    output = library["cells"][0]["outputs"]["X"]
    assert output["function"] == "A"

    # Liberty keeps 10 digits and the record the whole float, so tables agree to 1e-9
    assert len(output["timing"]) == len(record["arcs"])
    for read in output["timing"]:
        arc = record["arcs"][f"{read['related_pin']}_{read['timing_sense']}"]
        assert arc["status"] == "passed"
        assert (read["index_1"], read["index_2"]) == (arc["index_1"], arc["index_2"])
        for name in liberty.TABLES:
            assert read[name] == [pytest.approx(row, rel=1e-9, abs=0)
                                  for row in arc["tables"][name]], name


def test_missing_netlist(sky130, build_folder):
    earlier = earlier_library(build_folder)
    with pytest.raises(DataError, match="run lutrim netlists"):
        char.run(sky130, "tt", ["buf_1"])
    unchanged(earlier)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (f"* cut short\n.subckt {BUF} A VGND VNB VPB VPWR X\nX0 a b c d\n", "truncated"),
])
def test_garbled_netlist_names_its_path(sky130, built, text, message):
    earlier = earlier_library(built)
    path = netlists.netlist(sky130, "tt", "buf_1")
    path.write_text(text)
    with pytest.raises(DataError, match=message) as failure:
        char.run(sky130, "tt", ["buf_1"])
    assert str(path) in str(failure.value)
    unchanged(earlier)


def test_unknown_cell(built, capsys):
    earlier = earlier_library(built)
    assert cli.main(["char", "--kit", "sky130", "--corner", "tt", "--cells", "nokit_cell"]) == 1
    assert "unknown cell nokit_cell" in capsys.readouterr().err
    unchanged(earlier)


def test_index_range_needs_the_kit_liberty_and_the_cell(sky130, tmp_path):
    low, high = char.index_range(sky130, "buf_1")
    assert low[0] < low[1] and high[0] < high[1]
    with pytest.raises(KitError, match="has no cell sky130_fd_sc_hd__nokit_cell"):
        char.index_range(sky130, "nokit_cell")

    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace("sky130_fd_sc_hd__tt_025C_1v80.lib", "nokit.lib", 1))
    with pytest.raises(KitError, match="nokit.lib is missing"):
        char.index_range(config.load("sky130", path), "buf_1")


@pytest.mark.parametrize("text, message", [
    ('{"card": "sel", "multipliers": {', "card file"),
    ('{"parameters": ["vth0"], "multipliers": {"nfet_01v8": {"vth0": "1.1"}}}',
     "is not a positive number"),
    ('{"parameters": ["vth0"], "multipliers": {"nfet_01v8": {"vth0": null}}}',
     "is not a positive number"),
    ('{"parameters": ["vth0"], "multipliers": ["nfet_01v8"]}', "no multipliers table"),
])
def test_garbled_fit_record(sky130, built, tmp_path, monkeypatch, text, message):
    record = tmp_path / "sky130_fit.json"
    record.write_text(text)
    monkeypatch.setattr(paths, "committed_fit", lambda kit: record)
    earlier = earlier_library(built, "fit")
    card = earlier_card(built)
    with pytest.raises(DataError, match=message):
        char.run(sky130, "fit", ["buf_1"])
    unchanged(earlier)
    unchanged(card)


def earlier_card(build):
    path = build / "sky130" / "cards" / "fit.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* an earlier run's fit card\n")
    return path, path.read_text()


@pytest.mark.parametrize("value", ["NaN", "Infinity"])
def test_fit_record_that_is_not_finite(sky130, tmp_path, monkeypatch, build_folder, value):
    record = tmp_path / "sky130_fit.json"
    record.write_text(json.dumps({"parameters": ["vth0"],
                                  "multipliers": {"nfet_01v8": {"vth0": float(value)}}}))
    monkeypatch.setattr(paths, "committed_fit", lambda kit: record)
    card = earlier_card(build_folder)
    with pytest.raises(DataError, match="is not a positive number"):
        cards.write_fit(sky130)
    unchanged(card)


@pytest.mark.parametrize("fault, logged", [
    ("tie", "out of interval"),
    ("subcircuit", "unknown subckt"),
])
def test_ngspice_failure(sky130, built, tmp_path, fault, logged):
    path = netlists.netlist(sky130, "tt", "buf_1")
    text = path.read_text()
    if fault == "tie":
        # X held at ground never crosses half the supply, so the delay measure fails
        text = text.replace(f".ends {BUF}", f"vtie X VGND 0\n.ends {BUF}")
    else:
        text = text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ")
    path.write_text(text)
    earlier = earlier_library(built)

    with pytest.raises(SimulationError) as failure:
        char.run(small_config(tmp_path, 0.01), "tt", ["buf_1"])
    message = str(failure.value)
    assert Path(failure.value.deck).is_file()
    assert f"deck: {failure.value.deck}" in message
    assert "last lines of the log" in message and logged in message
    unchanged(earlier)

    # the point that failed, by pin, side state, transition and load
    assert re.search(rf"\(at {BUF} pin A, side state none, transition [\d.e-]+ ns, "
                     rf"load [\d.e-]+ pF\)", message), message


def test_interrupted_run_resumes_from_the_cache(built, tmp_path, monkeypatch, capsys):
    # Five points, then at most six an axis: two rounds, the second on a 6 by 6 grid.
    small = small_config(tmp_path, 0.01, most=6)
    checks = char.Grids.check

    def stop(self, arc):
        raise KeyboardInterrupt

    monkeypatch.setattr(char.Grids, "check", stop)
    with pytest.raises(KeyboardInterrupt):
        char.run(small, "tt", ["buf_1"])
    first = re.search(r"round 1: (\d+) points of 1 cells, (\d+) simulated",
                      capsys.readouterr().out)
    assert first and first.group(1) == first.group(2)
    assert not (built / "sky130" / "char" / "tt" / f"{BUF}.json").exists()

    monkeypatch.setattr(char.Grids, "check", checks)
    states, _ = char.run(small, "tt", ["buf_1"])
    printed = capsys.readouterr().out
    assert f"round 1: {first.group(1)} points of 1 cells, 0 simulated" in printed
    second = re.search(r"round 2: (\d+) points of 1 cells, (\d+) simulated", printed)
    assert second and second.group(1) == second.group(2)

    # every point the rerun holds is either one cached before the interrupt or one it ran
    [cell] = states
    assert cell.simulations == int(second.group(1))
    assert len(cell.points) == int(first.group(1)) + int(second.group(1))
    record = json.loads((built / "sky130" / "char" / "tt" / f"{BUF}.json").read_text())
    assert record["simulations"] == cell.simulations


# committed grids


def test_committed_grids_are_simulated_unchecked(sky130, built):
    committed = liberty.read(char.committed_lib(sky130, "tt", "buf_1"))
    [default] = [arc for arc in committed["cells"][0]["outputs"]["X"]["timing"]
                 if "when" not in arc]
    states, left_out = char.run(sky130, "tt", ["buf_1"], committed=True)
    assert not left_out
    [cell] = states
    [arc] = cell.arcs
    assert cell.grids[arc.name] == (default["index_1"], default["index_2"])
    assert cell.status[arc.name] == "unchecked" and not cell.history[arc.name]
    assert cell.simulations == len(default["index_1"]) * len(default["index_2"])

    record = json.loads((built / "sky130" / "char" / "tt" / f"{BUF}.json").read_text())
    assert record["grids"] == "committed"
    assert record["arcs"]["A_positive_unate"]["status"] == "unchecked"
    written = liberty.read(built / "sky130" / "lib" / "tt" / f"{BUF}.lib")
    [arc_read] = written["cells"][0]["outputs"]["X"]["timing"]
    assert (arc_read["index_1"], arc_read["index_2"]) == (default["index_1"],
                                                          default["index_2"])


def test_committed_grids_need_the_committed_library(sky130, built, monkeypatch, tmp_path):
    monkeypatch.setattr(char, "committed_lib", lambda config, corner, cell: tmp_path / "no.lib")
    earlier = earlier_library(built)
    with pytest.raises(DataError, match="no committed library .*no.lib; make libs writes it"):
        char.run(sky130, "tt", ["buf_1"], committed=True)
    unchanged(earlier)


# input capacitance


def kit_capacitance(config, name, pin):
    text = (adapter(config).pdk_root / config.section("cells")["liberty"]).read_text()
    cell = text[text.index(f'cell ("{name}")'):]
    body = cell[cell.index(f'pin ("{pin}")'):]
    body = body[:body.index("pin (", 1)]
    return float(re.search(r"^\s*capacitance\s*:\s*([-+.\deE]+)\s*;", body, re.M).group(1))


def switch_charges(config, load, folder):
    """Charge (C) drawn from the high supply and given to the low one by the switch deck."""
    kit = adapter(config)
    deck = Template((CASES / "clkinv_4_switch.sp").read_text()).substitute(
        models=kit.model_lines(), netlist=netlists.netlist(config, "tt", "clkinv_4").resolve(),
        temp=kit.temp, vdd=config.raw["kit"]["vdd"], load=f"{load!r}p")
    folder.mkdir()
    (folder / "switch.sp").write_text(deck)
    (folder / ".spiceinit").write_text(ngspice.THREADS)
    done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^(q_rise|q_fall)\s*=\s*(\S+)", done.stdout, re.M))
    return float(found["q_rise"]), float(found["q_fall"])


def test_input_capacitance_of_clkinv_4(sky130, built, tmp_path):
    cell = char.Cell(sky130, "tt", "clkinv_4")
    [arc] = cell.arcs
    slew, load = cell.start_slews[len(cell.start_slews) // 2], cell.start_loads[0]
    point = ("A", arc.states[0], slew, load)
    [[values]] = ngspice.run_jobs([cell.job([point], adapter(sky130))], [tmp_path / "point"])
    cell.points[point] = values
    found = cell.capacitance()["A"]

    vdd = sky130.raw["kit"]["vdd"]
    q_rise, q_fall = switch_charges(sky130, load, tmp_path / "switch")
    rise, fall = -q_rise / vdd * 1e12, q_fall / vdd * 1e12
    assert found["rise_capacitance"] == pytest.approx(rise, rel=0.2)
    assert found["fall_capacitance"] == pytest.approx(fall, rel=0.2)
    assert found["capacitance"] == pytest.approx((rise + fall) / 2, rel=0.2)

    listed = kit_capacitance(sky130, INVERTER, "A")
    assert 1 / 1.5 < found["capacitance"] / listed < 1.5


# fit corner


def test_fit_corner_reads_the_committed_record(sky130, built):
    kit = adapter(sky130)
    folder = paths.cards("sky130")
    card = cards.write_fit(sky130)
    before = {name: (folder / name).read_bytes() for name in ("fit.spice", "fit.json")}
    fit_netlists = sorted((built / "sky130" / "cells" / "fit").glob("*.sp"))
    netlists.write(sky130, ["buf_1"], run_extract=False)
    netlists_before = {path.name: path.read_bytes() for path in fit_netlists}

    # a selection of the run's own that differs in every multiplier
    record = paths.committed_fit("sky130")
    params, multipliers = cards.read_record(record, sky130)
    other = {device: {p: value * 1.2 for p, value in table.items()}
             for device, table in multipliers.items()}
    cards.write(kit, folder, "sel", other, params, literal=True)
    moved = cards.render(kit, "fit", other, params, True, about=f"rebuilt from {record}")
    assert moved != before["fit.spice"].decode()

    assert cards.write_fit(sky130) == card
    assert {name: (folder / name).read_bytes() for name in before} == before
    netlists.write(sky130, ["buf_1"], run_extract=False)
    assert {path.name: path.read_bytes() for path in fit_netlists} == netlists_before


# worst, slowest and first, in both orders


@pytest.mark.parametrize("marked, expected", [
    ({1: 3.0, 2: 2.0}, [1]),
    ({2: 2.0, 1: 3.0}, [1]),
    ({1: 2.0, 2: 3.0}, [2]),
    ({2: 3.0, 1: 2.0}, [2]),
    # a tie goes to the lower interval, whatever the order of marking
    ({1: 2.0, 2: 2.0}, [1]),
    ({2: 2.0, 1: 2.0}, [1]),
])
def test_grow_with_room_for_one(marked, expected):
    axis = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert added_intervals(axis, grid.grow(axis, marked, 6)) == expected


@pytest.mark.parametrize("along, full, expected", [
    # a tie with neither axis over half the bound goes to the transition
    ((0.3, 0.3), (False, False), [True, False]),
    ((0.3, 0.3), (True, False), [True, True]),
    ((0.3, 0.3), (False, True), [True, False]),
    # both axes full
    ((0.6, 0.1), (True, True), [True, True]),
    ((0.1, 0.6), (True, True), [True, True]),
])
def test_axes_blamed_on_a_tie_and_when_full(along, full, expected):
    assert char.blamed(along, 1.0, full) == expected


def four_points(cell, arc, falls, rises):
    """Fills a 2 by 2 grid, each state's fall and rise delay at each point."""
    for state, state_falls, state_rises in zip(arc.states, falls, rises):
        for k, (s, c) in enumerate([(0.1, 0.01), (0.1, 0.04), (0.3, 0.01), (0.3, 0.04)]):
            cell.points[("B1", state, s, c)] = measures(state_falls[k], state_rises[k])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_slowest_state_changes_from_point_to_point(order):
    cell, arc = o21ai_cell()
    # at each point another state is the slowest, on the fall and on the rise
    falls = [[0.030, 0.050, 0.041, 0.062], [0.034, 0.049, 0.040, 0.063],
             [0.031, 0.048, 0.042, 0.061]]
    rises = [[0.070, 0.090, 0.081, 0.099], [0.071, 0.091, 0.080, 0.097],
             [0.069, 0.092, 0.079, 0.098]]
    four_points(cell, arc, [falls[k] for k in order], [rises[k] for k in order])
    tables, chosen = cell.table(arc, [0.1, 0.3], [0.01, 0.04])
    assert tables["cell_fall"] == [[pytest.approx(0.034), pytest.approx(0.050)],
                                   [pytest.approx(0.042), pytest.approx(0.063)]]
    assert tables["cell_rise"] == [[pytest.approx(0.071), pytest.approx(0.092)],
                                   [pytest.approx(0.081), pytest.approx(0.099)]]

    # the slew is the slowest state's own, which measures() makes equal to its delay
    assert tables["fall_transition"] == tables["cell_fall"]
    slowest_fall, slowest_rise = [[1, 0], [2, 1]], [[1, 2], [0, 0]]
    assert chosen == {"fall": [[order.index(k) for k in row] for row in slowest_fall],
                      "rise": [[order.index(k) for k in row] for row in slowest_rise]}


def test_slowest_state_tie_takes_the_first():
    cell, arc = o21ai_cell()
    four_points(cell, arc, [[0.03] * 4, [0.04] * 4, [0.04] * 4],
                [[0.08] * 4, [0.08] * 4, [0.07] * 4])
    _, chosen = cell.table(arc, [0.1, 0.3], [0.01, 0.04])
    assert chosen == {"fall": [[1, 1], [1, 1]], "rise": [[0, 0], [0, 0]]}


def bent(weight):
    """A delay that bends in transition only, scaled along the load by weight(load), which
    is linear, so the load axis interpolates it exactly."""
    return lambda pin, state, s, c: 1.0 + weight(c) * 0.05 * math.exp(3.0 * s)


def first_round_worst(delay):
    """The worst centre of the first round, worked out here from the start grid alone:
    its interval, load and ratio."""
    found = []
    table = [[delay("A", (), s, c) for c in START_LOADS] for s in START_SLEWS]
    for (i, j), (s, c) in grid.centres(START_SLEWS, START_LOADS):
        ratio = grid.off(delay("A", (), s, c),
                         grid.bilinear(START_SLEWS, START_LOADS, table, s, c),
                         RULES["check_pct"], RULES["check_ps"])
        found.append((ratio, i, c))
    return max(found)


@pytest.mark.parametrize("weight, load_interval", [
    (lambda c: 1.0 + 20.0 * c, 3),
    (lambda c: 1.0 + 20.0 * (0.17 - c), 0),
])
def test_worst_centre_and_reason_in_both_orders(weight, load_interval):
    delay = bent(weight)
    cell, _ = synthetic("!A", delay)
    [arc] = cell.arcs
    first = cell.history[arc.name][0]
    ratio, interval, load = first_round_worst(delay)
    assert load == grid.centres(START_SLEWS, START_LOADS)[load_interval][1][1]
    assert first["worst"]["ratio"] == pytest.approx(ratio, rel=1e-12)
    assert first["worst"]["load"] == load

    # the point added in the worst interval names the worst centre of that interval
    [added] = [entry for entry in first["added"]
               if grid.interval(START_SLEWS, entry["value"]) == interval]
    assert f"centre ({added['value']:g} ns, {load:g} pF)" in added["reason"]


def test_worst_centre_tie_takes_the_first():
    # the same delay at every load: every centre of an interval, in all four tables,
    # lies exactly as far off
    cell, _ = synthetic("!A", bent(lambda c: 1.0))
    [arc] = cell.arcs
    worst = cell.history[arc.name][0]["worst"]
    assert worst["table"] == "cell_rise" and worst["group"] == "default"
    assert worst["load"] == grid.midpoint(START_LOADS[0], START_LOADS[1])


# clamps and refusals


@pytest.mark.parametrize("slew, largest", [
    (0.0199, 0.5), (0.02, 0.5), (0.0201, 0.5025),
    (0.1999, 4.9975), (0.2, 5.0), (0.2001, 5.0),
])
def test_largest_time_step(sky130, slew, largest):
    assert char.step(sky130.section("cells"), slew) == pytest.approx(largest, rel=1e-12)


@pytest.mark.parametrize("load, settle", [
    (0.0, 1.0), (0.085, 5.5), (0.1699, 1.0 + 9.0 * 0.1699 / 0.17), (0.17, 10.0),
    (0.1701, 10.0),
])
def test_settle_time(sky130, load, settle):
    assert char.settle(sky130.section("cells"), load, 0.17) == pytest.approx(settle, rel=1e-12)


@pytest.mark.parametrize("load, highest", [(-1e-6, 0.17), (0.01, 0.0), (math.nan, 0.17)])
def test_settle_time_refuses(sky130, load, highest):
    with pytest.raises(DataError, match="no settle time"):
        char.settle(sky130.section("cells"), load, highest)


def test_capacitance_of_exactly_zero_fails():
    cell, _ = o21ai_cell()
    slew, load = cell.capacitance_point()
    for each in cell.arcs:
        for k, state in enumerate(each.states):
            cell.points[(each.pin, state, slew, load)] = measures(
                0.03, 0.06, q_fall=0.0 if (each.pin, k) == ("A2", 0) else 2e-15)
    with pytest.raises(DataError, match="pin A2: input charge of the wrong sign"):
        cell.capacitance()


@pytest.mark.parametrize("low, high, count", [
    (0.0, 1.5, 5), (-0.01, 1.5, 5), (1.5, 1.5, 5), (1.5, 0.01, 5), (0.01, 1.5, 1),
])
def test_spaced_refuses(low, high, count):
    with pytest.raises(DataError, match="no index of"):
        grid.spaced(low, high, count)


def test_spaced_ends_on_its_bounds():
    assert grid.spaced(0.01, 1.5, 2) == [0.01, 1.5]
    points = grid.spaced(0.01, 0.16, 5)
    assert points == [0.01, 0.02, 0.04, 0.08, 0.16]


# one run a unit of work


def char_command(corner, cell, *more):
    return ["char", "--kit", "sky130", "--corner", corner, "--cells", cell,
            "--grids", "committed", *more]


def test_second_run_of_a_held_cell_stops(sky130, built, capsys):
    earlier = earlier_library(built)
    folder = char.run_folder(sky130, "tt") / "buf_1"
    with ngspice.hold(folder):
        assert cli.main(char_command("tt", "buf_1")) == 1
        said = capsys.readouterr()
        assert said.err == (f"lutrim: run folder {folder} is held by another run of the same "
                            f"unit of work; wait for it to end\n")
        unchanged(earlier)
        assert not (built / "sky130" / "char").exists()

        # another cell and another corner run beside it
        assert cli.main(char_command("tt", "clkinv_4")) == 0
        assert cli.main(char_command("fit", "buf_1")) == 0
    assert cli.main(char_command("tt", "buf_1")) == 0

    # two cells written one after the other into one corner both keep their libraries
    assert sorted(path.name for path in (built / "sky130" / "lib" / "tt").iterdir()) == [
        f"{BUF}.lib", f"{INVERTER}.lib"]
    for path in (built / "sky130" / "lib" / "tt").iterdir():
        assert liberty.read(path)["cells"][0]["name"] == path.stem


def test_held_cell_of_another_build_does_not_block(sky130, built, extracted, tmp_path,
                                                   monkeypatch):
    with ngspice.hold(char.run_folder(sky130, "tt") / "buf_1"):
        other = tmp_path / "other"
        copy_netlists(extracted, other)
        monkeypatch.setenv("LUTRIM_BUILD", str(other))
        assert cli.main(char_command("tt", "buf_1")) == 0
    assert (other / "sky130" / "lib" / "tt" / f"{BUF}.lib").is_file()


def test_held_stage_stops_only_itself(sky130, build_folder, capsys):
    with ngspice.hold(paths.runs("sky130", "targets")):
        assert cli.main(["targets", "--kit", "sky130"]) == 1
        assert "run folder" in capsys.readouterr().err
        assert not (build_folder / "sky130" / "targets.npz").exists()

        # the bank takes its own lock and stops only for want of targets
        assert cli.main(["bank", "--kit", "sky130"]) == 1
        assert "run lutrim targets" in capsys.readouterr().err


def test_killed_run_leaves_nothing_to_clear(sky130, build_folder):
    folder = char.run_folder(sky130, "tt") / "buf_1"
    holder = subprocess.Popen(
        [sys.executable, "-c", "import sys, time\nfrom lutrim import ngspice\n"
                         "with ngspice.hold(sys.argv[1]):\n    print('held', flush=True)\n"
                         "    time.sleep(600)\n", str(folder)],
        stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with pytest.raises(LutrimError, match="held by another run"):
            with ngspice.hold(folder):
                pass
    finally:
        holder.kill()
        holder.wait()
    with ngspice.hold(folder):
        assert folder.is_dir()


# exit status


def test_left_out_cell_ends_with_status_3(built, tmp_path, capsys):
    # two points an axis from the start, so the centre check has no room to grow
    small = small_config(tmp_path, 4.0, most=2, start=2)
    earlier = earlier_library(built)
    command = ["char", "--kit", "sky130", "--config", str(small.path), "--corner", "tt",
               "--cells", "buf_1"]
    assert cli.main(command) == cli.LEFT_OUT
    said = capsys.readouterr()
    record = json.loads((built / "sky130" / "char" / "tt" / f"{BUF}.json").read_text())
    worst = record["left_out"]["worst"]
    assert said.err.splitlines() == [
        f"lutrim: 1 of 1 cells left out of the tt library: {BUF} (A_positive_unate; worst "
        f"centre {worst['table']} of the {worst['group']} group off by "
        f"{worst['error_ps']:.2f} ps, {worst['error_pct']:.1f}%)"]

    # the earlier library goes with the cell that missed
    assert not earlier[0].exists()


def test_run_whose_cells_all_pass_ends_0(built, tmp_path, capsys):
    small = small_config(tmp_path, 100, most=2, start=2)
    assert cli.main(["char", "--kit", "sky130", "--config", str(small.path), "--corner", "tt",
                     "--cells", "buf_1"]) == 0
    assert capsys.readouterr().err == ""
    assert (built / "sky130" / "lib" / "tt" / f"{BUF}.lib").is_file()


def left_out_record(build, corner, error_ps):
    path = build / "sky130" / "char" / corner / f"{BUF}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": BUF, "left_out": {"arcs": ["A_positive_unate"], "worst": {
        "table": "cell_rise", "group": "default", "transition": 0.615, "load": 0.0347,
        "error_ps": error_ps, "error_pct": -4.1}}}))


def pending_list(folder, rows):
    shutil.copy(Path(config.ROOT) / "signoff" / "gates", folder / "gates")
    for name in ("sky130_cells.toml", "sky130_fit.toml"):
        (folder / name).write_text("")
    # the committed listed misses, which the check matches to the tests' expected failures
    listed = [line + "\n" for line in
              (Path(config.ROOT) / "signoff" / "pending").read_text().splitlines()
              if "listed miss:" in line]
    path = folder / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows) + "".join(listed))
    return path


@pytest.mark.parametrize("reason, status", [
    ("left out: cell_rise at the centre (0.615 ns, 0.0347 pF) is -8.46 ps (-4.1%)", 0),
    ("left out: cell_rise at the centre (0.615 ns, 0.0347 pF) is -8.47 ps (-4.1%)", 1),
    ("left out", 1),
])
def test_left_out_cell_needs_its_row_with_its_error(build_folder, tmp_path, capsys, reason,
                                                    status):
    left_out_record(build_folder, "ref", -8.4649)
    listed = pending_list(tmp_path, [(f"sky130_cells:liberty:{BUF}/ref/present", reason)])
    assert cli.main(["pending", str(listed), "--kit", "sky130", "--left-out", "ref"]) == status
    if status:
        said = capsys.readouterr().err
        assert f"sky130_cells:liberty:{BUF}/ref/present  left out" in said
        assert "is -8.46 ps (-4.1%)" in said


def test_left_out_row_of_another_corner_does_not_count(build_folder, tmp_path, capsys):
    left_out_record(build_folder, "ref", -8.46)
    listed = pending_list(tmp_path, [(f"sky130_cells:liberty:{BUF}/fit/present", "-8.46 ps")])
    assert cli.main(["pending", str(listed), "--kit", "sky130", "--left-out", "ref"]) == 1
    assert cli.main(["pending", str(listed), "--kit", "sky130", "--left-out", "fit"]) == 0


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:-5], "characterisation record .*buf_1.json: Expecting"),
    (lambda text: text.replace('"error_ps": -8.46, ', ""), "worst lacks 'error_ps'"),
    (lambda text: text.replace('"error_ps": -8.46', '"error_ps": "-8.46"'),
     "worst error_ps is not a number"),
    (lambda text: text.replace('"error_pct": -4.1', '"error_pct": null'),
     "worst error_pct is not a number"),
    (lambda text: text.replace('"cell": ', '"name": '), "lacks 'cell'"),
])
def test_garbled_left_out_record_fails(build_folder, tmp_path, capsys, garble, message):
    left_out_record(build_folder, "ref", -8.46)
    path = build_folder / "sky130" / "char" / "ref" / f"{BUF}.json"
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    listed = pending_list(tmp_path, [(f"sky130_cells:liberty:{BUF}/ref/present", "-8.46 ps")])
    assert cli.main(["pending", str(listed), "--kit", "sky130", "--left-out", "ref"]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert re.search(message, line), line


# folders that cannot be written, and a cache entry that is not finite


def test_library_folder_that_cannot_be_written(sky130, built, capsys):
    blocked = built / "sky130" / "lib" / "tt"
    blocked.parent.mkdir(parents=True)
    blocked.write_text("a file where the library folder goes\n")
    assert cli.main(char_command("tt", "buf_1")) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"lutrim: folder {blocked} cannot be written: "), line
    assert blocked.read_text() == "a file where the library folder goes\n"
    assert not (built / "sky130" / "char").exists()
    assert not list(built.rglob("*.part*"))


def test_cache_folder_that_cannot_be_written(sky130, built, capsys):
    blocked = paths.cache()
    blocked.write_text("a file where the cache goes\n")
    assert cli.main(char_command("tt", "buf_1")) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"lutrim: cache folder {blocked} cannot be written: "), line
    assert not (built / "sky130" / "lib").exists()
    assert not (built / "sky130" / "char").exists()


def test_cache_entry_that_is_not_finite(sky130, built, capsys):
    assert cli.main(char_command("tt", "buf_1")) == 0
    entries = sorted(paths.cache().rglob("*.npz"))
    assert entries
    store = cache.Cache(paths.cache())
    for path in entries:
        key = path.stem
        values = store.get(key)
        store.put(key, {**values, "d1": np.float64(np.nan)})

    library = built / "sky130" / "lib" / "tt" / f"{BUF}.lib"
    before = library.read_bytes()
    assert cli.main(char_command("tt", "buf_1")) == 1
    [line] = capsys.readouterr().err.splitlines()
    found = re.fullmatch(r"lutrim: cache file (\S+) holds d1 not finite, for (.*); remove the "
                         r"file to simulate the set again", line)
    assert found and Path(found.group(1)) in entries, line
    assert re.fullmatch(rf"{BUF} pin A, side state none, transition [\d.e-]+ ns, "
                        rf"load [\d.e-]+ pF", found.group(2)), line
    assert library.read_bytes() == before


# interrupt


def cached_sets():
    return len(list(paths.cache().rglob("*.npz")))


def test_interrupt_during_a_session_resumes_to_the_same_library(built, extracted, tmp_path,
                                                                 terminal_interrupt):
    small = small_config(tmp_path, 100)
    arguments = ["char", "--kit", "sky130", "--config", str(small.path), "--corner", "tt",
                 "--cells", "buf_1"]
    command = [sys.executable, "-m", "lutrim", *arguments]
    # One session, so the interrupt falls inside it. The build, and so the cache, is this
    # test's own and empty, and the commands run outside the checkout.
    environment = dict(os.environ, LUTRIM_JOBS="1", LUTRIM_BUILD=str(built))
    assert cached_sets() == 0
    status, _, said = ctrl_c_at(5, arguments, tmp_path, environment)
    assert status == 130, said
    assert said == "lutrim: interrupted; finished sets are cached, so a rerun resumes\n"
    assert not (built / "sky130" / "lib" / "tt").exists()
    before = cached_sets()
    assert before >= 5

    resumed = subprocess.run(command, cwd=tmp_path, env=environment, text=True,
                             capture_output=True, timeout=600)
    assert resumed.returncode == 0, resumed.stderr
    found = re.search(r"round 1: (\d+) points of 1 cells, (\d+) simulated", resumed.stdout)
    assert found and 0 < int(found.group(2)) == int(found.group(1)) - before < int(found.group(1))

    # an uninterrupted run of the same command on a build of its own
    other = tmp_path / "other"
    copy_netlists(extracted, other)
    whole = subprocess.run(command, cwd=tmp_path, env={**environment, "LUTRIM_BUILD": str(other)},
                           text=True, capture_output=True, timeout=600)
    assert whole.returncode == 0, whole.stderr
    assert "0 simulated" not in whole.stdout
    assert ((built / "sky130" / "lib" / "tt" / f"{BUF}.lib").read_bytes()
            == (other / "sky130" / "lib" / "tt" / f"{BUF}.lib").read_bytes())
