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
