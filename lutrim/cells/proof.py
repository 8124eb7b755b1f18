"""The timing proof of one corner: the chain in OpenSTA against its ngspice replay,
the launch flop's senses into the largest load of its table, and the ring oscillator
against its Liberty estimate."""
import json
import math
import re
import shutil
import tempfile
import time
from pathlib import Path

from lutrim import paths
from lutrim.cells import grid, liberty, netlists, replay, ring, sta
from lutrim.cells.char import card_digest, card_file
from lutrim.config import ROOT
from lutrim.errors import DataError, LutrimError
from lutrim.files import Outputs, made_by, read_json, swap_in
from lutrim.kits import adapter
from lutrim.ngspice import hold, run_jobs, workers

DESIGN = ROOT / "designs" / "chain.v"
PATH_TCL = ROOT / "tcl" / "path.tcl"
SDF_TCL = ROOT / "tcl" / "sdf.tcl"
SENSES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
GERUND = {"rise": "rising", "fall": "falling"}
RING_CELL = "clkinv_4"
TOOLS = {"sta": "sta (OpenSTA)", "ngspice": "ngspice"}

# report_dcalc prints six decimals, so its slew and load are rounded by 5e-7; our own
# interpolation there lands within this (ns) of its table value
TABLE_NS = 1e-5
# the path report's delays and slews against report_dcalc's, both printed to six decimals
STAGE_NS = 2e-6
# the path read back from the SDF's six decimals
SDF_NS = 1e-5
# the replay's clock slew against the slew OpenSTA gives the clock pin (ns)
CLOCK_SLEW_NS = 5e-5
# Each sense of the launch flop's CLK to Q into the largest load of its table must lie
# nearer its own table entry than the other sense's by this share of its own entry.
SENSE_GAP = 0.02


def folder(config, corner):
    return paths.build(config.kit) / "paths" / corner


def record_file(config, corner):
    return folder(config, corner) / "record.json"


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def libraries(config, corner, where=None):
    """The corner's own committed libraries, and no other, or those of a folder."""
    where = Path(where) if where is not None else ROOT / "libs" / config.kit / corner
    found = sorted(where.glob("*.lib"))
    if not found:
        raise DataError(f"no libraries in {shown(where)}; run make libs")
    return found


def design_cells(config, design=DESIGN):
    """The short names of the cells that the design instantiates."""
    prefix = netlists.full_name(config, "")
    found = re.findall(rf"^\s*{re.escape(prefix)}(\w+)\s+\w+\s*\(", design.read_text(), re.M)
    if not found:
        raise DataError(f"{design} instantiates none of our cells")
    return netlists.cell_names(config, sorted(set(found)))


def port_lines(config, corner, cells):
    """The cells' port lines alone, which is all write_path_spice can take: with the
    kit's SPICE it reads words of the lines after an instance as subcircuit names and
    stops with error 1605."""
    lines = []
    for cell in cells:
        name = netlists.full_name(config, cell)
        ports = netlists.read_ports(netlists.netlist(config, corner, cell), name)
        lines += [f".subckt {name} {' '.join(ports)}", ".ends", ""]
    return "\n".join(lines)


# inputs, checked before anything is written


def read_libraries(found):
    """Every library read by our own reader, which names the file and the entry of a
    garbled table that OpenSTA would take in silence or report as something else."""
    return {path: liberty.read(path) for path in found}


def cells_of(read):
    """Every cell of the libraries by name, as (library name, cell). OpenSTA would
    time a cell of two files with the last one read."""
    cells, owners = {}, {}
    for path, library in read.items():
        for cell in library["cells"]:
            name = cell["name"]
            if name in owners:
                raise DataError(f"cell {name} is defined twice, in {shown(owners[name])} and "
                                f"{shown(path)}")
            owners[name] = path
            cells[name] = (library["name"], cell)
    return cells


def library_data(paths_found):
    return cells_of(read_libraries(paths_found))


def check_cards(read, digest, corner):
    """Every library must name the card that the corner replays with."""
    unnamed = [path for path, library in read.items() if library.get("card") is None]
    if unnamed:
        raise DataError(f"{shown(unnamed[0])} names no card, because it was made before "
                        f"libraries named their card ({len(unnamed)} of {len(read)} "
                        f"libraries); run make libs")
    other = [(path, library["card"]) for path, library in read.items()
             if library["card"] != digest]
    if other:
        path, card = other[0]
        raise DataError(f"{shown(path)} was made with card {card}, while the {corner} corner "
                        f"replays with card {digest} ({len(other)} of {len(read)} libraries "
                        f"differ); run make libs")


def inputs(config, corner, where=None):
    """The tools, libraries, card and netlists of a proof, each checked before the
    proof touches its folder."""
    for tool, name in TOOLS.items():
        if shutil.which(tool) is None:
            raise LutrimError(f"{name} is not on PATH, and the timing proof runs it")

    libs = libraries(config, corner, where)
    read = read_libraries(libs)
    cells = cells_of(read)
    design = design_cells(config)
    needed = list(dict.fromkeys(design + [RING_CELL]))
    for cell in needed:
        name = netlists.full_name(config, cell)
        if name not in cells:
            raise DataError(f"{shown(libs[0].parent)} holds no library of {name}, which the "
                            f"timing proof times; run make libs")
    digest = card_digest(config, corner)
    check_cards(read, digest, corner)

    for cell in needed:
        try:
            netlists.read_ports(netlists.netlist(config, corner, cell),
                                netlists.full_name(config, cell))
        except DataError as error:
            raise DataError(f"{error}; run lutrim netlists") from None
    return {"libs": libs, "cells": cells, "design": design, "digest": digest,
            "card": card_file(config, corner)}


# our tables against OpenSTA's


def check_tables(arcs, cells, corner):
    """Every delay and slew that report_dcalc gives, against our own bilinear
    interpolation of the corner's tables at its slew and load. A session that timed
    with another library's tables fails here."""
    checked = []
    for from_pin, to_pin, arc in arcs:
        if arc.cell not in cells:
            raise DataError(f"report_dcalc of {from_pin} to {to_pin} names cell {arc.cell}, "
                            f"which the {corner} libraries do not hold")
        library, cell = cells[arc.cell]
        if arc.library != library:
            raise DataError(f"report_dcalc of {from_pin} to {to_pin} names library "
                            f"{arc.library}, not {library}")
        group = liberty.default_group(cell, arc.from_pin, arc.to_pin, library)
        for edge in arc.edges.values():
            for kind, table, value in (("delay", f"cell_{edge.to_edge}", edge.table_delay),
                                       ("slew", f"{edge.to_edge}_transition", edge.table_slew)):
                if table not in group:
                    raise DataError(f"{library}: no {table} from {arc.from_pin}")
                ours = grid.bilinear(group["index_1"], group["index_2"], group[table],
                                     edge.transition, edge.load)
                if abs(ours - value) > TABLE_NS:
                    raise DataError(
                        f"report_dcalc gives {table} of {from_pin} to {to_pin} as {value:.6f} "
                        f"ns at {edge.transition:g} ns and {edge.load:g} pF, where our "
                        f"{library} table reads {ours:.6f} ns: OpenSTA timed with other tables")
                checked.append({"from": from_pin, "to": to_pin, "edge": edge.to_edge,
                                "kind": kind, "opensta_ns": value, "ours_ns": ours})
    return checked


def stage_arcs(report, arcs):
    """Each driver pin of a reported path with the report_dcalc edge that drives it.
    The path's own delays, slews and loads must be that edge's."""
    by_pin = {to_pin: (from_pin, arc) for from_pin, to_pin, arc in arcs}
    found = []
    previous = report.pins[0]
    for stage in report.pins[1:-1]:
        if stage.pin not in by_pin:
            raise DataError(f"no report_dcalc of the arc that drives {stage.pin}")
        from_pin, arc = by_pin[stage.pin]
        edge = arc.edges.get(stage.edge)
        if edge is None:
            raise DataError(f"report_dcalc of {from_pin} to {stage.pin} has no {stage.edge} edge")
        for what, path_value, dcalc_value in (("delay", stage.delay, edge.delay),
                                              ("slew", stage.slew, edge.slew),
                                              ("input slew", previous.slew, edge.transition)):
            if abs(path_value - dcalc_value) > STAGE_NS:
                raise DataError(f"the path report's {what} at {stage.pin} ({path_value}) is "
                                f"not report_dcalc's ({dcalc_value})")
        found.append({"from": from_pin, "to": stage.pin, "edge": stage.edge,
                      "transition_ns": edge.transition, "load_pf": edge.load,
                      "opensta_ns": edge.delay, "opensta_slew_ns": edge.slew})
        previous = stage
    return found


def check_sdf(sdf, reports, corner):
    """Each sense's arrival from the read-back SDF (ns) against the libraries' path."""
    for sense in SENSES:
        if abs(sdf[sense] - reports[sense].arrival) > SDF_NS:
            raise DataError(f"{corner}: the path with Q {sense} arrives at {sdf[sense]} ns "
                            f"from the SDF and at {reports[sense].arrival} ns from the "
                            f"libraries")


def check_clock_slew(replayed, launch_arc, corner):
    """Each replay's measured clock slew against the one report_dcalc uses for CLK to Q."""
    for sense in SENSES:
        used = launch_arc.edges[sense].transition
        if abs(replayed[sense]["clock_slew"] - used) > CLOCK_SLEW_NS:
            raise DataError(f"{corner}: the Q {sense} replay's clock slew "
                            f"({replayed[sense]['clock_slew'] * 1e3:.3f} ps) is not the "
                            f"{used * 1e3:.3f} ps that report_dcalc uses for CLK to Q")


# the launch flop's senses


def launch_group(cells, launch_arc):
    """The default group of the launch arc (CLK to Q) in our library."""
    library, cell = cells[launch_arc.cell]
    return liberty.default_group(cell, launch_arc.from_pin, launch_arc.to_pin, library)


def launch_entries(group, slew, load):
    """Our interpolation of each sense's CLK to Q table at a clock slew and load."""
    return {sense: grid.bilinear(group["index_1"], group["index_2"], group[f"cell_{sense}"],
                                 slew, load) for sense in SENSES}


def check_launch(launched, entries, corner):
    """Each sense's CLK to Q from ngspice (ns) must lie nearer its own table entry than
    the other sense's by SENSE_GAP of its own entry. Nearer the other by as much is a
    swapped edge, and anything between cannot tell the senses apart. Gives the figures
    of both senses."""
    found, problems = {}, []
    for sense in SENSES:
        other = OTHER[sense]
        value, own, far = launched[sense], entries[sense], entries[other]
        gap = abs(value - far) - abs(value - own)
        found[sense] = {"ngspice_ns": value, "own_ns": own, "other_ns": far,
                        "gap_pct": gap / own * 100}
        if gap >= SENSE_GAP * own:
            continue
        said = (f"Q {sense} took {ps(value)} ps against {ps(own)} ps for {sense} and "
                f"{ps(far)} ps for {other}")
        spread = abs(far - own)
        if gap <= -SENSE_GAP * own:
            problems.append(f"{said}, nearer the {other} entry by {-gap / own:.1%} of its "
                            f"own: an edge is swapped")
        elif spread < SENSE_GAP * own:
            problems.append(f"{said}, undecided because the table's senses differ by only "
                            f"{spread / own:.2%} at that load, less than the {SENSE_GAP:.0%} "
                            f"the check needs")
        else:
            nearer = sense if gap >= 0 else other
            problems.append(f"{said}, undecided because it lies nearer the {nearer} entry "
                            f"by only {abs(gap) / own:.2%} of its own, less than "
                            f"{SENSE_GAP:.0%}")
    if problems:
        raise DataError(f"{corner}: the launch flop's CLK to Q into the largest load of its "
                        f"table: " + "; ".join(problems))
    return found


def error_pct(estimate, simulated):
    if not simulated > 0:
        raise DataError(f"the ngspice value {simulated!r} is not positive")
    return abs(estimate - simulated) / simulated * 100


# one corner


def run(config, corner, count=None, where=None):
    """The timing proof at one corner, from the corner's committed libraries or those
    in the folder where; writes its record and gives it. The proof is made in a fresh
    folder, which takes the corner's folder's place only when its record is whole, so
    a failed or interrupted proof leaves the last good one as it was."""
    started = time.monotonic()
    kit = adapter(config)
    found = inputs(config, corner, where)
    place = folder(config, corner)
    with hold(place):
        # folders that a killed run left
        for stale in place.parent.glob(f".{corner}.*"):
            shutil.rmtree(stale, ignore_errors=True)

        # a fresh folder beside the corner's, at the same depth, so cache keys hold
        try:
            fresh = Path(tempfile.mkdtemp(prefix=f".{corner}.new-", dir=place.parent))
        except OSError as error:
            raise DataError(f"build folder {place.parent} cannot be written: "
                            f"{error.strerror or error}") from None
        try:
            fresh.chmod(0o755)
            record = prove(config, corner, kit, found, fresh, count, started)
            old = fresh.with_name(fresh.name.replace(".new-", ".old-", 1))
            swap_in(fresh, place, old)
        except BaseException:
            shutil.rmtree(fresh, ignore_errors=True)
            raise
        shutil.rmtree(old, ignore_errors=True)
    print(f"  {corner}: timing proof done ({time.monotonic() - started:.1f} s)", flush=True)
    return record


def prove(config, corner, kit, found, where, count, started):
    """The proof itself, written into the folder where."""
    libs, card = found["libs"], found["card"]
    work = where / "sta"
    work.mkdir()
    subckt = work / "cells.subckt"
    subckt.write_text(port_lines(config, corner, found["design"]))
    (work / "models.sp").write_text("* the export is read for its instance order alone\n")

    # OpenSTA
    sta.run(PATH_TCL, work, libs, DESIGN, {"LUTRIM_SUBCKT": str(subckt.resolve())})
    reports = {sense: sta.read_path(work / f"path_{sense}.rpt") for sense in SENSES}
    arcs = sta.read_arcs(work)
    checked = check_tables(arcs, found["cells"], corner)
    stages = {sense: stage_arcs(reports[sense], arcs) for sense in SENSES}
    print(f"  {corner}: OpenSTA timed the chain, {len(checked)} table values checked "
          f"({time.monotonic() - started:.1f} s)", flush=True)

    # SDF read back in a second session
    sta.run(SDF_TCL, work, libs, DESIGN)
    unannotated = sta.not_annotated(work / "annotated.rpt")
    if unannotated:
        raise DataError(f"{corner}: the SDF left {unannotated} delay arcs unannotated")
    sdf = {sense: sta.read_path(work / f"sdf_{sense}.rpt").arrival for sense in SENSES}
    check_sdf(sdf, reports, corner)

    # ngspice: both replays, the launch flop alone in each sense and the ring, side by side
    plans = {sense: replay.plan(reports[sense], sense) for sense in SENSES}
    exports = {sense: work / f"export_{sense}_1.sp" for sense in SENSES}
    replays = {sense: replay.Replay(config, corner, exports[sense], plans[sense], card)
               for sense in SENSES}
    launch_arc = arcs[0][2]
    group = launch_group(found["cells"], launch_arc)
    load, clock_slew = group["index_2"][-1], reports["rise"].clock_slew
    launches = {sense: replay.Launch(config, corner, exports[sense], plans[sense], load, card)
                for sense in SENSES}
    oscillator = ring.Ring(config, corner, RING_CELL, card)
    ring_libs = [path for path in libs if path.stem == oscillator.name]
    if not ring_libs:
        raise DataError(f"no library of {oscillator.name} in {shown(libs[0].parent)}")
    estimate = ring.estimate(ring_libs[0], oscillator.name, oscillator.pin, oscillator.output)
    jobs = [replays[sense].job(kit) for sense in SENSES]
    jobs += [launches[sense].job(kit) for sense in SENSES]
    jobs.append(oscillator.job(kit, estimate["period"]))
    folders = [where / f"replay_{sense}" for sense in SENSES]
    folders += [where / f"launch_{sense}" for sense in SENSES]
    folders.append(where / "ring")
    results = run_jobs(jobs, folders, count or workers(), paths.cache(), 1)
    replayed = {sense: replays[sense].result(results[k][0]) for k, sense in enumerate(SENSES)}
    launched = {sense: launches[sense].result(results[2 + k][0])
                for k, sense in enumerate(SENSES)}
    simulated = oscillator.result(results[4][0])

    check_clock_slew(replayed, launch_arc, corner)
    check_clock_slew(launched, launch_arc, corner)
    senses = check_launch({sense: launched[sense]["clk_to_q"] for sense in SENSES},
                          launch_entries(group, clock_slew, load), corner)

    record = {"corner": corner, "card": found["digest"], "made_by": made_by(),
              "libraries": [path.name for path in libs],
              "clock_slew_ns": reports["rise"].clock_slew,
              "period_ns": reports["rise"].period, "tables_checked": len(checked),
              "sdf": {"not_annotated": unannotated, **{f"arrival_{s}_ns": sdf[s]
                                                      for s in SENSES}},
              "paths": {}, "ring": {},
              "launch": {"cell": launch_arc.cell, "load_pf": load, "clock_slew_ns": clock_slew,
                         "senses": senses}}
    for sense in SENSES:
        replayed_sense = replayed[sense]
        for stage, delay, slew in zip(stages[sense], replayed_sense["stages"],
                                      replayed_sense["slews"]):
            stage["ngspice_ns"], stage["ngspice_slew_ns"] = delay, slew
        record["paths"][sense] = {
            "opensta_ns": reports[sense].arrival, "ngspice_ns": replayed_sense["path"],
            "error_pct": error_pct(reports[sense].arrival, replayed_sense["path"]),
            "ngspice_clock_slew_ns": replayed_sense["clock_slew"], "stages": stages[sense]}
    record["ring"] = {"cell": oscillator.name, "stages": oscillator.stages,
                      "ngspice_ns": simulated["period"],
                      "ngspice_other_node_ns": simulated["period_other_node"],
                      "nodes": simulated["nodes"], "estimate_ns": estimate["period"],
                      "laps": estimate["laps"],
                      "estimate_rise_delay_ns": estimate["rise_delay"],
                      "estimate_fall_delay_ns": estimate["fall_delay"],
                      "error_pct": error_pct(estimate["period"], simulated["period"])}
    record["figures"] = figures(record)
    (where / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def figures(record):
    return {"path_delay_error_rise_pct": record["paths"]["rise"]["error_pct"],
            "path_delay_error_fall_pct": record["paths"]["fall"]["error_pct"],
            "ring_period_error_pct": record["ring"]["error_pct"]}


# a record, whose every entry the report takes

NUMBER, TEXT = "number", "text"
STAGE = {"from": TEXT, "to": TEXT, "edge": TEXT, "transition_ns": NUMBER, "load_pf": NUMBER,
         "opensta_ns": NUMBER, "ngspice_ns": NUMBER}
SENSE_FIGURES = {"ngspice_ns": NUMBER, "own_ns": NUMBER, "other_ns": NUMBER,
                 "gap_pct": NUMBER}
RECORD = {
    "corner": TEXT, "card": TEXT, "made_by": {"command": TEXT, "commit": TEXT},
    "libraries": [TEXT], "clock_slew_ns": NUMBER, "period_ns": NUMBER,
    "tables_checked": NUMBER,
    "paths": {sense: {"opensta_ns": NUMBER, "ngspice_ns": NUMBER, "error_pct": NUMBER,
                      "ngspice_clock_slew_ns": NUMBER, "stages": [STAGE]} for sense in SENSES},
    "launch": {"cell": TEXT, "load_pf": NUMBER, "clock_slew_ns": NUMBER,
               "senses": {sense: SENSE_FIGURES for sense in SENSES}},
    "ring": {"cell": TEXT, "stages": NUMBER, "ngspice_ns": NUMBER, "estimate_ns": NUMBER,
             "laps": NUMBER, "error_pct": NUMBER},
    "figures": {"path_delay_error_rise_pct": NUMBER, "path_delay_error_fall_pct": NUMBER,
                "ring_period_error_pct": NUMBER},
}


def hollow(found, shape, name=""):
    """The first entry that shape needs and found lacks, as (entry, None), or holds in
    another form, as (entry, the form it needs); None when there is none."""
    where = name or "the record"
    if isinstance(shape, dict):
        if not isinstance(found, dict):
            return where, "table"
        for key, inner in shape.items():
            entry = f"{name}.{key}" if name else key
            if key not in found:
                return entry, None
            missing = hollow(found[key], inner, entry)
            if missing:
                return missing
        return None
    if isinstance(shape, list):
        if not isinstance(found, list) or not found:
            return where, "list of entries"
        for number, item in enumerate(found):
            missing = hollow(item, shape[0], f"{name}[{number}]")
            if missing:
                return missing
        return None
    if shape == TEXT:
        return None if isinstance(found, str) and found else (where, "text")
    good = isinstance(found, (int, float)) and not isinstance(found, bool) \
        and math.isfinite(found)
    return None if good else (where, "number")


def read_record(config, corner):
    path = record_file(config, corner)
    again = f"; run lutrim paths --kit {config.kit} --corner {corner}"
    record = read_json(path, "timing proof record", again)
    missing = hollow(record, RECORD)
    if missing:
        entry, form = missing
        if form is None:
            raise DataError(f"timing proof record {path} lacks {entry}{again}")
        raise DataError(f"timing proof record {path} holds no {form} at {entry}{again}")
    if record["corner"] != corner:
        raise DataError(f"timing proof record {path} is of corner {record['corner']}")
    digest = card_digest(config, corner)
    if record["card"] != digest:
        raise DataError(f"timing proof record {path} was made with card {record['card']}, "
                        f"while the {corner} corner's card is now {digest}{again}")
    return record


# the report


def stage_name(stage):
    instance, pin = stage["to"].split("/")
    return f"{instance} {stage['from'].split('/')[-1]} to {pin}"


def ps(value):
    return f"{value * 1e3:.2f}"


def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def render(config, records):
    corners = list(records)
    runs = ", ".join(f"`{records[c]['made_by']['command']}` at commit "
                     f"{records[c]['made_by']['commit']} ({c})" for c in corners)
    first = records[corners[0]]
    lines = [
        "# SKY130 timing proof: the chain and the ring oscillator at tt, ref and fit",
        "",
        f"The numbers come from the records of {runs}.",
        "",
        "The chain (`designs/chain.v`) is a dfrtp_1 launching into eight clkinv_4 and a "
        "dfrtp_1 capturing. OpenSTA reads the corner's committed libraries alone "
        f"({len(first['libraries'])} files), times the path from the launch flop's CLK to "
        f"the capture flop's D with a {first['period_ns']:g} ns clock of "
        f"{first['clock_slew_ns'] * 1e3:g} ps transition, and gives every stage with "
        "`report_dcalc`. Each delay and slew that `report_dcalc` prints is checked against "
        "our own interpolation of the corner's tables at the printed slew and load "
        f"({first['tables_checked']} values at each corner), and the SDF that OpenSTA "
        "writes is read back in a second session, which must annotate every arc and time "
        "the path the same.",
        "",
        "The replay is our own ngspice deck, built in the instance order of the "
        "`write_path_spice` export, with the corner's extracted netlists and card, nets "
        "joined directly and the capture flop as the load. Its clock is a straight ramp "
        "with the clock transition that OpenSTA times with. A first clock edge sets the "
        "launch flop's Q opposite to the launched edge, and the delay runs from 50% of CLK "
        "to 50% of the capture flop's D. The tt corner runs the kit's own devices, ref the "
        "reference card and fit the card written from `reports/sky130_fit.json`.",
        "",
        "## Path delay",
        "",
        "The error is the absolute difference over the ngspice value, as sign-off's rows "
        "`path_delay_rise` and `path_delay_fall` take it (10% bound, 3% goal).",
        "",
        "| corner | Q | OpenSTA (ps) | ngspice (ps) | error (%) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        for sense in SENSES:
            found = records[corner]["paths"][sense]
            lines.append(f"| {corner} | {sense} | {ps(found['opensta_ns'])} | "
                         f"{ps(found['ngspice_ns'])} | {found['error_pct']:.2f} |")
    lines += ["", "## Stage delays", "",
              "Each stage's delay from `report_dcalc` beside the replay's, at the input slew "
              "and load that OpenSTA gives the stage. The difference is ngspice - OpenSTA.",
              ""]
    for corner in corners:
        for sense in SENSES:
            found = records[corner]["paths"][sense]
            lines += [f"{corner}, Q {sense}:", "",
                      "| stage | output | input slew (ps) | load (fF) | OpenSTA (ps) | "
                      "ngspice (ps) | difference (ps) |",
                      "|---|---|---|---|---|---|---|"]
            for stage in found["stages"]:
                lines.append(
                    f"| {stage_name(stage)} | {stage['edge']} | {ps(stage['transition_ns'])} | "
                    f"{stage['load_pf'] * 1e3:.2f} | {ps(stage['opensta_ns'])} | "
                    f"{ps(stage['ngspice_ns'])} | "
                    f"{signed((stage['ngspice_ns'] - stage['opensta_ns']) * 1e3)} |")
            lines.append("")
    lines += _largest(records), ""
    load = first["launch"]["load_pf"]
    lines += ["## Launch flop senses", "",
              "The launch flop alone, with the replay's clock and its Q set opposite first, "
              f"drives a capacitor at the largest load of its CLK to Q table "
              f"({load * 1e3:.2f} fF), where the two senses lie far apart. Each sense must "
              "lie nearer its own table entry, our interpolation at the clock transition and "
              "that load, than the other sense's by at least "
              f"{SENSE_GAP:.0%} of its own entry. The gap is the distance to the other entry "
              "less the distance to its own, over its own.", "",
              "| corner | Q | ngspice (ps) | own entry (ps) | other entry (ps) | gap (%) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        for sense in SENSES:
            found = records[corner]["launch"]["senses"][sense]
            lines.append(f"| {corner} | {sense} | {ps(found['ngspice_ns'])} | "
                         f"{ps(found['own_ns'])} | {ps(found['other_ns'])} | "
                         f"{found['gap_pct']:.1f} |")
    lines.append("")
    if {"ref", "fit"} <= set(records):
        ref, fit = records["ref"], records["fit"]
        lines += ["## Fit against ref", "",
                  "What the refit does to the timed path: the fit corner's delay less the ref "
                  "corner's, in OpenSTA (the libraries) and in ngspice (the cards), as a "
                  "percentage of ref.", "",
                  "| item | Q | OpenSTA fit - ref (ps) | (%) | ngspice fit - ref (ps) | (%) |",
                  "|---|---|---|---|---|---|"]
        for sense in SENSES:
            for number, (ref_stage, fit_stage) in enumerate(
                    zip(ref["paths"][sense]["stages"], fit["paths"][sense]["stages"])):
                lines.append(_fit_row(stage_name(ref_stage), sense, ref_stage, fit_stage))
            lines.append(_fit_row("path", sense, ref["paths"][sense], fit["paths"][sense]))
        lines.append("")
    lines += ["## Ring oscillator", "",
              f"{first['ring']['stages']} clkinv_4 stages from the extracted netlist, started "
              "from alternating levels. The period is the mean of ten periods after five "
              "settling ones, at two nodes half the ring apart, which must agree within "
              "0.1%. The Liberty estimate walks an edge round the ring through the corner's "
              "clkinv_4 tables, each stage at the slew it is given and the next input's "
              "capacitance for its edge, until a lap moves no slew by 0.01 ps. The error is "
              "the estimate's absolute difference over the ngspice period (sign-off's row "
              "`path_delay_ring`, 10% bound).", "",
              "| corner | ngspice period (ps) | ngspice (GHz) | Liberty estimate (ps) | "
              "Liberty estimate (GHz) | laps | error (%) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        found = records[corner]["ring"]
        lines.append(f"| {corner} | {ps(found['ngspice_ns'])} | {1 / found['ngspice_ns']:.4f} | "
                     f"{ps(found['estimate_ns'])} | {1 / found['estimate_ns']:.4f} | "
                     f"{found['laps']} | {found['error_pct']:.2f} |")
    if {"ref", "fit"} <= set(records):
        ref, fit = records["ref"]["ring"], records["fit"]["ring"]
        lines += ["", "Fit against ref:", "",
                  "| | ref | fit | fit - ref (%) |", "|---|---|---|---|"]
        for what, key in (("ngspice frequency (GHz)", "ngspice_ns"),
                          ("Liberty estimate (GHz)", "estimate_ns")):
            lines.append(f"| {what} | {1 / ref[key]:.4f} | {1 / fit[key]:.4f} | "
                         f"{signed((ref[key] / fit[key] - 1) * 100)} |")
    return "\n".join(lines) + "\n"


def _largest(records):
    """A paragraph on the replay's clock slew and the largest stage difference."""
    slews = sorted({round(records[c]["paths"][s]["ngspice_clock_slew_ns"] * 1e3, 2)
                    for c in records for s in SENSES})
    worst = []
    for corner, record in records.items():
        stage, sense = max(((stage, sense) for sense in SENSES
                            for stage in record["paths"][sense]["stages"]),
                           key=lambda pair: abs(pair[0]["ngspice_ns"] - pair[0]["opensta_ns"]))
        difference = stage["ngspice_ns"] - stage["opensta_ns"]
        worst.append(f"{stage_name(stage)} with its output {GERUND[stage['edge']]} at {corner} "
                     f"({signed(difference * 1e3)} ps, "
                     f"{signed(difference / stage['opensta_ns'] * 100, 1)}%)")
    return (f"The replays' clock slew measured {' and '.join(f'{v:.2f}' for v in slews)} ps, "
            f"the slew that `report_dcalc` gives CLK to Q. The largest stage difference is "
            f"{'; '.join(worst)}. The launch flop drives clkinv_4's A, whose Liberty "
            f"capacitance is the charge over the input's whole swing. Into a capacitor of "
            f"that value, CLK to Q with Q falling lies within 1% of `report_dcalc`'s at tt "
            f"(`test_replay_against_a_deck_written_by_hand` in `tests/test_paths.py`), so "
            f"the difference comes from the inverter as a load, which one capacitance for "
            f"each edge does not describe.")


def _fit_row(name, sense, ref, fit):
    cells = [name, sense]
    for key in ("opensta_ns", "ngspice_ns"):
        difference = fit[key] - ref[key]
        cells += [signed(difference * 1e3), signed(difference / ref[key] * 100)]
    return "| " + " | ".join(cells) + " |"


def write(config):
    """build/KIT/paths.md from the three corners' records."""
    records = {corner: read_record(config, corner) for corner in netlists.CORNERS}
    path = paths.build(config.kit) / "paths.md"
    with Outputs() as outputs:
        outputs.write_text(path, render(config, records))
    return path
