import pickle
from pathlib import Path

import numpy as np
import pytest

from lutrim import surrogate
from lutrim.errors import DataError

CASE = Path(__file__).parent / "cases" / "small_bank.npz"
SETTINGS = {"hidden": [16, 16], "activation": "tanh", "iterations": 40, "tol": 1e-9,
            "components": 8, "seed": 7, "check_samples": 1}


@pytest.fixture(scope="module")
def small_bank():
    return surrogate.load_bank(CASE)


def test_prediction_shape_for_every_device_and_geometry(sky130, small_bank):
    model, _ = surrogate.train(sky130, small_bank, SETTINGS)
    predicted = model.predict_all(sky130, small_bank["unit"][:2])
    assert predicted.shape == (2, 3, 6, 11, 37)
    assert np.all(np.isfinite(predicted))


def test_training_repeats(sky130, small_bank):
    first, _ = surrogate.train(sky130, small_bank, SETTINGS)
    second, _ = surrogate.train(sky130, small_bank, SETTINGS)
    unit = small_bank["unit"][:3]
    assert np.array_equal(first.predict_all(sky130, unit), second.predict_all(sky130, unit))


def test_training_rows_hold_no_held_out_geometry(sky130, small_bank):
    _, keys = surrogate.train(sky130, small_bank, SETTINGS)
    assert {geometry for _, _, geometry in keys} == {"g1", "g3", "g4", "g5", "g6"}
    assert {sample for sample, _, _ in keys} == set(range(5))


def test_polarity_and_length_reach_the_inputs(sky130):
    nfet, pfet, hvt = sky130.devices
    g1 = sky130.geometry("g1")
    row = np.full((1, 7), 0.5)
    assert surrogate.device_features(row, nfet, g1)[0, 7:].tolist() == pytest.approx(
        [1.0, 0.0, np.log(0.15), np.log(0.42)])
    assert surrogate.device_features(row, pfet, g1)[0, 7] == -1.0
    assert surrogate.device_features(row, hvt, g1)[0, 8] == 1.0


def test_held_out_prediction_changes_the_anchor_curves_there(sky130, small_bank):
    model, _ = surrogate.train(sky130, small_bank, SETTINGS)
    nfet, g2 = sky130.devices[0], sky130.geometry("g2")
    expected = surrogate.encode(small_bank["anchor_drain"][0, 1].reshape(-1))
    assert np.array_equal(model.anchor_code(nfet, g2), expected)

    # a shift of the g2 anchor curves moves the g2 prediction by exactly that shift
    unit = small_bank["unit"][:2]
    before = surrogate.encode(model.predict(unit, nfet, g2))
    model.anchor[(nfet.name, g2.name)] = expected + 0.5
    after = surrogate.encode(model.predict(unit, nfet, g2))
    assert np.allclose(after - before, 0.5, atol=1e-9)


def test_change_is_learnt_from_the_anchor(sky130, small_bank):
    _, outputs, _ = surrogate.training_rows(sky130, small_bank, [0], [sky130.geometry("g1")])
    anchor = surrogate.encode(small_bank["anchor_drain"][0, 0].reshape(-1))
    sample = surrogate.encode(small_bank["drain"][0, 0, 0].reshape(-1))
    assert np.allclose(outputs[0], sample - anchor)


def test_encoding_round_trip():
    current = np.array([-1e-3, -2e-9, 0.0, 5e-12, 4e-4])
    assert np.allclose(surrogate.decode(surrogate.encode(current)), current, rtol=1e-12,
                       atol=1e-24)
    assert surrogate.encode(1e-9) == pytest.approx(np.arcsinh(1.0))


def test_missing_bank_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        surrogate.load_bank(tmp_path / "bank.npz")


def test_garbled_bank_fails(tmp_path):
    path = tmp_path / "bank.npz"
    path.write_bytes(CASE.read_bytes()[:200])
    with pytest.raises(DataError):
        surrogate.load_bank(path)
    np.savez(path, unit=np.zeros((2, 7)), params=np.array(["vth0"] * 7))
    with pytest.raises(DataError, match="lacks drain"):
        surrogate.load_bank(path)


def test_check_slice_bounds():
    assert list(surrogate.check_slice(10, {"check_samples": 2})) == [8, 9]
    with pytest.raises(DataError):
        surrogate.check_slice(10, {"check_samples": 10})
    with pytest.raises(DataError):
        surrogate.check_slice(10, {"check_samples": 0})


@pytest.mark.parametrize("content, message", [
    (None, "is missing; run lutrim train --kit sky130 --set seven"),
    (b"not a pickle", "cannot be read"),
    (pickle.dumps({"params": ["vth0"]}), "holds no surrogate"),
])
def test_missing_or_garbled_surrogate_fails(sky130, build_folder, content, message):
    if content is not None:
        (build_folder / "sky130").mkdir(parents=True)
        (build_folder / "sky130" / "surrogate_seven.pkl").write_bytes(content)
    with pytest.raises(DataError, match=message):
        surrogate.load(sky130, "seven")
