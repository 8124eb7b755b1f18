import copy
import json
import re
from pathlib import Path

import pytest

from lutrim import paths
from lutrim.cells import char, liberty, netlists, report
from lutrim.errors import DataError, KitError
from lutrim.files import digest
from lutrim.kits import adapter

CSV_HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

# own_ps and kit_ps; c1 errs by 2, 10 and 5 %, c2 by 1, 3 and 25 %, so the worst entry of
# c1 is in the middle and that of c2 last (first when the rows are reversed)
KIT_ROWS = [("c1", "A-Y", "cell_rise", "0 0", "102.000", "100.000"),
            ("c1", "A-Y", "cell_fall", "0 1", "55.000", "50.000"),
            ("c1", "A-Y", "rise_transition", "1 0", "190.000", "200.000"),
            ("c2", "B-Y", "cell_rise", "1 0", "99.000", "100.000"),
            ("c2", "B-Y", "cell_fall", "1 1", "103.000", "100.000"),
            ("c2", "B-Y", "fall_transition", "2 1", "75.000", "100.000")]


def kit_csv(path, rows=KIT_ROWS, extra="", head=CSV_HEAD):
    lines = [f"{cell},{arc},combinational,{table},{index},{own},{kit}\n"
             for cell, arc, table, index, own, kit in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + "".join(lines) + extra)
    return path


def ns(rows):
    return [[value / 1000 for value in row] for row in rows]


def arc(index_1, rise, fall):
    return {"pin": "A", "sense": "positive_unate", "index_1": index_1, "index_2": [0.01, 0.03],
            "tables": {"cell_rise": ns(rise), "cell_fall": ns(fall),
                       "rise_transition": ns(rise), "fall_transition": ns(fall)}}


def tables(rise, fall, rise_slew=None, fall_slew=None):
    """Four tables from ps; the slews repeat the delays unless given."""
    return {"cell_rise": ns(rise), "cell_fall": ns(fall),
            "rise_transition": ns(rise if rise_slew is None else rise_slew),
            "fall_transition": ns(fall if fall_slew is None else fall_slew)}


def plus(rows, offset):
    return [[value + offset for value in row] for row in rows]


def centre(group="default"):
    # a centre that interpolation hits exactly, so both errors and the ratio are zero
    return {"group": group, "table": "cell_rise", "transition": 0.5, "load": 0.02,
            "ngspice_ns": 0.25, "interpolated_ns": 0.25, "ratio": 0.0, "error_ps": 0.0,
            "error_pct": 0.0}


def missed_centre(group):
    # 0.262 ns read where ngspice gave 0.25 ns: 12 ps and 4.8 %, over the 4 % bound
    # (0.01 ns) by a ratio of 1.2
    return {"group": group, "table": "cell_rise", "transition": 0.5, "load": 0.02,
            "ngspice_ns": 0.25, "interpolated_ns": 0.262, "ratio": 1.2, "error_ps": 12.0,
            "error_pct": 4.8}


def arc_record(index_1, index_2, default, states=({},), conditional=(), status="passed",
               group="default"):
    shape = [len(index_1), len(index_2)]
    return {"pin": "A", "sense": "positive_unate", "states": [dict(s) for s in states],
            "status": status, "index_1": index_1, "index_2": index_2,
            "tables": copy.deepcopy(default), "conditional": copy.deepcopy(list(conditional)),
            "rounds": [{"points": shape, "centres": (shape[0] - 1) * (shape[1] - 1), "off": 0,
                        "worst": centre(group), "added": []}]}


def two_states(index_1, index_2, default, low, high, order=("!S", "S"), group="default"):
    """An arc from A with the side input S, whose states S=0 and S=1 have their own tables."""
    entries = {"!S": {"when": "!S", "state": {"S": 0}, "tables": low},
               "S": {"when": "S", "state": {"S": 1}, "tables": high}}
    return arc_record(index_1, index_2, default, [{"S": 0}, {"S": 1}],
                      [entries[when] for when in order], group=group)


# fit against ref

def test_fit_against_ref_on_two_grids():
    # fit has no row at 0.2 ns, so it is read there as the mean of its two rows
    ref = arc([0.1, 0.2, 0.3], [[100, 200], [150, 250], [190, 300]],
              [[80, 160], [120, 210], [170, 260]])
    fit = arc([0.1, 0.3], [[101, 203], [196, 306]], [[82, 159], [157, 265]])
    delay = report.compare(ref, fit)["delay"]

    # rise: +1 +3 -1.5 +4.5 +6 +6, fall: +2 -1 -0.5 +2 -13 +5
    assert delay["ps"]["median"] == pytest.approx(2.0)
    assert delay["ps"]["worst"] == pytest.approx(-13.0)

    # rise: 1 1.5 -1 1.8 3.158 2, fall: 2.5 -0.625 -0.417 0.952 -7.647 1.923
    assert delay["pct"]["median"] == pytest.approx((1.0 + 1.5) / 2)
    assert delay["pct"]["worst"] == pytest.approx(-13 / 170 * 100)


def test_fit_against_ref_off_grid_in_both_axes():
    # ref's grid is 0.1 0.2 0.4 ns by 0.01 0.02 0.04 pF. fit's has no 0.2 ns row and no
    # 0.02 pF column, and its last intervals are 0.15 to 0.4 ns and 0.015 to 0.04 pF, so
    # ref's 0.2 ns and 0.02 pF lie a fifth of the way into them (u = v = 0.2). Each fall
    # table is its rise table plus 10 ps, so the fall differences repeat the rise ones.
    rise_ref = [[98, 135, 205], [151, 196, 290], [226, 300, 390]]
    rise_fit = [[100, 120, 200], [130, 155, 260], [230, 270, 400]]
    ref = {"index_1": [0.1, 0.2, 0.4], "index_2": [0.01, 0.02, 0.04],
           "tables": tables(rise_ref, plus(rise_ref, 10))}
    fit = {"index_1": [0.1, 0.15, 0.4], "index_2": [0.01, 0.015, 0.04],
           "tables": tables(rise_fit, plus(rise_fit, 10))}

    # fit read at ref's points:
    #   0.1 ns:  100, 120 + 0.2 * 80 = 136, 200
    #   0.2 ns:  130 + 0.2 * 100 = 150,
    #            0.64 * 155 + 0.16 * 270 + 0.16 * 260 + 0.04 * 400 = 200,
    #            260 + 0.2 * 140 = 288
    #   0.4 ns:  230, 270 + 0.2 * 130 = 296, 400
    # fit - ref: +2 +1 -5, -1 +4 -2, +4 -4 +10
    delay = report.compare(ref, fit)["delay"]
    expected = [2, 1, -5, -1, 4, -2, 4, -4, 10]
    in_ps, in_pct = delay["values"]
    assert in_ps == pytest.approx(expected * 2)
    refs = [value for row in rise_ref for value in row]
    refs += [value + 10 for value in refs]
    assert in_pct == pytest.approx([d / r * 100 for d, r in zip(expected * 2, refs)])

    # sorted, each twice: -5 -4 -2 -1 +1 +2 +4 +4 +10; the largest share is 10 / 390
    # (2.56 %) at rise, ahead of 10 / 400 at fall and -5 / 205
    assert delay["ps"] == pytest.approx({"median": 1.0, "worst": 10.0})
    assert delay["pct"]["worst"] == pytest.approx(10 / 390 * 100)


def test_worst_in_either_order():
    for values in ([9.0, -3.0, 2.0, 1.0], [1.0, 2.0, -3.0, 9.0]):
        found = report.spread(values)
        assert found["worst"] == 9.0
        assert found["median"] == pytest.approx(1.5)
    for values in ([-9.0, 3.0, 2.0], [2.0, 3.0, -9.0]):
        assert report.spread(values)["worst"] == -9.0


def test_worst_of_a_tie_is_the_first():
    assert report.spread([2.0, -2.0]) == {"median": 0.0, "worst": 2.0}
    assert report.spread([-2.0, 2.0]) == {"median": 0.0, "worst": -2.0}
    with pytest.raises(DataError, match="no differences to summarise"):
        report.spread([])


# fit is read on a 2 by 2 grid at ref's 3 by 3 points; ref's 0.2 ns and 0.02 pF lie a
# quarter of the way into fit's only interval of each axis (u = v = 0.25)
REF_GRID = ([0.1, 0.2, 0.5], [0.01, 0.02, 0.05])
FIT_GRID = ([0.1, 0.5], [0.01, 0.05])

# state !S
#   fit  100 180 / 260 420, read at ref's points as
#        100 120 180 / 140 165 240 / 260 300 420
#   ref  101 118 180 / 137 169 239 / 258 300 426
#   fit - ref: -1 +2 0, +3 -4 +1, +2 0 -6
# state S
#   fit  90 150 / 200 330, read at ref's points as
#        90 105 150 / 117.5 136.875 195 / 200 232.5 330
#   ref  85 104 152 / 117.5 129.875 198 / 196 233.5 328
#   fit - ref: +5 +1 -2, 0 +7 -3, +4 -1 +2
# Each fall table is its rise table plus 10 ps at both corners, so the fall differences
# repeat the rise ones.
LOW_FIT = [[100, 180], [260, 420]]
LOW_REF = [[101, 118, 180], [137, 169, 239], [258, 300, 426]]
HIGH_FIT = [[90, 150], [200, 330]]
HIGH_REF = [[85, 104, 152], [117.5, 129.875, 198], [196, 233.5, 328]]


def state_records(fit_order=("S", "!S")):
    low_ref, high_ref = tables(LOW_REF, plus(LOW_REF, 10)), tables(HIGH_REF, plus(HIGH_REF, 10))
    low_fit, high_fit = tables(LOW_FIT, plus(LOW_FIT, 10)), tables(HIGH_FIT, plus(HIGH_FIT, 10))
    # the default group repeats state !S
    ref = two_states(*REF_GRID, low_ref, low_ref, high_ref)
    fit = two_states(*FIT_GRID, low_fit, low_fit, high_fit, order=fit_order)
    return {"ref": {"c": {"arcs": {"A_positive_unate": ref}}},
            "fit": {"c": {"arcs": {"A_positive_unate": fit}}}}


def test_fit_against_ref_per_state():
    # fit lists its states in the other order, so they must be paired by their when
    rows = report.fit_against_ref(state_records())
    assert [row["group"] for row in rows] == ["default", "!S", "S"]
    default, low, high = (row["delay"] for row in rows)

    # !S sorted, each twice: -6 -4 -1 0 0 1 2 2 3; the worst % is -4 / 169
    assert low["ps"] == pytest.approx({"median": 0.0, "worst": -6.0})
    assert low["pct"]["worst"] == pytest.approx(-4 / 169 * 100)
    assert default["ps"] == pytest.approx(low["ps"])

    # S sorted, each twice: -3 -2 -1 0 1 2 4 5 7; the worst % is 5 / 85, above 7 / 129.875
    assert high["ps"] == pytest.approx({"median": 1.0, "worst": 7.0})
    assert high["pct"]["worst"] == pytest.approx(5 / 85 * 100)
    assert rows[2]["delay"]["values"][0] == pytest.approx([5, 1, -2, 0, 7, -3, 4, -1, 2] * 2)

    # a state at one corner only
    with pytest.raises(DataError, match=r"c arc A_positive_unate has a group when 'S' at ref "
                                        r"and none at fit"):
        report.fit_against_ref(state_records(fit_order=("!S",)))


# conditional groups

# On a 2 by 2 grid the default group carries, at each point, the slew of the state with
# the slower delay:
#   rise  !S 50 80 / 70 120    S 55 76 / 70 130    default 50 76 / 70 120
#   fall  !S 40 68 / 60 90     S 44 62 / 58 99     default 44 62 / 60 99
# !S lies above the default at rise (0, 1) by 4 ps (5.26 %) and at fall (0, 1) by 6 ps
# (6 / 62 = 9.68 %). S lies above at rise (0, 0) by 5 ps (10 %) and at rise (1, 1) by
# 10 ps (8.33 %), so its largest excess in ps and in % are at different points.
DELAYS = ([[30, 45], [52, 81]], [[28, 41], [49, 77]])
SLEW_DEFAULT = tables(*DELAYS, [[50, 76], [70, 120]], [[44, 62], [60, 99]])
SLEW_LOW = tables(*DELAYS, [[50, 80], [70, 120]], [[40, 68], [60, 90]])
SLEW_HIGH = tables(*DELAYS, [[55, 76], [70, 130]], [[44, 62], [58, 99]])


def test_conditional_groups_slew_excess():
    arc_found = two_states([0.1, 0.5], [0.01, 0.05], SLEW_DEFAULT, SLEW_LOW, SLEW_HIGH)
    records = {"tt": {"c": {"arcs": {"A_positive_unate": arc_found}}}, "ref": {}, "fit": {}}
    rows = report.conditional_groups(records)
    assert [row["when"] for row in rows] == ["!S", "S"]
    low, high = rows

    assert (low["larger"], low["entries"]) == (2, 8)
    assert low["ps"] == pytest.approx(6.0)
    assert low["pct"] == pytest.approx(6 / 62 * 100)

    assert (high["larger"], high["entries"]) == (2, 8)
    assert high["ps"] == pytest.approx(10.0)
    assert high["pct"] == pytest.approx(10.0)

    text = report.conditional_section(rows)
    assert "| tt | c | A | positive_unate | !S | 2 of 8 | +9.68 | +6.00 |" in text
    assert "| tt | c | A | positive_unate | S | 2 of 8 | +10.00 | +10.00 |" in text


@pytest.mark.parametrize("value", [0.0, -0.004])
def test_state_excess_refuses_a_default_slew_not_above_zero(value):
    default = copy.deepcopy(SLEW_DEFAULT)
    default["fall_transition"][1][0] = value
    arc_found = two_states([0.1, 0.5], [0.01, 0.05], default, SLEW_LOW, SLEW_HIGH)
    with pytest.raises(DataError, match=re.escape(
            f"fall_transition[1][0] of the default group is {value} ns")):
        report.state_excess(arc_found, arc_found["conditional"][0])


# tt against the kit

@pytest.mark.parametrize("rows", [KIT_ROWS, KIT_ROWS[::-1]], ids=["in order", "reversed"])
def test_kit_error_per_cell(tmp_path, rows):
    summary = report.kit_summary(report.read_kit_csv(kit_csv(tmp_path / "kit.csv", rows)))
    first, second = summary["cells"]["c1"], summary["cells"]["c2"]
    assert summary["entries"] == 6
    assert (first["entries"], second["entries"]) == (3, 3)

    # c1: 2 10 5, c2: 1 3 25
    assert first["median"] == pytest.approx(5.0)
    assert first["worst"] == pytest.approx(10.0)
    assert (first["where"]["table"], first["where"]["index"]) == ("cell_fall", "0 1")
    assert second["median"] == pytest.approx(3.0)
    assert second["worst"] == pytest.approx(25.0)
    assert (second["where"]["table"], second["where"]["index"]) == ("fall_transition", "2 1")
    assert report.kit_error(25.0, -5.0) == pytest.approx(600.0)


def test_kit_csv_refuses_bad_input(tmp_path):
    with pytest.raises(DataError, match=r"missing\.csv is missing; run signoff run"):
        report.read_kit_csv(tmp_path / "missing.csv")
    path = kit_csv(tmp_path / "header.csv", head=CSV_HEAD.replace("kit_ps", "lib_ps"))
    with pytest.raises(DataError, match="the header is"):
        report.read_kit_csv(path)
    path = kit_csv(tmp_path / "garbled.csv", extra="c2,B-Y,combinational,cell_rise,0 0,4x.0,40\n")
    with pytest.raises(DataError, match=r"garbled\.csv line 8: own_ps is not a number"):
        report.read_kit_csv(path)
    path = kit_csv(tmp_path / "short.csv", extra="c2,B-Y,combinational,cell_rise,0 0,40\n")
    with pytest.raises(DataError, match=r"short\.csv line 8 has 6 fields"):
        report.read_kit_csv(path)
    path = kit_csv(tmp_path / "zero.csv", extra="c2,B-Y,combinational,cell_rise,0 0,40,0.000\n")
    with pytest.raises(DataError, match=r"zero\.csv line 8: kit_ps is zero"):
        report.read_kit_csv(path)


# sign-off's arcs items: at tt, the middle delay item is off by -4 ps (-4.04 %) against
# its slowest run, the others by +1 and +3 ps; the slew item, off by 30 ps, is no delay item
SIGNOFF_ARCS = [
    {"name": "c/tt/delay/A_rise/rise", "corner": "tt", "kind": "delay", "status": "pass",
     "table": 100.0, "ngspice": [98.0, 99.0]},
    {"name": "c/tt/delay/A_fall/fall", "corner": "tt", "kind": "delay", "status": "pass",
     "table": 95.0, "ngspice": [99.0, 97.0]},
    {"name": "c/tt/delay/B_rise/rise", "corner": "tt", "kind": "delay", "status": "fail",
     "table": 53.0, "ngspice": [50.0]},
    {"name": "c/tt/slew/A_rise/rise", "corner": "tt", "kind": "slew", "status": "fail",
     "table": 80.0, "ngspice": [50.0]},
    {"name": "c/ref/delay/A_rise/rise", "corner": "ref", "kind": "delay", "status": "fail",
     "table": 90.0, "ngspice": [88.0]},
]


@pytest.mark.parametrize("items", [SIGNOFF_ARCS, SIGNOFF_ARCS[::-1]],
                         ids=["in order", "reversed"])
def test_signoff_arcs_worst_delay(items):
    found = report.signoff_arcs(items)
    assert set(found) == {"tt", "ref"}
    tt, ref = found["tt"], found["ref"]
    assert (tt["items"], tt["passed"], tt["delays"]) == (4, 2, 3)
    assert tt["worst"] == (pytest.approx(-4.0), pytest.approx(-4 / 99 * 100),
                           "c/tt/delay/A_fall/fall")
    assert (ref["items"], ref["passed"], ref["delays"]) == (1, 0, 1)
    assert ref["worst"] == (pytest.approx(2.0), pytest.approx(2 / 88 * 100),
                            "c/ref/delay/A_rise/rise")


def test_signoff_arcs_negative_and_zero_delays():
    # table -2.0 ps against ngspice's -3.0 ps lies 1 ps and 33% above it
    negative = {"name": "c/tt/delay/A2_rise/rise", "corner": "tt", "kind": "delay",
                "status": "pass", "table": -2.0, "ngspice": [-3.0, -3.5]}
    assert report.signoff_arcs([negative])["tt"]["worst"] == (
        pytest.approx(1.0), pytest.approx(100 / 3), "c/tt/delay/A2_rise/rise")
    with pytest.raises(DataError, match="A2_rise/rise has a slowest ngspice delay of 0"):
        report.signoff_arcs([{**negative, "ngspice": [0.0, -1.0]}])


def test_failed_measure_is_an_error(tmp_path):
    path = tmp_path / "s0_point.txt"
    path.write_text("delay = 2.5e-10\nsettled = 1.8\n")
    with pytest.raises(ValueError, match="slew"):
        report.read_point(path, 1.8, 1.8)
    path.write_text("delay = 2.5e-10\nslew = 1.8e-10\nsettled = 1.8\n")
    assert report.read_point(path, 1.8, 1.8) == pytest.approx({"delay": 250.0, "slew": 180.0})


# records

def record(config, cell, corner):
    default = {key: [[0.1 + k, 0.2 + k], [0.3 + k, 0.4 + k]]
               for k, key in enumerate(char.TABLES)}
    return {"cell": netlists.full_name(config, cell), "corner": corner, "function": "A",
            "output": "Y", "grids": "grown", "simulations": 4,
            "made_by": {"command": "lutrim char", "commit": "test"},
            "arcs": {"A_positive_unate": arc_record([0.1, 1.0], [0.01, 0.1], default)}}


def state_record(config, cell, corner, group="default"):
    found = record(config, cell, corner)
    found["arcs"]["A_positive_unate"] = two_states([0.1, 0.5], [0.01, 0.05], SLEW_DEFAULT,
                                                   SLEW_LOW, SLEW_HIGH, group=group)
    return found


def leave_out(found, group="default"):
    found["arcs"]["A_positive_unate"]["status"] = "missed"
    found["left_out"] = {"arcs": ["A_positive_unate"], "worst": missed_centre(group)}
    return found


def read_back(tmp_path, config, found):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(found))
    return report.read_record(path, found["corner"], netlists.full_name(config, "mux2_1"))


COMMITTED = (r"so it was made on the committed libraries' grids without a centre check; "
             r"make libs writes the records that this report reads")


@pytest.mark.parametrize("status, message", [
    ("unchecked", r"arc A_positive_unate has status 'unchecked', " + COMMITTED),
    ("growing", r"arc A_positive_unate has status 'growing', not passed or missed"),
    ("sideways", r"arc A_positive_unate has status 'sideways', not passed or missed")])
def test_record_status_refused(sky130, tmp_path, status, message):
    found = state_record(sky130, "mux2_1", "tt")
    found["arcs"]["A_positive_unate"]["status"] = status
    with pytest.raises(DataError, match=r"record\.json: " + message):
        read_back(tmp_path, sky130, found)


def test_record_on_committed_grids_refused(sky130, tmp_path):
    found = state_record(sky130, "mux2_1", "tt")
    found["grids"] = "committed"
    with pytest.raises(DataError, match=r"record\.json: has grids 'committed', " + COMMITTED):
        read_back(tmp_path, sky130, found)


def test_record_passed_and_missed_accepted(sky130, tmp_path):
    assert read_back(tmp_path, sky130, state_record(sky130, "mux2_1", "tt"))
    assert read_back(tmp_path, sky130, leave_out(state_record(sky130, "mux2_1", "tt"), "S"))

    # a missed arc must be the one left out
    found = state_record(sky130, "mux2_1", "tt")
    found["arcs"]["A_positive_unate"]["status"] = "missed"
    with pytest.raises(DataError, match="missed, but the record leaves no arc out"):
        read_back(tmp_path, sky130, found)


def garble_when(arc_found):
    arc_found["conditional"][1]["when"] = "!S"


def garble_state(arc_found):
    arc_found["conditional"][0]["state"] = {"S": True}


def garble_shape(arc_found):
    arc_found["conditional"][1]["tables"]["fall_transition"].pop()


def garble_count(arc_found):
    arc_found["conditional"].pop()


def garble_group(arc_found):
    arc_found["rounds"][0]["worst"]["group"] = 7


def garble_named_group(arc_found):
    arc_found["rounds"][0]["worst"]["group"] = "T"


@pytest.mark.parametrize("garble, message", [
    (garble_when, r"when '!S' holds state \{'S': 1\}, which the when does not name"),
    (garble_state, r"when '!S' state gives S the level True, not 0 or 1"),
    (garble_shape, r"when 'S' fall_transition has 1 rows but index_1 has 2"),
    (garble_count, r"has 1 conditional groups for 2 side states"),
    (garble_group, r"round 1 worst group is not text: 7"),
    (garble_named_group, r"round 1 worst names group 'T', which is not a state of its arc")])
def test_record_garbled_states_refused(sky130, tmp_path, garble, message):
    found = state_record(sky130, "mux2_1", "tt")
    garble(found["arcs"]["A_positive_unate"])
    with pytest.raises(DataError, match=message):
        read_back(tmp_path, sky130, found)


def negative_entry(where, key, value):
    def garble(arc_found):
        tables = (arc_found["tables"] if where == "default"
                  else arc_found["conditional"][1]["tables"])
        tables[key][1][0] = value
    return garble


@pytest.mark.parametrize("where, key, message", [
    ("default", "rise_transition", "arc A_positive_unate rise_transition[1][0] (transition "
                                   "0.5 ns, load 0.01 pF) is -0.002 ns; a transition cannot be "
                                   "negative"),
    ("S", "fall_transition", "arc A_positive_unate when 'S' fall_transition[1][0] (transition "
                             "0.5 ns, load 0.01 pF) is -0.002 ns; a transition cannot be "
                             "negative"),
])
def test_record_negative_transition_refused(sky130, tmp_path, where, key, message):
    found = state_record(sky130, "mux2_1", "tt")
    negative_entry(where, key, -0.002)(found["arcs"]["A_positive_unate"])
    with pytest.raises(DataError, match=r"record\.json: " + re.escape(message)):
        read_back(tmp_path, sky130, found)


def test_record_negative_delay_taken(sky130, tmp_path):
    found = state_record(sky130, "mux2_1", "tt")
    negative_entry("default", "cell_fall", -0.0021)(found["arcs"]["A_positive_unate"])
    negative_entry("S", "cell_rise", -0.0013)(found["arcs"]["A_positive_unate"])
    read = read_back(tmp_path, sky130, found)["arcs"]["A_positive_unate"]
    assert read["tables"]["cell_fall"][1][0] == -0.0021
    assert read["conditional"][1]["tables"]["cell_rise"][1][0] == -0.0013


# the flop's records

FLOP = "dfrtp_1"
# the transitions of the kit's own timing checks of dfrtp_1
CHECK_POINTS = [0.01, 0.5, 1.5]
CHECK_KINDS = {("D", "setup_rising", "rise_constraint"): "setup_rise",
               ("D", "setup_rising", "fall_constraint"): "setup_fall",
               ("D", "hold_rising", "rise_constraint"): "hold_rise",
               ("D", "hold_rising", "fall_constraint"): "hold_fall",
               ("RESET_B", "recovery_rising", "rise_constraint"): "recovery",
               ("RESET_B", "removal_rising", "rise_constraint"): "removal",
               ("CLK", "min_pulse_width", "rise_constraint"): "clock_high",
               ("CLK", "min_pulse_width", "fall_constraint"): "clock_low",
               ("RESET_B", "min_pulse_width", "fall_constraint"): "clear_low"}
FLOP_CAPS = {"CLK": 0.00207, "D": 0.00215, "RESET_B": 0.00377}


def check_values(seed):
    """A 3 by 3 table (ns) on the 1 ps lattice, every entry its own."""
    return [[(100 * seed + 30 * i + 7 * j - 40) / 1000 for j in range(3)] for i in range(3)]


def floor(transition):
    # the rail-to-rail time of a ramp whose 20-80% time is the transition
    return transition / 0.6


def widths(seed):
    """A pulse width (ns) searched at 0.01 ns and floored at 0.5 and 1.5 ns."""
    return [(150 + seed) / 1000, floor(0.5), floor(1.5)]


def flop_constraints():
    def check(timing_type, rise=None, fall=None):
        group = {"related_pin": "CLK", "timing_type": timing_type,
                 "index_1": CHECK_POINTS, "index_2": CHECK_POINTS}
        if rise is not None:
            group["rise_constraint"] = check_values(rise)
        if fall is not None:
            group["fall_constraint"] = check_values(fall)
        return group

    return {"D": [check("setup_rising", 1, 2), check("hold_rising", 3, 4)],
            "RESET_B": [check("recovery_rising", 5), check("removal_rising", 6),
                        {"related_pin": "RESET_B", "timing_type": "min_pulse_width",
                         "index_1": CHECK_POINTS, "fall_constraint": widths(9)}],
            "CLK": [{"related_pin": "CLK", "timing_type": "min_pulse_width",
                     "index_1": CHECK_POINTS, "rise_constraint": widths(7),
                     "fall_constraint": widths(8)}]}


def searches_of(constraints):
    """A search for every entry, floored where a width equals its floor."""
    found = []
    for pin, groups in constraints.items():
        for group in groups:
            for table in ("rise_constraint", "fall_constraint"):
                if table not in group:
                    continue
                base = {"pin": pin, "timing_type": group["timing_type"], "table": table,
                        "kind": CHECK_KINDS[(pin, group["timing_type"], table)],
                        "widened": False}
                if "index_2" in group:
                    points = [(clock, slew, group[table][i][j])
                              for i, clock in enumerate(group["index_1"])
                              for j, slew in enumerate(group["index_2"])]
                else:
                    points = [(slew, slew, group[table][i])
                              for i, slew in enumerate(group["index_1"])]
                for clock, slew, value in points:
                    floored = "index_2" not in group and value == floor(slew)
                    found.append({**base, "clock": clock, "slew": slew, "value": value,
                                  "floored": floored, "steps": 0 if floored else 12,
                                  "probes": 3 if floored else 15,
                                  "relaxed_ns": None if pin == "RESET_B" else 0.33})
    return found


def flop_arc(pin, sense, timing_type, tables_found):
    found = arc_record([0.1, 1.0], [0.01, 0.1], tables_found)
    found.update(pin=pin, sense=sense, timing_type=timing_type)
    found["rounds"][0]["worst"]["table"] = "cell_fall"
    return found


def flop_record(config, corner, changes=()):
    """A record of dfrtp_1; changes gives some constraint tables (pin, timing_type,
    table, values) other values, and the searches follow."""
    constraints = flop_constraints()
    for pin, timing_type, table, values in changes:
        group = next(g for g in constraints[pin] if g["timing_type"] == timing_type)
        group[table] = values
    delays = [[300, 320], [340, 360]]
    clear = {"cell_fall": ns([[160, 180], [170, 190]]),
             "fall_transition": ns([[40, 60], [45, 66]])}
    return {"cell": netlists.full_name(config, FLOP), "corner": corner, "function": "IQ",
            "output": "Q", "grids": "grown", "simulations": 40,
            "made_by": {"command": f"lutrim char --corner {corner}", "commit": "test"},
            "arcs": {"CLK_non_unate": flop_arc("CLK", "non_unate", "rising_edge",
                                               tables(delays, plus(delays, 5))),
                     "RESET_B_positive_unate": flop_arc("RESET_B", "positive_unate", "clear",
                                                        clear)},
            "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
            "capacitance": {pin: {"capacitance": value, "rise_capacitance": value * 1.01,
                                  "fall_capacitance": value * 0.99}
                            for pin, value in FLOP_CAPS.items()},
            "constraints": constraints, "searches": searches_of(constraints),
            "probe_rounds": 13}


def read_flop(tmp_path, config, found):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(found))
    return report.read_record(path, found["corner"], netlists.full_name(config, FLOP), True)


def find_search(found, pin, timing_type, table, clock, slew):
    return next(s for s in found["searches"]
                if (s["pin"], s["timing_type"], s["table"], s["clock"], s["slew"])
                == (pin, timing_type, table, clock, slew))


def test_flop_record_accepted(sky130, tmp_path):
    read = read_flop(tmp_path, sky130, flop_record(sky130, "tt"))
    assert read["constraints"]["D"][1]["fall_constraint"] == check_values(4)
    assert list(read["arcs"]["RESET_B_positive_unate"]["tables"]) == ["cell_fall",
                                                                      "fall_transition"]

    # the configuration's flop is refused a combinational record
    with pytest.raises(DataError, match=r"record\.json: record lacks 'ff'"):
        read_flop(tmp_path, sky130, record(sky130, FLOP, "tt"))


def garble_check_shape(found):
    found["constraints"]["D"][1]["fall_constraint"].pop()


def garble_clear_rise(found):
    found["arcs"]["RESET_B_positive_unate"]["tables"]["cell_rise"] = ns([[150, 170], [160, 180]])


def garble_search_value(found):
    find_search(found, "D", "setup_rising", "fall_constraint", 0.5, 1.5)["value"] = 0.203


def garble_floored(found):
    find_search(found, "CLK", "min_pulse_width", "rise_constraint", 0.01, 0.01)["floored"] = True


def garble_lost_search(found):
    found["searches"].remove(find_search(found, "RESET_B", "removal_rising", "rise_constraint",
                                         1.5, 0.01))


@pytest.mark.parametrize("garble, message", [
    (garble_check_shape, "constraints pin D timing from CLK hold_rising fall_constraint has 2 "
                         "rows but index_1 has 3 points"),
    (garble_clear_rise, "arc RESET_B_positive_unate has a cell_rise table; a clear arc has "
                        "cell_fall and fall_transition only"),
    (garble_search_value, "search of D setup_rising fall_constraint at CLK 0.5 ns, D 1.5 ns "
                          "found 0.203 ns, but the table holds 0.204 ns"),
    (garble_floored, "search of CLK min_pulse_width rise_constraint at CLK 0.01 ns is floored, "
                     "but its value 0.157 ns is not its floor 0.0166667 ns"),
    (garble_lost_search, "RESET_B removal_rising rise_constraint at CLK 1.5 ns, RESET_B 0.01 ns "
                         "has no search"),
])
def test_flop_record_garbled_refused(sky130, tmp_path, garble, message):
    found = flop_record(sky130, "tt")
    garble(found)
    with pytest.raises(DataError, match=r"record\.json: " + re.escape(message)):
        read_flop(tmp_path, sky130, found)


# libraries

def timing_groups(found):
    """The timing groups of a record's arc as the Liberty reader gives them."""
    arc_found = found["arcs"]["A_positive_unate"]
    base = {"related_pin": "A", "timing_sense": "positive_unate",
            "index_1": arc_found["index_1"], "index_2": arc_found["index_2"]}
    groups = [{**base, **arc_found["tables"]}]
    groups += [{**base, **entry["tables"], "when": entry["when"]}
               for entry in arc_found["conditional"]]
    return groups


def state_library(config, groups):
    name = netlists.full_name(config, "mux2_1")
    path = report.libs_folder(config) / "tt" / f"{name}.lib"
    cell = {"name": name, "outputs": {"X": {"function": "A", "timing": groups}}}
    return path, {path: {"header": "test", "cells": [cell]}}


def test_libs_hold_conditional_groups(sky130):
    found = state_record(sky130, "mux2_1", "tt")
    records = {"tt": {found["cell"]: found}}
    _, libs = state_library(sky130, timing_groups(found))
    written = report.check_libs(libs, records, "tt", report.libs_folder(sky130))
    assert written[found["cell"]] == {"arcs": 1, "conditional": 2, "header": "test"}


def test_libs_lack_a_when_group(sky130):
    found = state_record(sky130, "mux2_1", "tt")
    records = {"tt": {found["cell"]: found}}
    path, libs = state_library(sky130, timing_groups(found)[:2])
    message = (re.escape(f"{path}: {found['cell']} from A has no group when 'S', ") +
               "which its record holds")
    with pytest.raises(DataError, match=message):
        report.check_libs(libs, records, "tt", report.libs_folder(sky130))


def test_libs_hold_an_extra_when_group(sky130):
    found = state_record(sky130, "mux2_1", "tt")
    records = {"tt": {found["cell"]: found}}
    groups = timing_groups(found)
    groups.append({**groups[2], "when": "B&S"})
    path, libs = state_library(sky130, groups)
    message = (re.escape(f"{path}: {found['cell']} from A has a group when 'B&S', ") +
               "which its record lacks")
    with pytest.raises(DataError, match=message):
        report.check_libs(libs, records, "tt", report.libs_folder(sky130))


def test_libs_when_group_of_another_run(sky130):
    found = state_record(sky130, "mux2_1", "tt")
    records = {"tt": {found["cell"]: found}}
    groups = timing_groups(found)
    # state S's group carries state !S's slews
    groups[2] = {**groups[2], "rise_transition": groups[1]["rise_transition"]}
    _, libs = state_library(sky130, groups)
    with pytest.raises(DataError, match="from A when 'S' does not hold the tables of its record"):
        report.check_libs(libs, records, "tt", report.libs_folder(sky130))


# the flop's timing checks

def kit_of(found):
    """A stand-in for the kit's checks: those of a record, by (pin, timing_type)."""
    return {"path": Path("kit.lib"),
            "groups": {(pin, group["timing_type"]): group
                       for pin, groups in found["constraints"].items() for group in groups}}


def flop_corners(config, ref_changes=(), fit_changes=()):
    name = netlists.full_name(config, FLOP)
    found = {"tt": flop_record(config, "tt"), "ref": flop_record(config, "ref", ref_changes),
             "fit": flop_record(config, "fit", fit_changes)}
    return name, {corner: {name: record} for corner, record in found.items()}


DEVICES = {"kept": {"sky130_fd_pr__special_nfet_01v8": 4},
           "fitted": ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                      "sky130_fd_pr__pfet_01v8_hvt"]}


def flop_text(config, name, found, kit=None):
    kit = kit or kit_of(found["tt"][name])
    entries = report.check_entries(found, name, kit)
    return entries, report.flop_section(config, name, {"entries": entries, "kit": kit,
                                                       "devices": DEVICES}, found)


# setup rise, every entry its own at both corners, in ps:
#   ref   75 189 266 / 2 105 168 / -4 94 152
#   fit   76 187 269 / 9 105 167 / -2 91 157
#   fit - ref: +1 -2 +3, +7 0 -1, +2 -3 +5
# setup fall:
#   ref   113 334 668 / 10 225 552 / -57 155 477
#   fit   113 336 666 / 13 224 554 / -63 159 479
#   fit - ref: 0 +2 -2, +3 -1 +2, -6 +4 +2
# A transposed table would put the worst rise at CLK 0.01 ns, D 0.5 ns, and swapped rise
# and fall tables would give the rise row a median of 2.
SETUP_REF = (ns([[75, 189, 266], [2, 105, 168], [-4, 94, 152]]),
             ns([[113, 334, 668], [10, 225, 552], [-57, 155, 477]]))
SETUP_FIT = (ns([[76, 187, 269], [9, 105, 167], [-2, 91, 157]]),
             ns([[113, 336, 666], [13, 224, 554], [-63, 159, 479]]))


def setup_changes(rise, fall):
    return [("D", "setup_rising", "rise_constraint", rise),
            ("D", "setup_rising", "fall_constraint", fall)]


def test_flop_checks_fit_against_ref(sky130):
    name, found = flop_corners(sky130, setup_changes(*SETUP_REF), setup_changes(*SETUP_FIT))
    entries, text = flop_text(sky130, name, found)
    rows = {(row["pin"], row["timing_type"], row["table"]): row
            for row in report.check_tables_fit(entries)}

    rise = rows[("D", "setup_rising", "rise_constraint")]
    assert (rise["entries"], rise["median"], rise["worst"]) == (9, 1.0, 7.0)
    assert rise["at"]["name"] == "CLK 0.5 ns, D 0.01 ns"
    fall = rows[("D", "setup_rising", "fall_constraint")]
    assert (fall["median"], fall["worst"]) == (2.0, -6.0)
    assert fall["at"]["name"] == "CLK 1.5 ns, D 0.01 ns"

    # the other tables agree, so the pooled median is 0 and the worst is the rise's +7
    assert ("| D | setup_rising | rise_constraint | 9 | +1.00 | +7.00 | CLK 0.5 ns, D 0.01 ns |"
            in text)
    assert ("| all |  |  | 63 | +0.00 | +7.00 | D setup_rising rise_constraint at CLK 0.5 ns, "
            "D 0.01 ns |") in text
    assert "| D | setup_rising | fall_constraint | 1.5 | 0.01 | -57.00 | -63.00 | -6.00 |" in text


# recovery, ref check_values(5): 460 467 474 / 490 497 504 / 520 527 534 ps; fit differs
# at two entries only, by +5 and -7 ps in one order or the other
@pytest.mark.parametrize("first, last", [(5, -7), (-7, 5)])
def test_flop_checks_worst_in_either_order(sky130, first, last):
    fit = check_values(5)
    fit[0][1] += first / 1000
    fit[2][2] += last / 1000
    name, found = flop_corners(sky130, fit_changes=[("RESET_B", "recovery_rising",
                                                     "rise_constraint", fit)])
    entries, _ = flop_text(sky130, name, found)
    row = next(row for row in report.check_tables_fit(entries)
               if row["timing_type"] == "recovery_rising")
    assert (row["median"], row["worst"]) == (0.0, -7.0)
    assert row["at"]["name"] == ("CLK 0.01 ns, RESET_B 0.5 ns" if first == -7
                                 else "CLK 1.5 ns, RESET_B 1.5 ns")


def kit_setup_rise(config, row, column):
    """An entry of dfrtp_1's setup rise table, read from the kit's Liberty text."""
    text = (adapter(config).pdk_root / config.section("cells")["liberty"]).read_text()
    cell = text[text.index(f'cell ("{netlists.full_name(config, FLOP)}")'):]
    pin = cell[cell.index('pin ("D")'):]
    pin = pin[:pin.index("pin (", 1)]
    group = next(part for part in pin.split("timing ()") if '"setup_rising"' in part)
    values = re.search(r"rise_constraint \(\"vio_3_3_1\"\) \{.*?values\((.*?)\);", group,
                       re.DOTALL).group(1)
    return float(re.findall(r'"([^"]*)"', values)[row].split(",")[column])


def test_flop_tt_beside_the_kit(sky130):
    name, found = flop_corners(sky130)
    kit = report.read_kit_checks(sky130, name)
    entries, text = flop_text(sky130, name, found, kit)

    # setup rise at CLK 0.5 ns, D 0.01 ns: ours 90 ps (check_values(1)[1][0])
    expected = kit_setup_rise(sky130, 1, 0)
    entry = next(e for e in entries if (e["pin"], e["timing_type"], e["table"], e["point"])
                 == ("D", "setup_rising", "rise_constraint", (1, 0)))
    assert (entry["tt"], entry["kit"]) == (pytest.approx(0.09), pytest.approx(expected))
    assert (f"| D | setup_rising | rise_constraint | 0.5 | 0.01 | 90.00 | 90.00 | +0.00 | "
            f"90.00 | {expected * 1e3:.2f} |") in text
    assert str(kit["path"]) in text



KIT_TEXT = """library (test) {{
  lu_table_template ("vio_3_3_1") {{
    variable_1 : "{first}";
    variable_2 : "{second}";
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }}
  cell ("sky130_fd_sc_hd__dfrtp_1") {{
    pin ("D") {{
      direction : "input";
      timing () {{
        related_pin : "CLK";
        rise_constraint ("vio_3_3_1") {{
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
        }}
        timing_type : "setup_rising";
      }}
    }}
  }}
}}
"""


def test_kit_checks_on_their_template():
    name = "sky130_fd_sc_hd__dfrtp_1"
    text = KIT_TEXT.format(first="related_pin_transition", second="constrained_pin_transition")
    setup = char.kit_checks(text, name, "kit.lib")[("D", "setup_rising")]
    assert setup["rise_constraint"][1] == [0.04, 0.05, 0.06]

    # a template on the constrained pin's transition first would set the kit's table
    # transposed beside ours
    text = KIT_TEXT.format(first="constrained_pin_transition", second="related_pin_transition")
    with pytest.raises(DataError, match="kit.lib: template vio_3_3_1 of sky130_fd_sc_hd__dfrtp_1 "
                                        "pin D setup_rising rise_constraint runs on "
                                        "constrained_pin_transition, related_pin_transition, "
                                        "not related_pin_transition, constrained_pin_transition"):
        char.kit_checks(text, name, "kit.lib")
    with pytest.raises(KitError, match="kit.lib has no cell nokit"):
        char.kit_checks(text, "nokit", "kit.lib")

def test_flop_floored_entries_marked(sky130):
    # fit's high pulse at 0.5 ns is 900 ps, above its floor; the other corners sit on it
    name, found = flop_corners(sky130, fit_changes=[
        ("CLK", "min_pulse_width", "rise_constraint", [0.157, 0.9, floor(1.5)])])
    _, text = flop_text(sky130, name, found)
    assert ("| CLK | min_pulse_width | rise_constraint |  | 0.5 | 833.33 (floor) | 900.00 | "
            "+66.67 | 833.33 (floor) | 833.33 |") in text
    assert ("| CLK | min_pulse_width | rise_constraint |  | 0.01 | 157.00 | 157.00 | +0.00 | "
            "157.00 | 157.00 |") in text
    assert "Of the 9 pulse-width entries, 6 are floored at tt, 6 at ref and 5 at fit, in" in text


def test_flop_checks_on_other_points_refused(sky130):
    # fit's removal table runs on other transitions of RESET_B
    name, found = flop_corners(sky130)
    removal = found["fit"][name]["constraints"]["RESET_B"][1]
    removal["index_2"] = [0.01, 0.6, 1.5]
    found["fit"][name]["searches"] = searches_of(found["fit"][name]["constraints"])
    with pytest.raises(DataError, match=re.escape(
            "removal_rising index_2 is [0.01, 0.6, 1.5] in fit and [0.01, 0.5, 1.5] at ref")):
        report.check_entries(found, name, kit_of(found["tt"][name]))


def flop_library(found):
    """A library of a flop's record."""
    timing = [{"related_pin": arc["pin"], "timing_sense": arc["sense"],
               "timing_type": arc["timing_type"], "index_1": arc["index_1"],
               "index_2": arc["index_2"], **arc["tables"]} for arc in found["arcs"].values()]
    inputs = {pin: {**caps, "constraints": found["constraints"][pin]}
              for pin, caps in found["capacitance"].items()}
    inputs["CLK"]["clock"] = True
    cell = {"name": found["cell"], "area": 25.02, "ff": found["ff"], "inputs": inputs,
            "outputs": {"Q": {"function": "IQ", "timing": timing}}}
    return {"name": f"{found['cell']}__{found['corner']}", "header": "written for the test",
            "corner": found["corner"], "voltage": 1.8, "temperature": 25.0, "process": 1.0,
            "cells": [cell]}


@pytest.mark.parametrize("pin, position, table, point", [
    ("D", 1, "fall_constraint", (2, 1)),
    ("RESET_B", 2, "fall_constraint", (0,))])
def test_flop_library_of_another_run(sky130, tmp_path, pin, position, table, point):
    found = flop_record(sky130, "tt")
    records = {"tt": {found["cell"]: found}}
    path = tmp_path / "tt" / f"{found['cell']}.lib"
    path.parent.mkdir()
    path.write_text(liberty.render(flop_library(found)))
    written = report.check_libs({path: liberty.read(path)}, records, "tt", tmp_path)
    assert written[found["cell"]]["arcs"] == 2

    # one entry of the library 1 ps off its record's
    other = copy.deepcopy(found)
    group = other["constraints"][pin][position]
    if len(point) == 2:
        group[table][point[0]][point[1]] += 0.001
    else:
        group[table][point[0]] += 0.001
    path.write_text(liberty.render(flop_library(other)))
    timing_type = group["timing_type"]
    with pytest.raises(DataError, match=re.escape(
            f"{path}: {found['cell']} pin {pin} {timing_type} does not hold the {table} of "
            f"its record; the two come from different runs")):
        report.check_libs({path: liberty.read(path)}, records, "tt", tmp_path)


def test_fit_against_ref_of_a_clear_arc():
    # a clear arc has its falling tables alone, so each quantity takes one table
    ref = {"timing_type": "clear", "index_1": [0.1, 0.3], "index_2": [0.01, 0.03],
           "tables": {"cell_fall": ns([[100, 200], [150, 250]]),
                      "fall_transition": ns([[40, 60], [50, 70]])}}
    fit = {**ref, "tables": {"cell_fall": ns([[102, 199], [150, 254]]),
                             "fall_transition": ns([[41, 60], [48, 70]])}}
    found = report.compare(ref, fit)
    assert found["delay"]["values"][0] == pytest.approx([2, -1, 0, 4])
    assert found["delay"]["ps"] == pytest.approx({"median": 1.0, "worst": 4.0})
    assert found["slew"]["values"][0] == pytest.approx([1, 0, -2, 0])
    assert found["slew"]["ps"] == pytest.approx({"median": 0.0, "worst": -2.0})


# the clear arc in each state of CLK and D: with CLK high it is 8 ps slower and the
# default group holds its tables, while with CLK low its slew is 4 ps larger at (1, 1)
CLEAR_STATES = [{"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)]


def with_clear_states(found):
    arc_found = found["arcs"]["RESET_B_positive_unate"]
    default = arc_found["tables"]
    low = {"cell_fall": ns([[152, 172], [162, 182]]),
           "fall_transition": ns([[38, 58], [44, 70]])}
    arc_found["states"] = CLEAR_STATES
    arc_found["conditional"] = [
        {"when": ("CLK" if state["CLK"] else "!CLK") + ("&D" if state["D"] else "&!D"),
         "state": state, "tables": copy.deepcopy(default if state["CLK"] else low)}
        for state in CLEAR_STATES]
    return found


def test_flop_record_with_clear_states(sky130, tmp_path):
    read = read_flop(tmp_path, sky130, with_clear_states(flop_record(sky130, "tt")))
    clear = read["arcs"]["RESET_B_positive_unate"]
    assert [entry["when"] for entry in clear["conditional"]] == ["!CLK&!D", "!CLK&D",
                                                                 "CLK&!D", "CLK&D"]

    # each state's slew against the default group's, over fall_transition alone
    records = {"tt": {"f": read}, "ref": {}, "fit": {}}
    rows = [row for row in report.conditional_groups(records) if row["pin"] == "RESET_B"]
    assert [(row["when"], row["larger"], row["entries"]) for row in rows] == [
        ("!CLK&!D", 1, 4), ("!CLK&D", 1, 4), ("CLK&!D", 0, 4), ("CLK&D", 0, 4)]
    assert rows[0]["ps"] == pytest.approx(4.0)
    assert rows[0]["pct"] == pytest.approx(4 / 66 * 100)

    # fit against ref: a row for the default group and one for each state
    fit = with_clear_states(flop_record(sky130, "fit"))
    fit["arcs"]["RESET_B_positive_unate"]["conditional"][3]["tables"]["cell_fall"][1][1] += 0.003
    found = report.fit_against_ref({"ref": {"f": read}, "fit": {"f": fit}})
    clear_rows = [row for row in found if row["pin"] == "RESET_B"]
    assert [row["group"] for row in clear_rows] == ["default", "!CLK&!D", "!CLK&D", "CLK&!D",
                                                    "CLK&D"]
    assert clear_rows[4]["delay"]["values"][0] == pytest.approx([0, 0, 0, 3])
    assert clear_rows[4]["slew"]["values"][0] == pytest.approx([0, 0, 0, 0])


def test_clear_state_with_a_rise_table_refused(sky130, tmp_path):
    found = with_clear_states(flop_record(sky130, "tt"))
    found["arcs"]["RESET_B_positive_unate"]["conditional"][2]["tables"]["cell_rise"] = \
        ns([[150, 170], [160, 180]])
    with pytest.raises(DataError, match=re.escape(
            "arc RESET_B_positive_unate when 'CLK&!D' has a cell_rise table; a clear arc has "
            "cell_fall and fall_transition only")):
        read_flop(tmp_path, sky130, found)


FLOP_NETLIST = """* {name} for the {corner} corner
.subckt {name} CLK D RESET_B VGND VNB VPB VPWR Q
X0 a CLK VGND VNB sky130_fd_pr__nfet_01v8{suffix} w=0.42 l=0.15
X1 b a c VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X2 c a b VNB
+ sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 Q b VPWR VPB sky130_fd_pr__pfet_01v8_hvt{suffix} w=1 l=0.15
C0 a b 1f
.ends
"""


def flop_netlists(config, devices="sky130_fd_pr__special_nfet_01v8"):
    name = netlists.full_name(config, FLOP)
    for corner in netlists.CORNERS:
        path = netlists.netlist(config, corner, FLOP)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = FLOP_NETLIST.format(name=name, corner=corner,
                                   suffix="" if corner == "tt" else f"__{corner}")
        path.write_text(text.replace("sky130_fd_pr__special_nfet_01v8", devices))
    return name


def test_kept_devices_from_the_netlists(sky130):
    name = flop_netlists(sky130)
    devices = report.kept_devices(sky130, name)
    assert devices["kept"] == {"sky130_fd_pr__special_nfet_01v8": 2}
    assert report.devices_sentence(devices, FLOP, "sky130").startswith(
        "The flop's 2 `sky130_fd_pr__special_nfet_01v8` devices keep the kit's model at every "
        "corner, because only `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and "
        "`sky130_fd_pr__pfet_01v8_hvt` are renamed to the card's devices")

    # a device that the ref corner left with the kit's nfet
    path = netlists.netlist(sky130, "ref", FLOP)
    path.write_text(path.read_text().replace("special_nfet_01v8 w", "nfet_01v8 w", 1))
    with pytest.raises(DataError, match="holds sky130_fd_pr__nfet_01v8, which the ref corner "
                                        "names as the card's"):
        report.kept_devices(sky130, name)
    path.unlink()
    with pytest.raises(DataError, match=r"no netlist .*ref/sky130_fd_sc_hd__dfrtp_1\.sp; run "
                                        r"lutrim netlists first"):
        report.kept_devices(sky130, name)


# inputs that stop the report

def signoff_report(build, drop=None, inputs=None):
    # Sign-off's figure is 8 %, while the entries of KIT_ROWS have a median of 4 %. The
    # report prints sign-off's figure as it stands and does not recompute it.
    checks = {"reference": {"items": [{"name": "tt/extracted", "text": "8 % of 6 entries"}]},
              "arcs": {"items": []}}
    if drop:
        del checks[drop]
    folder = build / "signoff" / "sky130_cells"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "figures": {report.FIGURE: 8.0}, "checks": checks,
         "inputs": inputs or {}}))
    return folder


def records(config, absent=None):
    for corner in netlists.CORNERS:
        for cell in netlists.cell_names(config):
            if (corner, cell) == absent:
                continue
            path = char.record_file(config, corner, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            found = flop_record(config, corner) if cell == FLOP else record(config, cell, corner)
            path.write_text(json.dumps(found))


def fails(config, match):
    """report.write refuses with match, and an earlier report stays as it was."""
    earlier = paths.build(config.kit) / "cells.md"
    earlier.parent.mkdir(parents=True, exist_ok=True)
    earlier.write_text("# an earlier run's cell report\n")
    with pytest.raises(DataError, match=match):
        report.write(config)
    assert earlier.read_text() == "# an earlier run's cell report\n"
    assert [path.name for path in paths.build(config.kit).glob("cells*")] == ["cells.md"]


def test_missing_record(sky130, build_folder):
    folder = signoff_report(build_folder)
    kit_csv(folder / "models" / "reference.tt.csv")
    records(sky130, absent=("fit", "nor3_1"))
    fails(sky130, r"fit/sky130_fd_sc_hd__nor3_1\.json is missing")


def test_missing_signoff_section(sky130, build_folder):
    folder = signoff_report(build_folder, drop="reference")
    kit_csv(folder / "models" / "reference.tt.csv")
    records(sky130)
    fails(sky130, r"report\.json checks lacks 'reference'")


def test_garbled_csv_line(sky130, build_folder):
    folder = signoff_report(build_folder)
    kit_csv(folder / "models" / "reference.tt.csv",
            extra="c2,B-Y,combinational,cell_rise,0 0,3x.1,40\n")
    records(sky130)
    fails(sky130, r"reference\.tt\.csv line 8: own_ps is not a number")


# the whole report

def library_of(found):
    """A whole library of one record's cell, with inputs A and S."""
    caps = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}
    cell = {"name": found["cell"], "area": 3.75, "inputs": {"A": caps, "S": caps},
            "outputs": {"Y": {"function": "A", "timing": timing_groups(found)}}}
    return {"name": f"{found['cell']}__{found['corner']}", "header": "written for the test",
            "corner": found["corner"], "voltage": 1.8, "temperature": 25.0, "process": 1.0,
            "cells": [cell]}


def test_report_from_records_and_libraries(sky130, build_folder, tmp_path, monkeypatch):
    libs = tmp_path / "libs" / "sky130"
    monkeypatch.setattr(report, "libs_folder", lambda config: libs)

    # mux2_1 has two states at every corner and misses its check at tt, where the worst
    # centre is of state S; the flop's setup tables differ between ref and fit, and every
    # other cell has one state
    inputs = {}
    for corner in netlists.CORNERS:
        for cell in netlists.cell_names(sky130):
            if cell == FLOP:
                found = flop_record(sky130, corner, setup_changes(
                    *{"ref": SETUP_REF, "fit": SETUP_FIT}.get(corner, SETUP_REF)))
            elif cell == "mux2_1":
                found = state_record(sky130, cell, corner)
            else:
                found = record(sky130, cell, corner)
            if (corner, cell) == ("tt", "mux2_1"):
                leave_out(found, "S")
            path = char.record_file(sky130, corner, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(found))
            if "left_out" in found:
                continue
            lib = libs / corner / f"{found['cell']}.lib"
            lib.parent.mkdir(parents=True, exist_ok=True)
            if cell == FLOP:
                lib.write_text(liberty.render(flop_library(found)))
            else:
                liberty.write(lib, library_of(found))
            inputs[lib.relative_to(tmp_path).as_posix()] = digest(lib)
    flop_netlists(sky130)
    folder = signoff_report(build_folder, inputs=inputs)
    kit_csv(folder / "models" / "reference.tt.csv")

    # the point run again stands in for ngspice
    run = {"delay": 100.0, "slew": 50.0}
    point = {"cell": netlists.full_name(sky130, "buf_1"), "pin": "A", "edge": "rise",
             "slew": 0.1, "load": 0.01, "folder": "runs",
             "rows": {corner: {"run": run, "table": run, "on_grid": True}
                      for corner in ("ref", "fit")}}
    monkeypatch.setattr(report, "direct_check", lambda config, found: point)

    text = report.write(sky130).read_text()
    most = sky130.section("cells")["most_points"]
    assert "geometric midpoint" not in text
    assert "the failing centre itself is added" in text
    assert f"up to {most} points an axis" in text
    assert f"Sign-off's figure {report.FIGURE} is\n8.0000%" in text
    assert "| mux2_1 | A | positive_unate | S | +0.00 | +0.00 | +0.00 | +0.00 |  |" in text
    for corner in netlists.CORNERS:
        assert f"| {corner} | mux2_1 | A | positive_unate | S | 2 of 8 | +10.00 | +10.00 |" in text
    assert "| tt | mux2_1 | A_positive_unate | S | cell_rise | 0.5 | 0.02 | 250.00 | 262.00 |" in text
    assert "| tt | 8 | 9 | 0 |" in text
    assert "| ref | 9 | 10 | 2 |" in text

    # the flop: its clear arc joins fit against ref with its falling tables alone, and its
    # timing checks have their own section
    assert ("| dfrtp_1 | RESET_B | positive_unate | default | +0.00 | +0.00 | +0.00 | +0.00 |  |"
            in text)
    assert "except the clear arc of dfrtp_1 from RESET_B" in text
    assert "## The flop dfrtp_1" in text
    assert ("| D | setup_rising | rise_constraint | 9 | +1.00 | +7.00 | CLK 0.5 ns, D 0.01 ns |"
            in text)
    assert ("The flop's 2 `sky130_fd_pr__special_nfet_01v8` devices keep the kit's model at "
            "every corner") in text
    assert "| fit | RESET_B | 3.770 | 3.808 | 3.732 |" in text
    assert "mux2_1 (cell_rise of the S group off by +12.00 ps, +4.8%)" in text
