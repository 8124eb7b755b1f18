import numpy as np
import pytest

from lutrim import bench, cards, ngspice, paths, screen
from lutrim.errors import DataError
from lutrim.kits import adapter, bsim4_dc
from lutrim.score import curve_rrms

KINDS = np.array(["output", "transfer"])


def test_degenerate_parameter_is_not_present(sky130):
    kit = adapter(sky130)
    nfet, pfet = sky130.devices[0], sky130.devices[1]
    found = bsim4_dc.presence(kit, nfet, ["vth0", "lambda", "toxp", "lpe0"])
    assert found == {"vth0": True, "lambda": False, "toxp": False, "lpe0": True}
    assert bsim4_dc.presence(kit, pfet, ["lpe0"]) == {"lpe0": False}


def test_keep_at_the_threshold():
    table = {"above": [0.0100001, 0.0, 0.0], "below": [0.0099999, 0.0, 0.0]}
    assert screen.keep(table, 0.01) == {"above": True, "below": False}


def test_keep_takes_the_greatest_in_either_order():
    assert screen.keep({"p": [0.002, 0.03, 0.0]}, 0.01) == {"p": True}
    assert screen.keep({"p": [0.03, 0.002, 0.0]}, 0.01) == {"p": True}
    assert screen.keep({"p": [0.005, 0.004, 0.003]}, 0.01) == {"p": False}


def test_response_against_the_anchor():
    anchor = np.ones((1, 2, 2, 4))
    perturbed = anchor[None].copy()
    perturbed[0, 0, 0, 0] = 1.1
    perturbed[0, 0, 0, 1] = 1.2
    perturbed[0, 0, 1] = 5.0
    # geometry 1 is not a training geometry here
    result = screen.responses(anchor, perturbed, KINDS, 0.01, [0])
    assert result.shape == (1, 1)
    assert result[0, 0] == pytest.approx((0.1 + 0.2) / 2)


def test_one_response_against_separate_sessions(sky130):
    """vth0 x 1.1 on nfet_01v8: the screening job's response against one scored by
    hand from the anchor and the perturbed card, each simulated in a session of its own."""
    kit = adapter(sky130)
    params = ["vth0"]
    card = cards.write(kit, paths.cards("sky130"), "probe", {}, params, suffix="cand")
    sets = bench.multiplier_sets(sky130, params, np.array([[1.0], [1.1]]))

    # both sets in one session, as the screening stage runs them
    results, _ = ngspice.run(bench.job(sky130, kit, sets, card, "cand", label="screening"),
                             paths.runs("sky130", "screening"), None, count=1)
    together = bench.currents(sky130, results)[0]
    kinds = np.array([c.kind for c in bench.curves(sky130)])
    combined = screen.responses(together[0], together[1:], kinds, 0.01, [0, 2, 3, 4, 5])

    # each set alone
    alone = []
    for label, values in (("anchor_alone", sets[0]), ("perturbed_alone", sets[1])):
        results, _ = ngspice.run(bench.job(sky130, kit, [values], card, "cand", label=label),
                                 paths.runs("sky130", label), None, count=1)
        alone.append(bench.currents(sky130, results)[0][0])
    anchor, perturbed = alone[0][0], alone[1][0]

    # by hand, nfet_01v8 over the training geometries
    scores = []
    for g in (0, 2, 3, 4, 5):
        peak = np.abs(anchor[g]).max(axis=-1)
        scored = (kinds == "transfer") | (peak >= 0.01 * peak[kinds == "output"].max())
        scores.append(np.mean([np.sqrt(np.mean((perturbed[g, c] - anchor[g, c]) ** 2))
                               / np.mean(np.abs(anchor[g, c])) for c in np.flatnonzero(scored)]))
    by_hand = np.mean(scores)
    assert combined[0, 0] == pytest.approx(by_hand, rel=1e-6)
    assert 0.05 < by_hand < 1.0
    assert curve_rrms(perturbed[0], anchor[0]).shape == (11,)


def test_screened_bounds_from_the_response(sky130):
    table = {"toxe": [0.287, 0.34, 0.329], "a2": [0.018, 0.003, 0.003],
             "edge": [0.025, 0.0, 0.0], "vth0": [0.16, 0.40, 0.48]}
    bounds = screen.screened_bounds(sky130, list(table), table)
    assert bounds["toxe"] == pytest.approx((1 - 0.1 * 0.05 / 0.34, 1 + 0.1 * 0.05 / 0.34))
    assert bounds["toxe"][1] == pytest.approx(1.0147, abs=1e-4)
    assert bounds["a2"] == pytest.approx((0.8, 1.2))
    assert bounds["edge"] == pytest.approx((0.8, 1.2))
    assert bounds["vth0"] == sky130.bounds["seven"]["vth0"]


def test_parameter_without_response_has_no_range(sky130):
    with pytest.raises(DataError, match="no screening response"):
        screen.screened_bounds(sky130, ["dead"], {"dead": [0.0, 0.0, 0.0]})
