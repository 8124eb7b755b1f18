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


@pytest.mark.parametrize("fault, message", [
    (short_table, "cell_rise has 4 rows but index_1 has 5 points"),
    (short_row, "fall_transition row 1 has 4 values but index_2 has 5 points"),
    (flat_index, "index_2 does not increase at point 2"),
    (nan_value, r"rise_transition\[1\]\[1\] is nan"),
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
