import hashlib
import json

import numpy as np
import pytest

from lutrim import figures
from lutrim.errors import DataError

SUMMARY = {
    "devices": ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"],
    "anchor_rrms": [0.20, 0.40, 0.50],
    "bank_rrms": [0.05, 0.30, 0.10],
    "anchor_heldout_rrms": [0.25, 0.80, 0.40],
    "bank_heldout_rrms": [0.20, 0.20, 0.30],
    "excluded_output_curves": {"nfet_01v8": 0, "pfet_01v8": 2, "pfet_01v8_hvt": 3},
}


def written(build_folder, summary=SUMMARY):
    folder = build_folder / "sky130"
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "bank.npz", rrms=np.arange(3.0))
    record = dict(summary, npz_sha256=hashlib.sha256((folder / "bank.npz").read_bytes()).hexdigest())
    (folder / "bank.json").write_text(json.dumps(record))
    return folder


def test_ratios_from_bank_summary(sky130, build_folder):
    written(build_folder)
    found = figures.device_figures(sky130)

    expected = {"nfet_01v8": (0.25, 0.8), "pfet_01v8": (0.75, 0.25), "pfet_01v8_hvt": (0.2, 0.75)}
    for device, (ratio, held_ratio) in expected.items():
        assert found[f"bank_over_anchor_{device}"] == pytest.approx(ratio, rel=1e-12)
        assert found[f"heldout_bank_over_anchor_{device}"] == pytest.approx(held_ratio, rel=1e-12)
    assert found["excluded_output_curves_pfet_01v8_hvt"] == 3


def test_missing_bank_summary(sky130):
    with pytest.raises(DataError, match="bank.json is missing"):
        figures.device_figures(sky130)


def test_summary_of_other_data(sky130, build_folder):
    folder = written(build_folder)
    np.savez(folder / "bank.npz", rrms=np.arange(4.0))
    with pytest.raises(DataError, match="does not belong"):
        figures.device_figures(sky130)
