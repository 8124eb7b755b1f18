"""The ring oscillator of inverters: its ngspice run and its estimate from Liberty."""
from string import Template

import numpy as np

from lutrim.cells import flop, grid, liberty, logic, netlists
from lutrim.cells.char import DELAY_LEVEL
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.ngspice import Job

DECK = ROOT / "decks" / "ring.sp"
STAGES = 11
# periods that pass before the measured ones, and the measured ones
SETTLING = 5
MEASURED = 10
# the transient runs this many estimated periods, room for a ring 25% slower than its estimate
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
        # the two nodes whose periods must agree, half the ring apart
        self.nodes = ("n0", f"n{stages // 2}")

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
        text = Template(DECK.read_text()).substitute(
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
        names = tuple(line.split()[2] for line in self.measures())

        def block(index, values):
            return [f"tran 1p {stop!r}n 0 {STEP_PS!r}p", *self.measures(),
                    *flop.print_lines(names, index), "destroy all"]

        return Job(text, [], [{"ring": self.cell}], kit.spiceinit(),
                   f"ring of {self.cell} at {self.corner}", files, block=block,
                   read=flop.read_probe(lambda values: names, lambda values: ()),
                   fields=names,
                   describe=lambda values: f"the {self.stages}-stage ring of {self.cell}, "
                                           f"{stop:.3g} ns long")

    def result(self, found):
        """The period (ns) over the measured periods at each node; they must agree."""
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
