"""Our own ngspice deck of a path that OpenSTA exported with write_path_spice."""
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from lutrim.cells import flop, netlists
from lutrim.cells.char import RAMP
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.ngspice import Job

DECK = ROOT / "decks" / "path_replay.sp"

# the first clock edge, which sets the launch flop's Q opposite to the launched edge
FIRST_EDGE_NS = 0.2
# the largest time step (ps), which gave the same delays as the export's 0.1 ps
STEP_PS = 1.0
# Q before the launching edge and D at the end must lie this close to their rails
RAIL_SHARE = 0.1


class ExportError(DataError):
    """An export that does not read as the path it should be."""


@dataclass
class Gate:
    instance: str
    cell: str
    nodes: list
    from_pin: str
    to_pin: str


@dataclass
class Export:
    path: Path
    gates: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    ties: dict = field(default_factory=dict)


STAGE_LINE = re.compile(r"^x(stage\d+)\s+(.+)\s+(stage\d+)$")
SUBCKT = re.compile(r"^\.subckt\s+(stage\d+)\b")
GATE_NOTE = re.compile(r"^\*\s*Gate\s+(\S+)\s+(\w+)\s+->\s+(\w+)$")
INSTANCE = re.compile(r"^x(\S+)\s+(.+)\s+(\S+)$")
TIE = re.compile(r"^v\d+\s+(\S+)\s+0\s+(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$", re.IGNORECASE)
JOIN = re.compile(r"^R\d+\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d+)?(?:e[-+]?\d+)?)$", re.IGNORECASE)


def read_export(path):
    """The gates of an exported path in its stage order, the nets it joins and the
    levels it ties pins to. Every line of a stage's subcircuit must be one we read."""
    path = Path(path)
    if not path.is_file():
        raise ExportError(f"write_path_spice wrote no {path}")
    lines = path.read_text().splitlines()
    order = [m.group(3) for m in (STAGE_LINE.match(line.strip()) for line in lines) if m]
    if not order:
        raise ExportError(f"{path.name} lists no stage instances")
    export = Export(path)
    blocks = {}
    current = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        head = SUBCKT.match(line)
        if head:
            current = blocks.setdefault(head.group(1), [])
            continue
        if current is None:
            continue
        if line.lower() == ".ends":
            current = None
            continue
        current.append((number, line))
    missing = [name for name in order if name not in blocks]
    if missing:
        raise ExportError(f"{path.name} has no subcircuit of {', '.join(missing)}")

    for name in order:
        note = None
        for number, line in blocks[name]:
            if not line:
                continue
            gate = GATE_NOTE.match(line)
            if gate:
                note = gate.groups()
                continue
            if line.startswith("*"):
                continue
            tie = TIE.match(line)
            if tie:
                export.ties[tie.group(1)] = float(tie.group(2))
                continue
            join = JOIN.match(line)
            if join:
                export.joins.append((join.group(1), join.group(2)))
                continue
            instance = INSTANCE.match(line)
            if instance and note is not None and instance.group(1) == note[0]:
                export.gates.append(Gate(note[0], instance.group(3), instance.group(2).split(),
                                         note[1], note[2]))
                continue
            raise ExportError(f"{path.name} line {number}: unread line {line!r}")
    if not export.gates:
        raise ExportError(f"{path.name} holds no gate")
    return export


def nets(export):
    """Each node's net, the exported resistors joining their ends directly. A net is
    named after its first node, with the hierarchy's slash made an underscore."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in export.joins:
        a, b = root(first), root(second)
        if a != b:
            parent[b] = a
    return {node: spice_node(root(node)) for node in parent}


def spice_node(name):
    return re.sub(r"\W", "_", name).lower()


@dataclass
class Plan:
    """What the replay deck needs of the timed path: the edge at every driver pin, the
    clock slew and period, and the capture flop."""
    sense: str
    clock_slew: float
    period: float
    drivers: list
    endpoint: str
    endpoint_cell: str


def plan(report, sense):
    """The plan of a replay from OpenSTA's report of the path (sta.TimedPath)."""
    clock, *drivers, end = report.pins
    if clock.edge != "rise" or drivers[0].edge != sense:
        raise DataError(f"the report of the {sense} path launches Q {drivers[0].edge} on a "
                        f"{clock.edge} clock edge")
    return Plan(sense, report.clock_slew, report.period,
                [(stage.pin, stage.edge) for stage in drivers], end.pin.split("/")[0],
                end.cell)


class Replay:
    """The replay deck of one exported path at one corner."""

    # what ends the path, whose level the replay checks at the stop
    END = "the capture flop's D"

    def __init__(self, config, corner, export_path, path_plan, card=None):
        self.config, self.corner, self.card = config, corner, card
        self.plan = path_plan
        self.vdd = float(config.raw["kit"]["vdd"])
        self.export = read_export(export_path)
        self.functions = config.section("cells")["functions"]
        self.prefix = netlists.full_name(config, "")
        self.netlists = {}
        self.lines, self.edges = self.build()

    def title(self):
        return f"Q {self.plan.sense} replay"

    def cell_ports(self, cell):
        if not cell.startswith(self.prefix) or cell[len(self.prefix):] not in self.functions:
            raise ExportError(f"{self.export.path.name} instantiates {cell}, which is not one "
                              f"of our cells")
        short = cell[len(self.prefix):]
        path = netlists.netlist(self.config, self.corner, short)
        if not path.is_file():
            raise DataError(f"no netlist {path}; run lutrim netlists")
        self.netlists[short] = path
        return netlists.read_ports(path, cell), self.functions[short]

    def checked_nets(self):
        """The path's nets, with the launch flop checked against the plan: its data pin
        tied to the launched level and its clock on a net."""
        plan, export = self.plan, self.export
        joined = nets(export)
        drivers = [pin for pin, _ in plan.drivers]
        found = [f"{gate.instance}/{gate.to_pin}" for gate in export.gates]
        if found != drivers:
            raise ExportError(f"{export.path.name} drives {', '.join(found)}, while OpenSTA "
                              f"timed {', '.join(drivers)}")
        launch = export.gates[0]
        _, launch_table = self.cell_ports(launch.cell)
        pins = flop.pins_of(launch_table)
        data = export.ties.get(f"{launch.instance}/{pins.data}")
        launched = self.vdd if plan.sense == "rise" else 0.0
        if data is None or abs(data - launched) > 1e-9:
            raise ExportError(f"{export.path.name} ties the launch flop's {pins.data} to "
                              f"{data}, not to the launched level {launched}")
        clock_net = joined.get(f"{launch.instance}/{pins.clock}")
        if clock_net is None:
            raise ExportError(f"{export.path.name} joins no net to the launch flop's clock")
        self.clock_net = clock_net
        return joined

    def gate_line(self, gate, joined):
        """The instance line of an exported gate, its pins on their nets."""
        export = self.export
        ports, table = self.cell_ports(gate.cell)
        expected = [f"{gate.instance}/{port}" for port in ports]
        if gate.nodes != expected:
            raise ExportError(f"{export.path.name}: instance {gate.instance} does not "
                              f"follow the port order of {gate.cell}")

        def node_of(port):
            name = f"{gate.instance}/{port}"
            if port in netlists.SUPPLY_NODES:
                return netlists.SUPPLY_NODES[port]
            if "clocked_on" in table:
                pins = flop.pins_of(table)
                if gate is export.gates[0] and port == pins.data:
                    return "data"
                if port == pins.clear:
                    # the clear is held inactive
                    return "vpwr"
            if name in joined:
                return joined[name]
            raise ExportError(f"{export.path.name}: pin {name} is on no net and tied to "
                              f"nothing we expect")

        return f"x{gate.instance} {' '.join(node_of(port) for port in ports)} {gate.cell}"

    def build(self):
        """Instance lines of the path's gates and the capture flop, and each measured
        node's edge."""
        plan, export = self.plan, self.export
        joined = self.checked_nets()
        clock_net = self.clock_net
        lines = [self.gate_line(gate, joined) for gate in export.gates]

        # the capture flop, which the export leaves out, loads the path's end
        ports, table = self.cell_ports(plan.endpoint_cell)
        capture = flop.pins_of(table)
        end = joined.get(f"{plan.endpoint}/{capture.data}")
        if end is None or joined.get(f"{plan.endpoint}/{capture.clock}") != clock_net:
            raise ExportError(f"{export.path.name} joins no net to the capture flop's "
                              f"{capture.data} or leaves its {capture.clock} off the clock")
        capture_nodes = {capture.data: end, capture.clock: clock_net, capture.clear: "vpwr",
                         capture.output: f"{spice_node(plan.endpoint)}_{capture.output.lower()}"}
        lines.append(f"x{plan.endpoint} "
                     + " ".join(netlists.SUPPLY_NODES.get(p) or capture_nodes[p] for p in ports)
                     + f" {plan.endpoint_cell}")

        edges = [(clock_net, "rise")]
        edges += [(joined[f"{gate.instance}/{gate.to_pin}"], edge)
                  for gate, (_, edge) in zip(export.gates, plan.drivers)]
        self.clock_net, self.end, self.launch_q = clock_net, end, edges[1][0]
        return lines, edges

    # timeline and measures

    def times(self):
        """The clock's rail-to-rail ramp, the launching edge's start and the stop (ns)."""
        ramp = self.plan.clock_slew / RAMP
        launch = FIRST_EDGE_NS + self.plan.period
        return ramp, launch - ramp / 2, FIRST_EDGE_NS + 1.5 * self.plan.period - ramp

    def sources(self):
        ramp, _, _ = self.times()
        period = self.plan.period
        clock = flop.pwl("clock", 0, [(FIRST_EDGE_NS, ramp), (FIRST_EDGE_NS + period / 2, ramp),
                                      (FIRST_EDGE_NS + period, ramp)], self.vdd)
        # the data moves to the launched level in the middle of the clock's low phase
        start = 0 if self.plan.sense == "rise" else 1
        data = flop.pwl("data", start, [(FIRST_EDGE_NS + 0.75 * period, ramp)], self.vdd)
        return [_pwl_line("vclock", self.clock_net, clock), _pwl_line("vdata", "data", data)]

    def measures(self):
        _, after, stop = self.times()
        vdd = self.vdd
        lines = [flop.measure_slew("clock_slew", self.clock_net, "rise", after, vdd),
                 flop.measure_delay("path", self.clock_net, "rise", after, self.end,
                                    self.edges[-1][1], vdd),
                 f"meas tran q_before find v({self.launch_q}) at={after!r}n",
                 f"meas tran end_level find v({self.end}) at={stop!r}n"]
        for k, ((source, source_edge), (node, edge)) in enumerate(
                zip(self.edges, self.edges[1:]), 1):
            lines.append(flop.measure_delay(f"stage{k}", source, source_edge, after, node,
                                            edge, vdd))
            lines.append(flop.measure_slew(f"slew{k}", node, edge, after, vdd))
        return lines

    def names(self):
        return tuple(line.split()[2] for line in self.measures())

    def deck(self, kit):
        models = [kit.model_lines()]
        files = {}
        if self.card is not None:
            models.append(".include @card@")
            files["card"] = self.card
        for short, path in sorted(self.netlists.items()):
            models.append(f".include @{short}@")
            files[short] = path
        text = Template(DECK.read_text()).substitute(
            path=self.title(), corner=self.corner, export=self.export.path.name,
            models="\n".join(models), temp=kit.temp, vdd=self.vdd,
            sources="\n".join(self.sources()), instances="\n".join(self.lines))
        return text, files

    def job(self, kit):
        text, files = self.deck(kit)
        _, _, stop = self.times()
        names = self.names()

        def block(index, values):
            return [f"tran 1p {stop!r}n 0 {STEP_PS!r}p", *self.measures(),
                    *flop.print_lines(names, index), "destroy all"]

        title = self.title()
        return Job(text, [], [{"path": title}], kit.spiceinit(),
                   f"{title} at {self.corner}", files, block=block,
                   read=flop.read_probe(lambda values: names, lambda values: ()),
                   fields=names, describe=lambda values: f"the {values['path']}")

    def levels(self, found):
        """The launch flop's Q before the launching edge and the end's level at the stop,
        each within RAIL_SHARE of the supply of its rail."""
        rail = self.vdd * RAIL_SHARE
        before = 0.0 if self.plan.sense == "rise" else self.vdd
        if abs(found["q_before"] - before) > rail:
            raise DataError(f"{self.title()} at {self.corner}: the launch flop's "
                            f"Q stood at {found['q_before']:.3f} V before the launching edge, "
                            f"not at {before} V")
        after = self.vdd if self.edges[-1][1] == "rise" else 0.0
        if abs(found["end_level"] - after) > rail:
            raise DataError(f"{self.title()} at {self.corner}: {self.END} "
                            f"ended at {found['end_level']:.3f} V, not {after} V")

    def result(self, found):
        """The replay's delays and slews (ns), once its start and end levels hold."""
        self.levels(found)
        count = len(self.plan.drivers)
        return {"clock_slew": found["clock_slew"] * 1e9, "path": found["path"] * 1e9,
                "stages": [found[f"stage{k}"] * 1e9 for k in range(1, count + 1)],
                "slews": [found[f"slew{k}"] * 1e9 for k in range(1, count + 1)]}


class Launch(Replay):
    """The launch flop of an exported path alone, with the replay's clock and data, its
    Q driving a capacitor (pF) in place of the path."""

    END = "the launch flop's Q"

    def __init__(self, config, corner, export_path, path_plan, load, card=None):
        self.load = load
        super().__init__(config, corner, export_path, path_plan, card)

    def title(self):
        return f"launch flop with Q {self.plan.sense} into {self.load:g} pF"

    def build(self):
        joined = self.checked_nets()
        launch = self.export.gates[0]
        q = joined.get(f"{launch.instance}/{launch.to_pin}")
        if q is None:
            raise ExportError(f"{self.export.path.name} joins no net to the launch flop's "
                              f"{launch.to_pin}")
        self.end = self.launch_q = q
        lines = [self.gate_line(launch, joined), f"cload {q} 0 {self.load!r}p"]
        return lines, [(self.clock_net, "rise"), (q, self.plan.sense)]

    def times(self):
        """As the replay's, with the stop a period after the launching edge, by which Q
        has settled into the largest load of a table. The sources hold their last level
        that long."""
        ramp, after, _ = super().times()
        return ramp, after, FIRST_EDGE_NS + 2 * self.plan.period

    def measures(self):
        _, after, stop = self.times()
        return [flop.measure_slew("clock_slew", self.clock_net, "rise", after, self.vdd),
                flop.measure_delay("clk_to_q", self.clock_net, "rise", after, self.end,
                                   self.plan.sense, self.vdd),
                f"meas tran q_before find v({self.launch_q}) at={after!r}n",
                f"meas tran end_level find v({self.end}) at={stop!r}n"]

    def result(self, found):
        """CLK to Q and the clock slew (ns), once Q's levels hold."""
        self.levels(found)
        return {"clock_slew": found["clock_slew"] * 1e9, "clk_to_q": found["clk_to_q"] * 1e9}


def _pwl_line(name, node, points):
    values = " ".join(f"{time!r}n {value!r}" for time, value in points)
    return f"{name} {node} 0 pwl({values})"
