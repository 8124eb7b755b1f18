from pathlib import Path

import numpy as np
import pytest

from lutrim import score
from lutrim.errors import DataError

CASE = Path(__file__).parent / "cases" / "scorer_case.npz"


@pytest.fixture(scope="module")
def case():
    return score.load_targets(CASE)


def test_hand_built_case(case):
    target, candidate = case["drain"], case["candidate"]
    mask = score.inclusion_mask(target, case["kinds"], float(case["floor"]))
    assert mask.tolist() == case["mask"].tolist() == [[[False, True, True]]]

    # RMS miss over mean |target|, in uA
    per_curve = score.curve_rrms(candidate[..., 1:, :], target[..., 1:, :])
    assert per_curve[0, 0] == pytest.approx([10 / 200, 2.5 / 20], rel=1e-12)
    assert score.device_rrms(candidate, target, mask)[0, 0] == pytest.approx(
        (0.05 + 0.125) / 2, rel=1e-12)


def test_target_file_faults(case, tmp_path):
    with pytest.raises(DataError, match="missing"):
        score.load_targets(tmp_path / "absent.npz")

    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(CASE.read_bytes()[:600])
    with pytest.raises(DataError):
        score.load_targets(truncated)

    text = tmp_path / "text.npz"
    text.write_bytes(b"drain = 1e-4\n")
    with pytest.raises(DataError):
        score.load_targets(text)

    lacking = tmp_path / "lacking.npz"
    np.savez(lacking, **{k: v for k, v in case.items() if k != "mask"})
    with pytest.raises(DataError, match="mask"):
        score.load_targets(lacking)


def test_all_zero_target_curve():
    with pytest.raises(DataError, match="all zero"):
        score.curve_rrms(np.ones((2, 4)), [[1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 0.0, 0.0]])


def test_inclusion_rule_at_one_percent():
    # one device per row, the second a thousand times weaker than the first
    peaks = np.array([[1e-3, 1.0001e-5, 0.9999e-5, 1e-12, 1e-12],
                      [1e-6, 1.0001e-8, 0.9999e-8, 1e-15, 1e-15]])
    target = peaks[..., None] * np.linspace(0.25, 1.0, 4)
    kinds = ["output", "output", "output", "transfer", "transfer"]
    mask = score.inclusion_mask(target, kinds, 0.01)
    assert mask.tolist() == [[True, True, False, True, True]] * 2


def test_best_sample_either_order():
    assert score.best_sample([[0.30, 0.20], [0.10, 0.40]]).tolist() == [1, 0]
    assert score.best_sample([[0.10, 0.40], [0.30, 0.20]]).tolist() == [0, 1]


def test_best_sample_rejects_nan():
    with pytest.raises(DataError, match="NaN"):
        score.best_sample([[0.1, np.nan], [0.2, 0.3]])
