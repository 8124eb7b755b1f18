"""The ring oscillator of inverters: its ngspice run and its estimate from Liberty."""
from string import Template

import numpy as np

from lutrim.cells import flop, grid, liberty, logic, netlists
from lutrim.cells.char import DELAY_LEVEL
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.ngspice import NO_TRANSITION, Job

DECK = ROOT / "decks" / "ring.sp"
# the placeholders that Ring.deck fills, every one of which the deck must hold
PLACEHOLDERS = ("count", "cell", "corner", "models", "temp", "vdd", "instances", "initial")
STAGES = 11
# periods that pass before the measured ones, and the measured ones
SETTLING = 5
MEASURED = 10
# From the .ic levels n0 rises at once and n5 first rises 0.75 period in (ngspice at tt),
# so the last crossing measured, the 16th rise at n5, comes 15.75 periods in.
FIRST_RISE_PERIODS = 0.75
# The transient runs this many estimated periods, which measures a ring up to 27% slower
# than its estimate. A slower ring misses its last crossings.
STOP_PERIODS = 20
STEP_PS = 1.0
# the walk stops when a lap moves no stage slew by this much (ns)
TOLERANCE_NS = 1e-5
MOST_LAPS = 20
# the periods at two nodes of one run must agree this closely (share)
NODES_AGREE = 1e-3


def inverter(config, cell):
    """Input and output pin of a configured inverter."""
    table = config.section("cells")["functions"].get(cell)
    if table is None:
        raise DataError(f"unknown cell {cell}")
    function = logic.Function(table["function"])
    if len(function.inputs) != 1 or function({function.inputs[0]: 1}) != 0 \
            or function({function.inputs[0]: 0}) != 1:
        raise DataError(f"{cell} is no inverter ({table['function']})")
    return function.inputs[0], table["output"]


def tables(path, cell, pin, output):
    """The default group's four tables of an inverter's arc and its input pin's rise
    and fall capacitance, from one Liberty file."""
    library = liberty.read(path)
    found = [c for c in library["cells"] if c["name"] == cell]
    if not found:
        raise DataError(f"{path} holds no cell {cell}")
    cell_data = found[0]
    group = liberty.default_group(cell_data, pin, output, path)
    pin_data = cell_data["inputs"][pin]
    caps = {edge: pin_data.get(f"{edge}_capacitance", pin_data["capacitance"])
            for edge in ("rise", "fall")}
    return {"index_1": group["index_1"], "index_2": group["index_2"],
            **{name: group[name] for name in ("cell_rise", "cell_fall", "rise_transition",
                                              "fall_transition")}}, caps


def lookup_of(found):
    """Bilinear lookup in the tables that tables() read."""
    def lookup(name, slew, load):
        return grid.bilinear(found["index_1"], found["index_2"], found[name], slew, load)
    return lookup


def walk(lookup, caps, start_slew, stages=STAGES, tolerance=TOLERANCE_NS, most=MOST_LAPS):
    """The period (ns) of a ring of identical inverters from its tables. An edge is
    walked round the ring, each stage looked up at the slew it is given and the input
    capacitance of the next stage for the edge it drives. A lap is one period, two trips
    round an odd ring, and the walk ends when a lap moves no stage's slew by tolerance
    or more. Exact repetition is no test, because the slews can cycle one unit of the
    last place apart for ever."""
    if stages % 2 == 0:
        raise DataError(f"a ring of {stages} inverters does not oscillate")
    slew, edge, previous = start_slew, "rise", None
    for lap in range(1, most + 1):
        delays, slews = [], []
        for _ in range(2 * stages):
            out = "fall" if edge == "rise" else "rise"
            load = caps[out]
            delays.append(lookup(f"cell_{out}", slew, load))
            slew = lookup(f"{out}_transition", slew, load)
            slews.append(slew)
            edge = out
        if previous is not None and np.max(np.abs(np.subtract(slews, previous))) < tolerance:
            rises = delays[1::2]
            falls = delays[0::2]
            return {"period": float(sum(delays)), "laps": lap,
                    "rise_delay": float(np.mean(rises)), "fall_delay": float(np.mean(falls)),
                    "rise_slew": float(np.mean(slews[1::2])),
                    "fall_slew": float(np.mean(slews[0::2]))}
        previous = slews
    raise DataError(f"the ring's stage slews still moved after {most} laps; the estimate "
                    f"has not settled")


def estimate(path, cell, pin, output, stages=STAGES):
    found, caps = tables(path, cell, pin, output)
    return walk(lookup_of(found), caps, found["index_1"][0], stages)


def template(path=None):
    """The ring deck as a Template, refused in one line when it is cut or garbled. A
    cut deck would otherwise fail in substitute with a bare KeyError, or be written
    without its .ic line or its .end."""
    path = DECK if path is None else path
    where = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"ring deck {where} cannot be read: {error.strerror}") from None
    found = Template(text)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    names = set(found.get_identifiers())
    problems = []
    if not lines or not lines[0].startswith("*"):
        problems.append("no title line")
    problems += [f"no ${name}" for name in PLACEHOLDERS if name not in names]
    problems += [f"an unknown ${name}" for name in sorted(names - set(PLACEHOLDERS))]
    if not found.is_valid():
        problems.append("a $ that starts no placeholder")
    if not lines or lines[-1].lower() != ".end":
        problems.append("no .end line at its end")
    if problems:
        raise DataError(f"ring deck {where} is cut or garbled: {', '.join(problems)}")
    return found


class Ring:
    """The ngspice ring of one cell at one corner."""

    def __init__(self, config, corner, cell, card=None, stages=STAGES):
        self.config, self.corner, self.card, self.stages = config, corner, card, stages
        self.cell = cell
        self.name = netlists.full_name(config, cell)
        self.pin, self.output = inverter(config, cell)
        self.netlist = netlists.netlist(config, corner, cell)
        if not self.netlist.is_file():
            raise DataError(f"no netlist {self.netlist}; run lutrim netlists")
        self.ports = netlists.read_ports(self.netlist, self.name)
        self.vdd = float(config.raw["kit"]["vdd"])
        self.template = template()
        # the two nodes whose periods must agree, half the ring apart
        self.nodes = ("n0", f"n{stages // 2}")
        # the estimate and the transient's length of the last job
        self.estimated = self.stop = None

    def deck(self, kit):
        models = [kit.model_lines()]
        files = {"netlist": self.netlist}
        if self.card is not None:
            models.append(".include @card@")
            files["card"] = self.card
        models.append(".include @netlist@")
        lines = []
        for k in range(self.stages):
            nodes = {self.pin: f"n{k}", self.output: f"n{(k + 1) % self.stages}"}
            lines.append(f"x{k} " + " ".join(netlists.SUPPLY_NODES.get(p) or nodes[p]
                                              for p in self.ports) + f" {self.name}")
        initial = ".ic " + " ".join(f"v(n{k})={(self.vdd if k % 2 else 0.0)!r}"
                                    for k in range(self.stages))
        text = self.template.substitute(
            count=self.stages, cell=self.name, corner=self.corner, models="\n".join(models),
            temp=kit.temp, vdd=self.vdd, instances="\n".join(lines), initial=initial)
        return text, files

    def measures(self):
        half = DELAY_LEVEL * self.vdd
        lines = []
        for tag, node in zip("ab", self.nodes):
            lines += [f"meas tran first_{tag} when v({node})={half!r} rise={SETTLING + 1}",
                      f"meas tran last_{tag} when v({node})={half!r} "
                      f"rise={SETTLING + MEASURED + 1}"]
        return lines

    def job(self, kit, estimated):
        """The transient runs STOP_PERIODS periods of the Liberty estimate (ns)."""
        text, files = self.deck(kit)
        stop = STOP_PERIODS * estimated
        self.estimated, self.stop = estimated, stop
        names = tuple(line.split()[2] for line in self.measures())

        def block(index, values):
            return [f"tran 1p {stop!r}n 0 {STEP_PS!r}p", *self.measures(),
                    *flop.print_lines(names, index), "destroy all"]

        return Job(text, [], [{"ring": self.cell}], kit.spiceinit(),
                   f"ring of {self.cell} at {self.corner}", files, block=block,
                   read=flop.read_probe(lambda values: names, lambda values: names),
                   fields=names, may_miss=names,
                   describe=lambda values: f"the {self.stages}-stage ring of {self.cell}, "
                                           f"{stop:.3g} ns long")

    def result(self, found):
        """The period (ns) over the measured periods at each node; they must agree. A
        ring too slow for its transient misses its last crossings."""
        short = [node for tag, node in zip("ab", self.nodes)
                 if any(found[f"{end}_{tag}"] is NO_TRANSITION for end in ("first", "last"))]
        if short:
            message = (f"ring at {self.corner} ran fewer than {SETTLING + MEASURED + 1} rising "
                       f"edges at {' and '.join(short)}")
            if self.stop is not None:
                room = STOP_PERIODS / (FIRST_RISE_PERIODS + SETTLING + MEASURED) - 1
                message += (f" in its {self.stop:.1f} ns; it is more than {room:.0%} slower "
                            f"than its estimate of {self.estimated:.3g} ns")
            raise DataError(message)
        periods = [(found[f"last_{tag}"] - found[f"first_{tag}"]) / MEASURED * 1e9
                   for tag in "ab"]
        if not min(periods) > 0:
            raise DataError(f"ring at {self.corner}: a period is not positive ({periods})")
        if abs(periods[0] - periods[1]) > NODES_AGREE * periods[0]:
            raise DataError(f"ring at {self.corner}: the period at {self.nodes[0]} "
                            f"({periods[0] * 1e3:.3f} ps) and at {self.nodes[1]} "
                            f"({periods[1] * 1e3:.3f} ps) differ by more than "
                            f"{NODES_AGREE:.1%}")
        return {"period": periods[0], "period_other_node": periods[1],
                "nodes": list(self.nodes)}
