"""OpenSTA sessions of the timing proof and strict readers of their reports."""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from lutrim.errors import DataError, LutrimError

# a word that OpenSTA puts ahead of every complaint
COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class StaFailure(DataError):
    """An OpenSTA session that stopped, complained or wrote a report we cannot read."""


def run(script, folder, libraries, design, extra=None):
    """One OpenSTA session of a Tcl script in folder, with the corner's libraries and
    the design. Any warning or error in its output fails the session."""
    if shutil.which("sta") is None:
        raise LutrimError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    libraries = [Path(lib).resolve() for lib in libraries]
    if not libraries:
        raise DataError("no Liberty library was given to OpenSTA")
    for path in [Path(script), Path(design), *libraries]:
        if not path.is_file():
            raise DataError(f"OpenSTA input {path} is missing")
    if any(" " in str(path) for path in libraries):
        raise DataError("a library path holds a space, which the Tcl list would split")
    env = dict(os.environ, LUTRIM_LIBERTY=" ".join(str(path) for path in libraries),
               LUTRIM_DESIGN=str(Path(design).resolve()), LUTRIM_OUT=str(folder.resolve()),
               **(extra or {}))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                          cwd=folder, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    said = done.stdout + done.stderr
    log = folder / f"{Path(script).stem}.log"
    log.write_text(said)
    complaints = [line.strip() for line in said.splitlines() if COMPLAINT.search(line)]
    if done.returncode != 0 or complaints:
        shown = complaints or said.splitlines()[-10:] or ["(no output)"]
        raise StaFailure(f"OpenSTA {Path(script).name} failed (status {done.returncode}), "
                         f"see {log}:\n  " + "\n  ".join(shown))
    return said


def report_text(path):
    path = Path(path)
    if not path.is_file():
        raise StaFailure(f"OpenSTA wrote no {path.name}")
    text = path.read_text()
    if not text.strip():
        raise StaFailure(f"OpenSTA report {path.name} is empty")
    return text


def unparsed(path, number, line):
    return StaFailure(f"{Path(path).name} line {number}: unparsed OpenSTA line {line.strip()!r}")


# report_checks -fields {slew cap}


@dataclass
class Stage:
    """A pin of a reported path: its edge, load, slew and delay (ns, pF)."""
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float = None


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    clock_slew: float
    period: float
    pins: list = field(default_factory=list)
    arrival: float = None
    required: float = None
    slack: float = None


EDGES = {"^": "rise", "v": "fall"}
PIN_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{0,3}}{NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
CLOCK_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,2}}{NUMBER})\s+clock (\S+) "
                       rf"\((rise|fall) edge\)\s*$")
PLAIN_ROWS = {
    "clock network delay (ideal)": 2,
    "clock reconvergence pessimism": 2,
    "library setup time": 2,
    "data arrival time": (1, 2),
    "data required time": (1, 2),
}
PLAIN_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)*{NUMBER})\s+([a-z][a-z ()]*[a-z)])\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
HEADS = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")


def read_path(path):
    """The launch side of one path of report_checks -fields {slew cap}. Every line must
    be one that this report is known to print."""
    text = report_text(path)
    heads, clock_rows, pins, found = {}, [], [], {}
    arrival = required = slack = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or re.fullmatch(r"-+", line.strip()) or COLUMNS.match(line):
            continue
        head = HEADS.match(line)
        if head:
            heads[head.group(1)] = head.group(2)
            continue
        row = PIN_ROW.match(line)
        if row:
            values = [float(v) for v in row.group(1).split()]
            if arrival is None:
                if len(values) < 3:
                    raise unparsed(path, number, line)
                cap = values[0] if len(values) == 4 else None
                pins.append(Stage(row.group(3), row.group(4), EDGES[row.group(2)],
                                  values[-3], values[-2], values[-1], cap))
            continue
        row = CLOCK_ROW.match(line)
        if row:
            values = [float(v) for v in row.group(1).split()]
            clock_rows.append((row.group(2), row.group(3), values))
            continue
        row = SLACK.match(line)
        if row:
            slack = float(row.group(1))
            continue
        row = PLAIN_ROW.match(line)
        if row and row.group(2) in PLAIN_ROWS:
            values = [float(v) for v in row.group(1).split()]
            counts = PLAIN_ROWS[row.group(2)]
            if len(values) not in (counts if isinstance(counts, tuple) else (counts,)):
                raise unparsed(path, number, line)
            if row.group(2) == "data arrival time" and arrival is None:
                arrival = values[-1]
            elif row.group(2) == "data required time" and required is None:
                required = values[-1]
            found[row.group(2)] = values
            continue
        raise unparsed(path, number, line)

    missing = [key for key in ("Startpoint", "Endpoint") if key not in heads]
    if missing or len(clock_rows) != 2 or arrival is None or required is None \
            or slack is None or len(pins) < 2:
        raise StaFailure(f"{Path(path).name} is not a whole path report (startpoint, "
                         f"endpoint, two clock edges, pins, arrival, required time and slack)")
    (_, edge, launch), (_, _, capture) = clock_rows
    if edge != "rise" or len(launch) != 3 or len(capture) != 3:
        raise StaFailure(f"{Path(path).name}: the launching clock edge has no slew")
    if abs(pins[-1].time - arrival) > 1e-9:
        raise StaFailure(f"{Path(path).name}: the arrival time {arrival} is not the last "
                         f"pin's time {pins[-1].time}")
    return TimedPath(heads["Startpoint"].split()[0], heads["Endpoint"].split()[0], launch[0],
                 capture[2] - launch[2], pins, arrival, required, slack)


# report_dcalc


@dataclass
class Edge:
    """One output edge of an arc in report_dcalc: its input slew, load, delay and slew."""
    from_edge: str
    to_edge: str
    transition: float = None
    load: float = None
    delay: float = None
    table_delay: float = None
    slew: float = None
    table_slew: float = None


@dataclass
class Arc:
    library: str
    cell: str
    sense: str
    kind: str
    from_pin: str
    to_pin: str
    edges: dict = field(default_factory=dict)


DCALC_HEADS = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")
ARC_LINE = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
PVT = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")
INDEX_LINE = re.compile(rf"^[-|]+\s+(input_net_transition|total_output_net_capacitance) "
                        rf"= ({NUMBER})$")
INDEX_VALUES = re.compile(rf"^\|\s+(?:{NUMBER}\s*)+$")
AXIS_LINE = re.compile(r"^v\s+-+$")
TABLE_ROW = re.compile(rf"^{NUMBER} \|(?:\s+{NUMBER})+$")
RESULT = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) "
                    rf"= ({NUMBER})$")
DOTS = re.compile(r"^\.+$")


def read_dcalc(path):
    """The arc of one report_dcalc -from -to, each output edge with its numbers. The
    table rows between the index lines are only checked for form."""
    text = report_text(path)
    heads, edges, current, table = {}, {}, None, None
    from_pin = to_pin = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or DOTS.match(line) or PVT.match(line) or INDEX_VALUES.match(line) \
                or AXIS_LINE.match(line) or TABLE_ROW.match(line):
            continue
        head = DCALC_HEADS.match(line)
        if head:
            heads[head.group(1)] = head.group(2)
            continue
        arc = ARC_LINE.match(line)
        if arc:
            from_pin, to_pin = arc.group(1), arc.group(3)
            current = Edge(EDGES[arc.group(2)], EDGES[arc.group(4)])
            if current.to_edge in edges:
                raise StaFailure(f"{Path(path).name}: two {current.to_edge} edges of one arc")
            edges[current.to_edge] = current
            table = None
            continue
        index = INDEX_LINE.match(line)
        if index and current is not None:
            key = "transition" if index.group(1) == "input_net_transition" else "load"
            value = float(index.group(2))
            if table == "slew" and getattr(current, key) != value:
                raise StaFailure(f"{Path(path).name} line {number}: the slew table of "
                                 f"{from_pin} to {to_pin} looks up another {key}")
            setattr(current, key, value)
            continue
        result = RESULT.match(line)
        if result and current is not None:
            value = float(result.group(2))
            name = result.group(1)
            if name == "Table value":
                table = "delay" if current.delay is None else "slew"
                setattr(current, f"table_{table}", value)
            elif name == "Delay":
                current.delay = value
            elif name == "Slew":
                current.slew = value
            continue
        raise unparsed(path, number, line)

    missing = [key for key in ("Library", "Cell", "Arc sense", "Arc type") if key not in heads]
    if missing or not edges:
        raise StaFailure(f"{Path(path).name} holds no whole arc "
                         f"({', '.join(missing) or 'no edge'})")
    for edge in edges.values():
        if None in (edge.transition, edge.load, edge.delay, edge.slew, edge.table_delay,
                    edge.table_slew):
            raise StaFailure(f"{Path(path).name}: the {edge.to_edge} edge of {from_pin} to "
                             f"{to_pin} lacks its slew, load, delay or output slew")
    return Arc(heads["Library"], heads["Cell"], heads["Arc sense"], heads["Arc type"],
               from_pin, to_pin, edges)


def read_arcs(folder):
    """Every arc of the path that path.tcl listed, in order, as (from pin, to pin, Arc)."""
    folder = Path(folder)
    found = []
    for number, line in enumerate(report_text(folder / "arcs.txt").splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) != number:
            raise unparsed(folder / "arcs.txt", number, line)
        arc = read_dcalc(folder / f"dcalc_{number}.rpt")
        if (fields[1].split("/")[-1], fields[2].split("/")[-1]) != (arc.from_pin, arc.to_pin):
            raise StaFailure(f"dcalc_{number}.rpt reports {arc.from_pin} to {arc.to_pin}, "
                             f"not {fields[1]} to {fields[2]}")
        found.append((fields[1], fields[2], arc))
    return found


# report_annotated_delay

ANNOTATED_ROW = re.compile(r"^(.*\S)\s+(\d+)\s+(\d+)\s+(\d+)$")


def not_annotated(path):
    """The count of delay arcs that the read SDF left unannotated, from the total row."""
    text = report_text(path)
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped) or stripped == "Not" \
                or re.fullmatch(r"Delay type\s+Total\s+Annotated\s+Annotated", stripped):
            continue
        row = ANNOTATED_ROW.match(stripped)
        if row is None:
            if re.fullmatch(r"\d+\s+\d+\s+\d+", stripped):
                total = [int(v) for v in stripped.split()]
                continue
            raise unparsed(path, number, line)
        if int(row.group(2)) != int(row.group(3)) + int(row.group(4)):
            raise StaFailure(f"{Path(path).name} line {number}: total is not annotated "
                             f"plus not annotated")
    if total is None:
        raise StaFailure(f"{Path(path).name} has no total row")
    return total[2]
