import json

import pytest

from lutrim import paths
from lutrim.cells import char, netlists, report
from lutrim.errors import DataError

CSV_HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

# own_ps and kit_ps, whose errors are 10, 8, 2, 25 and 1.25 %
KIT_ROWS = [("c1", "A-Y", "cell_rise", "0 0", "110.000", "100.000"),
            ("c1", "A-Y", "cell_fall", "0 0", "46.000", "50.000"),
            ("c1", "A-Y", "rise_transition", "0 1", "204.000", "200.000"),
            ("c2", "B-Y", "cell_rise", "1 0", "30.000", "40.000"),
            ("c2", "B-Y", "cell_fall", "1 1", "81.000", "80.000")]


def kit_csv(path, rows=KIT_ROWS, extra=""):
    lines = [f"{cell},{arc},combinational,{table},{index},{own},{kit}\n"
             for cell, arc, table, index, own, kit in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CSV_HEAD + "".join(lines) + extra)
    return path


def ns(rows):
    return [[value / 1000 for value in row] for row in rows]


def arc(index_1, rise, fall):
    return {"pin": "A", "sense": "positive_unate", "index_1": index_1, "index_2": [0.01, 0.03],
            "tables": {"cell_rise": ns(rise), "cell_fall": ns(fall),
                       "rise_transition": ns(rise), "fall_transition": ns(fall)}}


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


def test_worst_in_either_order():
    for values in ([9.0, -3.0, 2.0, 1.0], [1.0, 2.0, -3.0, 9.0]):
        found = report.spread(values)
        assert found["worst"] == 9.0
        assert found["median"] == pytest.approx(1.5)
    for values in ([-9.0, 3.0, 2.0], [2.0, 3.0, -9.0]):
        assert report.spread(values)["worst"] == -9.0


# tt against the kit

def test_kit_error_per_cell(tmp_path):
    summary = report.kit_summary(report.read_kit_csv(kit_csv(tmp_path / "kit.csv")))
    first, second = summary["cells"]["c1"], summary["cells"]["c2"]
    assert (first["entries"], second["entries"]) == (3, 2)
    assert first["median"] == pytest.approx(8.0)
    assert first["worst"] == pytest.approx(10.0)
    assert first["where"]["table"] == "cell_rise"
    assert second["median"] == pytest.approx((25.0 + 1.25) / 2)
    assert second["worst"] == pytest.approx(25.0)
    assert summary["pooled"] == pytest.approx(8.0)
    assert report.kit_error(25.0, -5.0) == pytest.approx(600.0)

    report.check_figure(summary, 8.0, "kit.csv")
    # the median of |own - kit| / own would be 8.70 %
    for figure in (8.7, 8.01):
        with pytest.raises(DataError, match="definitions differ"):
            report.check_figure(summary, figure, "kit.csv")


def test_failed_measure_is_an_error(tmp_path):
    path = tmp_path / "s0_point.txt"
    path.write_text("delay = 2.5e-10\nsettled = 1.8\n")
    with pytest.raises(ValueError, match="slew"):
        report.read_point(path, 1.8, 1.8)
    path.write_text("delay = 2.5e-10\nslew = 1.8e-10\nsettled = 1.8\n")
    assert report.read_point(path, 1.8, 1.8) == pytest.approx({"delay": 250.0, "slew": 180.0})


# inputs that stop the report

def signoff_report(build, drop=None):
    checks = {"reference": {"items": [{"name": "tt/extracted", "text": "8 % of 5 entries"}]},
              "arcs": {"items": []}}
    if drop:
        del checks[drop]
    folder = build / "signoff" / "sky130_cells"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "figures": {report.FIGURE: 8.0}, "checks": checks}))
    return folder


def record(config, cell, corner):
    tables = {key: [[0.1 + k, 0.2 + k], [0.3 + k, 0.4 + k]]
              for k, key in enumerate(char.TABLES)}
    worst = {"table": "cell_rise", "transition": 0.5, "load": 0.02, "ngspice_ns": 0.25,
             "interpolated_ns": 0.25, "ratio": 0.0, "error_ps": 0.0, "error_pct": 0.0}
    return {"cell": netlists.full_name(config, cell), "corner": corner, "function": "A",
            "output": "Y", "simulations": 4,
            "made_by": {"command": "lutrim char", "commit": "test"},
            "arcs": {"A_positive_unate": {
                "pin": "A", "sense": "positive_unate", "states": [{}], "status": "passed",
                "index_1": [0.1, 1.0], "index_2": [0.01, 0.1], "tables": tables,
                "rounds": [{"points": [2, 2], "centres": 1, "off": 0, "worst": worst,
                            "added": []}]}}}


def records(config, skip=None):
    for corner in netlists.CORNERS:
        for cell in netlists.cell_names(config):
            if (corner, cell) == skip:
                continue
            path = char.record_file(config, corner, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record(config, cell, corner)))


def fails(config, match):
    with pytest.raises(DataError, match=match):
        report.write(config)
    assert not (paths.build(config.kit) / "cells.md").exists()
    assert not list(paths.build(config.kit).glob("cells*"))


def test_missing_record(sky130, build_folder):
    folder = signoff_report(build_folder)
    kit_csv(folder / "models" / "reference.tt.csv")
    records(sky130, skip=("fit", "nor3_1"))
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
    fails(sky130, r"reference\.tt\.csv line 7: own_ps is not a number")
