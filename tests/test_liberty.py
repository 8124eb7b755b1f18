import copy
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from lutrim.cells import lef, liberty
from lutrim.errors import DataError, KitError

NAND2 = "sky130_fd_sc_hd__nand2_1"
AND2 = "sky130_fd_sc_hd__and2_1"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def grid(start, ratio, count):
    return [start * ratio ** k for k in range(count)]


def arc(related, sense, index_1, index_2, seed):
    """Four tables in which every value differs and has more than 10 digits."""
    tables = {key: [[0.01 * math.sqrt(2 + 1000 * seed + 100 * t + 10 * i + j)
                     for j in range(len(index_2))] for i in range(len(index_1))]
              for t, key in enumerate(liberty.TABLES)}
    return {"related_pin": related, "timing_sense": sense, "index_1": index_1,
            "index_2": index_2, **tables}


def caps(capacitance, rise, fall):
    return {"capacitance": capacitance, "rise_capacitance": rise, "fall_capacitance": fall}


def two_cells():
    return {
        "name": "lutrim_test_tt",
        "header": "written by the liberty tests",
        "corner": "tt",
        "voltage": 1.8, "temperature": 25.0, "process": 1.0,
        "cells": [{
            "name": NAND2,
            "area": 3.7536,
            "inputs": {"A": caps(0.0023617, 0.0024189, 0.0023045),
                       "B": caps(0.0023321, 0.0022563, 0.0024079)},
            "outputs": {"Y": {"function": "!(A&B)", "timing": [
                arc("A", "negative_unate", grid(0.01, 2.3, 5), grid(0.0005, 2.7, 5), 1),
                arc("B", "negative_unate", grid(0.012, 2.2, 5), grid(0.0006, 2.6, 5), 2),
            ]}},
        }, {
            "name": AND2,
            "area": 6.256,
            "inputs": {"A": caps(0.0015123, 0.0015871, 0.0014375),
                       "B": caps(0.0015534, 0.0014986, 0.0016082)},
            "outputs": {"X": {"function": "(A&B)", "timing": [
                arc("A", "positive_unate", grid(0.01, 2.0, 7), grid(0.0005, 2.5, 6), 3),
                arc("B", "positive_unate", grid(0.011, 2.1, 7), grid(0.0007, 2.4, 6), 4),
            ]}},
        }],
    }


def same(written, read, where="library"):
    if isinstance(written, dict):
        assert set(read) == set(written), where
        for key in written:
            same(written[key], read[key], f"{where}.{key}")
    elif isinstance(written, list):
        assert len(read) == len(written), where
        for i, (a, b) in enumerate(zip(written, read)):
            same(a, b, f"{where}[{i}]")
    elif isinstance(written, str):
        assert read == written, where
    else:
        assert read == pytest.approx(written, rel=1e-9, abs=0), where


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def test_round_trip_gives_every_value(tmp_path):
    library = two_cells()
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    text = path.read_text()
    assert text.startswith("/* written by the liberty tests */\n")
    assert 'lu_table_template ("del_5x5")' in text and 'lu_table_template ("del_7x6")' in text
    assert not re.search(r"^\s*\w*(power|leakage)\w*\s*\(", text, re.MULTILINE)
    same(library, liberty.read(path))


def test_opensta_reads_without_warning(tmp_path):
    library = two_cells()
    liberty.write(tmp_path / "test.lib", library)
    (tmp_path / "top.v").write_text(
        "module top (a, b, y);\n  input a, b;\n  output y;\n"
        f"  {NAND2} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    timing = library["cells"][0]["outputs"]["Y"]["timing"][0]
    i, j = 2, 3
    lines = [
        "# library and a one-gate design",
        "read_liberty test.lib",
        "read_verilog top.v",
        "link_design top",
        "# drive and load at a table point",
        f"set_input_transition {timing['index_1'][i]:.10g} [get_ports a]",
        f"set_load {timing['index_2'][j]:.10g} [get_ports y]",
        "report_dcalc -from u1/A -to u1/Y -digits 9",
        "# pin capacitance and area",
        "set_cmd_units -capacitance fF",
    ]
    for cell in library["cells"]:
        lines.append(f"report_lib_cell lutrim_test_tt/{cell['name']}")
        lines.append(f'puts "area {cell["name"]} '
                     f'[get_property [get_lib_cells lutrim_test_tt/{cell["name"]}] area]"')
        for pin in cell["inputs"]:
            lines.append(f'puts "cap {cell["name"]} {pin} '
                         f'[get_property [get_lib_pins lutrim_test_tt/{cell["name"]}/{pin}] '
                         f'capacitance]"')
    (tmp_path / "check.tcl").write_text("\n".join(lines) + "\n")

    output = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # one table point per edge
    edges = re.findall(r"^A (\^|v) -> Y (?:\^|v)$.*?^Delay = (\S+)$.*?^Slew = (\S+)$", output,
                       re.MULTILINE | re.DOTALL)
    assert len(edges) == 2, output
    for edge, delay, slew in edges:
        sense = "fall" if edge == "^" else "rise"
        assert float(delay) == pytest.approx(timing[f"cell_{sense}"][i][j], rel=1e-6)
        assert float(slew) == pytest.approx(timing[f"{sense}_transition"][i][j], rel=1e-6)

    # OpenSTA's capacitance property is the rise capacitance
    for cell in library["cells"]:
        area = re.search(rf"^area {cell['name']} (\S+)$", output, re.MULTILINE)
        assert float(area.group(1)) == pytest.approx(cell["area"], abs=1e-6)
        for pin, pin_caps in cell["inputs"].items():
            cap = re.search(rf"^cap {cell['name']} {pin} (\S+)$", output, re.MULTILINE)
            assert float(cap.group(1)) == pytest.approx(pin_caps["rise_capacitance"] * 1e3,
                                                        rel=1e-6, abs=1e-6)


def test_yosys_reads_without_warning(tmp_path):
    liberty.write(tmp_path / "test.lib", two_cells())
    output = run(["yosys", "-p", "read_liberty -lib test.lib"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 2 cell types from liberty file." in output, output


def first_arc(library):
    return library["cells"][0]["outputs"]["Y"]["timing"][0]


def short_table(library):
    first_arc(library)["cell_rise"].pop()


def short_row(library):
    first_arc(library)["fall_transition"][1].pop()


def flat_index(library):
    index_2 = first_arc(library)["index_2"]
    index_2[2] = index_2[1]


def nan_value(library):
    first_arc(library)["rise_transition"][1][1] = float("nan")


def nan_capacitance(library):
    library["cells"][1]["inputs"]["B"]["fall_capacitance"] = float("nan")


def missing_area(library):
    del library["cells"][1]["area"]


def missing_table(library):
    del first_arc(library)["cell_fall"]


def unknown_sense(library):
    first_arc(library)["timing_sense"] = "both_unate"


def long_table(library):
    rows = first_arc(library)["cell_rise"]
    rows.append(list(rows[-1]))


def inf_value(library):
    first_arc(library)["cell_fall"][1][2] = float("inf")


def missing_index(library):
    del first_arc(library)["index_2"]


def negative(key):
    def fault(library):
        first_arc(library)[key][2][3] = -0.0004
    return fault


def unparsed_function(library):
    library["cells"][0]["outputs"]["Y"]["function"] = "!(A&B"


# the entry (2, 3) of the first arc
TRANSITION, LOAD = grid(0.01, 2.3, 5)[2], grid(0.0005, 2.7, 5)[3]
NEGATIVE = re.escape(f"[2][3] (transition {TRANSITION:g} ns, load {LOAD:g} pF) is -0.0004 ns; "
                     "a transition cannot be negative")


@pytest.mark.parametrize("fault, message", [
    (short_table, "cell_rise has 4 rows but index_1 has 5 points"),
    (long_table, "cell_rise has 6 rows but index_1 has 5 points"),
    (short_row, "fall_transition row 1 has 4 values but index_2 has 5 points"),
    (flat_index, "index_2 does not increase at point 2"),
    (nan_value, r"rise_transition\[1\]\[1\] is nan"),
    (inf_value, r"cell_fall\[1\]\[2\] is inf, not a finite number"),
    (missing_index, f"cell {NAND2} pin Y timing from A negative_unate lacks 'index_2'"),
    (negative("rise_transition"), "negative_unate rise_transition" + NEGATIVE),
    (negative("fall_transition"), "negative_unate fall_transition" + NEGATIVE),
    (unparsed_function, re.escape(f"cell {NAND2} pin Y function cannot be parsed: "
                                  "function '!(A&B' ends too early")),
    (nan_capacitance, "pin B fall_capacitance is nan"),
    (missing_area, f"cell {AND2} lacks 'area'"),
    (missing_table, "lacks 'cell_fall'"),
    (unknown_sense, "timing_sense 'both_unate' is not one of"),
])
def test_invalid_input_fails_and_writes_nothing(tmp_path, fault, message):
    library = copy.deepcopy(two_cells())
    fault(library)
    with pytest.raises(DataError, match=message):
        liberty.write(tmp_path / "test.lib", library)
    assert list(tmp_path.iterdir()) == []


def test_negative_delay_and_zero_transition_are_taken(tmp_path):
    library = two_cells()
    timing = first_arc(library)
    timing["cell_rise"][4][0] = -0.0021
    timing["cell_fall"][4][1] = -0.0013
    timing["fall_transition"][0][0] = 0.0
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    read = first_arc(liberty.read(path))
    assert read["cell_rise"][4][0] == -0.0021
    assert read["cell_fall"][4][1] == -0.0013
    assert read["fall_transition"][0][0] == 0.0


@pytest.fixture(scope="module")
def kit_liberty():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB).read_text()


@pytest.mark.parametrize("cell", [NAND2, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"])
def test_lef_area_matches_kit_liberty(kit_liberty, cell):
    block = kit_liberty[kit_liberty.index(f'cell ("{cell}")'):]
    kit_area = float(re.search(r"^\s*area\s*:\s*(\S+?)\s*;", block, re.MULTILINE).group(1))
    assert lef.area(cell) == pytest.approx(kit_area, abs=1e-9)
    if cell == NAND2:
        assert lef.area(cell) == pytest.approx(3.7536, abs=1e-9)


def test_lef_unknown_cell_or_file_fails(tmp_path):
    with pytest.raises(KitError, match=r"\.lef has no MACRO sky130_fd_sc_hd__nand7_1"):
        lef.area("sky130_fd_sc_hd__nand7_1")
    missing = tmp_path / "none.lef"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        lef.area(NAND2, missing)


# conditional timing groups

MUX2 = "sky130_fd_sc_hd__mux2_1"


def scaled(tables, delay, slew):
    """An arc's tables with its delays and its slews each scaled."""
    out = dict(tables)
    for key in ("cell_rise", "cell_fall"):
        out[key] = [[delay * v for v in row] for row in tables[key]]
    for key in ("rise_transition", "fall_transition"):
        out[key] = [[slew * v for v in row] for row in tables[key]]
    return out


def with_conditions():
    """two_cells and a mux2_1 whose A0 arc has a default group and one group for each
    of its two side states. The state A1&!S has the largest slews of every group into X
    and the default the largest delays; the S arcs have one conditional group each."""
    library = two_cells()
    slews, loads = grid(0.01, 2.3, 5), grid(0.0005, 2.7, 5)
    default = arc("A0", "positive_unate", slews, loads, 5)
    timing = [
        default,
        {**scaled(default, 0.5, 0.5), "when": "!A1&!S"},
        {**scaled(default, 0.8, 3.0), "when": "A1&!S"},
        scaled(arc("A1", "positive_unate", slews, loads, 6), 1.0, 0.5),
        scaled(arc("S", "positive_unate", slews, loads, 7), 1.0, 0.5),
        {**scaled(arc("S", "positive_unate", slews, loads, 8), 0.9, 0.4), "when": "!A0&A1"},
        scaled(arc("S", "negative_unate", slews, loads, 9), 1.0, 0.5),
        {**scaled(arc("S", "negative_unate", slews, loads, 10), 0.9, 0.4), "when": "A0&!A1"},
    ]
    library["cells"].append({
        "name": MUX2, "area": 11.2608,
        "inputs": {"A0": caps(0.0017, 0.0018, 0.0016), "A1": caps(0.0017, 0.0018, 0.0016),
                   "S": caps(0.0034, 0.0035, 0.0033)},
        "outputs": {"X": {"function": "(A0&!S)|(A1&S)", "timing": timing}}})
    return library


def timing_groups(text, cell):
    """The text of each timing group of a cell in a written library, in order."""
    block = text[text.index(f'cell ("{cell}")'):]
    end = block.find("\n  cell (")
    block = block if end < 0 else block[:end]
    return re.findall(r"timing \(\) \{.*?\n        \}\n      \}", block, re.DOTALL)


def test_conditional_groups_round_trip(tmp_path):
    library = with_conditions()
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    groups = timing_groups(path.read_text(), MUX2)
    from_a0 = [g for g in groups if 'related_pin : "A0"' in g]
    assert len(from_a0) == 3
    assert "when" not in from_a0[0] and "sdf_cond" not in from_a0[0]
    for group, when, sdf in zip(from_a0[1:], ["!A1&!S", "A1&!S"],
                                ["A1 == 1'b0 && S == 1'b0", "A1 == 1'b1 && S == 1'b0"]):
        assert re.search(r'timing_type : "combinational";\n\s*when : "' + re.escape(when)
                         + r'";\n\s*sdf_cond : "' + re.escape(sdf) + '";\n', group), group
    # each group carries its own state's slews, which differ from group to group
    timing = library["cells"][2]["outputs"]["X"]["timing"]
    for group, written in zip(from_a0, timing[:3]):
        for key in ("rise_transition", "fall_transition"):
            rows = re.search(key + r" \(.*?values \((.*?)\);", group, re.DOTALL).group(1)
            values = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
            same(written[key], values, key)
    # the groups of one arc share its template
    assert path.read_text().count('lu_table_template ("del_5x5")') == 1

    read = liberty.read(path)
    same(library, read)
    read_timing = read["cells"][2]["outputs"]["X"]["timing"]
    assert [arc.get("when") for arc in read_timing] == [arc.get("when") for arc in timing]
    assert all("when" not in arc for arc in read["cells"][0]["outputs"]["Y"]["timing"])

    # read back, the three groups from A0 carry three different slew tables, each its own
    for key in ("rise_transition", "fall_transition"):
        for group, written in zip(read_timing[:3], timing[:3]):
            same(written[key], group[key], key)
        found = [group[key] for group in read_timing[:3]]
        assert found[0] != found[1] and found[1] != found[2] and found[0] != found[2]


def test_opensta_reads_conditions_and_takes_the_largest_slew(tmp_path):
    library = with_conditions()
    liberty.write(tmp_path / "test.lib", library)
    (tmp_path / "top.v").write_text(
        "module top (a0, a1, s, x);\n  input a0, a1, s;\n  output x;\n"
        f"  {MUX2} u1 (.A0(a0), .A1(a1), .S(s), .X(x));\nendmodule\n")
    default, low, high = library["cells"][2]["outputs"]["X"]["timing"][:3]
    i, j = 2, 3
    (tmp_path / "check.tcl").write_text("\n".join([
        "read_liberty test.lib",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {default['index_1'][i]:.10g} [get_ports a0]",
        f"set_load {default['index_2'][j]:.10g} [get_ports x]",
        "report_dcalc -from u1/A0 -to u1/X -digits 9",
        "report_checks -unconstrained -rise_from [get_ports a0] -fields {slew} -digits 9",
        "report_checks -unconstrained -fall_from [get_ports a0] -fields {slew} -digits 9",
    ]) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # report_dcalc gives every group of the arc on its own: three per edge
    edges = re.findall(r"^A0 (\^|v) -> X (?:\^|v)$.*?^Delay = (\S+)$.*?^Slew = (\S+)$",
                       output, re.MULTILINE | re.DOTALL)
    for edge in ("^", "v"):
        sense = "rise" if edge == "^" else "fall"
        found = sorted(float(slew) for e, _, slew in edges if e == edge)
        wanted = sorted(g[f"{sense}_transition"][i][j] for g in (default, low, high))
        assert found == pytest.approx(wanted, rel=1e-6), output

    # the path takes the largest delay and the largest slew of report_dcalc's groups, the
    # default group's delay and the slew of A1&!S as the file holds them
    groups = {group.get("when"): group
              for group in liberty.read(tmp_path / "test.lib")["cells"][2]["outputs"]["X"]
              ["timing"] if group["related_pin"] == "A0"}
    paths = re.findall(r"^\s+(\S+)\s+(\S+)\s+\S+ (\^|v) u1/X \(", output, re.MULTILINE)
    assert len(paths) == 2, output
    for slew, delay, edge in paths:
        sense = "rise" if edge == "^" else "fall"
        dcalc = [(float(d), float(s)) for e, d, s in edges if e == edge]
        assert float(delay) == pytest.approx(max(d for d, _ in dcalc), rel=1e-6)
        assert float(slew) == pytest.approx(max(s for _, s in dcalc), rel=1e-6)
        assert float(delay) == pytest.approx(groups[None][f"cell_{sense}"][i][j], rel=1e-6)
        assert float(slew) == pytest.approx(groups["A1&!S"][f"{sense}_transition"][i][j],
                                            rel=1e-6)
        assert float(slew) == pytest.approx(high[f"{sense}_transition"][i][j], rel=1e-6)
        assert float(delay) == pytest.approx(default[f"cell_{sense}"][i][j], rel=1e-6)


def test_yosys_reads_conditions_without_warning(tmp_path):
    liberty.write(tmp_path / "test.lib", with_conditions())
    output = run(["yosys", "-p", "read_liberty -lib test.lib"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 3 cell types from liberty file." in output, output


def mux_timing(library):
    return library["cells"][2]["outputs"]["X"]["timing"]


def set_when(position, when):
    def fault(library):
        mux_timing(library)[position]["when"] = when
    return fault


def no_default(library):
    del mux_timing(library)[0]


def same_when_twice(library):
    mux_timing(library)[2]["when"] = "!S&!A1"


def two_defaults(library):
    del mux_timing(library)[1]["when"]


def non_unate(when):
    """The negative S arc made non_unate, its group's condition set to when."""
    def fault(library):
        for group in mux_timing(library)[-2:]:
            group["timing_sense"] = "non_unate"
        mux_timing(library)[-1]["when"] = when
    return fault


WHERE = f"cell {MUX2} pin X timing from A0 positive_unate"


@pytest.mark.parametrize("fault, message", [
    (set_when(1, 5), f"{WHERE} when 5 is not a conjunction"),
    (set_when(1, ["A1", "S"]), rf"{WHERE} when \['A1', 'S'\] is not a conjunction"),
    (set_when(1, "A1|S"), rf"{WHERE} when 'A1\|S' is not a conjunction"),
    (set_when(1, "A1 & !S"), f"{WHERE} when 'A1 & !S' is not a conjunction"),
    (set_when(1, "!!S"), f"{WHERE} when '!!S' is not a conjunction"),
    (set_when(1, ""), f"{WHERE} when '' is not a conjunction"),
    (set_when(1, "A0&!S"), f"{WHERE} when 'A0&!S' names the related pin A0 itself"),
    (set_when(1, "A1&!X"), f"{WHERE} when 'A1&!X' names X, not inputs of the cell"),
    (set_when(1, "B&!S"), f"{WHERE} when 'B&!S' names B, not inputs of the cell"),
    (set_when(1, "A1&!S&!A1"), f"{WHERE} when 'A1&!S&!A1' names A1 more than once"),
    (same_when_twice, f"cell {MUX2} pin X has two positive_unate timing groups from A0 with "
                      "when '!A1&!S' and when '!S&!A1'"),
    (two_defaults, f"cell {MUX2} pin X has two positive_unate timing groups from A0 with "
                   r"no when \(two default groups\)"),
    (no_default, f"{WHERE} when '!A1&!S' has no default group"),
    (set_when(2, "A1&S"), re.escape(f"{WHERE} when 'A1&S' blocks its own arc: in no input "
                                    "state that it allows does '(A0&!S)|(A1&S)' follow A0")),
    (set_when(1, "!S"), re.escape(f"cell {MUX2} pin X timing from A0 positive_unate has "
                                  "groups when '!S' and when 'A1&!S', which overlap: the "
                                  "state !S&A1 satisfies both")),
    (set_when(5, "A0&A1"), "from S positive_unate when 'A0&A1' blocks its own arc: .* "
                           "follow S$"),
    (set_when(7, "!A0&A1"), "from S negative_unate when '!A0&A1' blocks its own arc: .* "
                            "invert S$"),
    (non_unate("A0&A1"), "from S non_unate when 'A0&A1' blocks its own arc: .* "
                         "follow or invert S$"),
])
def test_invalid_condition_fails_and_writes_nothing(tmp_path, fault, message):
    library = with_conditions()
    fault(library)
    with pytest.raises(DataError, match=message):
        liberty.write(tmp_path / "test.lib", library)
    assert list(tmp_path.iterdir()) == []


def test_conditions_that_let_their_arc_through_are_taken(tmp_path):
    library = with_conditions()
    # A0 under !S with A1 left free, and S non_unate in a state where X inverts it
    timing = mux_timing(library)
    timing[1]["when"] = "!S"
    del timing[2]
    non_unate("A0&!A1")(library)
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    read = mux_timing(liberty.read(path))
    assert [(group["related_pin"], group["timing_sense"], group.get("when"))
            for group in read] == [
        ("A0", "positive_unate", None), ("A0", "positive_unate", "!S"),
        ("A1", "positive_unate", None), ("S", "positive_unate", None),
        ("S", "positive_unate", "!A0&A1"), ("S", "non_unate", None),
        ("S", "non_unate", "A0&!A1")]


def edit_group(old, new, count=1):
    """An edit of the first conditional group's text (when !A1&!S)."""
    def edit(text):
        start = text.rindex("\n", 0, text.index('when : "!A1&!S";')) + 1
        head, tail = text[:start], text[start:]
        assert old in tail
        return head + tail.replace(old, new, count)
    return edit


@pytest.mark.parametrize("edit, message", [
    (edit_group('when : "!A1&!S";', 'when : "!A1&!S";\n        when : "A1&!S";'),
     "has 2 when attributes: '!A1&!S', 'A1&!S'"),
    (edit_group("S == 1'b0\"", "S == 1'b1\""),
     "sdf_cond \"A1 == 1'b0 && S == 1'b1\" does not agree with when '!A1&!S'"),
    (edit_group("sdf_cond : \"A1 == 1'b0 && S == 1'b0\"",
                "sdf_cond : \"S == 1'b0 && A1 == 1'b0\""),
     "does not agree with when '!A1&!S'"),
    (edit_group("sdf_cond : \"A1 == 1'b0 && S == 1'b0\"", "sdf_cond : \"A1 == 1'b0\""),
     "does not agree with when '!A1&!S'"),
    (edit_group("        sdf_cond : \"A1 == 1'b0 && S == 1'b0\";\n", ""),
     "has when '!A1&!S' but no sdf_cond"),
    (edit_group('        when : "!A1&!S";\n', ""),
     "has sdf_cond \"A1 == 1'b0 && S == 1'b0\" but no when"),
])
def test_reader_holds_when_to_sdf_cond(tmp_path, edit, message):
    path = tmp_path / "test.lib"
    liberty.write(path, with_conditions())
    path.write_text(edit(path.read_text()))
    with pytest.raises(DataError, match=re.escape(f"Liberty file {path}") + ".*"
                       + re.escape(f"cell {MUX2} pin X timing from A0") + ".*"
                       + re.escape(message)):
        liberty.read(path)


def condition(when, sdf):
    return f'when : "{when}";\n        sdf_cond : "{sdf}";'


@pytest.mark.parametrize("old, new, message", [
    (condition("A1&!S", "A1 == 1'b1 && S == 1'b0"), condition("A1&S", "A1 == 1'b1 && S == 1'b1"),
     "timing from A0 positive_unate when 'A1&S' blocks its own arc: in no input state that "
     "it allows does '(A0&!S)|(A1&S)' follow A0"),
    (condition("!A1&!S", "A1 == 1'b0 && S == 1'b0"), condition("!S", "S == 1'b0"),
     "timing from A0 positive_unate has groups when '!S' and when 'A1&!S', which overlap: "
     "the state !S&A1 satisfies both"),
])
def test_reader_refuses_conditions_that_cannot_hold(tmp_path, old, new, message):
    path = tmp_path / "test.lib"
    liberty.write(path, with_conditions())
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(DataError, match=re.escape(f"Liberty file {path}: cell {MUX2} pin X "
                                                  + message)):
        liberty.read(path)


# garbled files: each refusal names the file and what is wrong in it

def in_table(word, key="cell_rise"):
    """An edit that writes word in the third row of the first table of key (of nand2_1
    from A)."""
    def edit(text):
        rows = re.search(key + r" \(.*?values \((.*?)\);", text, re.DOTALL)
        row = re.findall(r'"[^"]*"', rows.group(1))[2]
        values = row.strip('"').split(", ")
        values[1] = word
        return text.replace(row, '"' + ", ".join(values) + '"', 1)
    return edit


def rows_of_first_table(change):
    """An edit of the rows of the first cell_rise table, as a list of quoted rows."""
    def edit(text):
        found = re.search(r"cell_rise \(.*?values \((.*?)\);", text, re.DOTALL)
        rows = change(re.findall(r'"[^"]*"', found.group(1)))
        return text[:found.start(1)] + " " + ", ".join(rows) + " " + text[found.end(1):]
    return edit


def without_index_2(text):
    """The first cell_rise table without its index_2."""
    start = text.index("cell_rise (")
    found = re.compile(r"\n\s*index_2 \(.*?\);", re.DOTALL).search(text, start)
    return text[:found.start()] + text[found.end():]


# the entry (2, 1) of nand2_1 from A
ENTRY = re.escape(f"[2][1] (transition {grid(0.01, 2.3, 5)[2]:g} ns, load "
                  f"{grid(0.0005, 2.7, 5)[1]:g} pF) is -0.0004 ns; a transition cannot be "
                  "negative")
FROM_A = f"cell {NAND2} pin Y timing from A negative_unate"


GARBLED = {
    "nan in a table": (in_table("nan"),
                       f"cell {NAND2} pin Y timing from A negative_unate "
                       r"cell_rise\[2\]\[1\] is nan"),
    "nan as a capacitance": (lambda text: text.replace(
        "rise_capacitance : 0.0024189;", "rise_capacitance : nan;"),
        f"cell {NAND2} pin A rise_capacitance is nan"),
    "nan as the area": (lambda text: text.replace("area : 6.256;", "area : nan;"),
                        f"cell {AND2} area is nan"),
    "a missing closing brace": (lambda text: text.rstrip()[:-1],
                                "ends with 1 group still open: a closing brace '}' is missing"),
    "a missing inner brace": (lambda text: text.replace("      }\n    }\n  }\n  cell (",
                                                        "      }\n    }\n  cell (", 1),
                              "ends with 1 group still open: a closing brace '}' is missing"),
    "an empty file": (lambda text: "", "is empty"),
    "a word in a table": (in_table("0.1x"),
                          f"cell {NAND2} pin Y timing from A negative_unate cell_rise "
                          "values row 2 value 1 is not a number: '0.1x'"),
    "inf in a table": (in_table("inf"), rf"{FROM_A} cell_rise\[2\]\[1\] is inf, not a "
                                        "finite number"),
    "a negative rise transition": (in_table("-0.0004", "rise_transition"),
                                   f"{FROM_A} rise_transition{ENTRY}"),
    "a negative fall transition": (in_table("-0.0004", "fall_transition"),
                                   f"{FROM_A} fall_transition{ENTRY}"),
    "index_2 missing": (without_index_2, f"{FROM_A} cell_rise has 0 index_2 attributes, "
                                         "not one"),
    "a row short": (rows_of_first_table(lambda rows: rows[:-1]),
                    f"{FROM_A} cell_rise has 4 rows but index_1 has 5 points"),
    "a row too many": (rows_of_first_table(lambda rows: rows + rows[-1:]),
                       f"{FROM_A} cell_rise has 6 rows but index_1 has 5 points"),
    "a value short in a row": (rows_of_first_table(
        lambda rows: rows[:1] + [rows[1].rsplit(",", 1)[0] + '"'] + rows[2:]),
        f"{FROM_A} cell_rise row 1 has 4 values but index_2 has 5 points"),
    "a function that does not parse": (
        lambda text: text.replace('function : "!(A&B)";', 'function : "!(A B)";'),
        re.escape(f"cell {NAND2} pin Y function cannot be parsed: function '!(A B)': "
                  "unbalanced parentheses")),
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_file_fails_naming_the_file(tmp_path, garble):
    edit, message = GARBLED[garble]
    path = tmp_path / "test.lib"
    liberty.write(path, two_cells())
    text = path.read_text()
    garbled = edit(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(DataError, match=re.escape(f"Liberty file {path}") + ".*" + message):
        liberty.read(path)


# flip-flops

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
CLOCK_SLEWS, DATA_SLEWS, SLOW_SLEWS = grid(0.01, 3.1, 3), grid(0.015, 4.3, 3), grid(0.02, 5.1, 2)


def check_table(seed, index_1, index_2, offset=0.0):
    """A timing check table, every value its own, shifted down by offset."""
    return [[0.01 * math.sqrt(2 + 1000 * seed + 10 * i + j) - offset
             for j in range(len(index_2))] for i in range(len(index_1))]


def widths(seed, index_1):
    return [0.001 * math.sqrt(3 + 1000 * seed + j) for j in range(len(index_1))]


def flop():
    """A library of one made-up flop with the pins of dfrtp_1. Its setup fall and hold
    rise tables are below zero and its hold fall table crosses zero, the hold table runs
    on other indices than the setup table, and the removal table is 3 by 2."""
    rising = {**arc("CLK", "non_unate", grid(0.01, 2.3, 5), grid(0.0005, 2.7, 6), 11),
              "timing_type": "rising_edge"}
    clear = arc("RESET_B", "positive_unate", grid(0.012, 2.2, 5), grid(0.0006, 2.6, 6), 12)
    del clear["cell_rise"], clear["rise_transition"]
    clear["timing_type"] = "clear"
    setup = {"related_pin": "CLK", "timing_type": "setup_rising",
             "index_1": CLOCK_SLEWS, "index_2": DATA_SLEWS,
             "rise_constraint": check_table(21, CLOCK_SLEWS, DATA_SLEWS, 1.4147),
             "fall_constraint": check_table(22, CLOCK_SLEWS, DATA_SLEWS, 1.4841)}
    hold_clock, hold_data = grid(0.012, 2.9, 3), grid(0.017, 3.7, 3)
    hold = {"related_pin": "CLK", "timing_type": "hold_rising",
            "index_1": hold_clock, "index_2": hold_data,
            "rise_constraint": check_table(23, hold_clock, hold_data, 1.5174),
            "fall_constraint": check_table(24, hold_clock, hold_data, 1.5493)}
    return {
        "name": "lutrim_test_tt", "header": "written by the liberty tests", "corner": "tt",
        "voltage": 1.8, "temperature": 25.0, "process": 1.0,
        "cells": [{
            "name": DFRTP, "area": 25.024,
            "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
            "inputs": {
                "CLK": {**caps(0.0017813, 0.0018651, 0.0016975), "clock": True,
                        "constraints": [{"related_pin": "CLK", "timing_type": "min_pulse_width",
                                         "index_1": CLOCK_SLEWS,
                                         "rise_constraint": widths(31, CLOCK_SLEWS),
                                         "fall_constraint": widths(32, CLOCK_SLEWS)}]},
                "D": {**caps(0.0019723, 0.0020089, 0.0019357), "constraints": [setup, hold]},
                "RESET_B": {**caps(0.0035917, 0.0036283, 0.0035551), "constraints": [
                    {"related_pin": "CLK", "timing_type": "recovery_rising",
                     "index_1": CLOCK_SLEWS, "index_2": DATA_SLEWS,
                     "rise_constraint": check_table(25, CLOCK_SLEWS, DATA_SLEWS, 1.5)},
                    {"related_pin": "CLK", "timing_type": "removal_rising",
                     "index_1": CLOCK_SLEWS, "index_2": SLOW_SLEWS,
                     "rise_constraint": check_table(26, CLOCK_SLEWS, SLOW_SLEWS, 1.6)},
                    {"related_pin": "RESET_B", "timing_type": "min_pulse_width",
                     "index_1": DATA_SLEWS, "fall_constraint": widths(33, DATA_SLEWS)}]}},
            "outputs": {"Q": {"function": "IQ", "timing": [rising, clear]}},
        }],
    }


def rounded(data):
    """Every number as the writer prints it."""
    if isinstance(data, dict):
        return {key: rounded(value) for key, value in data.items()}
    if isinstance(data, list):
        return [rounded(value) for value in data]
    if isinstance(data, float):
        return float(f"{data:.10g}")
    return data


def flop_pin(library, pin):
    cell = library["cells"][0]
    return cell["inputs"][pin] if pin in cell["inputs"] else cell["outputs"][pin]


def template(text, name):
    found = re.search(r'lu_table_template \("' + name + r'"\) \{(.*?)\n  \}', text, re.DOTALL)
    assert found, name
    return {key: [float(v) for v in values.split(",")]
            for key, values in re.findall(r'(index_\d) \( \\\n\s*"([^"]*)"', found.group(1))}


def test_flop_round_trip_gives_every_value(tmp_path):
    library = flop()
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    assert liberty.read(path) == rounded(library)

    # each template takes the indices of the first table of its shape
    setup = flop_pin(library, "D")["constraints"][0]
    text = path.read_text()
    assert template(text, "vio_3x3") == rounded({"index_1": setup["index_1"],
                                                 "index_2": setup["index_2"]})
    removal = flop_pin(library, "RESET_B")["constraints"][1]
    assert template(text, "vio_3x2") == rounded({"index_1": removal["index_1"],
                                                 "index_2": removal["index_2"]})
    assert template(text, "width_3") == rounded({"index_1": CLOCK_SLEWS})
    assert re.search(r'lu_table_template \("width_3"\) \{\n\s*variable_1 : '
                     r'related_pin_transition;\n\s*index_1', text)
    assert re.search(r'ff \("IQ", "IQ_N"\) \{\n\s*clocked_on : "CLK";\n\s*next_state : "D";\n'
                     r'\s*clear : "!RESET_B";\n\s*\}', text)

    # a row of values runs along index_2, the constrained pin's transition
    block = text[text.index('timing_type : "setup_rising";'):]
    rows = re.search(r"rise_constraint \(.*?values \( \\\n(.*?)\);", block, re.DOTALL)
    first = re.findall(r'"([^"]*)"', rows.group(1))[0]
    assert [float(v) for v in first.split(",")] == rounded(setup["rise_constraint"][0])


def test_opensta_reads_flop_without_warning(tmp_path):
    liberty.write(tmp_path / "test.lib", flop())
    (tmp_path / "check.tcl").write_text(
        f"read_liberty test.lib\nreport_lib_cell lutrim_test_tt/{DFRTP}\nexit\n")
    output = run(["sta", "-no_init", "-no_splash", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output
    assert re.search(r"^\s*RESET_B input", output, re.MULTILINE), output


CLEAR_STATES = ("!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D")


def with_clear_states(conditions=CLEAR_STATES):
    """flop() with a group of the clear arc for each state of CLK and D, each scaled on
    its own so that no two groups share a value."""
    library = flop()
    timing = flop_pin(library, "Q")["timing"]
    default = timing[1]
    for number, when in enumerate(conditions, start=1):
        group = {key: value for key, value in default.items()}
        for key, factor in (("cell_fall", 0.9 + 0.01 * number), ("fall_transition",
                                                                  0.7 + 0.03 * number)):
            group[key] = [[factor * v for v in row] for row in default[key]]
        timing.append({**group, "when": when})
    return library


def test_clear_states_round_trip(tmp_path):
    library = with_clear_states()
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    groups = [g for g in timing_groups(path.read_text(), DFRTP) if '"clear"' in g]
    assert len(groups) == 5 and "when" not in groups[0]
    for group, when, sdf in zip(groups[1:], CLEAR_STATES, [
            "CLK == 1'b0 && D == 1'b0", "CLK == 1'b0 && D == 1'b1",
            "CLK == 1'b1 && D == 1'b0", "CLK == 1'b1 && D == 1'b1"]):
        assert re.search(r'timing_type : "clear";\n\s*when : "' + re.escape(when)
                         + r'";\n\s*sdf_cond : "' + re.escape(sdf) + '";\n', group), group
        assert "cell_rise" not in group and "rise_transition" not in group
    assert liberty.read(path) == rounded(library)


def test_opensta_reads_every_clear_state(tmp_path):
    library = with_clear_states()
    liberty.write(tmp_path / "test.lib", library)
    (tmp_path / "top.v").write_text(FLOP_TOP)
    timing = flop_pin(library, "Q")["timing"]
    i, j = 3, 2
    (tmp_path / "check.tcl").write_text("\n".join([
        "read_liberty test.lib",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {timing[1]['index_1'][i]:.10g} [get_ports rst]",
        f"set_load {timing[1]['index_2'][j]:.10g} [get_ports q]",
        "report_dcalc -from u1/RESET_B -to u1/Q -digits 9",
    ]) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # report_dcalc gives the default group and each state's group on its own
    found = re.findall(r"^RESET_B v -> Q v$.*?^Delay = (\S+)$.*?^Slew = (\S+)$", output,
                       re.MULTILINE | re.DOTALL)
    wanted = sorted((g["cell_fall"][i][j], g["fall_transition"][i][j]) for g in timing[1:])
    found = sorted((float(delay), float(slew)) for delay, slew in found)
    assert len(found) == len(wanted) == 5, output
    for pair, expected in zip(found, wanted):
        assert pair == pytest.approx(expected, rel=1e-6), output


def test_yosys_reads_clear_states_without_warning(tmp_path):
    liberty.write(tmp_path / "test.lib", with_clear_states())
    output = run(["yosys", "-p", "read_liberty -lib test.lib"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output


FLOP_TOP = ("module top (clk, d, rst, q);\n  input clk, d, rst;\n  output q;\n"
            f"  {DFRTP} u1 (.CLK(clk), .D(d), .RESET_B(rst), .Q(q));\nendmodule\n")


@pytest.mark.parametrize("pin, position, key, report, label", [
    ("D", 0, "rise_constraint", "max -rise_to u1/D", "setup"),
    ("D", 0, "fall_constraint", "max -fall_to u1/D", "setup"),
    ("D", 1, "rise_constraint", "min -rise_to u1/D", "hold"),
    ("D", 1, "fall_constraint", "min -fall_to u1/D", "hold"),
    ("RESET_B", 0, "rise_constraint", "max -rise_to u1/RESET_B", "recovery"),
    ("RESET_B", 1, "rise_constraint", "min -rise_to u1/RESET_B", "removal"),
])
def test_opensta_takes_each_check_at_its_table_point(tmp_path, pin, position, key, report,
                                                     label):
    library = flop()
    liberty.write(tmp_path / "test.lib", library)
    (tmp_path / "top.v").write_text(FLOP_TOP)
    check = flop_pin(library, pin)["constraints"][position]
    port = {"D": "d", "RESET_B": "rst"}[pin]
    # the clock's slew picks the row and the pin's slew the column; a transposed table
    # would give another value, since the two indices differ
    i, j = 2, 1
    (tmp_path / "check.tcl").write_text("\n".join([
        "read_liberty test.lib",
        "read_verilog top.v",
        "link_design top",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_clock_transition {check['index_1'][i]:.10g} [get_clocks clk]",
        f"set_input_transition {check['index_2'][j]:.10g} [get_ports {port}]",
        f"set_input_delay 1 -clock clk [get_ports {port}]",
        f"report_checks -path_delay {report} -format full -digits 9",
    ]) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # a setup or recovery time is printed as the amount taken off the required time
    found = re.findall(rf"^\s*(\S+)\s+\S+\s+library {label} time$", output, re.MULTILINE)
    assert len(found) == 1, output
    sign = -1 if label in ("setup", "recovery") else 1
    assert sign * float(found[0]) == pytest.approx(check[key][i][j], rel=1e-6, abs=1e-9)


def test_opensta_takes_the_clock_pulse_width_at_its_slew(tmp_path):
    library = flop()
    liberty.write(tmp_path / "test.lib", library)
    (tmp_path / "top.v").write_text(FLOP_TOP)
    width = flop_pin(library, "CLK")["constraints"][0]
    (tmp_path / "check.tcl").write_text("\n".join([
        "read_liberty test.lib",
        "read_verilog top.v",
        "link_design top",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_clock_transition {CLOCK_SLEWS[1]:.10g} [get_clocks clk]",
        "report_check_types -min_pulse_width -verbose -digits 9",
    ]) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # the high pulse is the rise_constraint and the low pulse the fall_constraint
    found = re.findall(r"^\s*(\S+)\s+required pulse width \((high|low)\)$", output,
                       re.MULTILINE)
    assert len(found) == 1, output
    key = {"high": "rise_constraint", "low": "fall_constraint"}[found[0][1]]
    assert float(found[0][0]) == pytest.approx(width[key][1], rel=1e-6)


def test_yosys_reads_flop_without_warning(tmp_path):
    liberty.write(tmp_path / "test.lib", flop())
    output = run(["yosys", "-p", "read_liberty -lib test.lib"], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types from liberty file." in output, output


def constraint(pin, position):
    return lambda library: flop_pin(library, pin)["constraints"][position]


def q_arc(position):
    return lambda library: flop_pin(library, "Q")["timing"][position]


def setting(find, key, value):
    """A fault that sets key of the part that find picks."""
    def fault(library):
        find(library)[key] = value
    return fault


def removing(find, key):
    def fault(library):
        del find(library)[key]
    return fault


def transposed(rows):
    return [list(column) for column in zip(*rows)]


def zero_width(library):
    constraint("CLK", 0)(library)["rise_constraint"][1] = 0.0


def width_short(library):
    constraint("CLK", 0)(library)["fall_constraint"].pop()


def setup_row_short(library):
    constraint("D", 0)(library)["rise_constraint"].pop()


def setup_value_short(library):
    constraint("D", 0)(library)["fall_constraint"][2].pop()


def removal_transposed(library):
    removal = constraint("RESET_B", 1)(library)
    removal["rise_constraint"] = transposed(removal["rise_constraint"])


def nan_hold(library):
    constraint("D", 1)(library)["rise_constraint"][0][1] = float("nan")


def clear_with_rise(library):
    q_arc(1)(library)["cell_rise"] = q_arc(1)(library)["cell_fall"]


def second_rising_edge(library):
    timing = flop_pin(library, "Q")["timing"]
    timing.append(dict(timing[0]))


def ff_key(key, value):
    return setting(lambda library: library["cells"][0]["ff"], key, value)


SETUP = f"cell {DFRTP} pin D timing from CLK setup_rising"
CLEAR = f"cell {DFRTP} pin Q timing from RESET_B positive_unate clear"
RISING = f"cell {DFRTP} pin Q timing from CLK non_unate rising_edge"
WIDTH = f"cell {DFRTP} pin CLK timing from CLK min_pulse_width"


@pytest.mark.parametrize("fault, message", [
    # pulse widths
    (zero_width,
     re.escape(f"{WIDTH} rise_constraint[1] (transition 0.031 ns) is 0 ns; a pulse width "
               "must be positive")),
    (width_short,
     f"{WIDTH} fall_constraint has 2 values but index_1 has 3 points"),
    (setting(constraint("CLK", 0), "index_2", DATA_SLEWS),
     f"{WIDTH} has index_2; a min_pulse_width table has index_1 only"),
    (setting(constraint("CLK", 0), "index_1", CLOCK_SLEWS[:1]),
     f"{WIDTH} index_1 has 1 points; a table needs at least 2"),
    (setting(constraint("RESET_B", 2), "related_pin", "CLK"),
     f"pin RESET_B timing from CLK min_pulse_width is related to CLK; a min_pulse_width is "
     "related to the pin itself"),
    # 2-D checks
    (setup_row_short,
     f"{SETUP} rise_constraint has 2 rows but index_1 has 3 points"),
    (removal_transposed,
     "removal_rising rise_constraint has 2 rows but index_1 has 3 points"),
    (setup_value_short,
     f"{SETUP} fall_constraint row 2 has 2 values but index_2 has 3 points"),
    (removing(constraint("D", 0), "index_2"), f"{SETUP} lacks 'index_2'"),
    (setting(constraint("D", 0), "index_2", [0.015, 0.06, 0.06]),
     f"{SETUP} index_2 does not increase at point 2"),
    (nan_hold,
     r"pin D timing from CLK hold_rising rise_constraint\[0\]\[1\] is nan"),
    (setting(constraint("D", 0), "timing_type", "setup_falling"),
     "pin D constraint 0 timing_type 'setup_falling' is not one of setup_rising, hold_rising, "
     "recovery_rising, removal_rising, min_pulse_width"),
    (setting(constraint("D", 0), "related_pin", "RESET_B"),
     "pin D timing from RESET_B setup_rising is related to RESET_B, not to the clock pin CLK"),
    (setting(constraint("D", 0), "related_pin", "D"),
     "pin D timing from D setup_rising is related to the pin itself"),
    (setting(constraint("D", 0), "timing_type", "recovery_rising"),
     "pin D timing from CLK recovery_rising is on D, but the ff's clear '!RESET_B' does not "
     "name it"),
    (setting(constraint("D", 1), "timing_type", "setup_rising"),
     f"cell {DFRTP} pin D has two setup_rising timing groups from CLK"),
    (removing(constraint("RESET_B", 0), "rise_constraint"),
     "pin RESET_B timing from CLK recovery_rising has neither rise_constraint nor "
     "fall_constraint"),
    # clock pins
    (setting(lambda library: flop_pin(library, "D"), "clock", True),
     f"cell {DFRTP} has a second clock pin D; the ff is clocked on CLK alone"),
    (removing(lambda library: flop_pin(library, "CLK"), "clock"),
     f"cell {DFRTP} pin CLK clocks the ff but is not marked clock"),
    (setting(lambda library: flop_pin(library, "CLK"), "clock", False),
     f"cell {DFRTP} pin CLK clock is False; mark the clock pin with True"),
    # the ff group
    (ff_key("clocked_on", "!CLK"), f"cell {DFRTP} ff clocked_on '!CLK' is not a single input"),
    (ff_key("next_state", "E"), f"cell {DFRTP} ff next_state 'E' names E, not inputs"),
    (ff_key("next_state", "D&"), re.escape(f"cell {DFRTP} ff next_state cannot be parsed: "
                                           "function 'D&' ends too early")),
    (ff_key("clear", "!RESET"), f"cell {DFRTP} ff clear '!RESET' names RESET, not inputs"),
    (ff_key("preset", "!SET_B"), f"cell {DFRTP} ff has 'preset'; an ff group takes "
                                 "clocked_on, next_state, clear only"),
    (removing(lambda library: library["cells"][0]["ff"], "clear"),
     "pin RESET_B timing from CLK recovery_rising is on RESET_B, but the ff group has no "
     "clear"),
    # output arcs
    (setting(lambda library: flop_pin(library, "Q"), "function", "D"),
     f"cell {DFRTP} pin Q function 'D' names D; the output of a cell with an ff group "
     "follows IQ or IQ_N only"),
    (clear_with_rise,
     f"{CLEAR} has cell_rise; a clear arc has cell_fall and fall_transition only"),
    (removing(q_arc(1), "fall_transition"), f"{CLEAR} lacks 'fall_transition'"),
    (setting(q_arc(1), "timing_sense", "negative_unate"),
     "timing from RESET_B negative_unate clear has timing_sense negative_unate; a clear arc "
     "is positive_unate"),
    (setting(q_arc(1), "related_pin", "D"),
     "timing from D positive_unate clear is related to D, but the ff's clear '!RESET_B' "
     "does not name it"),
    (setting(q_arc(0), "when", "D"), f"{RISING} has when 'D'; a rising_edge arc takes none"),
    (setting(q_arc(1), "when", "CLK"), f"{CLEAR} when 'CLK' has no default group \\(without "
                                       "when\\) of its related pin, sense and type"),
    (setting(q_arc(1), "when", "RESET_B&CLK"),
     f"{CLEAR} when 'RESET_B&CLK' names the related pin RESET_B itself"),
    (lambda library: library.update(with_clear_states(("CLK", "CLK&D"))),
     f"{CLEAR.rsplit(' clear', 1)[0]} has groups when 'CLK' and when 'CLK&D', which overlap: "
     "the state CLK&D satisfies both"),
    (setting(q_arc(0), "related_pin", "D"),
     "timing from D non_unate rising_edge is related to D, not to the clock pin CLK"),
    (setting(q_arc(0), "timing_sense", "positive_unate"),
     "timing from CLK positive_unate rising_edge has timing_sense positive_unate; a "
     "rising_edge arc is non_unate"),
    (setting(q_arc(0), "timing_type", "falling_edge"),
     "pin Q timing from CLK non_unate timing_type 'falling_edge' is not one of combinational, "
     "rising_edge, clear"),
    (removing(q_arc(0), "timing_type"),
     "pin Q timing from CLK non_unate is combinational, but the output of a cell with an ff "
     "group has rising_edge and clear arcs only"),
    (second_rising_edge,
     f"cell {DFRTP} pin Q has two non_unate rising_edge timing groups from CLK with no when"),
])
def test_invalid_flop_fails_and_writes_nothing(tmp_path, fault, message):
    library = flop()
    fault(library)
    with pytest.raises(DataError, match=message):
        liberty.write(tmp_path / "test.lib", library)
    assert list(tmp_path.iterdir()) == []


def iq_function(library):
    library["cells"][0]["outputs"]["Y"]["function"] = "IQ"


def clock_on(library):
    library["cells"][0]["inputs"]["A"]["clock"] = True


def pulse_width_on(library):
    library["cells"][0]["inputs"]["A"]["constraints"] = [
        {"related_pin": "A", "timing_type": "min_pulse_width", "index_1": CLOCK_SLEWS,
         "rise_constraint": widths(31, CLOCK_SLEWS)}]


def rising_edge_arc(library):
    first_arc(library)["timing_type"] = "rising_edge"


@pytest.mark.parametrize("fault, message", [
    (iq_function, re.escape(f"cell {NAND2} pin Y function 'IQ' names IQ, the state of an ff "
                            "group, but the cell has no ff group")),
    (clock_on, f"cell {NAND2} pin A is marked clock but the cell has no ff group"),
    (pulse_width_on, f"cell {NAND2} pin A timing from A min_pulse_width needs an ff group"),
    (rising_edge_arc, f"cell {NAND2} pin Y timing from A negative_unate rising_edge needs an "
                      "ff group"),
])
def test_sequential_parts_without_ff_fail(tmp_path, fault, message):
    library = two_cells()
    fault(library)
    with pytest.raises(DataError, match=message):
        liberty.write(tmp_path / "test.lib", library)
    assert list(tmp_path.iterdir()) == []


def test_tiny_pulse_width_is_taken(tmp_path):
    library = flop()
    constraint("CLK", 0)(library)["rise_constraint"][1] = 1e-12
    path = tmp_path / "test.lib"
    liberty.write(path, library)
    assert constraint("CLK", 0)(liberty.read(path))["rise_constraint"][1] == 1e-12


# garbled flop files

def after(marker, old, new):
    """An edit of the first old after marker."""
    def edit(text):
        start = text.index(marker)
        assert old in text[start:]
        return text[:start] + text[start:].replace(old, new, 1)
    return edit


def rows_after(marker, key, change):
    """An edit of the rows of the first key table after marker, each a list of words."""
    def edit(text):
        found = re.compile(key + r" \(.*?values \((.*?)\);", re.DOTALL).search(
            text, text.index(marker))
        rows = [row.split(", ") for row in re.findall(r'"([^"]*)"', found.group(1))]
        written = ", ".join('"' + ", ".join(row) + '"' for row in change(rows))
        return text[:found.start(1)] + " " + written + " " + text[found.end(1):]
    return edit


def block(text, start_text, indent, after_index=0):
    """Start and end of the group that begins with start_text, closed at indent."""
    start = text.index(start_text, after_index)
    close = "\n" + " " * indent + "}\n"
    return start, text.index(close, start) + len(close)


def dropping_index_2(marker):
    """An edit that drops the index_2 of the first table after marker."""
    def edit(text):
        found = re.compile(r"\n\s*index_2 \(.*?\);", re.DOTALL).search(text, text.index(marker))
        return text[:found.start()] + text[found.end():]
    return edit


def clear_with_cell_rise(text):
    start, end = block(text, "        cell_fall (", 8, text.index('timing_type : "clear";'))
    return text[:start] + text[start:end].replace("cell_fall", "cell_rise", 1) + text[start:]


def dropping(marker, start_text):
    """An edit that drops the first table group that begins with start_text after
    marker."""
    def edit(text):
        start, end = block(text, start_text, 8, text.index(marker))
        return text[:start] + text[end:]
    return edit


def second_ff(text):
    start, end = block(text, "    ff (", 4)
    return text[:end] + text[start:end] + text[end:]


SETUP_TYPE, CLEAR_TYPE = 'timing_type : "setup_rising";', 'timing_type : "clear";'
RISING_TYPE = 'timing_type : "rising_edge";'
RESET_WIDTH = 'related_pin : "RESET_B";\n        timing_type : "min_pulse_width";'

FLOP_GARBLED = {
    "an unknown arc type": (after(RISING_TYPE, "rising_edge", "falling_edge"),
                            "pin Q timing from CLK non_unate timing_type 'falling_edge' is not "
                            "one of combinational, rising_edge, clear"),
    "an unknown check type": (after(SETUP_TYPE, "setup_rising", "setup_falling"),
                              "pin D timing from CLK setup_falling timing_type 'setup_falling' "
                              "is not one of setup_rising"),
    "a clear arc with cell_rise": (clear_with_cell_rise,
                                   f"{CLEAR} has a cell_rise group; a clear group has "
                                   "cell_fall and fall_transition only"),
    "a clear arc with rise_transition": (
        after(CLEAR_TYPE, "fall_transition (", "rise_transition ("),
        f"{CLEAR} has a rise_transition group; a clear group has cell_fall and "
        "fall_transition only"),
    "a clear arc without fall_transition": (dropping(CLEAR_TYPE, "        fall_transition ("),
                                            f"{CLEAR} has 0 fall_transition groups, not one"),
    "a rising_edge arc without cell_fall": (dropping(RISING_TYPE, "        cell_fall ("),
                                            f"{RISING} has 0 cell_fall groups, not one"),
    "a cell_rise in a check": (after(SETUP_TYPE, "fall_constraint (", "cell_rise ("),
                               f"{SETUP} has a cell_rise group; a setup_rising group has "
                               "rise_constraint and fall_constraint only"),
    "a check row short": (rows_after(SETUP_TYPE, "rise_constraint", lambda rows: rows[:-1]),
                          f"{SETUP} rise_constraint has 2 rows but index_1 has 3 points"),
    "a transposed check": (rows_after('timing_type : "removal_rising";', "rise_constraint",
                                      transposed),
                           "pin RESET_B timing from CLK removal_rising rise_constraint has 2 "
                           "rows but index_1 has 3 points"),
    "a zero pulse width": (rows_after(RESET_WIDTH, "fall_constraint",
                                      lambda rows: [["0"] + rows[0][1:]]),
                           re.escape("pin RESET_B timing from RESET_B min_pulse_width "
                                     "fall_constraint[0] (transition 0.015 ns) is 0 ns; a "
                                     "pulse width must be positive")),
    "two rows of pulse widths": (rows_after(RESET_WIDTH, "fall_constraint",
                                            lambda rows: rows + rows),
                                 "min_pulse_width fall_constraint values is not one list"),
    "a check without index_2": (dropping_index_2(SETUP_TYPE),
                                f"{SETUP} rise_constraint has 0 index_2 attributes, not one"),
    "a pulse width with index_2": (after(RESET_WIDTH, "          values (",
                                         '          index_2 ("1, 2, 3");\n          values ('),
                                   "min_pulse_width fall_constraint has index_2; a "
                                   "min_pulse_width table has index_1 only"),
    "a check with when": (after(SETUP_TYPE, SETUP_TYPE, SETUP_TYPE + '\n        when : "D";'),
                          f"{SETUP} has when 'D'; a timing check takes none"),
    "other state names": (after("ff (", '"IQ_N"', '"QN"'),
                          re.escape(f"cell {DFRTP} ff ('IQ', 'QN') does not name its state")),
    "two ff groups": (second_ff, f"cell {DFRTP} has 2 ff groups; a cell takes at most one"),
    "an ff function that does not parse": (
        after("ff (", 'next_state : "D";', 'next_state : "D&";'),
        re.escape(f"cell {DFRTP} ff next_state cannot be parsed: function 'D&' ends too early")),
    "an ff function on a non-input": (after("ff (", 'next_state : "D";', 'next_state : "E";'),
                                      f"cell {DFRTP} ff next_state 'E' names E, not inputs"),
    "an ff with a preset": (after("ff (", 'next_state : "D";',
                                  'next_state : "D";\n      preset : "!RESET_B";'),
                            f"cell {DFRTP} ff has preset; an ff group takes clocked_on, "
                            "next_state, clear only"),
    "no clock pin": (after('pin ("CLK")', '      clock : "true";\n', ""),
                     f"cell {DFRTP} pin CLK clocks the ff but is not marked clock"),
    "a second clock pin": (after('pin ("D")', 'direction : "input";',
                                 'direction : "input";\n      clock : "true";'),
                           f"cell {DFRTP} has a second clock pin D"),
    "a clock of another value": (after('pin ("CLK")', 'clock : "true";', 'clock : "yes";'),
                                 f"cell {DFRTP} pin CLK clock is 'yes', not \"true\" or "
                                 "\"false\""),
    "a rising_edge arc with when": (after(RISING_TYPE, RISING_TYPE, RISING_TYPE
                                          + '\n        when : "D";\n        sdf_cond : '
                                          "\"D == 1'b1\";"),
                                    f"{RISING} has when 'D'; a rising_edge arc takes none"),
}


@pytest.mark.parametrize("garble", FLOP_GARBLED)
def test_garbled_flop_file_fails_naming_the_file(tmp_path, garble):
    edit, message = FLOP_GARBLED[garble]
    path = tmp_path / "test.lib"
    liberty.write(path, flop())
    text = path.read_text()
    garbled = edit(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(DataError, match=re.escape(f"Liberty file {path}: ") + ".*" + message):
        liberty.read(path)


def test_clock_false_reads_as_no_clock(tmp_path):
    path = tmp_path / "test.lib"
    liberty.write(path, flop())
    text = path.read_text()
    marked = after('pin ("D")', 'direction : "input";',
                   'direction : "input";\n      clock : "false";')(text)
    assert marked != text
    path.write_text(marked)
    assert liberty.read(path) == rounded(flop())


# committed libraries

def test_committed_libraries_render_as_committed():
    paths = sorted((Path(__file__).parents[1] / "libs" / "sky130").glob("*/*.lib"))
    assert {"tt", "ref", "fit"} <= {path.parent.name for path in paths}
    for path in paths:
        assert liberty.render(liberty.read(path)) == path.read_text(), path
