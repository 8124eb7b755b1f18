import hashlib
import json
import re

import numpy as np
import pytest

from lutrim import cli, config, figures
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


# targets of the build

def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def whole_build(build_folder, made_from):
    """Every file the device and fit figures read, by hand, with a small targets.npz that
    records the seed and digest of the configuration made_from."""
    folder = written(build_folder)
    devices = SUMMARY["devices"]
    drain = np.ones((3, 1, 1, 2))
    np.savez(folder / "targets.npz", drain=drain, body=np.zeros_like(drain),
             mask=np.ones(drain.shape[:3], bool), sweep=np.array([0.0, 1.8]),
             curves=np.array(["out1"]), kinds=np.array(["output"]),
             devices=np.array(devices), geometries=np.array(["g1"]),
             held_out=np.array([], str), floor=0.01,
             reference_seed=made_from.section("reference")["seed"],
             config_digest=made_from.digest())

    # surrogates and screening
    (folder / "screen.json").write_text(json.dumps({"screened": ["vth0", "u0", "k2"]}))
    np.savez(folder / "bank_screened.npz", rrms=np.arange(2.0))
    for set_name in ("seven", "screened"):
        (folder / f"surrogate_{set_name}.pkl").write_bytes(set_name.encode())
        (folder / f"surrogate_{set_name}.json").write_text(json.dumps(
            {"devices": devices, "check_rrms": [0.01, 0.02, 0.03],
             "heldout_rrms": [0.02, 0.03, 0.04],
             "pkl_sha256": sha256(folder / f"surrogate_{set_name}.pkl")}))

    # searches and the final cards
    entry = {"selected_over_bank": 0.5, "heldout_selected_over_bank": 0.6,
             "search_progress": 0.2, "surrogate_gap": 0.01}
    bank_files = {"seven": "bank.npz", "screened": "bank_screened.npz"}
    for set_name in ("seven", "screened"):
        (folder / f"fit_{set_name}.json").write_text(json.dumps(
            {"set": set_name, "devices": devices, "present": {d: [] for d in devices},
             "per_device": {d: entry for d in devices},
             "bank_sha256": sha256(folder / bank_files[set_name]),
             "surrogate_sha256": sha256(folder / f"surrogate_{set_name}.pkl")}))
    np.savez(folder / "fit.npz", drain=drain)
    final = {"final_over_anchor": 0.3, "heldout_final_over_anchor": 0.4, "final_rrms": 0.06,
             "final_heldout_rrms": 0.1}
    (folder / "fit.json").write_text(json.dumps(
        {"devices": {d: final for d in devices}, "npz_sha256": sha256(folder / "fit.npz"),
         "fit_seven_sha256": sha256(folder / "fit_seven.json"),
         "fit_screened_sha256": sha256(folder / "fit_screened.json")}))
    return folder


def other_seed():
    return config.load("sky130", config.ROOT / "tests" / "cases" / "sky130_seed31337.toml")


def other_bias(folder):
    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    path = folder / "sky130.toml"
    path.write_text(text.replace("output_vgs = [0.4,", "output_vgs = [0.45,", 1))
    return config.load("sky130", path)


@pytest.mark.parametrize("only, line", [
    (None, "screened_count = 3"),
    ("devices", "bank_over_anchor_nfet_01v8 = 0.25"),
    ("fit", "final_over_anchor_pfet_01v8_hvt = 0.3"),
])
def test_lines_on_the_build_of_this_configuration(sky130, build_folder, only, line):
    whole_build(build_folder, sky130)
    assert line in figures.lines(sky130, only)


@pytest.mark.parametrize("only", [None, "devices", "fit"])
@pytest.mark.parametrize("made_from", ["seed", "bias"])
def test_lines_refuse_the_targets_of_another_configuration(sky130, build_folder, tmp_path,
                                                           only, made_from):
    other = other_seed() if made_from == "seed" else other_bias(tmp_path)
    folder = whole_build(build_folder, other)
    message = f"target file {folder / 'targets.npz'} was made from another configuration " \
              f"than sky130.toml"
    with pytest.raises(DataError, match=re.escape(message)):
        figures.lines(sky130, only)


@pytest.mark.parametrize("only", [None, "devices", "fit"])
def test_lines_refuse_a_build_without_targets(sky130, build_folder, only):
    folder = whole_build(build_folder, sky130)
    (folder / "targets.npz").unlink()
    with pytest.raises(DataError, match=re.escape(f"target file {folder / 'targets.npz'} is "
                                                  f"missing; run lutrim targets")):
        figures.lines(sky130, only)


def test_lines_refuse_targets_that_record_no_digest(sky130, build_folder):
    folder = whole_build(build_folder, sky130)
    with np.load(folder / "targets.npz") as data:
        kept = {key: data[key] for key in data.files if key != "config_digest"}
    np.savez(folder / "targets.npz", **kept)
    with pytest.raises(DataError, match="records no configuration digest"):
        figures.lines(sky130, "devices")


@pytest.mark.parametrize("only", ["devices", "fit"])
def test_command_fails_in_one_line_on_another_seed(sky130, build_folder, capsys, only):
    whole_build(build_folder, other_seed())
    assert cli.main(["figures", "--kit", "sky130", "--only", only]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("lutrim: target file ")
    assert printed.err.count("\n") == 1


def test_cell_figures_read_no_build(sky130, build_folder):
    assert not build_folder.exists()
    found = figures.lines(sky130, "cells")
    assert "cells_written_tt = 9" in found
    # dfrtp_1's setup and hold (rise and fall each), recovery, removal and three pulse widths
    assert "constraint_tables_written_tt = 9" in found
