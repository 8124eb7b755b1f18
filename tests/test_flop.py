import math

import numpy as np
import pytest

from lutrim import ngspice
from lutrim.cells import char, flop
from lutrim.errors import DataError, SimulationError
from lutrim.kits import adapter

from extraction import copy_netlists, extract

FLOP = "dfrtp_1"
VDD = 1.8
RULES = {"separation_ns": [-1.5, 1.5], "widest_ns": 5.0, "most_steps": 13,
         "degrade_pct": 10.0, "load": 0.0035, "quiet_ns": 2.0, "data_transition": 0.05,
         "bracket_ns": 0.1, "level": 0.1, "step_ps": 1.99973}

# an RC stage whose output crosses half the supply once, and a node that never moves
RC_DECK = """* no transition
va a 0 pulse(0 1.8 1n 0.1n 0.1n 2n 10n)
r1 a b 1k
c1 b 0 1p
vc c 0 dc 0
.end
"""


def rc_job(measures, may_miss, names):
    def block(index, values):
        lines = ["tran 10p 5n", *measures]
        lines += [f"print {name} {'>' if k == 0 else '>>'} s{index}_meas.txt"
                  for k, name in enumerate(names)]
        return [*lines, "destroy all"]

    read = flop.read_probe(lambda values: names, lambda values: may_miss)
    return ngspice.Job(RC_DECK, [], [{"point": 0}], block=block, read=read,
                       may_miss=tuple(may_miss), fields=tuple(names))


CROSSES = "meas tran d1 trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1"
NEVER = "meas tran d2 trig v(a) val=0.9 rise=1 targ v(c) val=0.9 rise=1"


# no transition


def test_measure_that_never_crosses_is_no_transition(tmp_path):
    [[found]] = ngspice.run_jobs([rc_job([CROSSES, NEVER], ["d2"], ["d1", "d2"])],
                                 [tmp_path / "run"], 1)
    assert found["d2"] is ngspice.NO_TRANSITION
    # the RC stage reaches half the supply after R C ln 2
    assert found["d1"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.03)


def test_ngspice_error_beside_a_missed_measure_is_an_error(tmp_path):
    broken = "meas tran d3 find v(nonode) at=2n"
    with pytest.raises(SimulationError, match="no such vector"):
        ngspice.run_jobs([rc_job([CROSSES, NEVER, broken], ["d2", "d3"], ["d1", "d2", "d3"])],
                         [tmp_path / "run"], 1)


def test_missed_measure_that_may_not_miss_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="measure  d2"):
        ngspice.run_jobs([rc_job([CROSSES, NEVER], [], ["d1", "d2"])], [tmp_path / "run"], 1)


def test_no_transition_comes_back_from_the_cache(tmp_path):
    job = rc_job([CROSSES, NEVER], ["d2"], ["d1", "d2"])
    [[first]] = ngspice.run_jobs([job], [tmp_path / "run"], 1, tmp_path / "cache")
    assert job.simulated == 1
    again = rc_job([CROSSES, NEVER], ["d2"], ["d1", "d2"])
    [[second]] = ngspice.run_jobs([again], [tmp_path / "run"], 1, tmp_path / "cache")
    assert again.simulated == 0
    assert second["d2"] is ngspice.NO_TRANSITION and second["d1"] == first["d1"]


def test_cached_miss_of_a_measure_that_may_not_miss_is_simulated_again():
    hit = {"d1": np.array(1e-9), "d2" + ngspice.MISSED_SUFFIX: np.array(1.0)}
    assert ngspice.unpacked(hit, rc_job([CROSSES, NEVER], [], ["d1", "d2"])) is None
    found = ngspice.unpacked(hit, rc_job([CROSSES, NEVER], ["d2"], ["d1", "d2"]))
    assert found == {"d1": 1e-9, "d2": ngspice.NO_TRANSITION}


@pytest.mark.parametrize("names, missed, printed, message", [
    (["d1"], {"d1"}, "d1 = 1e-9\n", "reported missed but printed"),
    (["d1"], set(), "", "lacks d1"),
    (["d1"], set(), "d1 = 1e-9\nd9 = 2e-9\n", "holds d9"),
    (["d1"], set(), "d1 = nan\n", "not finite"),
    (["d1"], set(), "d1 = 1e-9 junk\n", "unparsed line"),
])
def test_probe_reader_refuses(tmp_path, names, missed, printed, message):
    (tmp_path / "s0_meas.txt").write_text(printed)
    read = flop.read_probe(lambda values: names, lambda values: ("d1",))
    with pytest.raises(ValueError, match=message):
        read(tmp_path, 0, {}, frozenset(missed))


# sources


def test_source_points_that_do_not_increase_are_refused():
    with pytest.raises(DataError, match=r"source CLK: time points do not increase"):
        flop.pwl("CLK", 0, [(1.0, 0.2), (1.1, 0.2)], VDD)


def test_pulse_at_its_floor_shares_one_point():
    span = flop.ramp(0.5)
    points = flop.pwl("CLK", 0, [(1.0, span), (1.0 + span, span)], VDD)
    assert points == [(0.0, 0.0), (round(1 - span / 2, 6), 0.0), (round(1 + span / 2, 6), VDD),
                      (round(1 + 1.5 * span, 6), 0.0)]


def test_ngspice_warning_about_time_points_is_a_run_error(tmp_path):
    deck = "* non-increasing\nva a 0 pwl(0 0 2n 0 1n 1.8)\nr1 a 0 1k\n.end\n"
    job = ngspice.Job(deck, [ngspice.Step("tran", ["tran 10p 3n"], ["v(a)"])], [{}])
    with pytest.raises(SimulationError, match="non-increasing"):
        ngspice.run(job, tmp_path / "run", None, count=1)


# criterion


@pytest.mark.parametrize("delay, passed", [
    (0.33 * (1 - 1e-9), True), (0.33 * (1 + 1e-9), False),
    (0.30, True), (0.25, True), (0.45, False),
])
def test_ten_percent_criterion(delay, passed):
    assert flop.within(delay, 0.30, 10.0) is passed


@pytest.mark.parametrize("relaxed", [0.0, -0.3, math.nan])
def test_relaxed_delay_must_be_positive(relaxed):
    with pytest.raises(DataError, match="relaxed CLK to Q delay is .*, not a positive number"):
        flop.within(0.3, relaxed, 10.0)


def test_probe_without_a_transition_fails():
    found = {"dq": ngspice.NO_TRANSITION, "qend": 0.0}
    assert not flop.passes("setup_rise", found, 0.3e-9, RULES, VDD)


def test_probe_whose_q_ends_at_the_wrong_rail_fails():
    assert flop.passes("setup_rise", {"dq": 0.3e-9, "qend": VDD}, 0.3e-9, RULES, VDD)
    assert not flop.passes("setup_rise", {"dq": 0.3e-9, "qend": 0.5 * VDD}, 0.3e-9, RULES, VDD)
    assert not flop.passes("setup_fall", {"dq": 0.3e-9, "qend": VDD}, 0.3e-9, RULES, VDD)


# the clear probe in each side state

PINS = flop.Pins("CLK", "D", "RESET_B", "Q")


def edges(points):
    """The start and end of each ramp of a source's points, in ns, in one list."""
    return [time for first, second in zip(points, points[1:]) if first[1] != second[1]
            for time in (first[0], second[0])]


@pytest.mark.parametrize("clock, data, clock_edges, data_edges, clear", [
    # CLK rises from 0.05 to 1.05 ns and, when it is to be low, falls from 2.05 to 3.05 ns
    (1, 1, [(0.05, 1.05)], [], (2.15, 3.15)),
    (1, 0, [(0.05, 1.05)], [(2.15, 2.25)], (3.35, 4.35)),
    (0, 1, [(0.05, 1.05), (2.05, 3.05)], [], (3.15, 4.15)),
    (0, 0, [(0.05, 1.05), (2.05, 3.05)], [(3.15, 3.25)], (4.35, 5.35)),
])
def test_clear_probe_sets_its_state_before_the_clear(clock, data, clock_edges, data_edges,
                                                      clear):
    # a 0.6 ns transition is a 1 ns ramp, and D's 0.06 ns a 0.1 ns one
    probe = flop.arc_probe(PINS, "clear", 0.6, 0.01, 2.0, 0.06, VDD,
                           (("CLK", clock), ("D", data)))
    assert edges(probe.sources["CLK"]) == pytest.approx([t for e in clock_edges for t in e])
    assert edges(probe.sources["D"]) == pytest.approx([t for e in data_edges for t in e])
    assert edges(probe.sources["RESET_B"]) == pytest.approx(list(clear))
    assert probe.stop == pytest.approx(clear[1] + 2.0)

    # Q stands at the supply as the clear starts and at ground at the stop
    assert probe.names == ("d1", "t1", "e0", "e1")
    looks = {m.split()[2]: float(m.split("at=")[1].rstrip("n")) for m in probe.measures
             if " find " in m}
    assert looks == pytest.approx({"e0": clear[0], "e1": clear[1] + 2.0})
    assert probe.levels == {"e0": VDD, "e1": 0.0}


@pytest.mark.parametrize("state", [(), (("CLK", 1),), (("CLK", 1), ("RESET_B", 1))])
def test_clear_probe_needs_the_clock_and_data_levels(state):
    with pytest.raises(DataError, match="a clear probe needs the levels of CLK and D"):
        flop.arc_probe(PINS, "clear", 0.6, 0.01, 2.0, 0.06, VDD, state)


@pytest.mark.parametrize("name, level, value, passed", [
    ("e0", VDD, VDD * 0.99 + 1e-6, True),
    ("e0", VDD, VDD * 0.99 - 1e-6, False),
    ("e1", 0.0, VDD * 0.01 - 1e-6, True),
    ("e1", 0.0, VDD * 0.01 + 1e-6, False),
])
def test_clear_probe_reader_holds_q_at_its_rails(tmp_path, name, level, value, passed):
    values = {"e0": VDD, "e1": 0.0, name: value}
    (tmp_path / "s0_meas.txt").write_text(
        "".join(f"{key} = {found!r}\n" for key, found in
                {"d1": 3e-10, "t1": 1e-10, **values}.items()))
    read = flop.read_probe(lambda v: flop.CLEAR_MEASURES, lambda v: (),
                           lambda v: {"e0": VDD, "e1": 0.0}, VDD)
    if passed:
        assert read(tmp_path, 0, {})[name] == value
    else:
        with pytest.raises(ValueError, match=rf"s0_meas.txt: the output stood at "
                                             rf"{value:.3f} V at {name}, not at {level:g} V"):
            read(tmp_path, 0, {})


@pytest.fixture(scope="module")
def rules(sky130):
    """The flop's search rules of the kit's configuration."""
    return sky130.section("cells")["sequential"]


# Q on either side of its rail by the level, less or more 1 uV
@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall"])
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("margin, passed", [(-1e-6, True), (1e-6, False)])
def test_capture_ends_within_its_level_of_the_rail(rules, kind, side, margin, passed):
    rail = VDD * flop.CAPTURES[kind][1]
    qend = rail + side * (rules["level"] * VDD + margin)
    found = {"dq": 0.3e-9, "qend": qend}
    assert flop.passes(kind, found, 0.3e-9, rules, VDD) is passed


@pytest.mark.parametrize("found, passed", [
    ({"qlow": 1e-9, "qback": ngspice.NO_TRANSITION, "qend": 0.0}, True),
    # Q reached 0 and rose again once RESET_B returned
    ({"qlow": 1e-9, "qback": 2e-9, "qend": VDD}, False),
    ({"qlow": 1e-9, "qback": 2e-9, "qend": 0.0}, False),
    ({"qlow": ngspice.NO_TRANSITION, "qback": ngspice.NO_TRANSITION, "qend": VDD}, False),
    ({"qlow": 1e-9, "qback": ngspice.NO_TRANSITION, "qend": 0.2 * VDD}, False),
])
def test_reset_pulse_must_reach_zero_and_keep_it(found, passed):
    assert flop.passes("clear_low", found, None, RULES, VDD) is passed


@pytest.mark.parametrize("margin, passed", [(-1e-6, True), (1e-6, False)])
def test_reset_pulse_leaves_q_within_its_level(rules, margin, passed):
    found = {"qlow": 1e-9, "qback": ngspice.NO_TRANSITION,
             "qend": rules["level"] * VDD + margin}
    assert flop.passes("clear_low", found, None, rules, VDD) is passed


@pytest.mark.parametrize("margin, passed", [(-1e-6, True), (1e-6, False)])
def test_removal_holds_q_within_its_level(rules, margin, passed):
    found = {"qmax": rules["level"] * VDD + margin, "qend": 0.0}
    assert flop.passes("removal", found, None, rules, VDD) is passed


# searches


def oracle(kind, threshold_ps, relaxed=0.3e-9, calls=None):
    """A simulate function in which every probe at or above threshold_ps passes."""
    def simulate(number, values_list):
        results = []
        for values in values_list:
            if calls is not None:
                calls.append(values["value"])
            ok = values["value"] * 1e3 >= threshold_ps - 1e-6
            if kind == "removal":
                results.append({"qmax": 0.0 if ok else VDD, "qend": 0.0})
            elif kind == "clear_low":
                results.append({"qlow": 1e-9 if ok else ngspice.NO_TRANSITION,
                                "qback": ngspice.NO_TRANSITION, "qend": 0.0 if ok else VDD})
            else:
                rail = VDD * flop.CAPTURES[kind][1]
                results.append({"dq": relaxed if ok else ngspice.NO_TRANSITION, "qend": rail})
        return results
    return simulate


@pytest.mark.parametrize("threshold", [-1499, -231, 0, 73, 1500])
def test_search_finds_the_smallest_passing_picosecond(threshold):
    search = flop.Search("setup_rise", 0.01, 0.01, RULES)
    rounds = flop.run_searches([search], oracle("setup_rise", threshold), VDD)
    assert search.value == pytest.approx(threshold * 1e-3)
    assert search.steps <= RULES["most_steps"] and rounds == search.steps + 1
    # the relaxed probe is the upper end, so the ends and the steps are every probe
    assert search.record()["probes"] == 2 + search.steps


@pytest.mark.parametrize("committed", [0.073, 0.02, 0.2, 1.45])
def test_bracketed_search_agrees_with_the_full_one(committed):
    full = flop.Search("removal", 0.5, 0.01, RULES)
    flop.run_searches([full], oracle("removal", 73), VDD)
    bracketed = flop.Search("removal", 0.5, 0.01, RULES, bracket=committed)
    flop.run_searches([bracketed], oracle("removal", 73), VDD)
    assert bracketed.value == full.value == pytest.approx(0.073)
    # a bracket that holds the answer needs no widening and fewer probes
    holds = abs(committed - 0.073) < RULES["bracket_ns"]
    assert bracketed.widened is not holds
    if holds:
        assert bracketed.record()["probes"] < full.record()["probes"]


# Where the relaxed probe is the upper end, both ends failing is the relaxed probe's own
# error, so removal, which has no relaxed probe, shows the bracket check
@pytest.mark.parametrize("kind, threshold, what", [
    ("hold_fall", -1500, "both pass"), ("removal", -1500, "both pass"),
    ("removal", 1501, "both fail")])
def test_bracket_whose_ends_agree_stops(kind, threshold, what):
    search = flop.Search(kind, 0.01, 0.01, RULES)
    with pytest.raises(DataError, match=f"{what}, so no separation lies between"):
        flop.run_searches([search], oracle(kind, threshold), VDD)


def test_bracket_whose_lower_end_alone_passes_stops():
    def simulate(number, values_list):
        return [{"qmax": 0.0 if values["value"] < 0 else VDD, "qend": 0.0}
                for values in values_list]
    with pytest.raises(DataError, match="the lower passes and the upper fails"):
        flop.run_searches([flop.Search("removal", 0.01, 0.01, RULES)], simulate, VDD)


# The kit's smallest constraint transition, whose pulse widths start from 16.7 ps
SMALLEST = 0.01


def steps_over(kind, thresholds, rules):
    needed = set()
    for threshold in thresholds:
        search = flop.Search(kind, SMALLEST, SMALLEST, rules)
        flop.run_searches([search], oracle(kind, threshold), VDD)
        assert search.value == threshold * 1e-3
        needed.add(search.steps)
    return needed


def test_every_answer_is_found_within_the_step_limit(rules):
    # Every 1 ps answer of the separation range and of the width range at SMALLEST. The
    # lowest separation cannot be an answer, because a search whose lower end passes stops.
    assert steps_over("setup_rise", range(-1499, 1501), rules) == {11, 12}
    assert steps_over("clear_low", range(17, 5001), rules) == {12, 13}
    assert rules["most_steps"] == 13


# answers that need the most steps of their range, with no bracket or after a bracket that
# misses
@pytest.mark.parametrize("kind, threshold, bracket, needed", [
    ("setup_rise", 1500, None, 12), ("hold_fall", -1496, None, 12),
    ("clock_high", 4999, None, 13), ("clear_low", 24, None, 13),
    ("clock_low", 4999, 4.898, 13), ("clear_low", 4999, 4.898, 13)])
def test_search_that_needs_exactly_the_limit_passes_and_one_more_fails(rules, kind, threshold,
                                                                       bracket, needed):
    search = flop.Search(kind, SMALLEST, SMALLEST, dict(rules, most_steps=needed), bracket)
    flop.run_searches([search], oracle(kind, threshold), VDD)
    assert search.value == threshold * 1e-3 and search.steps == needed
    assert search.widened is (bracket is not None)

    search = flop.Search(kind, SMALLEST, SMALLEST, dict(rules, most_steps=needed - 1), bracket)
    with pytest.raises(DataError, match=f"no 1 ps answer within {needed - 1} steps"):
        flop.run_searches([search], oracle(kind, threshold), VDD)


# A committed width brackets the search by bracket_ns (100 ps) each way. The bracket holds
# when its lower end fails and its upper end passes, so it holds answers from 1 ps above
# its lower end up to its upper end. An answer 1 ps outside that widens the search to the
# full range, which finds it as a search with no bracket does.
@pytest.mark.parametrize("kind", ["clock_high", "clear_low"])
@pytest.mark.parametrize("committed, threshold, widened", [
    (0.321, 421, False), (0.321, 422, True), (0.321, 222, False), (0.321, 221, True),
    (4.898, 4998, False), (4.898, 4999, True), (4.898, 4799, False), (4.898, 4798, True)])
def test_bracketed_width_search(rules, kind, committed, threshold, widened):
    full = flop.Search(kind, SMALLEST, SMALLEST, rules)
    flop.run_searches([full], oracle(kind, threshold), VDD)
    search = flop.Search(kind, SMALLEST, SMALLEST, rules, bracket=committed)
    reach = round(rules["bracket_ns"] * 1e3)
    assert (search.low, search.high) == (round(committed * 1e3) - reach,
                                         round(committed * 1e3) + reach)
    calls = []
    flop.run_searches([search], oracle(kind, threshold, calls=calls), VDD)
    assert search.value == full.value == threshold * 1e-3
    assert search.widened is widened and not search.floored
    if widened:
        assert search.steps == full.steps
        assert min(calls) == pytest.approx(flop.ramp(SMALLEST))
    else:
        assert search.steps < full.steps
        assert min(calls) == pytest.approx(committed - rules["bracket_ns"])


# At the kit's largest transition, 1.5 ns, the committed widths lie on the 2.5 ns floor,
# and the bracket starts there. An answer on the floor is the floor, and one 1 ps above
# it is found within the bracket.
@pytest.mark.parametrize("kind", ["clock_high", "clear_low"])
@pytest.mark.parametrize("committed, threshold, floored", [
    (2.5, 2500, True), (2.5, 2501, False), (2.55, 2500, True), (2.55, 2501, False)])
def test_bracketed_width_search_from_its_floor(rules, kind, committed, threshold, floored):
    search = flop.Search(kind, 1.5, 1.5, rules, bracket=committed)
    flop.run_searches([search], oracle(kind, threshold), VDD)
    assert search.value == pytest.approx(threshold * 1e-3)
    assert search.floored is floored and not search.widened


def test_search_that_needs_more_steps_stops():
    rules = dict(RULES, most_steps=10)
    with pytest.raises(DataError, match="no 1 ps answer within 10 steps"):
        flop.run_searches([flop.Search("recovery", 0.01, 0.01, rules)],
                          oracle("recovery", 1), VDD)


def test_relaxed_probe_that_never_switches_stops():
    with pytest.raises(DataError, match="Q never switched in the relaxed probe"):
        flop.run_searches([flop.Search("setup_fall", 0.01, 0.01, RULES)],
                          oracle("setup_fall", 99999), VDD)


def test_pulse_width_floor_that_passes_is_the_width():
    search = flop.Search("clock_high", 1.5, 1.5, RULES)
    calls = []
    flop.run_searches([search], oracle("clock_high", 0, calls=calls), VDD)
    assert search.floored and search.value == pytest.approx(2.5)
    assert min(calls) == pytest.approx(2.5)


def test_pulse_width_above_its_floor():
    search = flop.Search("clear_low", 0.01, 0.01, RULES)
    flop.run_searches([search], oracle("clear_low", 321), VDD)
    assert not search.floored and search.value == pytest.approx(0.321)


@pytest.mark.parametrize("kind, message", [
    ("clear_low", r"the widest pulse \(5 ns\) fails"),
    ("clock_low", r"Q never switched in the relaxed probe \(5 ns, the upper end")])
def test_widest_pulse_that_fails_stops(kind, message):
    with pytest.raises(DataError, match=message):
        flop.run_searches([flop.Search(kind, 1.5, 1.5, RULES)], oracle(kind, 5001), VDD)


# probes in ngspice


@pytest.fixture(scope="module")
def flop_netlists(sky130, tmp_path_factory):
    return extract(sky130, tmp_path_factory.mktemp("flop"), [FLOP])


@pytest.fixture
def cell(sky130, flop_netlists, build_folder):
    copy_netlists(flop_netlists, build_folder)
    return char.Flop(sky130, "tt", FLOP)


def probe(cell, sky130, folder, values_list):
    job = cell.probe_job(adapter(sky130), values_list)
    return ngspice.run_jobs([job], [folder], len(values_list))[0]


def test_clear_default_group_takes_the_slowest_state_at_each_point(cell):
    clear = cell.arcs[1]
    assert (clear.pin, clear.sense) == ("RESET_B", "positive_unate")
    assert [dict(state) for state in clear.states] == [
        {"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]

    # CLK high is slower at 0.1 ns and CLK low at 0.5 ns, D=1 by 0.1 ps in both, and
    # each state drives a slew of its own
    cell.fix(clear, [0.1, 0.5], [0.01])
    for number, state in enumerate(clear.states):
        levels = dict(state)
        for slew, high, low in ((0.1, 400, 390), (0.5, 500, 520)):
            delay = (high if levels["CLK"] else low) + 0.1 * levels["D"]
            cell.points[("RESET_B", state, slew, 0.01)] = {
                "d1": delay * 1e-12, "t1": (100 + 10 * number + slew) * 1e-12}
    tables, chosen = cell.table(clear, [0.1, 0.5], [0.01])
    assert set(tables) == {"cell_fall", "fall_transition"}
    assert chosen == {"fall": [[3], [1]]}
    assert np.allclose(tables["cell_fall"], [[0.4001], [0.5201]], rtol=1e-12)
    assert np.allclose(tables["fall_transition"], [[0.1301], [0.1105]], rtol=1e-12)

    # a group for each state, with its when
    groups = cell.conditional(clear)
    assert [group["when"] for group in groups] == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    assert np.allclose(groups[2]["tables"]["fall_transition"], [[0.1201], [0.1205]],
                       rtol=1e-12)


def test_narrow_pulse_is_refused_before_a_deck_is_written(cell, sky130, tmp_path):
    # a 0.5 ns CLK high pulse, whose ramps at 0.5 ns take 0.83 ns each
    folder = tmp_path / "probes"
    narrow = {"kind": "clock_high", "clock": 0.5, "slew": 0.5, "value": 0.5}
    with pytest.raises(DataError, match="source CLK: time points do not increase"):
        probe(cell, sky130, folder, [narrow])
    assert not folder.exists()

    # the pulse at its floor runs, from a deck in that folder
    [found] = probe(cell, sky130, folder, [dict(narrow, value=flop.ramp(0.5))])
    assert (folder / "s0" / "session.cir").is_file()
    assert set(found) == {"dq", "qend"}


def test_removal_passes_late_and_fails_early_and_differs_from_recovery(cell, sky130,
                                                                      tmp_path):
    late, early = probe(cell, sky130, tmp_path / "ends", [
        {"kind": "removal", "clock": 0.01, "slew": 0.01, "value": 1.0},
        {"kind": "removal", "clock": 0.01, "slew": 0.01, "value": -1.0}])
    assert flop.passes("removal", late, None, cell.sequential, VDD)
    assert not flop.passes("removal", early, None, cell.sequential, VDD)

    # the searches start near the scratch run's values and widen when those miss
    removal = flop.Search("removal", 0.01, 0.01, cell.sequential, bracket=0.3)
    recovery = flop.Search("recovery", 0.01, 0.01, cell.sequential, bracket=-0.2)

    def simulate(number, values_list):
        return probe(cell, sky130, tmp_path / f"round{number}", values_list)
    flop.run_searches([removal, recovery], simulate, VDD)
    # a removal search that took recovery's criterion would land on minus the recovery
    assert removal.value > 0
    assert abs(removal.value + recovery.value) > 0.02


def test_pulse_width_at_the_largest_transition_is_its_floor(cell, sky130, tmp_path):
    largest = cell.constraint_index[-1]
    search = flop.Search("clock_high", largest, largest, cell.sequential)

    def simulate(number, values_list):
        return probe(cell, sky130, tmp_path / f"round{number}", values_list)
    flop.run_searches([search], simulate, VDD)
    assert search.floored
    assert search.value == pytest.approx(largest / 0.6)


def test_clk_capacitance_against_a_charging_resistor(cell, sky130, tmp_path):
    [found] = probe(cell, sky130, tmp_path / "probe", [
        values for values in cell.capacitance_probes() if values["kind"].endswith("CLK")])
    cell.charges["CLK"] = found
    for pin in cell.inputs:
        cell.charges.setdefault(pin, found)
    own = cell.capacitance()["CLK"]["capacitance"]

    # CLK charged from a step through 20 kohm reaches half the supply after R C ln 2
    resistance = 20e3
    kit = adapter(sky130)
    deck = (f"* CLK through a resistor\n{kit.model_lines()}\n.include {cell.netlist}\n"
            f".temp {kit.temp}\nvpwr vpwr 0 dc {VDD}\nvgnd vgnd 0 dc 0\n"
            f"vs s 0 pwl(0 0 0.1n 0 0.101n {VDD})\nrs s clk {resistance}\n"
            f"vd d 0 dc 0\nvr reset_b 0 dc {VDD}\n"
            f"xcell clk d reset_b vgnd vgnd vpwr vpwr q {cell.name}\ncload q 0 3.5f\n.end\n")
    def block(index, values):
        return ["tran 1p 3n 0 1p", f"meas tran half when v(clk)={VDD / 2} rise=1",
                f"print half > s{index}_meas.txt", "destroy all"]

    job = ngspice.Job(deck, [], [{}], block=block,
                      read=flop.read_probe(lambda values: ["half"], lambda values: ()))
    [[found]] = ngspice.run_jobs([job], [tmp_path / "charge"], 1)
    second = (found["half"] - 0.1005e-9) / (resistance * math.log(2)) * 1e12
    assert own == pytest.approx(second, rel=0.3)


# An independent deck: its own sources and timeline, none of flop.py's builders
SETUP_DECK = """* dfrtp_1 setup of D rising, at one separation a set
$models
.include $netlist
.temp $temp
vpwr vpwr 0 dc 1.8
vgnd vgnd 0 dc 0
vr reset_b 0 dc 1.8
vclk clk 0 pwl(0 0 1n 0 {1n + $ramp} 1.8 3n 1.8 {3n + $ramp} 0 6n 0 {6n + $ramp} 1.8)
vd d 0 pwl(0 0 1 0)
xcell clk d reset_b vgnd vgnd vpwr vpwr q $cell
cload q 0 $load
.end
"""


def test_setup_value_against_an_independent_deck(sky130, cell, tmp_path):
    from string import Template

    from lutrim.config import ROOT
    path = ROOT / "libs" / "sky130" / "tt" / f"{cell.name}.lib"
    [data] = liberty_cells(path)
    [setup] = [group for group in data["inputs"]["D"]["constraints"]
               if group["timing_type"] == "setup_rising"]
    transition = setup["index_1"][0]
    assert setup["index_2"][0] == transition
    reported = setup["rise_constraint"][0][0]

    kit = adapter(sky130)
    ramp = transition / 0.6
    # the clock's third edge, the one probed, crosses half the supply here
    edge = 6e-9 + ramp * 1e-9 / 2
    deck = Template(SETUP_DECK).substitute(
        models=kit.model_lines(), netlist=cell.netlist, temp=kit.temp, cell=cell.name,
        ramp=f"{ramp}n", load=f"{cell.sequential['load']}p")

    def block(index, values):
        middle = edge - values["separation"] * 1e-9
        start, end = middle - ramp * 1e-9 / 2, middle + ramp * 1e-9 / 2
        return [f"alter @vd[pwl] = [ 0 0 {start!r} 0 {end!r} 1.8 ]",
                "tran 1p 9n 0 1p",
                f"meas tran dq trig v(clk) val=0.9 rise=1 td={edge - 1e-10!r} "
                f"targ v(q) val=0.9 rise=1 "
                f"td={edge - 1e-10!r}",
                f"print dq > s{index}_meas.txt", "destroy all"]

    separations = [1.5, reported + 0.002, reported - 0.002]
    job = ngspice.Job(deck, [], [{"separation": s} for s in separations], block=block,
                      read=flop.read_probe(lambda values: ["dq"], lambda values: ("dq",)),
                      may_miss=("dq",))
    relaxed, after, before = ngspice.run_jobs([job], [tmp_path / "setup"], 3)[0]
    limit = 1.1 * relaxed["dq"]
    assert after["dq"] is not ngspice.NO_TRANSITION and after["dq"] <= limit
    assert before["dq"] is ngspice.NO_TRANSITION or before["dq"] > limit


def liberty_cells(path):
    from lutrim.cells import liberty
    return liberty.read(path)["cells"]


# the clear arc in every CLK and D state, against a deck of its own

CLEAR_DECK = """* dfrtp_1 clear with Q at 1, one CLK and D state a set
$models
.include $netlist
.temp $temp
vpwr vpwr 0 dc 1.8
vgnd vgnd 0 dc 0
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vr reset_b 0 pwl(0 1.8 $start 1.8 $end 0)
xcell clk d reset_b vgnd vgnd vpwr vpwr q $cell
cload q 0 $load
.end
"""
CLEAR_POINT = (1.5, 0.040438)
CLEAR_STATES = [(clock, data) for clock in (1, 0) for data in (1, 0)]


def clear_card(sky130, corner):
    from lutrim import cards, targets
    if corner == "ref":
        return targets.write_card(sky130)
    return cards.write_fit(sky130) if corner == "fit" else None


def clear_library(sky130, corner, name):
    """The committed library's clear groups by their state (None for the default group),
    and the card it was made with."""
    from lutrim.cells import liberty
    from lutrim.config import ROOT
    library = liberty.read(ROOT / "libs" / "sky130" / corner / f"{name}.lib")
    [data] = library["cells"]
    groups = {}
    for group in data["outputs"]["Q"]["timing"]:
        if group.get("timing_type") == "clear":
            levels = dict(liberty.literals(group["when"])) if "when" in group else None
            groups[None if levels is None else (levels["CLK"], levels["D"])] = group
    return groups, library["card"]


def pwl_text(points):
    return " ".join(f"{time}n {value}" for time, value in points)


def simulate_clear(sky130, corner, netlist, name, folder, transition, load):
    """Delay and slew (ps) of Q falling in each state of CLEAR_STATES: CLK rises (50 ps)
    and captures 1, CLK stays high or falls back, D stays at 1 or falls, and 3 ns after
    CLK's rise RESET_B falls as a straight ramp."""
    from string import Template
    kit = adapter(sky130)
    card = clear_card(sky130, corner)
    models = kit.model_lines() + (f"\n.include {card}" if card else "")
    clock_ramp = 0.05 / 0.6
    start = 1.0 + clock_ramp + 3.0
    deck = Template(CLEAR_DECK).substitute(
        models=models, netlist=netlist, temp=kit.temp, cell=name, load=f"{load}p",
        start=f"{start}n", end=f"{start + transition / 0.6}n")

    def block(index, values):
        clock = [(0, 0), (1.0, 0), (1.0 + clock_ramp, 1.8)]
        if not values["clock"]:
            clock += [(2.0, 1.8), (2.0 + clock_ramp, 0)]
        data = [(0, 1.8)]
        if not values["data"]:
            data += [(2.5, 1.8), (2.5 + clock_ramp, 0)]
        return [f"alter @vclk[pwl] = [ {pwl_text(clock)} ]",
                f"alter @vd[pwl] = [ {pwl_text(data)} ]",
                "tran 1p 12n 0 1p",
                f"meas tran before find v(q) at={start}n",
                f"meas tran delay trig v(reset_b) val=0.9 fall=1 targ v(q) val=0.9 fall=1 "
                f"td={start}n",
                f"meas tran slew trig v(q) val=1.44 fall=1 td={start}n "
                f"targ v(q) val=0.36 fall=1 td={start}n",
                "meas tran after find v(q) at=11.9n",
                *[f"print {m} {'>' if k == 0 else '>>'} s{index}_meas.txt"
                  for k, m in enumerate(("before", "delay", "slew", "after"))],
                "destroy all"]

    names = ("before", "delay", "slew", "after")
    job = ngspice.Job(deck, [], [{"clock": c, "data": d} for c, d in CLEAR_STATES],
                      block=block, read=flop.read_probe(lambda values: names,
                                                        lambda values: ()))
    found = ngspice.run_jobs([job], [folder], 2, session_sets=2)[0]
    for state, values in zip(CLEAR_STATES, found):
        assert values["before"] > 1.8 * 0.99 and values["after"] < 1.8 * 0.01, state
    return {state: (values["delay"] * 1e12, values["slew"] * 1e12)
            for state, values in zip(CLEAR_STATES, found)}


@pytest.mark.parametrize("corner", ["tt", "ref", "fit"])
def test_clear_arc_holds_its_slowest_state(sky130, flop_netlists, corner, tmp_path):
    from lutrim.cells import grid
    name = char.netlists.full_name(sky130, FLOP)
    groups, card = clear_library(sky130, corner, name)
    netlist = flop_netlists / "cells" / corner / f"{name}.sp"
    simulated = simulate_clear(sky130, corner, netlist, name, tmp_path / "clear",
                               *CLEAR_POINT)
    assert card == char.card_digest(sky130, corner)

    # the default group takes the slowest state's delay and that state's slew, and each
    # state's group its own
    wanted = {None: max(simulated.values()), **simulated}
    misses = []
    for state, (delay, slew) in wanted.items():
        group = groups.get(state)
        if group is None:
            misses.append(f"no group for CLK, D = {state}")
            continue
        for table, value in (("cell_fall", delay), ("fall_transition", slew)):
            found = grid.bilinear(group["index_1"], group["index_2"], group[table],
                                  *CLEAR_POINT) * 1e3
            if abs(found - value) > max(0.05 * value, 2.0):
                misses.append(f"{table} of {state or 'the default'} group {found:.1f} ps "
                              f"against {value:.1f} ps")
    assert not misses, f"{corner}: {'; '.join(misses)}"


# the kit's constraint index


def test_timing_checks_must_share_one_index():
    from pathlib import Path
    shared = {("D", "setup_rising"): {"index_1": [0.01, 0.4], "index_2": [0.01, 0.4]},
              ("CLK", "min_pulse_width"): {"index_1": [0.01, 0.4]}}
    kit = {"path": Path("kit.lib"), "groups": shared}
    assert char.constraint_index(kit, "cell") == [0.01, 0.4]
    shared[("D", "hold_rising")] = {"index_1": [0.01, 0.4], "index_2": [0.01, 0.5]}
    with pytest.raises(DataError, match=r"kit.lib: the timing checks of cell do not share "
                                        r"one index \(2 found\)"):
        char.constraint_index(kit, "cell")
    with pytest.raises(DataError, match=r"\(0 found\)"):
        char.constraint_index({"path": Path("kit.lib"), "groups": {}}, "cell")
