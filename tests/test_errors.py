import re

import pytest

from lutrim import bench, cli, config, ngspice, targets
from lutrim.errors import ConfigError, KitError
from lutrim.kits import adapter


def config_copy(folder, old, new):
    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    assert old in text
    path = folder / "sky130.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_unknown_kit(capsys):
    with pytest.raises(ConfigError, match="nokit"):
        config.load("nokit")
    assert cli.main(["targets", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("root", [None, "empty"])
def test_pdk_root(sky130, tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="PDK_ROOT|PDK root"):
        bench.deck(sky130, adapter(sky130))


def test_geometry_outside_every_bin(tmp_path):
    path = config_copy(tmp_path, "g1 = { w = 0.42, l = 0.15 }", "g1 = { w = 0.42, l = 0.10 }")
    short = config.load("sky130", path)
    with pytest.raises(KitError, match=r"covers g1 \(W = 0.42 um, L = 0.1 um\)"):
        bench.deck(short, adapter(short))


@pytest.mark.parametrize("old, new, message", [
    ("sweep_step = 0.05", "sweep_stpe = 0.05", "sweep_stpe"),
    ("sweep_step = 0.05", 'sweep_step = "fine"', "bias.sweep_step must be a number"),
    ("output_vgs = [0.4,", 'output_vgs = ["0.4",', "bias.output_vgs must be a number"),
])
def test_garbled_bias(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=re.escape(message)):
        config.load("sky130", config_copy(tmp_path, old, new))


def test_failed_run_names_deck_and_log(tmp_path):
    deck = "* bad model\nv1 d 0 dc 1\nm1 d d 0 0 nosuchmodel l=1u w=1u\n.end\n"
    job = ngspice.Job(deck, [ngspice.Step("bias", ["op"], ["i(v1)"])], [{}])
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run(job, tmp_path / "run", None, count=1)
    message = str(failure.value)
    log = (tmp_path / "run" / "w0" / "ngspice.log").read_text().strip().splitlines()
    assert str(tmp_path / "run" / "w0" / "session.cir") in message
    assert log[-1].strip() in message


def test_failed_targets_stage_leaves_no_targets(tmp_path, build_folder):
    path = config_copy(tmp_path, 'section = "tt"', 'section = "nosuch"')
    with pytest.raises(ngspice.SimulationError, match="nosuch"):
        targets.run(config.load("sky130", path))
    stage = build_folder / "sky130"
    assert not list(stage.glob("targets*.npz"))
    assert not (stage / "mask.json").exists()
