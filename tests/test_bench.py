import numpy as np
import pytest

from lutrim import bench


@pytest.mark.parametrize("card", ["anchor", "literal"])
def test_anchor_card_gives_kit_currents(anchor_runs, card):
    kit, drain = anchor_runs["kit"][0], anchor_runs[card][0]
    assert drain.shape == kit.shape == (3, 6, 11, 37)

    # Scale by the curve's largest current, because at VDS = 0 the drain current is 1e-20 A solver residue.
    scale = np.max(np.abs(kit), axis=-1, keepdims=True)
    error = np.abs(drain - kit) / scale
    largest = float(error.max())
    worst = tuple(int(k) for k in np.unravel_index(np.argmax(error), error.shape))
    assert largest <= 1e-9, f"{card} is off by {largest:.3g} of the curve peak at {worst}"


def test_reverse_body_bias(sky130, anchor_runs):
    drain, body = anchor_runs["anchor"]
    names = [curve.name for curve in bench.curves(sky130)]
    assert bench.sweep(sky130)[-1] == pytest.approx(1.8)

    # transfer current at |VGS| = 1.8 V
    top = np.abs(drain[..., -1])
    for group in (["tr1", "tr2", "tr3"], ["tr4", "tr5", "tr6"]):
        first, second, third = (top[..., names.index(name)] for name in group)
        assert np.all(first > second) and np.all(second > third), group

    # Below 1 nA the device is off or near VDS = 0, where the body junction's own leakage
    # is a fair share of the drain current.
    on = np.abs(drain) > 1e-9
    assert np.all(np.abs(body[on]) < 0.01 * np.abs(drain[on]))
