import re
import shutil
from pathlib import Path

import pytest

from lutrim.cells import lef, liberty, mapping
from lutrim.config import ROOT
from lutrim.errors import DataError

ADDER = ROOT / "designs" / "adder4.v"
COUNTER = ROOT / "designs" / "counter.v"
PREFIX = "sky130_fd_sc_hd__"
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.1]

# output, function, arcs as (related pin, sense)
CELLS = {
    "clkinv_4": ("Y", "!A", [("A", "negative_unate")]),
    "buf_1": ("X", "A", [("A", "positive_unate")]),
    "nand2_1": ("Y", "!(A&B)", [("A", "negative_unate"), ("B", "negative_unate")]),
    "nor2_1": ("Y", "!(A|B)", [("A", "negative_unate"), ("B", "negative_unate")]),
    "nor3_1": ("Y", "!(A|B|C)", [("A", "negative_unate"), ("B", "negative_unate"),
                                 ("C", "negative_unate")]),
    "o21ai_2": ("Y", "!((A1|A2)&B1)", [("A1", "negative_unate"), ("A2", "negative_unate"),
                                       ("B1", "negative_unate")]),
    "mux2_1": ("X", "(A0&!S)|(A1&S)", [("A0", "positive_unate"), ("A1", "positive_unate"),
                                       ("S", "positive_unate"), ("S", "negative_unate")]),
    "xnor2_1": ("Y", "!(A^B)", [("A", "positive_unate"), ("A", "negative_unate"),
                                ("B", "positive_unate"), ("B", "negative_unate")]),
}

STAT = """
5. Printing statistics.

=== adder4 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       20        - wires
        5        - ports
       14        - port bits
       20   135.08 cells
        4       15   sky130_fd_sc_hd__clkinv_4
        4       15   sky130_fd_sc_hd__nand2_1
        4       35   sky130_fd_sc_hd__o21ai_2
        8    70.08   sky130_fd_sc_hd__xnor2_1

   Chip area for module '\\adder4': 135.080000
"""


def table(intrinsic, slope, resistance):
    return [[intrinsic + slope * slew + resistance * load for load in LOADS] for slew in SLEWS]


def cell(short):
    output, function, arcs = CELLS[short]
    drive = int(short.rsplit("_", 1)[1])
    inputs = {}
    for pin, _ in arcs:
        inputs[pin] = {"capacitance": 0.0018 * drive, "rise_capacitance": 0.0019 * drive,
                       "fall_capacitance": 0.0017 * drive}
    timing = []
    for number, (pin, sense) in enumerate(arcs):
        intrinsic = 0.03 + 0.01 * len(inputs) + 0.002 * number
        timing.append({"related_pin": pin, "timing_sense": sense,
                       "index_1": SLEWS, "index_2": LOADS,
                       "cell_rise": table(intrinsic * 1.3, 0.12, 6.0 / drive),
                       "rise_transition": table(0.02, 0.05, 9.0 / drive),
                       "cell_fall": table(intrinsic, 0.1, 3.5 / drive),
                       "fall_transition": table(0.015, 0.04, 5.0 / drive)})
    return {"name": PREFIX + short, "area": lef.area(PREFIX + short), "inputs": inputs,
            "outputs": {output: {"function": function, "timing": timing}}}


@pytest.fixture
def libs(tmp_path):
    folder = tmp_path / "libs"
    folder.mkdir()
    paths = {}
    for short in CELLS:
        paths[short] = folder / f"{PREFIX}{short}.lib"
        liberty.write(paths[short], {
            "name": PREFIX + short, "header": "synthetic library for the mapping tests",
            "corner": "tt", "voltage": 1.8, "temperature": 25.0, "process": 1.0,
            "cells": [cell(short)]})
    return paths


def test_adder_maps_onto_the_cells(libs, tmp_path):
    folder = tmp_path / "map"
    found = mapping.check(ADDER, sorted(libs.values()), "adder4", folder)
    assert found
    assert set(found) <= {PREFIX + short for short in CELLS}
    assert all(count > 0 for count in found.values())
    assert "$_" not in (folder / "netlist.v").read_text()
    merged = (folder / "abc.lib").read_text()
    assert merged.count("cell (") == len(CELLS)
    assert merged.count('lu_table_template ("del_5x5")') == 1


# side states of the arcs that have more than one, as the characteriser gives them in
# its conditional timing groups
CONDITIONS = {
    "mux2_1": {("A0", "positive_unate"): ["!A1&!S", "A1&!S"],
               ("A1", "positive_unate"): ["!A0&S", "A0&S"]},
    "o21ai_2": {("B1", "negative_unate"): ["A1&!A2", "!A1&A2", "A1&A2"]},
}


def conditional(short):
    """cell(short) with, after each default group, one group for each of its arc's side
    states, with tables of their own."""
    data = cell(short)
    for pin in data["outputs"].values():
        groups = []
        for arc in pin["timing"]:
            groups.append(arc)
            for number, when in enumerate(CONDITIONS[short].get(
                    (arc["related_pin"], arc["timing_sense"]), [])):
                group = {**arc, "when": when}
                for key in ("cell_rise", "cell_fall"):
                    group[key] = [[v * (0.95 - 0.1 * number) for v in row] for row in arc[key]]
                for key in ("rise_transition", "fall_transition"):
                    group[key] = [[v * (1.1 + 0.2 * number) for v in row] for row in arc[key]]
                groups.append(group)
        pin["timing"] = groups
    return data


def test_adder_maps_onto_cells_with_conditional_groups(libs, tmp_path):
    for short in CONDITIONS:
        liberty.write(libs[short], {
            "name": PREFIX + short, "header": "synthetic library with conditional groups",
            "corner": "tt", "voltage": 1.8, "temperature": 25.0, "process": 1.0,
            "cells": [conditional(short)]})
    folder = tmp_path / "map"
    # check refuses any warning of ABC or Yosys, on reading the libraries or mapping
    found = mapping.check(ADDER, sorted(libs.values()), "adder4", folder)
    assert set(found) <= {PREFIX + short for short in CELLS}
    merged = (folder / "abc.lib").read_text()
    assert merged.count("when : ") == merged.count("sdf_cond : ") == 7
    assert "8 cells (0 skipped" in (folder / "abc.log").read_text()


def test_missing_cells_fail(libs, tmp_path):
    with pytest.raises(DataError, match="cell classes cannot be used"):
        mapping.check(ADDER, [libs["clkinv_4"]], "adder4", tmp_path / "map")


# ABC needs an inverter, a buffer and a two-input AND, NAND, OR or NOR
@pytest.mark.parametrize("kept, refusal", [
    (["clkinv_4", "buf_1", "nand2_1"], None),
    (["clkinv_4", "buf_1", "nor2_1"], None),
    ([short for short in CELLS if short != "buf_1"], "cannot detect the buffer gate"),
    ([short for short in CELLS if short != "clkinv_4"], "cannot detect the invertor gate"),
    ([short for short in CELLS if short not in ("nand2_1", "nor2_1")], "NAND2"),
])
def test_smallest_cell_sets(libs, tmp_path, kept, refusal):
    chosen = [libs[short] for short in kept]
    if refusal is None:
        found = mapping.check(ADDER, chosen, "adder4", tmp_path / "map")
        assert set(found) <= {PREFIX + short for short in kept}
    else:
        with pytest.raises(DataError, match=refusal):
            mapping.check(ADDER, chosen, "adder4", tmp_path / "map")


def test_function_of_an_absent_pin_fails(libs, tmp_path):
    path = libs["nand2_1"]
    text = path.read_text()
    assert 'function : "!(A&B)"' in text
    path.write_text(text.replace('function : "!(A&B)"', 'function : "!(A&Q)"'))
    # our own reader refuses it, before ABC would ("cannot find var")
    with pytest.raises(DataError, match=re.escape(f"Liberty file {path}: ") + ".*"
                       + re.escape("function '!(A&Q)' names Q, not inputs of the cell")):
        mapping.check(ADDER, sorted(libs.values()), "adder4", tmp_path / "map")


def test_cell_in_two_files_fails(libs, tmp_path):
    again = tmp_path / "again.lib"
    shutil.copy(libs["nand2_1"], again)
    with pytest.raises(DataError, match="defined twice"):
        mapping.check(ADDER, [*libs.values(), again], "adder4", tmp_path / "map")


def test_template_without_indices_fails(libs, tmp_path):
    path = libs["nor3_1"]
    text = re.sub(r"lu_table_template \(.*?\n  \}",
                  lambda group: re.sub(r"\n\s*index_\d[^;]*;", "", group.group(0)),
                  path.read_text(), flags=re.DOTALL)
    path.write_text(text)
    with pytest.raises(DataError, match="del_5x5 lacks index_1, index_2"):
        mapping.check(ADDER, sorted(libs.values()), "adder4", tmp_path / "map")


def test_units_that_differ_fail(libs, tmp_path):
    path = libs["nor2_1"]
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(DataError, match="time_unit"):
        mapping.check(ADDER, sorted(libs.values()), "adder4", tmp_path / "map")


def test_missing_library_fails(libs, tmp_path):
    with pytest.raises(DataError, match="absent.lib"):
        mapping.check(ADDER, [*libs.values(), tmp_path / "absent.lib"], "adder4",
                      tmp_path / "map")
    with pytest.raises(DataError, match="no Liberty library"):
        mapping.check(ADDER, [], "adder4", tmp_path / "map")


def test_flop_without_a_flop_cell_fails(libs, tmp_path):
    design = tmp_path / "register.v"
    design.write_text("module register (input clk, input d, output reg q);\n"
                      "    always @(posedge clk) q <= ~d;\n"
                      "endmodule\n")
    with pytest.raises(mapping.MappingFailure, match=re.escape(
            "the libraries hold no flip-flop for the design's flops, so dfflibmap left "
            "1 $_DFF_P_ as generic cells:\n") + ".*type \\$_DFF_P_"):
        mapping.check(design, sorted(libs.values()), "register", tmp_path / "map")


# the flop, written here with made-up tables so that no Liberty writer for flops is needed

FLOP = "dfrtp_1"
CHECK_SLEWS = [0.01, 0.15, 1.5]


def quoted(values):
    return '"' + ", ".join(f"{value:.6g}" for value in values) + '"'


def group(head, lines):
    return [f"{head} {{", *("  " + line for line in lines), "}"]


def lookup(kind, template, rows, *indices):
    """A table group that repeats its template's indices, as ABC needs."""
    lines = [f"index_{number} ({quoted(index)});" for number, index in enumerate(indices, 1)]
    lines.append(f"values ({', '.join(quoted(row) for row in rows)});")
    return group(f'{kind} ("{template}")', lines)


def constraint(related, kind, offset):
    if kind == "min_pulse_width":
        tables = ["width_3", [[offset + 0.2 * slew for slew in CHECK_SLEWS]], CHECK_SLEWS]
    else:
        tables = ["check_3x3", [[offset + 0.1 * clock + 0.05 * data for data in CHECK_SLEWS]
                                for clock in CHECK_SLEWS], CHECK_SLEWS, CHECK_SLEWS]
    lines = [f'related_pin : "{related}";', f'timing_type : "{kind}";']
    for key in ("rise_constraint", "fall_constraint"):
        lines += lookup(key, *tables)
    return group("timing ()", lines)


def delay(related, sense, kind, keys):
    lines = [f'related_pin : "{related}";', f'timing_sense : "{sense}";',
             f'timing_type : "{kind}";']
    for key in keys:
        lines += lookup(key, "del_5x5", table(0.3, 0.1, 4.0), SLEWS, LOADS)
    return group("timing ()", lines)


def flop_library(clear=True):
    """A library of the flop alone, in the units and thresholds that liberty.render
    writes, with or without its clear."""
    name = PREFIX + FLOP
    lines = ['delay_model : "table_lookup";', 'time_unit : "1ns";', 'voltage_unit : "1V";',
             'current_unit : "1mA";', 'leakage_power_unit : "1nW";',
             'pulling_resistance_unit : "1kohm";', "capacitive_load_unit (1, pf);",
             "nom_process : 1;", "nom_voltage : 1.8;", "nom_temperature : 25;"]
    for sense in ("rise", "fall"):
        lines += [f"input_threshold_pct_{sense} : 50;", f"output_threshold_pct_{sense} : 50;",
                  f"slew_lower_threshold_pct_{sense} : 20;",
                  f"slew_upper_threshold_pct_{sense} : 80;"]
    lines += ["slew_derate_from_library : 1;", "voltage_map (VPWR, 1.8);",
              "voltage_map (VGND, 0);", "voltage_map (VPB, 1.8);", "voltage_map (VNB, 0);",
              'default_operating_conditions : "tt";']
    lines += group('operating_conditions ("tt")',
                   ["process : 1;", "voltage : 1.8;", "temperature : 25;"])
    for template, variables, indices in [
            ("del_5x5", ["input_net_transition", "total_output_net_capacitance"],
             [SLEWS, LOADS]),
            ("check_3x3", ["related_pin_transition", "constrained_pin_transition"],
             [CHECK_SLEWS, CHECK_SLEWS]),
            ("width_3", ["related_pin_transition"], [CHECK_SLEWS])]:
        lines += group(f'lu_table_template ("{template}")',
                       [f"variable_{number} : {variable};"
                        for number, variable in enumerate(variables, 1)]
                       + [f"index_{number} ({quoted(index)});"
                          for number, index in enumerate(indices, 1)])

    def pin(pin_name, direction, *extra):
        caps = ["capacitance : 0.002;", "rise_capacitance : 0.0021;",
                "fall_capacitance : 0.0019;"] if direction == "input" else []
        return group(f'pin ("{pin_name}")', [f'direction : "{direction}";', *caps, *extra])

    body = [f"area : {lef.area(name)};"]
    body += group('ff ("IQ", "IQ_N")', ['clocked_on : "CLK";', 'next_state : "D";']
                  + (['clear : "!RESET_B";'] if clear else []))
    body += pin("CLK", "input", 'clock : "true";', *constraint("CLK", "min_pulse_width", 0.2))
    body += pin("D", "input", *constraint("CLK", "setup_rising", 0.1),
                *constraint("CLK", "hold_rising", -0.05))
    if clear:
        body += pin("RESET_B", "input", *constraint("CLK", "recovery_rising", 0.15),
                    *constraint("CLK", "removal_rising", 0.25),
                    *constraint("RESET_B", "min_pulse_width", 0.3))
    clear_arc = delay("RESET_B", "positive_unate", "clear", ["cell_fall", "fall_transition"])
    body += pin("Q", "output", 'function : "IQ";',
                *delay("CLK", "non_unate", "rising_edge", liberty.TABLES),
                *(clear_arc if clear else []))
    lines += group(f'cell ("{name}")', body)
    return "/* synthetic flop library for the mapping tests */\n" + \
        "\n".join(group(f'library ("{name}")', lines)) + "\n"


def add_flop(folder, monkeypatch, clear=True):
    path = folder / f"{PREFIX}{FLOP}.lib"
    path.write_text(flop_library(clear))
    liberty.read(path)
    return path


@pytest.fixture
def flop(libs, monkeypatch):
    """The flop's library beside the eight others."""
    return add_flop(libs["buf_1"].parent, monkeypatch)


def test_counter_maps_onto_the_flop(libs, flop, tmp_path):
    folder = tmp_path / "map"
    found = mapping.check(COUNTER, [*libs.values(), flop], "counter", folder)
    assert found[PREFIX + FLOP] == 4
    assert set(found) <= {PREFIX + short for short in [*CELLS, FLOP]}
    assert not any(name.startswith("$") for name in mapping.counts(
        (folder / "stat.txt").read_text(), "counter"))
    assert "$_" not in (folder / "netlist.v").read_text()

    # ABC did print its two lines about the flop, which the map let pass
    said = (folder / "abc.log").read_text()
    assert f'skipped sequential cell "{PREFIX}{FLOP}"' in said
    assert "has 8 cells (1 skipped: 1 seq; 0 tri-state; 0 no func; 0 dont_use;" in said


def test_adder_maps_beside_the_flop(libs, flop, tmp_path):
    found = mapping.check(ADDER, [*libs.values(), flop], "adder4", tmp_path / "map")
    assert found
    assert set(found) <= {PREFIX + short for short in CELLS}


@pytest.mark.parametrize("flop_cell", ["none", "without clear"])
def test_counter_without_a_flop_fails(libs, tmp_path, monkeypatch, flop_cell):
    if flop_cell == "without clear":
        assert "clear" not in liberty.read(add_flop(tmp_path / "libs", monkeypatch,
                                                    clear=False))["cells"][0]["ff"]
    with pytest.raises(mapping.MappingFailure) as refusal:
        mapping.check(COUNTER, sorted((tmp_path / "libs").glob("*.lib")), "counter",
                      tmp_path / "map")
    lines = str(refusal.value).splitlines()
    assert lines[0] == ("the libraries hold no flip-flop for the design's flops, so "
                        "dfflibmap left 4 $_DFF_PN0_ as generic cells:")
    assert len(lines) == 2 and "(type $_DFF_PN0_) cannot be legalized" in lines[1]


def test_map_figures_say_when_the_counter_does_not_map(libs, tmp_path, capsys, sky130,
                                                       monkeypatch):
    from lutrim import cli
    command = ["map", "--kit", "sky130", "--corner", "tt", "--libs", str(tmp_path / "libs"),
               "--figures", "--design", str(COUNTER), "--top", "counter"]
    assert cli.main(command) == 0
    captured = capsys.readouterr()
    assert "counter_mapped = 0" in captured.out.splitlines()
    assert captured.err.startswith("lutrim: the libraries hold no flip-flop for the "
                                   "design's flops, so dfflibmap left 4 $_DFF_PN0_")

    add_flop(tmp_path / "libs", monkeypatch)
    assert cli.main(command) == 0
    assert "counter_mapped = 1" in capsys.readouterr().out.splitlines()


# a cell that ABC skips for anything but being a flop: the neighbours of the two lines
# that a flop's library adds to ABC's reading

@pytest.mark.parametrize("short, edit, skipped", [
    ("mux2_1", lambda text: text.replace("    area :", "    dont_use : true;\n    area :"),
     "due to dont_use attribute"),
    ("nor3_1", lambda text: text.replace('function : "!(A|B|C)";',
                                         'function : "!(A|B|C)";\n      three_state : "A";'),
     "skipped three-state cell"),
])
def test_cell_skipped_beside_the_flop_fails(libs, flop, tmp_path, short, edit, skipped):
    path = libs[short]
    text = path.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(mapping.MappingFailure) as refusal:
        mapping.check(COUNTER, [*libs.values(), flop], "counter", tmp_path / "map")
    message = str(refusal.value)
    assert message.startswith("ABC could not use the libraries:")
    assert f'"{PREFIX}{short}"' in message and skipped in message
    assert "has 7 cells (2 skipped: 1 seq;" in message
    assert "skipped sequential cell" not in message


def test_stat_counts():
    assert mapping.counts(STAT, "adder4") == {
        "sky130_fd_sc_hd__clkinv_4": 4, "sky130_fd_sc_hd__nand2_1": 4,
        "sky130_fd_sc_hd__o21ai_2": 4, "sky130_fd_sc_hd__xnor2_1": 8}
    assert mapping.counts(STAT) == mapping.counts(STAT, "adder4")


EMPTY_STAT = """
3. Printing statistics.

=== tied ===

        +----------Local Count, excluding submodules.
        |
        2 wires
        2 wire bits
        2 public wires
        2 public wire bits
        2 ports
        2 port bits
"""


def test_stat_of_a_module_without_cells():
    # stat gives no cell total for a module of no cell, only its wires and ports
    assert mapping.counts(EMPTY_STAT, "tied") == {}
    assert mapping.mapped(EMPTY_STAT, "tied") == {}

    # a line that is neither, or no port count, is no empty module
    for garbled in (EMPTY_STAT.replace("2 port bits", "2 port bits\n        1 cels"),
                    EMPTY_STAT.replace("        2 ports\n", ""),
                    EMPTY_STAT.replace("2 wire bits", "2 wire bitz")):
        with pytest.raises(DataError, match="stat output gives no cell total"):
            mapping.counts(garbled, "tied")


def test_generic_cells_fail():
    generic = STAT.replace("sky130_fd_sc_hd__o21ai_2", "$_XOR_")
    assert mapping.counts(generic)["$_XOR_"] == 4
    with pytest.raises(DataError, match=r"unmapped: 4 \$_XOR_"):
        mapping.mapped(generic, "adder4")
    unknown = STAT + "   Area for cell type \\sky130_fd_sc_hd__o21ai_2 is unknown!\n"
    with pytest.raises(DataError, match="area of sky130_fd_sc_hd__o21ai_2"):
        mapping.mapped(unknown, "adder4")
    assert mapping.mapped(STAT, "adder4") == mapping.counts(STAT)


@pytest.mark.parametrize("garbled, message", [
    (STAT.replace("       20   135.08 cells", "       21   135.08 cells"),
     "stat output lists 20 cells by type but gives a total of 21"),
    (STAT.replace("    8    70.08   sky130_fd_sc_hd__xnor2_1", "    8  xnor2_1 (8)"),
     "stat output lists 12 cells by type but gives a total of 20"),
    (STAT.replace("cells\n", "cels\n"), "stat output gives no cell total"),
    (STAT.replace("=== adder4 ===", "=== other ==="),
     "stat output holds 0 matching modules, not one"),
    (STAT[:STAT.index("=== adder4")], "stat output holds 0 matching modules, not one"),
    ("", "stat output holds 0 matching modules, not one"),
])
def test_garbled_stat_fails(garbled, message):
    with pytest.raises(DataError, match=message):
        mapping.counts(garbled, "adder4")


def test_warning_lines():
    log = "\n".join([
        "ABC: + read_lib -w /tmp/failed_run/abc.lib",
        "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
        "ABC: Library \"x\" from \"/tmp/cannot/x.lib\" has 8 cells (0 skipped: 0 seq; "
        "0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).",
        "Imported 1 cell types from liberty file.",
        "Warning: Replacing memory \\mem with list of registers.",
        "ABC: Warning: Templates are not defined.",
        "ABC: Library \"x\" from \"x.lib\" has 2 cells (1 skipped: 0 seq; 0 tri-state; "
        "1 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).",
    ])
    assert [line[:20] for line in mapping.warnings(log)] == [
        "Warning: Replacing m", "ABC: Warning: Templa", "ABC: Library \"x\" fro"]


SUMMARY = 'Library "x" from "abc.lib" has 8 cells ({}).  Time =     0.00 sec'


@pytest.mark.parametrize("line, problem", [
    # the two lines of a flop's library
    ('Scl_LibertyReadGenlib() skipped sequential cell "sky130_fd_sc_hd__dfrtp_1".', False),
    (SUMMARY.format("1 skipped: 1 seq; 0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; "
                    "0 with 3+ outputs"), False),
    (SUMMARY.format("0 skipped: 0 seq; 0 tri-state; 0 no func; 0 dont_use"), False),
    # their neighbours
    ('Scl_LibertyReadGenlib() skipped three-state cell "sky130_fd_sc_hd__ebufn_1".', True),
    ('Scl_LibertyReadGenlib() skipped cell "sky130_fd_sc_hd__mux2_1" due to dont_use '
     'attribute.', True),
    ('Scl_LibertyReadGenlib() skipped cell "sky130_fd_sc_hd__buf_1" without logic function.',
     True),
    ('Scl_LibertyReadGenlib() skipped sequential cell "sky130_fd_sc_hd__dfrtp_1". And more.',
     True),
    (SUMMARY.format("2 skipped: 1 seq; 1 tri-state; 0 no func; 0 dont_use"), True),
    (SUMMARY.format("2 skipped: 1 seq; 0 tri-state; 0 no func; 1 dont_use"), True),
    (SUMMARY.format("1 skipped: 0 seq; 0 tri-state; 1 no func; 0 dont_use"), True),
    (SUMMARY.format("1 skipped: 1 seq; 0 tri-state; 0 no func; 0 dont_use; 1 with 2 outputs"),
     True),
    # garbled: counts that do not add up, a reason without a count, no seq at all
    (SUMMARY.format("2 skipped: 1 seq; 0 tri-state; 0 no func; 0 dont_use"), True),
    (SUMMARY.format("1 skipped: 1 seq; tri-state"), True),
    (SUMMARY.format("1 skipped: 1 sequential"), True),
    (SUMMARY.format("0 skipped"), True),
])
def test_abc_lines_of_a_flop_library(line, problem):
    assert mapping.abc_problem(line) is problem
    assert bool(mapping.warnings("ABC: " + line)) is problem


SYNTH_STAT = """
11.27. Printing statistics.

=== counter ===

        +----------Local Count, excluding submodules.
        |
        7 wires
        3 ports
       {total} cells
        1   $_AND_
        {flops}   $_DFF_PN0_
        {latches}   $_DLATCH_P_
        2   $_XOR_

11.28. Executing CHECK pass (checking for obvious problems).
"""
DFFLIBMAP = "\n12. Executing DFFLIBMAP pass (mapping DFF/DLATCH cells to sequential cells).\n"


def synth_stat(flops, latches):
    return SYNTH_STAT.format(total=3 + flops + latches, flops=flops, latches=latches)


def test_flops_left_for_dfflibmap():
    # the last statistics before dfflibmap count, in either order of two runs
    assert mapping.flops(synth_stat(4, 1) + DFFLIBMAP, "counter") == {
        "$_DFF_PN0_": 4, "$_DLATCH_P_": 1}
    assert mapping.flops(synth_stat(1, 4) + synth_stat(4, 1) + DFFLIBMAP, "counter") == {
        "$_DFF_PN0_": 4, "$_DLATCH_P_": 1}
    assert mapping.flops(synth_stat(4, 1) + synth_stat(1, 4) + DFFLIBMAP, "counter") == {
        "$_DFF_PN0_": 1, "$_DLATCH_P_": 4}
    assert mapping.flops(synth_stat(4, 1) + DFFLIBMAP + synth_stat(1, 4)) == {
        "$_DFF_PN0_": 4, "$_DLATCH_P_": 1}

    # no dfflibmap, no statistics before it, none of a flop, a garbled count
    with pytest.raises(DataError, match="holds no statistics of synth before dfflibmap"):
        mapping.flops(synth_stat(4, 1), "counter")
    with pytest.raises(DataError, match="holds no statistics of synth before dfflibmap"):
        mapping.flops(DFFLIBMAP + synth_stat(4, 1), "counter")
    with pytest.raises(DataError, match="statistics of synth show none"):
        mapping.flops(synth_stat(0, 0).replace("        0   $_DFF_PN0_\n", "")
                      .replace("        0   $_DLATCH_P_\n", "") + DFFLIBMAP, "counter")
    with pytest.raises(DataError, match="lists 8 cells by type but gives a total of 9"):
        mapping.flops(synth_stat(4, 1).replace("8 cells", "9 cells") + DFFLIBMAP, "counter")


def write_corner(root, corner, shorts, conditional=()):
    """One library a cell. Each cell named in conditional gains a when group on its first
    arc for each side state of CONDITIONS."""
    folder = root / "libs" / "sky130" / corner
    folder.mkdir(parents=True)
    for short in shorts:
        data = cell(short)
        if short in conditional:
            timing = data["outputs"][CELLS[short][0]]["timing"]
            first = timing[0]
            states = CONDITIONS[short][(first["related_pin"], first["timing_sense"])]
            timing[1:1] = [{**first, "when": when} for when in states]
        liberty.write(folder / f"{PREFIX}{short}.lib", {
            "name": PREFIX + short, "header": "synthetic library for the figure tests",
            "corner": corner, "voltage": 1.8, "temperature": 25.0, "process": 1.0,
            "cells": [data]})


def test_cell_figures_count_cells_and_arcs(tmp_path, monkeypatch, sky130):
    from lutrim import config, figures
    monkeypatch.setattr(config, "ROOT", tmp_path)

    # mux2_1 has four arcs (S in both senses), xnor2_1 four, buf_1 one, and mux2_1 at tt
    # two when groups, which are no arcs of their own
    write_corner(tmp_path, "tt", ["buf_1", "mux2_1", "xnor2_1"], conditional=["mux2_1"])
    write_corner(tmp_path, "ref", ["buf_1"])
    write_corner(tmp_path, "fit", ["xnor2_1", "buf_1"])
    # the flop at ref has two arcs and twelve constraint tables: setup, hold, recovery,
    # removal and two pulse widths, each with a rise and a fall table
    add_flop(tmp_path / "libs" / "sky130" / "ref", monkeypatch)
    found = figures.cell_figures(sky130)
    assert found == {"cells_written_tt": 3, "arcs_written_tt": 9, "when_groups_written_tt": 2,
                     "constraint_tables_written_tt": 0,
                     "cells_written_ref": 2, "arcs_written_ref": 3, "when_groups_written_ref": 0,
                     "constraint_tables_written_ref": 12,
                     "cells_written_fit": 2, "arcs_written_fit": 5, "when_groups_written_fit": 0,
                     "constraint_tables_written_fit": 0}

    # a corner with no library is no zero
    shutil.rmtree(tmp_path / "libs" / "sky130" / "ref")
    with pytest.raises(DataError, match="no libraries in libs/sky130/ref"):
        figures.cell_figures(sky130)


def test_map_figures_say_when_the_adder_does_not_map(tmp_path, capsys, sky130):
    from lutrim import cli
    write_corner(tmp_path, "tt", ["buf_1", "nand2_1", "nor2_1"])
    folder = tmp_path / "libs" / "sky130" / "tt"
    assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--libs", str(folder),
                     "--figures"]) == 0
    assert "adder4_mapped = 0" in capsys.readouterr().out

    write_corner(tmp_path, "ref", ["clkinv_4", "buf_1", "nand2_1"])
    folder = tmp_path / "libs" / "sky130" / "ref"
    assert cli.main(["map", "--kit", "sky130", "--corner", "ref", "--libs", str(folder),
                     "--figures"]) == 0
    assert "adder4_mapped = 1" in capsys.readouterr().out

    # no libraries at all is a check that can't run
    assert cli.main(["map", "--kit", "sky130", "--corner", "fit", "--libs",
                     str(tmp_path / "none"), "--figures"]) == 1


# garbled libraries: refused by our own reader, naming the file and the value

def in_first_table(word):
    """An edit that writes word in the third row of the file's first table."""
    def edit(text):
        rows = re.search(r"values \((.*?)\);", text, re.DOTALL)
        row = re.findall(r'"[^"]*"', rows.group(1))[2]
        values = row.strip('"').split(", ")
        values[1] = word
        return text.replace(row, '"' + ", ".join(values) + '"', 1)
    return edit


GARBLED = {
    "nan in a table": ("nand2_1", in_first_table("nan"),
                       f"cell {PREFIX}nand2_1 pin Y timing from A negative_unate "
                       r"cell_rise\[2\]\[1\] is nan"),
    "nan as a capacitance": ("nor2_1", lambda text: text.replace(
        "rise_capacitance : 0.0019;", "rise_capacitance : nan;", 1),
        f"cell {PREFIX}nor2_1 pin A rise_capacitance is nan"),
    "nan as the area": ("o21ai_2", lambda text: re.sub(r"area : [^;]*;", "area : nan;", text),
                        f"cell {PREFIX}o21ai_2 area is nan"),
    "a missing closing brace": ("xnor2_1", lambda text: text.rstrip()[:-1],
                                "a closing brace '}' is missing"),
    "an empty file": ("buf_1", lambda text: "", "is empty"),
}


def garbled_copy(libs, tmp_path, garble):
    """A folder of copies of the libraries, one of them garbled, and that one's path."""
    short, edit, message = GARBLED[garble]
    folder = tmp_path / "garbled"
    folder.mkdir()
    for path in libs.values():
        shutil.copy(path, folder / path.name)
    target = folder / libs[short].name
    text = target.read_text()
    garbled = edit(text)
    assert garbled != text
    target.write_text(garbled)
    return folder, target, re.escape(f"Liberty file {target}") + ".*" + message


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_library_is_refused_naming_the_file(libs, tmp_path, garble):
    folder, target, message = garbled_copy(libs, tmp_path, garble)
    with pytest.raises(DataError, match=message) as refusal:
        mapping.check(ADDER, sorted(folder.glob("*.lib")), "adder4", tmp_path / "map")
    # a garbled library is a check that cannot run, not a design that does not map
    assert not isinstance(refusal.value, mapping.MappingFailure)
    with pytest.raises(DataError, match=message):
        liberty.read(target)


@pytest.mark.parametrize("garble", GARBLED)
def test_map_command_refuses_a_garbled_library(libs, tmp_path, capsys, sky130, garble):
    from lutrim import cli
    folder, target, message = garbled_copy(libs, tmp_path, garble)
    for figures in ([], ["--figures"]):
        assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--libs", str(folder),
                         *figures]) == 1
        captured = capsys.readouterr()
        assert re.search(message, captured.err), captured.err
        assert "adder4_mapped" not in captured.out


def test_split_refuses_a_cut_or_empty_file(libs, tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(libs["nand2_1"].read_text().rstrip()[:-1])
    with pytest.raises(DataError, match=re.escape(f"{cut}: the library group is not closed")):
        mapping.split(cut)
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(DataError, match=re.escape(f"{empty} holds no library group")):
        mapping.split(empty)


# the map folder: replaced by a fresh one only when the map succeeds, and only when it is
# lutrim's own

MAP_FILES = {"abc.lib", "abc.log", "map.ys", "yosys.log", "stat.txt", "netlist.v"}


def listing(folder):
    return {path.name: path.read_bytes() if path.is_file() else None
            for path in sorted(folder.iterdir())}


def around(folder):
    return sorted(path.name for path in folder.parent.iterdir())


@pytest.mark.parametrize("failure, message", [
    ("garbled library", f"cell {PREFIX}nand2_1 area is nan"),
    ("cell in two files", f"cell {PREFIX}nand2_1 is defined twice"),
    ("no design", "design not found"),
    ("abc refuses", "cell classes cannot be used"),
    ("no flop cell", r"hold no flip-flop for the design's flops[\s\S]*\$_DFF_P_"),
    ("yosys refuses", r"yosys exited with status 1:\n.*cut.v:1: ERROR: syntax error"),
])
def test_failed_map_keeps_the_last_good_one(libs, tmp_path, failure, message):
    folder = tmp_path / "maps" / "tt"
    mapping.check(ADDER, sorted(libs.values()), "adder4", folder)
    good = listing(folder)
    assert set(good) == MAP_FILES

    chosen, design, top = sorted(libs.values()), ADDER, "adder4"
    if failure == "garbled library":
        path = libs["nand2_1"]
        path.write_text(path.read_text().replace("area : 3.7536;", "area : nan;"))
    elif failure == "cell in two files":
        chosen.append(tmp_path / "again.lib")
        shutil.copy(libs["nand2_1"], chosen[-1])
    elif failure == "no design":
        design = tmp_path / "absent.v"
    elif failure == "abc refuses":
        chosen = [libs["clkinv_4"]]
    elif failure == "no flop cell":
        design, top = tmp_path / "register.v", "register"
        design.write_text("module register (input clk, input d, output reg q);\n"
                          "    always @(posedge clk) q <= ~d;\n"
                          "endmodule\n")
    else:
        design, top = tmp_path / "cut.v", "cut"
        design.write_text("module cut (input a, output b);\n    assign b = \n")
    with pytest.raises(DataError, match=message):
        mapping.check(design, chosen, top, folder)

    assert listing(folder) == good
    assert around(folder) == ["tt"]


def test_good_map_replaces_the_last_one(libs, tmp_path):
    folder = tmp_path / "maps" / "tt"
    first = mapping.check(ADDER, sorted(libs.values()), "adder4", folder)
    before = listing(folder)

    kept = [libs[short] for short in ("clkinv_4", "buf_1", "nand2_1")]
    second = mapping.check(ADDER, kept, "adder4", folder)
    assert set(second) <= {PREFIX + short for short in ("clkinv_4", "buf_1", "nand2_1")}
    assert second != first
    after = listing(folder)
    assert set(after) == MAP_FILES
    assert around(folder) == ["tt"]

    # the same map made in a folder of its own: the script names no fresh folder
    alone = tmp_path / "alone"
    assert mapping.check(ADDER, kept, "adder4", alone) == second
    for name in ("abc.lib", "map.ys", "stat.txt", "netlist.v"):
        assert after[name] == listing(alone)[name] != before[name], name


def test_folders_of_a_killed_run(libs, tmp_path):
    folder = tmp_path / "maps" / "tt"
    chosen = sorted(libs.values())
    mapping.check(ADDER, chosen, "adder4", folder)

    # a killed run's own files beside the folder are removed
    for suffix in ("part", "old"):
        left = folder.with_name(f"tt.{suffix}")
        left.mkdir()
        (left / "abc.lib").write_text("library (cut")
    mapping.check(ADDER, chosen, "adder4", folder)
    assert around(folder) == ["tt"]
    good = listing(folder)

    # a user's file in either is refused and left as it is
    for suffix in ("part", "old"):
        left = folder.with_name(f"tt.{suffix}")
        left.mkdir()
        (left / "notes.txt").write_text("a user's file\n")
        with pytest.raises(DataError, match=re.escape(
                f"map folder {left} holds notes.txt, which no map writes")):
            mapping.check(ADDER, chosen, "adder4", folder)
        assert listing(left) == {"notes.txt": b"a user's file\n"}
        assert listing(folder) == good
        shutil.rmtree(left)


def test_map_folder_that_is_not_lutrims_own_is_left_as_it_is(libs, tmp_path):
    chosen = sorted(libs.values())
    good = tmp_path / "good"
    mapping.check(ADDER, chosen, "adder4", good)

    # a user's folder, a map folder with a user's file in it, one with a subfolder
    cases = [("notes.txt", []), ("notes.txt", sorted(good.iterdir())),
             ("old", sorted(good.iterdir())), ("stat.txt", [])]
    for number, (foreign, copies) in enumerate(cases):
        folder = tmp_path / f"folder{number}"
        folder.mkdir()
        for path in copies:
            shutil.copy(path, folder / path.name)
        if foreign in ("old", "stat.txt"):
            (folder / foreign).mkdir()
            (folder / foreign / "kept.txt").write_text("a user's file\n")
        else:
            (folder / foreign).write_text("a user's file\n")
        before = listing(folder)
        with pytest.raises(DataError, match=re.escape(
                f"map folder {folder} holds {foreign}, which no map writes")):
            mapping.check(ADDER, chosen, "adder4", folder)
        assert listing(folder) == before
        if foreign in ("old", "stat.txt"):
            assert (folder / foreign / "kept.txt").is_file()

    # a file in place of the folder
    not_folder = tmp_path / "file"
    not_folder.write_text("a user's file\n")
    with pytest.raises(DataError, match=f"map folder {not_folder} is not a folder"):
        mapping.check(ADDER, chosen, "adder4", not_folder)
    assert not_folder.read_text() == "a user's file\n"

    # an empty folder, and a missing one, are lutrim's own
    empty = tmp_path / "empty"
    empty.mkdir()
    assert mapping.check(ADDER, chosen, "adder4", empty) == mapping.check(
        ADDER, chosen, "adder4", tmp_path / "new" / "map")
    assert set(listing(empty)) == MAP_FILES


def test_map_inputs_in_the_map_folder_are_refused(libs, tmp_path, capsys, sky130):
    from lutrim import cli, paths
    folder = tmp_path / "libs"
    assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--libs", str(folder)]) == 0
    capsys.readouterr()
    map_folder = (paths.build("sky130") / "map" / "tt" / "adder4").resolve()
    good = listing(map_folder)
    assert set(good) == MAP_FILES

    # --libs naming the map folder itself would take its abc.lib as a library
    assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--libs",
                     str(map_folder)]) == 1
    assert f"{map_folder / 'abc.lib'} lies in the map folder {map_folder}" \
        in capsys.readouterr().err
    assert listing(map_folder) == good

    # and a design there would be lost too, as would one in the fresh folder
    with pytest.raises(DataError, match="lies in the map folder"):
        mapping.check(map_folder / "netlist.v", sorted(libs.values()), "adder4", map_folder)
    fresh = map_folder.with_name("adder4.part")
    with pytest.raises(DataError, match=re.escape(
            f"{fresh / 'adder4.v'} lies in the map folder {fresh}")):
        mapping.check(fresh / "adder4.v", sorted(libs.values()), "adder4", map_folder)
    assert listing(map_folder) == good
    assert around(map_folder) == ["adder4"]


# the map command's messages, against the committed libraries

def test_yosys_error_is_told_once(tmp_path, capsys, sky130):
    from lutrim import cli
    garbled = tmp_path / "counter.v"
    garbled.write_text(COUNTER.read_text().replace("endmodule", ""))
    cases = [([], r"ERROR: Module `nosuch' not found!"),
             (["--design", str(garbled)], re.escape(str(garbled)) + r":\d+: ERROR: syntax error")]
    for design, error in cases:
        assert cli.main(["map", "--kit", "sky130", "--corner", "tt", *design,
                         "--top", "nosuch"]) == 1
        lines = capsys.readouterr().err.splitlines()
        assert lines[0] == "lutrim: yosys exited with status 1:"
        assert len(lines) == 2 and re.match("  " + error, lines[1]), lines


def test_design_without_top_is_refused_before_yosys(capsys, sky130, build_folder):
    from lutrim import cli
    for figures in ([], ["--figures"]):
        assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--design",
                         "designs/counter.v", *figures]) == 1
        captured = capsys.readouterr()
        assert captured.err == ("lutrim: --design designs/counter.v needs --top, the name "
                                "of its top module\n")
        assert captured.out == ""
    assert not (build_folder / "sky130" / "map").exists()

    # the adder needs neither, and takes its own top when given
    for top in ([], ["--top", "adder4"]):
        assert cli.main(["map", "--kit", "sky130", "--corner", "tt", *top]) == 0
        assert capsys.readouterr().out.startswith("  designs/adder4.v mapped at tt")
    assert cli.main(["map", "--kit", "sky130", "--corner", "tt", "--design",
                     "designs/counter.v", "--top", "counter"]) == 0
    assert "4 sky130_fd_sc_hd__dfrtp_1" in capsys.readouterr().out


def test_design_of_no_cell_says_so(tmp_path, capsys, sky130):
    from lutrim import cli
    design = tmp_path / "tied.v"
    design.write_text("module tied (input a, output y, output z);\n"
                      "    assign y = 1'b0;\n"
                      "    assign z = a;\n"
                      "endmodule\n")
    command = ["map", "--kit", "sky130", "--corner", "tt", "--design", str(design),
               "--top", "tied"]
    told = (f"lutrim: {design} maps to no cell, because synthesis left no logic in tied "
            f"(each output is a constant, an input or undriven)\n")
    assert cli.main(command) == 1
    assert capsys.readouterr().err == told

    # a figure of 0 for sign-off
    assert cli.main([*command, "--figures"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "tied_mapped = 0\n"
    assert captured.err == told
