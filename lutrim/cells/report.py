"""The cells report: fit against ref, a point run again, tt against the kit, grids, coverage."""
import csv
import math
from decimal import Decimal, InvalidOperation
from pathlib import Path
from string import Template

import numpy as np

from lutrim import paths
from lutrim.cells import grid, liberty, netlists
from lutrim.cells.char import TABLES, record_file
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.files import Outputs, digest, made_by, read_json
from lutrim.kits import adapter
from lutrim.ngspice import Job, run_jobs

DECK = ROOT / "decks" / "fit_ref_point.sp"
CORNERS = netlists.CORNERS
QUANTITIES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
CSV_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
FIGURE = "kit_median_error_tt_extracted_pct"

# the point run again with both cards, at the middle of ref's grid
POINT_CELL, POINT_ARC = "buf_1", "A_positive_unate"

# the kit's thresholds, as shares of the supply
DELAY_LEVEL, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8

# The csv prints its times to about six digits, so sign-off's median can only be matched
# within the rounding of the entries. This margin is added on both sides of that range.
MEDIAN_MARGIN = 1e-6

START_NS = 0.1
STEP_PS = 1.0


# where the inputs are

def signoff_folder(config):
    return paths.build(config.kit).parent / "signoff" / Path(netlists.CONFIGURATION).stem


def libs_folder(config):
    return ROOT / "libs" / config.kit


def short(name):
    return name.split("__", 1)[-1]


# records

def check_centre(entry, where):
    table = liberty.field(entry, "table", where)
    if table not in TABLES:
        raise DataError(f"{where} names table {table!r}")
    for key in ("transition", "load", "ngspice_ns", "interpolated_ns", "error_ps"):
        liberty.real(liberty.field(entry, key, where), f"{where} {key}")
    pct = liberty.field(entry, "error_pct", where)
    if isinstance(pct, bool) or not isinstance(pct, (int, float)) or math.isnan(pct):
        raise DataError(f"{where} error_pct is not a number: {pct!r}")


def check_arc(arc, where):
    if not isinstance(liberty.field(arc, "pin", where), str):
        raise DataError(f"{where} pin is not text")
    if liberty.field(arc, "sense", where) not in liberty.SENSES:
        raise DataError(f"{where} has sense {arc['sense']!r}")
    if not isinstance(liberty.field(arc, "status", where), str):
        raise DataError(f"{where} status is not text")
    index_1 = liberty.index(liberty.field(arc, "index_1", where), f"{where} index_1")
    index_2 = liberty.index(liberty.field(arc, "index_2", where), f"{where} index_2")
    tables = liberty.field(arc, "tables", where)
    for key in TABLES:
        liberty.table(liberty.field(tables, key, f"{where} tables"),
                      (len(index_1), len(index_2)), f"{where} {key}")
    rounds = liberty.sequence(liberty.field(arc, "rounds", where), f"{where} rounds")
    if not rounds:
        raise DataError(f"{where} has no rounds")
    for number, entry in enumerate(rounds, start=1):
        place = f"{where} round {number}"
        points = liberty.sequence(liberty.field(entry, "points", place), f"{place} points")
        if len(points) != 2 or not all(isinstance(p, int) and p >= 2 for p in points):
            raise DataError(f"{place} points are {points!r}")
        check_centre(liberty.field(entry, "worst", place), f"{place} worst")
        for added in liberty.sequence(liberty.field(entry, "added", place), f"{place} added"):
            if liberty.field(added, "axis", place) not in ("transition", "load"):
                raise DataError(f"{place} adds a point on axis {added['axis']!r}")
            liberty.real(liberty.field(added, "value", place), f"{place} added value")
            if not isinstance(liberty.field(added, "reason", place), str):
                raise DataError(f"{place} gives a reason that is not text")
    if rounds[-1]["points"] != [len(index_1), len(index_2)]:
        raise DataError(f"{where} last round has {rounds[-1]['points']} points, but the grid "
                        f"is {len(index_1)} by {len(index_2)}")


def check_record(record, corner, cell_name):
    for key in ("cell", "corner", "function", "output", "made_by", "arcs"):
        liberty.field(record, key, "record")
    if record["cell"] != cell_name or record["corner"] != corner:
        raise DataError(f"is for {record['cell']} at {record['corner']}, not {cell_name} "
                        f"at {corner}")
    for key in ("command", "commit"):
        if not isinstance(liberty.field(record["made_by"], key, "made_by"), str):
            raise DataError(f"made_by {key} is not text")
    arcs = record["arcs"]
    if not isinstance(arcs, dict) or not arcs:
        raise DataError("has no arcs")
    for name, arc in arcs.items():
        check_arc(arc, f"arc {name}")
    if "left_out" in record:
        left = record["left_out"]
        missed = liberty.sequence(liberty.field(left, "arcs", "left_out"), "left_out arcs")
        unknown = [name for name in missed if name not in arcs]
        if not missed or unknown:
            raise DataError(f"left_out names arcs {missed!r}")
        check_centre(liberty.field(left, "worst", "left_out"), "left_out worst")
    return record


def read_record(path, corner, cell_name):
    record = read_json(path, "characterisation record",
                       f"; run lutrim char --corner {corner} first")
    try:
        return check_record(record, corner, cell_name)
    except DataError as exc:
        raise DataError(f"characterisation record {path}: {exc}") from None


# fit against ref

def spread(values):
    """Median and worst (largest magnitude, sign kept) of some differences."""
    if not values:
        raise DataError("no differences to summarise")
    return {"median": float(np.median(values)), "worst": max(values, key=abs)}


def differences(ref_arc, fit_arc, tables):
    """fit - ref in ps and in % at every point of ref's grid, fit read by bilinear
    interpolation."""
    in_ps, in_pct = [], []
    for key in tables:
        for i, slew in enumerate(ref_arc["index_1"]):
            for j, load in enumerate(ref_arc["index_2"]):
                ref = ref_arc["tables"][key][i][j]
                fit = grid.bilinear(fit_arc["index_1"], fit_arc["index_2"],
                                    fit_arc["tables"][key], slew, load)
                if ref == 0:
                    raise DataError(f"{key} of ref is zero at ({slew} ns, {load} pF)")
                in_ps.append((fit - ref) * 1e3)
                in_pct.append((fit - ref) / abs(ref) * 100)
    return in_ps, in_pct


def compare(ref_arc, fit_arc):
    found = {}
    for quantity, tables in QUANTITIES.items():
        in_ps, in_pct = differences(ref_arc, fit_arc, tables)
        found[quantity] = {"ps": spread(in_ps), "pct": spread(in_pct),
                           "values": (in_ps, in_pct)}
    return found


def fit_against_ref(records):
    rows = []
    for cell_name in records["ref"]:
        ref, fit = records["ref"][cell_name], records["fit"][cell_name]
        if set(ref["arcs"]) != set(fit["arcs"]):
            raise DataError(f"{cell_name} has other arcs at ref than at fit")
        for name, arc in ref["arcs"].items():
            rows.append({"cell": cell_name, "pin": arc["pin"], "sense": arc["sense"],
                         "left_out": [c for c in ("ref", "fit")
                                      if "left_out" in records[c][cell_name]],
                         **compare(arc, fit["arcs"][name])})
    return rows


# one point run again

def point_job(config, corner, netlist, card, slew, load, sense):
    vdd = config.raw["kit"]["vdd"]
    kit = adapter(config)
    name = netlists.full_name(config, POINT_CELL)
    ports = netlists.ports(netlist.read_text(), name)
    output = config.section("cells")["functions"][POINT_CELL]["output"]
    inputs = [p for p in ports if p not in netlists.SUPPLY_NODES and p != output]
    if len(inputs) != 1:
        raise DataError(f"the direct check takes a cell of one input, and {name} has "
                        f"{', '.join(inputs)}")
    pin = inputs[0].lower()
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    # the settling time of the highest load, which is ample at any other
    stop = START_NS + ramp + max(config.section("cells")["settle_ns"])
    deck = Template(DECK.read_text()).substitute(
        models=kit.model_lines(), temp=kit.temp, cell=name, corner=corner, vdd=vdd,
        pin=pin, start=START_NS,
        end=START_NS + ramp, ports=" ".join(netlists.SUPPLY_NODES.get(p, p.lower()) for p in ports),
        output=output.lower(), load=load)
    edge = "rise" if sense == "positive_unate" else "fall"
    final = vdd if edge == "rise" else 0.0
    out = output.lower()
    half, low, high = DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)

    def block(index, values):
        return [f"tran {STEP_PS / 10!r}p {stop!r}n 0 {STEP_PS!r}p",
                f"meas tran delay trig v({pin}) val={half!r} rise=1 "
                f"targ v({out}) val={half!r} {edge}=1",
                f"meas tran slew trig v({out}) val={first!r} {edge}=1 "
                f"targ v({out}) val={last!r} {edge}=1",
                f"meas tran settled find v({out}) at={stop - 0.01!r}n",
                f"print delay slew settled > s{index}_point.txt",
                "destroy all"]

    def read(folder, index, values):
        return read_point(Path(folder) / f"s{index}_point.txt", final, vdd)

    return Job(deck, [], [{"slew": slew, "load": load}], kit.spiceinit(),
               f"{name} {corner} point",
               {"card": card, "netlist": netlist}, block=block, read=read)


def read_point(path, final, vdd):
    """Delay and slew (ps) of the direct run. A measure that failed is an error."""
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            found[key.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path.name}: unparsed line {line!r}") from None
    for key in ("delay", "slew", "settled"):
        if key not in found or not math.isfinite(found[key]):
            raise ValueError(f"{path.name} has no {key}, so that measure failed")
    if abs(found["settled"] - final) > 0.01 * vdd:
        raise ValueError(f"{path.name}: the output stood at {found['settled']:.3f} V at the "
                         f"end, not {final} V")
    return {"delay": found["delay"] * 1e12, "slew": found["slew"] * 1e12}


def direct_check(config, records):
    name = netlists.full_name(config, POINT_CELL)
    arcs = {corner: records[corner][name]["arcs"].get(POINT_ARC) for corner in ("ref", "fit")}
    if None in arcs.values():
        raise DataError(f"the records of {name} have no arc {POINT_ARC}")
    ref_arc = arcs["ref"]
    i, j = len(ref_arc["index_1"]) // 2, len(ref_arc["index_2"]) // 2
    slew, load = ref_arc["index_1"][i], ref_arc["index_2"][j]
    edge = "rise" if ref_arc["sense"] == "positive_unate" else "fall"
    cards = {"ref": paths.reference(config.kit) / "ref.spice",
             "fit": paths.cards(config.kit) / "fit.spice"}
    jobs, folders = [], []
    for corner in ("ref", "fit"):
        netlist = netlists.netlist(config, corner, POINT_CELL)
        for path, hint in ((netlist, "lutrim netlists"),
                           (cards[corner], f"lutrim char --corner {corner}")):
            if not path.is_file():
                raise DataError(f"{path} is missing; run {hint} first")
        jobs.append(point_job(config, corner, netlist, cards[corner], slew, load,
                              ref_arc["sense"]))
        folders.append(paths.runs(config.kit, "fit_ref_point") / corner)
    results = run_jobs(jobs, folders)

    found = {"cell": name, "pin": ref_arc["pin"], "edge": edge, "slew": slew, "load": load,
             "folder": paths.runs(config.kit, "fit_ref_point"), "rows": {}}
    for corner, result in zip(("ref", "fit"), results):
        arc = arcs[corner]
        tables = {}
        for quantity, key in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
            tables[quantity] = grid.bilinear(arc["index_1"], arc["index_2"], arc["tables"][key],
                                             slew, load) * 1e3
        found["rows"][corner] = {"run": result[0], "table": tables,
                                 "on_grid": slew in arc["index_1"] and load in arc["index_2"]}
    return found


# tt against the kit

def half_unit(text):
    return 0.5 * 10.0 ** Decimal(text).as_tuple().exponent


def read_kit_csv(path):
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DataError(f"sign-off comparison {path} is missing; run signoff run "
                        f"{netlists.CONFIGURATION} first") from None
    rows = []
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != CSV_HEADER:
            raise DataError(f"{path}: the header is {header}, not {CSV_HEADER}")
        for fields in reader:
            if not fields:
                continue
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(CSV_HEADER):
                raise DataError(f"{where} has {len(fields)} fields, not {len(CSV_HEADER)}")
            row = dict(zip(CSV_HEADER, fields))
            for key in ("own_ps", "kit_ps"):
                try:
                    value = float(row[key])
                    half = half_unit(row[key])
                except (ValueError, InvalidOperation):
                    raise DataError(f"{where}: {key} is not a number: {row[key]!r}") from None
                if not math.isfinite(value):
                    raise DataError(f"{where}: {key} is {value}")
                row[key], row[f"{key}_half"] = value, half
            if abs(row["kit_ps"]) <= row["kit_ps_half"]:
                raise DataError(f"{where}: kit_ps is zero to its printed digits")
            rows.append(row)
    if not rows:
        raise DataError(f"{path} holds no rows")
    return rows


def kit_error(own, kit):
    return abs(own - kit) / abs(kit) * 100


def error_range(row):
    """The lowest and highest error that the printed digits of a row allow."""
    ratios = [own / kit
              for own in (row["own_ps"] - row["own_ps_half"], row["own_ps"] + row["own_ps_half"])
              for kit in (row["kit_ps"] - row["kit_ps_half"], row["kit_ps"] + row["kit_ps_half"])]
    errors = [abs(ratio - 1) * 100 for ratio in ratios]
    low = 0.0 if min(ratios) <= 1 <= max(ratios) else min(errors)
    return low, max(errors)


def kit_summary(rows):
    errors = [kit_error(row["own_ps"], row["kit_ps"]) for row in rows]
    ranges = [error_range(row) for row in rows]
    cells = {}
    for row, error in zip(rows, errors):
        cells.setdefault(row["cell"], []).append((error, row))
    per_cell = {}
    for cell_name, entries in cells.items():
        worst, where = max(entries, key=lambda entry: entry[0])
        per_cell[cell_name] = {"entries": len(entries),
                               "median": float(np.median([e for e, _ in entries])),
                               "worst": worst, "where": where}
    return {"pooled": float(np.median(errors)), "entries": len(errors),
            "low": float(np.median([low for low, _ in ranges])),
            "high": float(np.median([high for _, high in ranges])),
            "cells": per_cell, "negative": [row for row in rows if row["kit_ps"] < 0]}


def check_figure(summary, figure, path):
    if not summary["low"] - MEDIAN_MARGIN <= figure <= summary["high"] + MEDIAN_MARGIN:
        raise DataError(f"{path}: the pooled median of |own - kit| / |kit| is "
                        f"{summary['pooled']:.6f}% ({summary['low']:.6f} to "
                        f"{summary['high']:.6f} at its printed digits), but sign-off's "
                        f"{FIGURE} is {figure:.6f}, so the two definitions differ")


def read_signoff(folder):
    path = folder / "report.json"
    report = read_json(path, "sign-off report", f"; run signoff run {netlists.CONFIGURATION} "
                                                f"first")
    where = f"sign-off report {path}"
    figures = liberty.field(report, "figures", where)
    figure = liberty.real(liberty.field(figures, FIGURE, f"{where} figures"),
                          f"{where} {FIGURE}")
    checks = liberty.field(report, "checks", where)
    items = liberty.sequence(
        liberty.field(liberty.field(checks, "reference", f"{where} checks"), "items",
                      f"{where} reference check"), f"{where} reference items")
    if not items:
        raise DataError(f"{where} reference check has no items")
    text = liberty.field(items[0], "text", f"{where} reference item")
    arcs = liberty.sequence(
        liberty.field(liberty.field(checks, "arcs", f"{where} checks"), "items",
                      f"{where} arcs check"), f"{where} arcs items")
    compared = []
    for item in arcs:
        name = liberty.field(item, "name", f"{where} arcs item")
        if "table_ps" not in item:
            continue
        place = f"{where} arcs item {name}"
        parts = str(name).split("/")
        if len(parts) < 5:
            raise DataError(f"{place} is not named cell/corner/kind/arc/edge")
        table = liberty.real(item["table_ps"], f"{place} table_ps")
        runs = [liberty.real(v, f"{place} ngspice_ps")
                for v in liberty.sequence(liberty.field(item, "ngspice_ps", place),
                                          f"{place} ngspice_ps")]
        if not runs:
            raise DataError(f"{place} has no ngspice_ps")
        compared.append({"name": name, "corner": parts[1], "kind": parts[2],
                         "status": item.get("status"), "table": table, "ngspice": runs})
    return {"path": path, "figure": figure, "text": text, "verdict": report.get("verdict"),
            "arcs": compared, "inputs": report.get("inputs")}


def signoff_arcs(items):
    """Per corner, the delay items of sign-off's arcs check, the table against the slowest
    of its ngspice runs."""
    found = {}
    for item in items:
        entry = found.setdefault(item["corner"], {"items": 0, "passed": 0, "delays": 0,
                                                  "worst": None})
        entry["items"] += 1
        entry["passed"] += item["status"] == "pass"
        if item["kind"] != "delay":
            continue
        entry["delays"] += 1
        slowest = max(item["ngspice"])
        off = (item["table"] - slowest, (item["table"] - slowest) / slowest * 100, item["name"])
        if entry["worst"] is None or abs(off[0]) > abs(entry["worst"][0]):
            entry["worst"] = off
    return found


# libraries

def read_libs(folder, corner):
    paths_found = sorted((folder / corner).glob("*.lib"))
    if not paths_found:
        raise DataError(f"no Liberty files in {folder / corner}")
    return {path: liberty.read(path) for path in paths_found}


def check_libs(libs, records, corner, folder):
    """The committed libraries must hold the tables of the records, or the report would
    mix two runs."""
    written = {}
    for path, library in libs.items():
        for cell in library["cells"]:
            record = records[corner].get(cell["name"])
            if record is None:
                raise DataError(f"{path} holds {cell['name']}, which has no record")
            if "left_out" in record:
                raise DataError(f"{path} holds {cell['name']}, which its record leaves out")
            arcs = {(a["pin"], a["sense"]): a for a in record["arcs"].values()}
            timing = [arc for pin in cell["outputs"].values() for arc in pin["timing"]]
            if len(timing) != len(arcs):
                raise DataError(f"{path}: {cell['name']} has {len(timing)} arcs, its record "
                                f"{len(arcs)}")
            for arc in timing:
                kept = arcs.get((arc["related_pin"], arc["timing_sense"]))
                if kept is None or not same_tables(arc, kept):
                    raise DataError(f"{path}: {cell['name']} from {arc['related_pin']} does "
                                    f"not hold the tables of its record; the two come from "
                                    f"different runs")
            written[cell["name"]] = {"arcs": len(timing), "header": library["header"]}
    for name, record in records[corner].items():
        if "left_out" not in record and name not in written:
            raise DataError(f"the record of {name} at {corner} passed, but no library in "
                            f"{folder / corner} holds it")
    return written


def check_signoff_inputs(signoff, libs, folder):
    """Sign-off must have judged the committed libraries as they are now. It names them
    from the top of the project, as libs/KIT/CORNER/CELL.lib."""
    recorded = signoff["inputs"]
    where = f"sign-off report {signoff['path']}"
    if not isinstance(recorded, dict):
        raise DataError(f"{where} lists no inputs")
    found = {}
    for corner in CORNERS:
        for path in libs[corner]:
            found[path.relative_to(folder.parent.parent).as_posix()] = digest(path)
    # the rebuilt check's fresh libraries under build/ are inputs too, and are not judged here
    judged = {key: value for key, value in recorded.items()
              if key.endswith(".lib") and key.startswith("libs/")}
    if judged != found:
        changed = sorted(set(judged) ^ set(found)
                         | {key for key in judged if key in found and judged[key] != found[key]})
        named = ", ".join(changed[:3]) + (f" and {len(changed) - 3} more" if len(changed) > 3
                                          else "")
        raise DataError(f"{where} was made from other libraries ({named}); run signoff run "
                        f"{netlists.CONFIGURATION} again")


def same_tables(arc, kept):
    pairs = [(arc["index_1"], kept["index_1"]), (arc["index_2"], kept["index_2"])]
    pairs += [(arc[key], kept["tables"][key]) for key in TABLES]
    for first, second in pairs:
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape or not np.allclose(first, second, rtol=1e-8, atol=0):
            return False
    return True


# reading everything

def read_inputs(config):
    """Every input, checked before anything is written."""
    folder = signoff_folder(config)
    signoff = read_signoff(folder)
    csv_path = folder / "models" / "reference.tt.csv"
    kit_rows = read_kit_csv(csv_path)
    summary = kit_summary(kit_rows)
    check_figure(summary, signoff["figure"], csv_path)
    names = [netlists.full_name(config, cell) for cell in netlists.cell_names(config)]
    records = {corner: {name: read_record(record_file(config, corner, short(name)), corner,
                                          name) for name in names}
               for corner in CORNERS}
    libs, written = {}, {}
    for corner in CORNERS:
        libs[corner] = read_libs(libs_folder(config), corner)
        written[corner] = check_libs(libs[corner], records, corner, libs_folder(config))
    check_signoff_inputs(signoff, libs, libs_folder(config))
    return {"signoff": signoff, "csv": csv_path, "kit": summary, "records": records,
            "libs": libs, "written": written}


# rendering

def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return "\n".join(out)


def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def runs_of(records):
    stamps = dict.fromkeys((r["made_by"]["command"], r["made_by"]["commit"]) for r in records)
    return "; ".join(f"`{command}` at commit {commit}" for command, commit in stamps)


def fit_section(rows, records):
    tables = []
    for quantity in QUANTITIES:
        body = []
        pooled_ps, pooled_pct = [], []
        for row in rows:
            found = row[quantity]
            pooled_ps += found["values"][0]
            pooled_pct += found["values"][1]
            note = f"left out at {' and '.join(row['left_out'])}" if row["left_out"] else ""
            body.append([short(row["cell"]), row["pin"], row["sense"],
                         signed(found["pct"]["median"]), signed(found["pct"]["worst"]),
                         signed(found["ps"]["median"]), signed(found["ps"]["worst"]), note])
        pct, ps = spread(pooled_pct), spread(pooled_ps)
        body.append(["all", "", "", signed(pct["median"]), signed(pct["worst"]),
                     signed(ps["median"]), signed(ps["worst"]), ""])
        tables.append(table(["cell", "pin", "sense", "median (%)", "worst (%)", "median (ps)",
                             "worst (ps)", "library"], body))

    arcs = [arc for record in records["ref"].values() for arc in record["arcs"].values()]
    points = sum(len(arc["index_1"]) * len(arc["index_2"]) for arc in arcs)
    negative = sum(value <= 0 for arc in arcs for key in QUANTITIES["delay"]
                   for row in arc["tables"][key] for value in row)
    near_zero = ""
    if negative:
        near_zero = (f"\n\nNote that {negative} of the ref delays are zero or negative (slow "
                     f"input ramps into light loads). A percentage of such a value says "
                     f"little, so the ps columns are the ones to read there.")
    return f"""## Fit against ref

The fit corner is compared with the ref corner at every point of ref's grids, {points} points
over all arcs, each with a rising and a falling edge. The two corners grew their grids
apart, so the fit tables are read at ref's points by bilinear interpolation, as a timer
reads them, while the ref values are exact. The median is that of the signed difference
fit - ref, and the worst is the difference of largest magnitude, with its sign. Percentages
are of the ref value. Cells left out of a library are compared all the same from their
records.{near_zero}

The numbers come from the records of {runs_of(records['ref'].values())} (ref) and
{runs_of(records['fit'].values())} (fit).

Delay (cell_rise and cell_fall together):

{tables[0]}

Slew (rise_transition and fall_transition together):

{tables[1]}
"""


def point_section(found, signoff, records, run):
    rows = []
    for corner in ("ref", "fit"):
        entry = found["rows"][corner]
        rows.append([corner, f"{entry['run']['delay']:.2f}", f"{entry['table']['delay']:.2f}",
                     f"{entry['run']['slew']:.2f}", f"{entry['table']['slew']:.2f}"])
    ref, fit = found["rows"]["ref"], found["rows"]["fit"]
    rows.append(["fit - ref", signed(fit["run"]["delay"] - ref["run"]["delay"]),
                 signed(fit["table"]["delay"] - ref["table"]["delay"]),
                 signed(fit["run"]["slew"] - ref["run"]["slew"]),
                 signed(fit["table"]["slew"] - ref["table"]["slew"])])
    edge = found["edge"]
    result = table(["corner", "delay, run (ps)", f"cell_{edge}, table (ps)", "slew, run (ps)",
                    f"{edge}_transition, table (ps)"], rows)
    fit_read = ("lies on fit's grid too, so both table values are exact" if fit["on_grid"] else
                "is not on fit's grid, so the fit table value is interpolated")

    arcs = signoff_arcs(signoff["arcs"])
    arc_rows = []
    for corner in CORNERS:
        entry = arcs.get(corner)
        if entry is None:
            arc_rows.append([corner, 0, 0, 0, "", ""])
            continue
        worst = entry["worst"]
        arc_rows.append([corner, entry["items"], entry["passed"], entry["delays"],
                         f"{signed(worst[0])} ({signed(worst[1])}%)" if worst else "",
                         worst[2] if worst else ""])
    return f"""## One point run again

We ran {short(found['cell'])} again with each card at the middle point of ref's grid, input
{found['pin']} rising with a {found['slew']:g} ns transition into a {found['load']:g} pF load.
The deck is our own (`decks/fit_ref_point.sp`). It loads the kit's library at tt, the card
and the corner's netlist, drives a straight ramp and takes delay and slew with `meas` at the
kit's thresholds, with a largest time step of {STEP_PS:g} ps. The point {fit_read}.

The runs were made by `{run['command']}` at commit {run['commit']}, in
`{found['folder']}`. The table values are from the records of
{runs_of(records['ref'].values())} (ref) and {runs_of(records['fit'].values())} (fit).

{result}

Sign-off's arcs check (`{signoff['path']}`) also simulated points of the committed libraries
at every corner. For its delay items we compare the table with the slowest of its ngspice
runs over the side states, because that is the state our tables keep. Points named
"between" lie off the grid, so their difference includes the interpolation error.

{table(["corner", "table items", "passed", "delay items", "largest table - ngspice (ps)",
        "at item"], arc_rows)}
"""


def kit_section(summary, signoff, csv_path, libs):
    rows = []
    for cell_name, entry in summary["cells"].items():
        where = entry["where"]
        rows.append([short(cell_name), entry["entries"], f"{entry['median']:.2f}",
                     f"{entry['worst']:.2f}",
                     f"{where['arc']} {where['table']} ({where['index']})"])
    headers = sorted({library["header"] for library in libs["tt"].values()})
    negative = ""
    if summary["negative"]:
        places = ", ".join(f"{short(row['cell'])} {row['arc']} {row['table']} ({row['index']})"
                           for row in summary["negative"])
        count = len(summary["negative"])
        negative = (f"\n\nThe kit's tables read at our points give a negative value at "
                    f"{count} {'entry' if count == 1 else 'entries'} ({places}). The error "
                    f"there is taken against the magnitude of the kit's value.")
    return f"""## tt against the kit's tables

Sign-off compared our tt tables, at their own grid points, with the kit's Liberty read at
those points. It ran as `signoff run {netlists.CONFIGURATION}` on the committed tt
libraries, whose header reads "{'"; "'.join(headers)}", and its report is
`{signoff['path']}` (verdict {signoff['verdict']}). Its figure {FIGURE} is
{signoff['figure']:.4f}%, and its reference item reads "{signoff['text']}".

From `{csv_path}` we take the error of every entry as |own - kit| / |kit|. The pooled
median is {summary['pooled']:.4f}% over {summary['entries']} entries. The csv prints about six
digits, so its rounding allows a median from {summary['low']:.4f}% to {summary['high']:.4f}%,
and sign-off's figure lies in that range (to {MEDIAN_MARGIN:g}). Had it not, no report would
be written, because the two would then measure different things.

{table(["cell", "entries", "median (%)", "worst (%)", "worst at"], rows)}{negative}
"""


def growth_section(records):
    grids, added, left = [], [], []
    for corner in CORNERS:
        for cell_name, record in records[corner].items():
            for arc in record["arcs"].values():
                grids.append([corner, short(cell_name), arc["pin"], arc["sense"],
                              f"{len(arc['index_1'])} x {len(arc['index_2'])}",
                              len(arc["rounds"]), arc["status"]])
                for number, entry in enumerate(arc["rounds"], start=1):
                    for point in entry["added"]:
                        added.append([corner, short(cell_name), arc["pin"], arc["sense"],
                                      number, point["axis"], f"{point['value']:g}",
                                      point["reason"]])
            if "left_out" in record:
                worst = record["left_out"]["worst"]
                left.append([corner, short(cell_name), ", ".join(record["left_out"]["arcs"]),
                             worst["table"], f"{worst['transition']:g}", f"{worst['load']:g}",
                             f"{worst['ngspice_ns'] * 1e3:.2f}",
                             f"{worst['interpolated_ns'] * 1e3:.2f}",
                             signed(worst["error_ps"]), signed(worst["error_pct"], 1)])
    stamps = runs_of([r for corner in CORNERS for r in records[corner].values()])
    if left:
        left_text = ("These arcs still missed their check with both axes full, so their cells "
                     "were left out of that corner's library. The worst remaining centre of "
                     "each:\n\n"
                     + table(["corner", "cell", "arcs", "table", "transition (ns)", "load (pF)",
                              "ngspice (ps)", "interpolated (ps)", "error (ps)", "error (%)"],
                             left))
    else:
        left_text = "Every arc passed its centre check."
    return f"""## Grid growth

Each round simulates the grid and the centres of its cells, and the grid below is that of
the last round. The numbers come from the records of {stamps}.

{table(["corner", "cell", "pin", "sense", "grid", "rounds", "status"], grids)}

The points added, each with the centre that called for it:

{table(["corner", "cell", "pin", "sense", "round", "axis", "value", "reason"], added)}

{left_text}
"""


def coverage_section(config, written, records, libs):
    rows = []
    for corner in CORNERS:
        left = [f"{short(name)} ({record['left_out']['worst']['table']} off by "
                f"{signed(record['left_out']['worst']['error_ps'])} ps, "
                f"{signed(record['left_out']['worst']['error_pct'], 1)}%)"
                for name, record in records[corner].items() if "left_out" in record]
        cells = written[corner]
        rows.append([corner, len(cells), sum(entry["arcs"] for entry in cells.values()),
                     ", ".join(short(name) for name in cells), "; ".join(left)])
    headers = "; ".join(f'"{header}"' for header in
                        sorted({library["header"] for corner in CORNERS
                                for library in libs[corner].values()}))
    return f"""## Coverage

A cell is written to a corner's library when every one of its arcs passed the centre check,
and a cell left out is named with the worst centre of the arc that missed. The committed
libraries in `libs/{config.kit}` were read, and their headers read {headers}.

{table(["corner", "cells written", "arcs written", "cells", "left out"], rows)}
"""


def render(config, inputs, point):
    settings = config.section("cells")
    run = made_by()
    records = inputs["records"]
    start, most = settings["start_points"], settings["most_points"]
    return f"""# SKY130 cells: characterisation at tt, ref and fit

Made by `{run['command']}` at commit {run['commit']}.

We characterise {len(records['tt'])} {settings['library']} cells with ngspice at three
corners. The tt corner runs the kit's own devices, ref runs the hidden reference card, and
fit runs the card written from the committed `reports/{config.kit}_fit.json`. Delay is
measured from 50% of the input to 50% of the output, and slew is the 20-80% time of the
output. The input is a straight ramp whose 20-80% time is the table's transition. Where the
side inputs can hold several states, the slowest state at each point is kept. Every arc
starts on a {start}x{start} geometric grid over the kit's index range, and an interval is
split at its geometric midpoint wherever our centre check finds the interpolated value off
by more than {settings['check_pct']:g}% and by more than {settings['check_ps']:g} ps, up to
{most} points an axis.

{fit_section(fit_against_ref(records), records)}
{point_section(point, inputs['signoff'], records, run)}
{kit_section(inputs['kit'], inputs['signoff'], inputs['csv'], inputs['libs'])}
{growth_section(records)}
{coverage_section(config, inputs['written'], records, inputs['libs'])}"""


def write(config):
    """build/KIT/cells.md, from the records, the committed libraries and sign-off's run."""
    inputs = read_inputs(config)
    point = direct_check(config, inputs["records"])
    text = render(config, inputs, point)
    path = paths.build(config.kit) / "cells.md"
    with Outputs() as outputs:
        outputs.write_text(path, text)
    return path
