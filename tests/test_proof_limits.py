import re

import pytest

from lutrim import ngspice, paths
from lutrim.cells import proof, ring, sta
from lutrim.errors import DataError
from lutrim.kits import adapter

from extraction import copy_netlists, extract

# The proof's tolerances (ns), written here rather than read from proof, so a looser
# limit in the code fails the cases just outside these.
TABLE = 1e-5
STAGE = 2e-6
SDF = 1e-5
CLOCK_SLEW = 5e-5
# just inside passes, just outside fails
INSIDE = (0.9, -0.9)
OUTSIDE = (1.5, -1.5)


# report_dcalc against our interpolation


def inverter_cell():
    """A one-arc inverter whose table corners all differ, so the interpolation at
    (0.04 ns, 0.02 pF) weighs four distinct entries: a third of the way along the slew
    from 0.01 to 0.1 and a quarter of the way along the load from 0.01 to 0.05."""
    group = {"related_pin": "A", "index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05],
             "cell_rise": [[0.030, 0.045, 0.110], [0.047, 0.063, 0.130], [0.100, 0.118, 0.190]],
             "cell_fall": [[0.020, 0.031, 0.079], [0.034, 0.046, 0.097], [0.081, 0.095, 0.152]],
             "rise_transition": [[0.018, 0.060, 0.250], [0.041, 0.080, 0.266],
                                 [0.130, 0.165, 0.330]],
             "fall_transition": [[0.012, 0.040, 0.170], [0.030, 0.055, 0.182],
                                 [0.095, 0.118, 0.230]]}
    return {"inv": ("lib", {"name": "inv", "outputs": {"Y": {"timing": [group]}}})}


def by_hand(table):
    """The entries at rows 0 and 1, columns 1 and 2, weighed for slew 1/3 and load 1/4."""
    return (2 / 3 * 3 / 4 * table[0][1] + 1 / 3 * 3 / 4 * table[1][1]
            + 2 / 3 * 1 / 4 * table[0][2] + 1 / 3 * 1 / 4 * table[1][2])


def inverter_arc(cell, moved=None, offset=0.0):
    group = cell[1]["outputs"]["Y"]["timing"][0]
    edges = {}
    for edge in ("rise", "fall"):
        values = {"delay": by_hand(group[f"cell_{edge}"]),
                  "slew": by_hand(group[f"{edge}_transition"])}
        if moved is not None and moved[0] == edge:
            values[moved[1]] += offset
        edges[edge] = sta.Edge("fall" if edge == "rise" else "rise", edge, transition=0.04,
                               load=0.02, table_delay=values["delay"], table_slew=values["slew"])
    return [("stage1/A", "stage1/Y", sta.Arc("lib", "inv", "negative_unate", "combinational",
                                             "A", "Y", edges))]


def test_hand_interpolation_is_the_fall_delay():
    assert by_hand(inverter_cell()["inv"][1]["outputs"]["Y"]["timing"][0]["cell_fall"]) == \
        pytest.approx(0.04825, abs=1e-12)


@pytest.mark.parametrize("moved", [("fall", "delay"), ("fall", "slew"), ("rise", "delay"),
                                   ("rise", "slew")], ids="_".join)
@pytest.mark.parametrize("factor", INSIDE + OUTSIDE)
def test_dcalc_value_just_inside_and_outside_our_table(moved, factor):
    cells = inverter_cell()
    arcs = inverter_arc(cells["inv"], moved, factor * TABLE)
    if factor in INSIDE:
        assert len(proof.check_tables(arcs, cells, "tt")) == 4
    else:
        table = f"cell_{moved[0]}" if moved[1] == "delay" else f"{moved[0]}_transition"
        with pytest.raises(DataError, match=f"gives {table} of stage1/A to stage1/Y"):
            proof.check_tables(arcs, cells, "tt")


@pytest.mark.parametrize("change, message", [
    (lambda cells, arc: arc.__setattr__("cell", "nokit_inv"), "do not hold"),
    (lambda cells, arc: arc.__setattr__("library", "other"), "names library other"),
    (lambda cells, arc: cells["inv"][1]["outputs"]["Y"]["timing"][0].pop("fall_transition"),
     "no fall_transition from A")], ids=["cell", "library", "table"])
def test_dcalc_of_a_cell_or_table_we_lack_fails(change, message):
    cells = inverter_cell()
    arcs = inverter_arc(cells["inv"])
    change(cells, arcs[0][2])
    with pytest.raises(DataError, match=message) as raised:
        proof.check_tables(arcs, cells, "tt")
    assert "\n" not in str(raised.value)


# the path report against report_dcalc


def timed_path():
    """CLK, the launch flop's Q rising, one inverter's Y falling and the capture flop's
    D, with the two arcs that report_dcalc gives for them."""
    pins = [sta.Stage("launch/CLK", "dfrtp_1", "rise", 0.05, 0.0, 0.0),
            sta.Stage("launch/Q", "dfrtp_1", "rise", 0.0312, 0.4045, 0.4045),
            sta.Stage("stage1/Y", "clkinv_4", "fall", 0.0207, 0.0463, 0.4508),
            sta.Stage("capture/D", "dfrtp_1", "fall", 0.0207, 0.0, 0.4508)]
    report = sta.TimedPath("launch", "capture", 0.05, 5.0, pins, 0.4508)
    launch = sta.Arc("lib", "dfrtp_1", "non_unate", "Reg Clk to Q", "CLK", "Q",
                     {"rise": sta.Edge("rise", "rise", 0.05, 0.0052, 0.4045, 0.4045, 0.0312,
                                       0.0312)})
    inverter = sta.Arc("lib", "clkinv_4", "negative_unate", "combinational", "A", "Y",
                       {"fall": sta.Edge("rise", "fall", 0.0312, 0.0061, 0.0463, 0.0463,
                                         0.0207, 0.0207)})
    return report, [("launch/CLK", "launch/Q", launch), ("stage1/A", "stage1/Y", inverter)]


@pytest.mark.parametrize("what", ["delay", "slew", "input slew"])
@pytest.mark.parametrize("factor", INSIDE + OUTSIDE)
def test_path_stage_just_inside_and_outside_dcalc(what, factor):
    report, arcs = timed_path()
    offset = factor * STAGE
    if what == "delay":
        report.pins[2].delay += offset
    elif what == "slew":
        report.pins[2].slew += offset
    else:
        # the inverter's input slew is the launch flop's Q slew in the path report
        arcs[1][2].edges["fall"].transition += offset
    if factor in INSIDE:
        found = proof.stage_arcs(report, arcs)
        assert [stage["to"] for stage in found] == ["launch/Q", "stage1/Y"]
    else:
        with pytest.raises(DataError, match=f"report's {what} at stage1/Y"):
            proof.stage_arcs(report, arcs)


def test_path_stage_without_its_dcalc_fails():
    report, arcs = timed_path()
    with pytest.raises(DataError, match="no report_dcalc of the arc that drives stage1/Y"):
        proof.stage_arcs(report, arcs[:1])
    report.pins[2].edge = "rise"
    with pytest.raises(DataError, match="has no rise edge"):
        proof.stage_arcs(report, arcs)


# the SDF and the replay's clock


@pytest.mark.parametrize("sense", proof.SENSES)
@pytest.mark.parametrize("factor", INSIDE + OUTSIDE)
def test_sdf_arrival_just_inside_and_outside(sense, factor):
    reports = {name: sta.TimedPath("launch", "capture", 0.05, 5.0, [], arrival)
               for name, arrival in (("rise", 0.7834), ("fall", 0.8127))}
    sdf = {name: reports[name].arrival for name in proof.SENSES}
    sdf[sense] += factor * SDF
    if factor in INSIDE:
        proof.check_sdf(sdf, reports, "tt")
    else:
        with pytest.raises(DataError, match=sense) as raised:
            proof.check_sdf(sdf, reports, "tt")
        assert "\n" not in str(raised.value)


@pytest.mark.parametrize("sense", proof.SENSES)
@pytest.mark.parametrize("factor", INSIDE + OUTSIDE)
def test_replay_clock_slew_just_inside_and_outside(sense, factor):
    arc = sta.Arc("lib", "dfrtp_1", "non_unate", "Reg Clk to Q", "CLK", "Q",
                  {"rise": sta.Edge("rise", "rise", transition=0.05),
                   "fall": sta.Edge("rise", "fall", transition=0.05)})
    replayed = {name: {"clock_slew": 0.05} for name in proof.SENSES}
    replayed[sense]["clock_slew"] += factor * CLOCK_SLEW
    if factor in INSIDE:
        proof.check_clock_slew(replayed, arc, "tt")
    else:
        with pytest.raises(DataError, match=sense) as raised:
            proof.check_clock_slew(replayed, arc, "tt")
        assert "\n" not in str(raised.value)


# the report's fit against ref


def stage(instance, from_pin, to_pin, edge, delays):
    opensta, ngspice_value = delays
    return {"from": f"{instance}/{from_pin}", "to": f"{instance}/{to_pin}", "edge": edge,
            "transition_ns": 0.05, "load_pf": 0.0052, "opensta_ns": opensta,
            "ngspice_ns": ngspice_value}


def record(corner, delays, ring_ns):
    """A proof record of the launch flop and one inverter. delays gives each sense's
    (OpenSTA, ngspice) pairs (ns) of CLK to Q, the inverter and the path, and ring_ns
    the ring's ngspice period and estimate."""
    found = {}
    for sense, other in (("rise", "fall"), ("fall", "rise")):
        launch, inverter, path = delays[sense]
        found[sense] = {"opensta_ns": path[0], "ngspice_ns": path[1],
                        "error_pct": proof.error_pct(*path), "ngspice_clock_slew_ns": 0.05,
                        "stages": [stage("launch", "CLK", "Q", sense, launch),
                                   stage("stage1", "A", "Y", other, inverter)]}
    launched = {"rise": {"ngspice_ns": 0.5612, "own_ns": 0.5650, "other_ns": 0.7710,
                         "gap_pct": 35.8},
                "fall": {"ngspice_ns": 0.7533, "own_ns": 0.7710, "other_ns": 0.5650,
                         "gap_pct": 24.4}}
    done = {"corner": corner, "card": "0" * 64,
            "made_by": {"command": f"lutrim paths --corner {corner}", "commit": "e95ff35"},
            "libraries": ["sky130_fd_sc_hd__clkinv_4.lib", "sky130_fd_sc_hd__dfrtp_1.lib"],
            "period_ns": 5.0, "clock_slew_ns": 0.05, "tables_checked": 8, "paths": found,
            "launch": {"cell": "sky130_fd_sc_hd__dfrtp_1", "load_pf": 0.05,
                       "clock_slew_ns": 0.05, "senses": launched},
            "ring": {"cell": "sky130_fd_sc_hd__clkinv_4", "stages": 11,
                     "ngspice_ns": ring_ns[0], "estimate_ns": ring_ns[1], "laps": 3,
                     "error_pct": proof.error_pct(*reversed(ring_ns))}}
    done["figures"] = proof.figures(done)
    return done


TT = {"rise": [(0.3900, 0.3850), (0.0480, 0.0470), (0.4380, 0.4320)],
      "fall": [(0.4100, 0.3990), (0.0580, 0.0590), (0.4680, 0.4580)]}
REF = {"rise": [(0.4000, 0.3900), (0.0500, 0.0520), (0.4500, 0.4420)],
       "fall": [(0.4200, 0.4080), (0.0600, 0.0610), (0.4800, 0.4690)]}
# slower than REF by a different amount in every item and in each tool
SLOWER = {"rise": [(0.4040, 0.3978), (0.0510, 0.0546), (0.4550, 0.4524)],
          "fall": [(0.4263, 0.4162), (0.0630, 0.0622), (0.4893, 0.4784)]}

# The rows fit - ref as the report gives them: ps, then % of ref, OpenSTA before ngspice.
FIT_SLOWER = ["| launch CLK to Q | rise | +4.00 | +1.00 | +7.80 | +2.00 |",
              "| stage1 A to Y | rise | +1.00 | +2.00 | +2.60 | +5.00 |",
              "| path | rise | +5.00 | +1.11 | +10.40 | +2.35 |",
              "| launch CLK to Q | fall | +6.30 | +1.50 | +8.20 | +2.01 |",
              "| stage1 A to Y | fall | +3.00 | +5.00 | +1.20 | +1.97 |",
              "| path | fall | +9.30 | +1.94 | +9.40 | +2.00 |"]
FIT_FASTER = ["| launch CLK to Q | rise | -4.00 | -0.99 | -7.80 | -1.96 |",
              "| stage1 A to Y | rise | -1.00 | -1.96 | -2.60 | -4.76 |",
              "| path | rise | -5.00 | -1.10 | -10.40 | -2.30 |",
              "| launch CLK to Q | fall | -6.30 | -1.48 | -8.20 | -1.97 |",
              "| stage1 A to Y | fall | -3.00 | -4.76 | -1.20 | -1.93 |",
              "| path | fall | -9.30 | -1.90 | -9.40 | -1.96 |"]
# ref's ring at 1.0 ns (estimate 0.98 ns) against fit's at 1.05 ns (1.0192 ns)
RING_SLOWER = ["| ngspice frequency (GHz) | 1.0000 | 0.9524 | -4.76 |",
               "| Liberty estimate (GHz) | 1.0204 | 0.9812 | -3.85 |"]
RING_FASTER = ["| ngspice frequency (GHz) | 0.9524 | 1.0000 | +5.00 |",
               "| Liberty estimate (GHz) | 0.9812 | 1.0204 | +4.00 |"]


def section(text, head, end):
    return text.split(head, 1)[1].split(end, 1)[0]


@pytest.mark.parametrize("ref, fit, rows, ring_rows", [
    ((REF, (1.0, 0.98)), (SLOWER, (1.05, 1.0192)), FIT_SLOWER, RING_SLOWER),
    ((SLOWER, (1.05, 1.0192)), (REF, (1.0, 0.98)), FIT_FASTER, RING_FASTER)],
    ids=["fit_slower", "fit_faster"])
def test_fit_against_ref_in_both_orders(sky130, ref, fit, rows, ring_rows):
    records = {"tt": record("tt", TT, (0.86, 0.84)), "ref": record("ref", *ref),
               "fit": record("fit", *fit)}
    text = proof.render(sky130, records)

    # the path's table
    table = section(text, "## Fit against ref\n", "\n\n## ")
    assert [line for line in table.splitlines() if re.match(r"\| (path|\w+ \w+ to \w+) \|",
                                                             line)] == rows

    # the ring's rows
    ring_table = section(text, "\nFit against ref:\n", "\n\n")
    assert [line for line in ring_table.splitlines() if line.startswith("| ") and
            not line.startswith("| |")] == ring_rows


# (OpenSTA, ngspice) pairs whose stage differences are -12.80 ps, +2.00, +5.00 and -1.00,
# the largest first in stage order
LARGEST_FIRST = {"rise": [(0.4000, 0.3872), (0.0500, 0.0520), (0.4500, 0.4392)],
                 "fall": [(0.4200, 0.4250), (0.0600, 0.0590), (0.4800, 0.4840)]}
# -1.00, +5.00, +2.00 and -12.80 ps, the largest last
LARGEST_LAST = {"rise": [(0.4000, 0.3990), (0.0500, 0.0550), (0.4500, 0.4540)],
                "fall": [(0.4200, 0.4220), (0.0600, 0.0472), (0.4800, 0.4692)]}
NAMED = {"first": "launch CLK to Q with its output rising at {} (-12.80 ps, -3.2%)",
         "last": "stage1 A to Y with its output rising at {} (-12.80 ps, -21.3%)"}


@pytest.mark.parametrize("orders", [("first", "last", "first"), ("last", "first", "last")],
                         ids="_".join)
def test_largest_stage_difference_is_the_largest(sky130, orders):
    delays = {"first": LARGEST_FIRST, "last": LARGEST_LAST}
    records = {corner: record(corner, delays[order], (1.0, 0.98))
               for corner, order in zip(("tt", "ref", "fit"), orders)}
    text = proof.render(sky130, records)
    named = re.search(r"The largest stage difference is (.*?)\. The launch flop", text).group(1)
    assert named.split("; ") == [NAMED[order].format(corner)
                                 for corner, order in zip(("tt", "ref", "fit"), orders)]


# the ring in ngspice


@pytest.fixture(scope="module")
def extracted(sky130, tmp_path_factory):
    return extract(sky130, tmp_path_factory.mktemp("netlists"), ["clkinv_4"])


@pytest.fixture
def built(extracted, build_folder):
    copy_netlists(extracted, build_folder)
    return build_folder


# the tt ring's period in ngspice (ns), from reports/sky130_paths.md
TT_PERIOD = 0.85623


def test_ring_slower_than_its_estimate(sky130, built):
    kit = adapter(sky130)
    rings = [ring.Ring(sky130, "tt", "clkinv_4") for _ in range(2)]

    # 26% slower than the estimate is measured, 28% slower misses the 16th rise at n5
    jobs = [oscillator.job(kit, TT_PERIOD / slower)
            for oscillator, slower in zip(rings, (1.26, 1.28))]
    results = ngspice.run_jobs(jobs, [built / "rings" / name for name in ("inside", "outside")],
                               ngspice.workers(), paths.cache(), 1)
    assert rings[0].result(results[0][0])["period"] == pytest.approx(TT_PERIOD, rel=1e-4)
    with pytest.raises(DataError) as raised:
        rings[1].result(results[1][0])
    assert str(raised.value) == ("ring at tt ran fewer than 16 rising edges at n5 in its 13.4 "
                                 "ns; it is more than 27% slower than its estimate of 0.669 ns")


# the ring deck


@pytest.mark.parametrize("cut", [
    lambda text: text[:text.index("$initial") + len("$ini")],
    lambda text: text[:text.index(".end")],
    lambda text: text.splitlines(keepends=True)[0],
    lambda text: text[text.index("\n") + 1:],
    lambda text: ""], ids=["in_a_placeholder", "before_end", "after_title", "title", "all"])
def test_cut_ring_deck_is_named(sky130, built, tmp_path, monkeypatch, cut):
    deck = tmp_path / "root" / "decks" / "ring.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(cut(ring.DECK.read_text()))
    monkeypatch.setattr(ring, "ROOT", tmp_path / "root")
    monkeypatch.setattr(ring, "DECK", deck)
    with pytest.raises(DataError, match="decks/ring.sp") as raised:
        ring.Ring(sky130, "tt", "clkinv_4").deck(adapter(sky130))
    assert "\n" not in str(raised.value)


def test_missing_ring_deck_is_named(sky130, built, tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "DECK", tmp_path / "ring.sp")
    with pytest.raises(DataError, match="ring.sp cannot be read") as raised:
        ring.Ring(sky130, "tt", "clkinv_4")
    assert "\n" not in str(raised.value)
