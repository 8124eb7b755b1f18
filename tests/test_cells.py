import contextlib
import io
import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from lutrim import cards, cli, config, ngspice, paths
from lutrim.cells import char, grid, liberty, logic, netlists
from lutrim.errors import ConfigError, DataError, SimulationError
from lutrim.kits import adapter

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_1"
INVERTER = "sky130_fd_sc_hd__clkinv_4"

# indices and table of the interpolation tests
SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 4.0, 8.0]
TABLE = [[1.0, 1.5, 2.5, 4.0],
         [2.0, 2.8, 4.1, 6.5],
         [3.5, 4.6, 6.4, 9.9]]


def small_config(folder, check_pct):
    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    for old, new in (("most_points = 9", "most_points = 5"),
                     ("check_pct = 4.0", f"check_pct = {check_pct}")):
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / "sky130.toml"
    path.write_text(text)
    return config.load("sky130", path)


def libraries(build):
    return sorted((build / "sky130").glob("lib/**/*.lib"))


def copy_netlists(source, build):
    for name in ("extracted", "cells"):
        shutil.copytree(source / name, build / "sky130" / name, dirs_exist_ok=True)


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    """The extracted netlists of buf_1 and clkinv_4 at every corner."""
    folder = tmp_path_factory.mktemp("netlists")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder))
        netlists.write(sky130, ["buf_1", "clkinv_4"])
    return folder / "sky130"


@pytest.fixture
def built(extracted, build_folder):
    copy_netlists(extracted, build_folder)
    return build_folder


def characterised(tmp_path_factory, extracted, check_pct):
    folder = tmp_path_factory.mktemp("char")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder / "build"))
        copy_netlists(extracted, folder / "build")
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
    added = sorted(set(grown) - set(axis))
    assert set(axis) <= set(grown) and not set(added) & set(axis)
    return [grid.interval(axis, point) for point in added]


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
    assert not libraries(build.parent)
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
    with pytest.raises(DataError, match="run lutrim netlists"):
        char.run(sky130, "tt", ["buf_1"])
    assert not libraries(build_folder)


def test_unknown_cell(built, capsys):
    assert cli.main(["char", "--kit", "sky130", "--corner", "tt", "--cells", "nokit_cell"]) == 1
    assert "unknown cell nokit_cell" in capsys.readouterr().err
    assert not libraries(built)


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
    with pytest.raises(DataError, match=message):
        char.run(sky130, "fit", ["buf_1"])
    assert not libraries(built)
    assert not (built / "sky130" / "cards" / "fit.spice").exists()


@pytest.mark.parametrize("value", ["NaN", "Infinity"])
def test_fit_record_that_is_not_finite(sky130, tmp_path, monkeypatch, build_folder, value):
    record = tmp_path / "sky130_fit.json"
    record.write_text(json.dumps({"parameters": ["vth0"],
                                  "multipliers": {"nfet_01v8": {"vth0": float(value)}}}))
    monkeypatch.setattr(paths, "committed_fit", lambda kit: record)
    with pytest.raises(DataError, match="is not a positive number"):
        cards.write_fit(sky130)
    assert not (build_folder / "sky130" / "cards" / "fit.spice").exists()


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

    with pytest.raises(SimulationError) as failure:
        char.run(small_config(tmp_path, 0.01), "tt", ["buf_1"])
    message = str(failure.value)
    assert Path(failure.value.deck).is_file()
    assert f"deck: {failure.value.deck}" in message
    assert "last lines of the log" in message and logged in message
    assert not libraries(built)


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
