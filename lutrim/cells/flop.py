"""The flop's probes: CLK to Q and clear arcs, constraints, pulse widths, capacitance."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from lutrim.cells import netlists
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.ngspice import NO_TRANSITION, Job, read_printed

DECK = ROOT / "decks" / "flop_probes.sp"
ARC_MEASURES = ("d1", "d2", "t1", "t2", "e1", "e2")
CLEAR_MEASURES = ("d1", "t1", "e0", "e1")

# an output must lie this close to its rail, as a share of the supply, before the next edge
SETTLED = 0.01
# times are rounded to 1 fs, so a pulse at its floor gives one point where its ramps meet
DIGITS_NS = 6
START_NS = 0.05
# room between one ramp's end and the next ramp's start
MARGIN_NS = 0.1
# data settles through the master latch before the clock edge of a delay probe
DATA_LEAD_NS = 1.0

# (pin role, timing_type, table, probe kind) of every constraint table
CONSTRAINTS = (
    ("data", "setup_rising", "rise_constraint", "setup_rise"),
    ("data", "setup_rising", "fall_constraint", "setup_fall"),
    ("data", "hold_rising", "rise_constraint", "hold_rise"),
    ("data", "hold_rising", "fall_constraint", "hold_fall"),
    ("clear", "recovery_rising", "rise_constraint", "recovery"),
    ("clear", "removal_rising", "rise_constraint", "removal"),
)
# (pin role, table, probe kind) of every pulse width
WIDTHS = (
    ("clock", "rise_constraint", "clock_high"),
    ("clock", "fall_constraint", "clock_low"),
    ("clear", "fall_constraint", "clear_low"),
)
# what Q does at the probed clock edge: (level before, level after)
CAPTURES = {"setup_rise": (0, 1), "setup_fall": (1, 0), "hold_rise": (1, 0),
            "hold_fall": (0, 1), "recovery": (0, 1), "clock_high": (0, 1),
            "clock_low": (0, 1)}
KINDS = {kind for *_, kind in CONSTRAINTS} | {kind for *_, kind in WIDTHS}


def ramp(slew_ns):
    """Rail-to-rail time of a straight ramp whose 20% to 80% time is slew_ns."""
    return slew_ns / 0.6


def pwl(name, start, events, vdd):
    """Points (ns, V) of a source that starts at level start (0 or 1) and ramps to the
    other rail at each event, an event being (time of its 50% crossing, ramp time).
    Where two ramps meet, as in a pulse at its narrowest, they share a point. Times
    that do not increase are refused here, because ngspice only warns about them and
    runs a source other than the one intended."""
    level = start
    points = [(0.0, level * vdd)]
    for middle, span in events:
        for time, value in ((middle - span / 2, level), (middle + span / 2, 1 - level)):
            time = round(time, DIGITS_NS)
            if points[-1] == (time, value * vdd):
                continue
            points.append((time, value * vdd))
        level = 1 - level
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise DataError(f"source {name}: time points do not increase "
                            f"({first:g} ns then {second:g} ns)")
    return points


def alter_line(node, points):
    values = " ".join(f"{time!r}n {value!r}" for time, value in points)
    return f"alter @v_{node}[pwl] = [ {values} ]"


@dataclass
class Probe:
    """One transient: each input's start level and edges, the load, the stop time and
    the measures."""
    sources: dict
    load: float
    stop: float
    measures: list
    may_miss: tuple = ()
    names: tuple = ()
    # measures of the output that must stand at a rail (V)
    levels: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Pins:
    clock: str
    data: str
    clear: str
    output: str

    def role(self, name):
        return getattr(self, name)


def pins_of(table):
    """The pins of a flop entry of [cells.functions]: the clock, the data pin and the
    active-low clear."""
    clock, data = table["clocked_on"], table["next_state"]
    clear = re.fullmatch(r"\s*!\s*([A-Za-z_]\w*)\s*", table.get("clear", ""))
    if not re.fullmatch(r"[A-Za-z_]\w*", clock) or not re.fullmatch(r"[A-Za-z_]\w*", data) \
            or clear is None:
        raise DataError(f"a flop needs a plain clock pin, a plain data pin and an active-low "
                        f"clear such as !RESET_B, not {table}")
    return Pins(clock, data, clear.group(1), table["output"])


class Timeline:
    """Edges of the three inputs, in ns."""

    def __init__(self, pins, levels):
        self.pins = pins
        self.start = dict(levels)
        self.events = {pin: [] for pin in levels}

    def edge(self, pin, middle, span):
        self.events[pin].append((middle, span))
        return middle + span / 2

    def sources(self, vdd):
        return {pin: pwl(pin, self.start[pin], self.events[pin], vdd) for pin in self.start}


def measure_delay(name, trigger, trigger_edge, after, output, output_edge, vdd):
    half = 0.5 * vdd
    return (f"meas tran {name} trig v({trigger}) val={half!r} {trigger_edge}=1 "
            f"td={after!r}n targ v({output}) val={half!r} {output_edge}=1 td={after!r}n")


def measure_slew(name, output, edge, after, vdd):
    low, high = 0.2 * vdd, 0.8 * vdd
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({output}) val={start!r} {edge}=1 td={after!r}n "
            f"targ v({output}) val={end!r} {edge}=1 td={after!r}n")


def node(pin):
    return pin.lower()


def arc_probe(pins, timing_type, slew, load, settle, side_slew, vdd, state=()):
    """A point of the CLK to Q arc (a capture of 1 sets the state, then Q falls and
    rises) or of the clear arc (a capture of 1, CLK and D brought to the side state, then
    the clear falls)."""
    clock, data, clear, q = (node(p) for p in (pins.clock, pins.data, pins.clear,
                                                 pins.output))
    span, side = ramp(slew), ramp(side_slew)
    line = Timeline(pins, {pins.clock: 0, pins.data: 1, pins.clear: 1})
    # the first capture holds Q where the operating point left it, so it needs no settling
    end = line.edge(pins.clock, START_NS + span / 2, span)
    if timing_type == "clear":
        levels = dict(state)
        if sorted(levels) != sorted((pins.clock, pins.data)):
            raise DataError(f"a clear probe needs the levels of {pins.clock} and {pins.data}, "
                            f"not {state}")
        if levels[pins.clock]:
            end += DATA_LEAD_NS
        else:
            end = line.edge(pins.clock, end + DATA_LEAD_NS + span / 2, span)
        if not levels[pins.data]:
            end = line.edge(pins.data, end + MARGIN_NS + side / 2, side) + DATA_LEAD_NS
        middle = end + MARGIN_NS + span / 2
        stop = line.edge(pins.clear, middle, span) + settle
        measures = [measure_delay("d1", clear, "fall", middle - span / 2, q, "fall", vdd),
                    measure_slew("t1", q, "fall", middle - span / 2, vdd),
                    f"meas tran e0 find v({q}) at={middle - span / 2!r}n",
                    f"meas tran e1 find v({q}) at={stop!r}n"]
        return Probe(line.sources(vdd), load, stop, measures, names=CLEAR_MEASURES,
                     levels={"e0": vdd, "e1": 0.0})

    end = line.edge(pins.clock, end + DATA_LEAD_NS + span / 2, span)
    measures = []
    # capture 0, then 1
    low = line.edge(pins.data, end + MARGIN_NS + side / 2, side)
    second = low + DATA_LEAD_NS + span / 2
    end = line.edge(pins.clock, second, span)
    end = line.edge(pins.clock, end + settle + span / 2, span)
    high = line.edge(pins.data, end + MARGIN_NS + side / 2, side)
    third = high + DATA_LEAD_NS + span / 2
    stop = line.edge(pins.clock, third, span) + settle
    measures += [
        measure_delay("d1", clock, "rise", second - span / 2, q, "fall", vdd),
        measure_slew("t1", q, "fall", second - span / 2, vdd),
        measure_delay("d2", clock, "rise", third - span / 2, q, "rise", vdd),
        measure_slew("t2", q, "rise", third - span / 2, vdd),
        f"meas tran e1 find v({q}) at={third - span / 2!r}n",
        f"meas tran e2 find v({q}) at={stop!r}n",
    ]
    return Probe(line.sources(vdd), load, stop, measures, names=ARC_MEASURES)


def capacitance_probe(pins, pin, slew, load, quiet, vdd):
    """One pin rising and falling while the flop holds 0: q1 is the charge of its
    rising ramp and q2 of its falling one."""
    span = ramp(slew)
    line = Timeline(pins, {pins.clock: 0, pins.data: 0, pins.clear: 1})
    time = START_NS

    # a capture of 0 (or a clear pulse) first, so the probed edges switch no output
    if pin == pins.clear:
        time = line.edge(pins.clear, time + span / 2, span)
        time = line.edge(pins.clear, time + quiet + span / 2, span)
    else:
        time = line.edge(pins.clock, time + span / 2, span)
        time = line.edge(pins.clock, time + quiet + span / 2, span)
    start_level = line.start[pin]
    first = time + quiet
    end = line.edge(pin, first + span / 2, span)
    second = end + quiet
    stop = line.edge(pin, second + span / 2, span) + quiet
    rising, falling = (first, second) if start_level == 0 else (second, first)
    source = f"v_{node(pin)}"
    measures = [f"meas tran q1 integ i({source}) from={rising!r}n to={rising + span + quiet!r}n",
                f"meas tran q2 integ i({source}) from={falling!r}n "
                f"to={falling + span + quiet!r}n"]
    return Probe(line.sources(vdd), load, stop, measures, names=("q1", "q2"))


def constraint_probe(pins, kind, clock_slew, slew, value, rules, vdd):
    """One probe of a constraint or pulse-width search at separation or width value (ns).

    A separation is the time from the constrained pin's 50% crossing to the clock's
    (setup, recovery) or from the clock's to the pin's (hold, removal)."""
    if kind not in KINDS:
        raise DataError(f"unknown probe kind {kind!r}")
    quiet, load = rules["quiet_ns"], rules["load"]
    # Each transient is as long as its own separation needs and no longer. It depends on
    # nothing but the probe, so a search from a bracket probes exactly as a full one.
    ahead, behind = max(value, 0.0), max(-value, 0.0)
    clock, q = node(pins.clock), node(pins.output)
    cspan, span = ramp(clock_slew), ramp(slew)
    level = rules["level"] * vdd
    measures, may_miss = [], ()

    if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        before, after = CAPTURES[kind]
        hold = kind.startswith("hold")
        line = Timeline(pins, {pins.clock: 0, pins.data: before, pins.clear: 1})
        end = line.edge(pins.clock, START_NS + cspan / 2, cspan)
        end = line.edge(pins.clock, end + quiet + cspan / 2, cspan)
        # the clock stays low for at least quiet_ns, so no narrow low pulse weighs on the
        # probe, and the data never moves before it is ready
        ready = end + MARGIN_NS
        if hold:
            # the data moves to the value to be captured, well before the edge
            ready = line.edge(pins.data, ready + span / 2, span) + DATA_LEAD_NS
        edge = max(end + quiet + cspan / 2, ready + (behind if hold else ahead) + span / 2)
        middle = edge + value if hold else edge - value
        line.edge(pins.data, middle, span)
        line.edge(pins.clock, edge, cspan)
        stop = edge + cspan / 2 + quiet
    elif kind in ("recovery", "removal"):
        before, after = 0, 1
        line = Timeline(pins, {pins.clock: 0, pins.data: 1, pins.clear: 1})
        end = line.edge(pins.clear, START_NS + span / 2, span)
        early, late = (ahead, behind) if kind == "recovery" else (behind, ahead)
        edge = end + quiet + early + span / 2 + cspan / 2
        line.edge(pins.clear, edge - value if kind == "recovery" else edge + value, span)
        line.edge(pins.clock, edge, cspan)
        stop = edge + cspan / 2 + quiet
        if kind == "removal":
            # Q must keep its reset value through the edge and until the next one, so
            # the clock falls again, after the release, and the master latch sees D
            # before the window ends
            falls = max(edge + cspan / 2, edge + late + span / 2) + quiet + cspan / 2
            stop = line.edge(pins.clock, falls, cspan) + quiet
            measures.append(f"meas tran qmax max v({q}) from={edge - cspan / 2!r}n "
                            f"to={stop!r}n")
    elif kind in ("clock_high", "clock_low"):
        before, after = 0, 1
        line = Timeline(pins, {pins.clock: 0, pins.data: 0, pins.clear: 1})
        end = line.edge(pins.clock, START_NS + cspan / 2, cspan)
        if kind == "clock_high":
            end = line.edge(pins.clock, end + quiet + cspan / 2, cspan)
            end = line.edge(pins.data, end + MARGIN_NS + span / 2, span)
            edge = end + quiet + cspan / 2
            line.edge(pins.clock, edge, cspan)
            stop = line.edge(pins.clock, edge + value, cspan) + quiet
        else:
            end = line.edge(pins.data, end + quiet + span / 2, span)
            falls = end + quiet + cspan / 2
            line.edge(pins.clock, falls, cspan)
            edge = falls + value
            stop = line.edge(pins.clock, edge, cspan) + quiet
    else:
        # The clock stays high through the pulse, so the master latch, which is shut and
        # would hand its value to Q when the clear lets go, must be cleared as well as the
        # slave. With the clock low the master follows D again anyway, and a narrower
        # pulse passes that sign-off fails.
        before, after = 1, 0
        line = Timeline(pins, {pins.clock: 0, pins.data: 1, pins.clear: 1})
        end = line.edge(pins.clock, START_NS + cspan / 2, cspan)
        falls = end + quiet + cspan / 2
        line.edge(pins.clear, falls, cspan)
        stop = line.edge(pins.clear, falls + value, cspan) + quiet
        start = falls - cspan / 2
        measures += [f"meas tran qlow when v({q})={level!r} fall=1 td={start!r}n",
                     f"meas tran qback when v({q})={level!r} rise=1 td={start!r}n"]
        may_miss = ("qlow", "qback")

    if kind in CAPTURES:
        measures.append(measure_delay("dq", clock, "rise", edge - cspan / 2, q,
                                      "rise" if after else "fall", vdd))
        may_miss = ("dq",)
    measures.append(f"meas tran qend find v({q}) at={stop!r}n")
    names = tuple(m.split()[2] for m in measures)
    return Probe(line.sources(vdd), load, stop, measures, may_miss, names)


def within(delay, relaxed, pct):
    """Whether a CLK to Q delay is no more than pct slower than the relaxed one."""
    if not (math.isfinite(relaxed) and relaxed > 0):
        raise DataError(f"the relaxed CLK to Q delay is {relaxed!r}, not a positive number")
    return delay <= relaxed * (1 + pct / 100)


def passes(kind, found, relaxed, rules, vdd):
    """Whether the cell worked in one probe."""
    level = rules["level"] * vdd
    if kind == "removal":
        return found["qmax"] <= level
    if kind == "clear_low":
        # Q must reach 0 and must not rise through its low level again
        return (found["qlow"] is not NO_TRANSITION and found["qback"] is NO_TRANSITION
                and found["qend"] <= level)
    if found["dq"] is NO_TRANSITION:
        return False
    rail = vdd * CAPTURES[kind][1]
    return abs(found["qend"] - rail) <= level and within(found["dq"], relaxed,
                                                         rules["degrade_pct"])


def relaxed_value(kind, rules):
    """The separation or width (ns) of the probe whose CLK to Q delay the criterion
    compares with, or None where there is no delay to compare."""
    if kind in ("removal", "clear_low"):
        return None
    if kind in ("clock_high", "clock_low"):
        return rules["widest_ns"]
    return max(rules["separation_ns"])


class Search:
    """The smallest passing separation or width on a 1 ps lattice, by bisection between
    a failing and a passing end. With a bracket, the search starts there and widens to
    the full range when the bracket does not hold."""

    def __init__(self, kind, clock_slew, slew, rules, bracket=None, where=""):
        self.kind, self.clock_slew, self.slew, self.rules = kind, clock_slew, slew, rules
        self.where = where or kind
        self.width = kind in ("clock_high", "clock_low", "clear_low")
        if self.width:
            # a pulse cannot be narrower than its own ramps
            self.floor = ramp(clock_slew) * 1e3
            self.low, self.high = self.floor, rules["widest_ns"] * 1e3
        else:
            self.floor = None
            low, high = rules["separation_ns"]
            self.low, self.high = round(low * 1e3), round(high * 1e3)
        self.full = (self.low, self.high)
        if bracket is not None:
            reach = rules["bracket_ns"] * 1e3
            # a width's range starts at its floor, so a bracket never reaches below it
            self.low, self.high = (max(self.low, round(bracket * 1e3 - reach)),
                                   min(self.high, round(bracket * 1e3 + reach)))
            if not self.low < self.high:
                self.low, self.high = self.full
        self.bracketed = (self.low, self.high) != self.full
        self.results = {}
        self.relaxed = None
        self.steps = 0
        self.value = None
        self.floored = False
        self.widened = False
        self.phase = "ends"

    def values(self, ps):
        return {"kind": self.kind, "clock": self.clock_slew, "slew": self.slew,
                "value": round(ps * 1e-3, 9)}

    def relaxed_point(self):
        value = relaxed_value(self.kind, self.rules)
        return None if value is None else self.values(value * 1e3)

    def wanted(self):
        """The probes the search needs next."""
        if self.value is not None:
            return []
        needed = []
        relaxed = self.relaxed_point()
        if relaxed is not None and self.relaxed is None:
            needed.append(relaxed)
        if self.phase == "ends":
            needed += [self.values(v) for v in (self.low, self.high) if v not in self.results]
        else:
            needed.append(self.values(self.middle()))
        return needed

    def middle(self):
        return math.floor((self.low + self.high) / 2)

    def take(self, found, vdd):
        """Moves the search on with the results of its probes (keyed by key())."""
        relaxed = self.relaxed_point()
        if relaxed is not None and self.relaxed is None:
            delay = found[key(relaxed)]["dq"]
            if delay is NO_TRANSITION:
                raise DataError(f"{self.where}: Q never switched in the relaxed probe "
                                f"({relaxed['value']:g} ns, the upper end of the search)")
            self.relaxed = delay
        for ps in ([self.low, self.high] if self.phase == "ends" else [self.middle()]):
            if ps not in self.results:
                self.results[ps] = passes(self.kind, found[key(self.values(ps))],
                                          self.relaxed, self.rules, vdd)
        if self.phase == "ends":
            self.ends()
        else:
            middle = self.middle()
            self.steps += 1
            if self.results[middle]:
                self.high = middle
            else:
                self.low = middle
        if self.value is None and self.phase == "bisect":
            if self.middle() <= self.low:
                self.value = self.high * 1e-3
            elif self.steps >= self.rules["most_steps"]:
                raise DataError(f"{self.where}: no 1 ps answer within "
                                f"{self.rules['most_steps']} steps")

    def ends(self):
        low, high = self.results[self.low], self.results[self.high]
        if self.width and self.low == self.floor and low:
            self.value, self.floored = self.floor * 1e-3, True
            return
        if not low and high:
            self.phase = "bisect"
            return
        if self.bracketed:
            self.widened, self.bracketed = True, False
            self.low, self.high = self.full
            self.ends_again()
            return
        if self.width:
            raise DataError(f"{self.where}: the widest pulse ({self.high * 1e-3:g} ns) fails")
        what = ("both pass" if high else "the lower passes and the upper fails") if low \
            else "both fail"
        raise DataError(f"{self.where}: of the ends {self.low * 1e-3:g} ns and "
                        f"{self.high * 1e-3:g} ns, {what}, so no separation lies between")

    def ends_again(self):
        if self.low in self.results and self.high in self.results:
            self.ends()

    def record(self):
        probed = set(self.results)
        relaxed = relaxed_value(self.kind, self.rules)
        if relaxed is not None:
            # the relaxed probe is often the upper end itself
            probed.add(relaxed * 1e3)
        return {"kind": self.kind, "clock": self.clock_slew, "slew": self.slew,
                "value": self.value, "floored": self.floored, "widened": self.widened,
                "steps": self.steps, "probes": len(probed),
                "relaxed_ns": None if self.relaxed is None else self.relaxed * 1e9}


def key(values):
    return (values["kind"], values["clock"], values["slew"], values["value"])


def run_searches(searches, simulate, vdd):
    """Rounds of probes until every search has its value. simulate takes a list of
    probe values and gives their results in order."""
    rounds = 0
    while True:
        wanted = {}
        for search in searches:
            for values in search.wanted():
                wanted.setdefault(key(values), values)
        if not wanted:
            return rounds
        rounds += 1
        results = dict(zip(wanted, simulate(rounds, list(wanted.values()))))
        for search in searches:
            if search.value is None:
                search.take(results, vdd)


# decks


def deck(cell, kit, vdd):
    """The probe deck of a flop at its corner, with @card@ and @netlist@ for the runner."""
    models = kit.model_lines()
    if cell.card is not None:
        models += "\n.include @card@"
    models += "\n.include @netlist@"
    pins = cell.pins
    sources = "\n".join(f"v_{node(p)} {node(p)} 0 pwl(0 0 1 0)"
                        for p in (pins.clock, pins.data, pins.clear))
    ports = " ".join(netlists.SUPPLY_NODES.get(p, node(p)) for p in cell.ports)
    return Template(DECK.read_text()).substitute(
        cell=cell.name, corner=cell.corner, models=models, temp=kit.temp, vdd=vdd,
        sources=sources, ports=ports, output=node(pins.output))


def probe_block(index, probe, step_ps):
    lines = [alter_line(node(pin), points) for pin, points in probe.sources.items()]
    lines.append(f"alter cload = {probe.load * 1e-12!r}")
    lines.append(f"tran 1p {probe.stop + 0.01!r}n 0 {step_ps!r}p")
    lines += probe.measures
    return lines + print_lines(probe.names, index) + ["destroy all"]


def print_lines(names, index):
    """One print a measure, because print writes nothing when one of its vectors is
    missing."""
    return [f"print {name} {'>' if k == 0 else '>>'} s{index}_meas.txt"
            for k, name in enumerate(names)]


def read_probe(names_of, may_miss_of, levels_of=lambda values: {}, vdd=None):
    """The reader of a probe's measures: a value each, or NO_TRANSITION for a measure
    that may miss and that ngspice reported as missed. A measure of levels_of must lie
    within SETTLED of its rail."""
    def read(folder, index, values, missed=frozenset()):
        names, may_miss = names_of(values), may_miss_of(values)
        path = Path(folder) / f"s{index}_meas.txt"
        found = {}
        if path.is_file():
            found = read_printed(path)
        elif not set(names) <= set(missed):
            raise ValueError(f"{path.name} was not written")
        for name in names:
            if name in missed:
                if name not in may_miss:
                    raise ValueError(f"measure {name} found no transition")
                if name in found:
                    raise ValueError(f"measure {name} was reported missed but printed")
                found[name] = NO_TRANSITION
            elif name not in found:
                raise ValueError(f"{path.name} lacks {name}")
            elif not math.isfinite(found[name]):
                raise ValueError(f"{path.name}: {name} is not finite")
        extra = set(found) - set(names)
        if extra:
            raise ValueError(f"{path.name} holds {', '.join(sorted(extra))}, not measured")
        for name, level in levels_of(values).items():
            if abs(found[name] - level) > SETTLED * vdd:
                raise ValueError(f"{path.name}: the output stood at {found[name]:.3f} V at "
                                 f"{name}, not at {level:g} V")
        return found
    return read


def probe_job(cell, kit, probes, describe, step_of):
    """A job of probes (Probe, values) of one flop at its corner."""
    vdd = cell.vdd
    files = {"netlist": cell.netlist}
    if cell.card is not None:
        files["card"] = cell.card
    by_key = {key_of(values): probe for probe, values in probes}
    sets = [dict(values) for _, values in probes]

    def block(index, values):
        return probe_block(index, by_key[key_of(values)], step_of(values))

    may_miss = sorted({name for probe, _ in probes for name in probe.may_miss})
    read = read_probe(lambda values: by_key[key_of(values)].names,
                      lambda values: by_key[key_of(values)].may_miss,
                      lambda values: by_key[key_of(values)].levels, vdd)
    return Job(deck(cell, kit, vdd), [], sets, kit.spiceinit(), f"{cell.name} {cell.corner}",
               files, block=block, read=read, describe=describe, may_miss=tuple(may_miss))


def key_of(values):
    return tuple(sorted((k, v if not isinstance(v, (list, tuple)) else tuple(v))
                        for k, v in values.items()))
