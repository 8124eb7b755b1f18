import json
import shutil

import pytest

from lutrim import bank, cli, config, figures, fit, paths, report, screen, surrogate, targets
from lutrim.errors import DataError

SMALL = {
    "bank_samples = 200\nbank_seed = 130": "bank_samples = 8\nbank_seed = 130",
    "[profiles.full]": "[profiles.other]\nbank_samples = 8\nbank_seed = 5\n\n[profiles.full]",
    "hidden = [128, 128]": "hidden = [8, 8]",
    "iterations = 2000": "iterations = 20",
    "components = 64": "components = 8",
    "check_samples = 20": "check_samples = 2",
    "max_evaluations = 100": "max_evaluations = 10",
}


def small_config(folder):
    text = config.CONFIGS.joinpath("sky130.toml").read_text()
    for old, new in SMALL.items():
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / "sky130.toml"
    path.write_text(text)
    return config.load("sky130", path)


def stage_files(build):
    names = ["bank.npz", "bank.json", "cards/bank.spice", "cards/bank.json"]
    return {name: (build / name).read_bytes() for name in names}


@pytest.fixture(scope="module")
def small_flow(tmp_path_factory):
    """Targets, then the fitting stages with the reference folder removed."""
    folder = tmp_path_factory.mktemp("small")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder / "build"))
        small = small_config(folder)
        targets.run(small)
        reference = paths.reference("sky130")
        card_text = (reference / "ref.spice").read_text()
        shutil.rmtree(reference)

        bank.run(small, "ci", "seven")
        screen.run(small)
        bank.run(small, "ci", "screened")
        surrogate.run(small, "seven")
        surrogate.run(small, "screened")
        fit.run(small, "seven")
        fit.run(small, "screened")
        fit.final(small)
    return small, folder / "build", card_text


@pytest.fixture
def flow(small_flow, monkeypatch):
    small, build, _ = small_flow
    monkeypatch.setenv("LUTRIM_BUILD", str(build))
    return small, build / "sky130"


def test_fitting_stages_run_without_the_reference(flow):
    small, build = flow
    assert not paths.reference("sky130").exists()
    assert not list(build.rglob("ref.*"))
    assert all((build / name).is_file() for name in
               ["bank.npz", "bank_screened.npz", "screen.json", "surrogate_seven.pkl",
                "surrogate_screened.json"])
    assert len(figures.lines(small)) > 20
    assert not list(build.rglob("*.part.*"))


def test_reference_card_says_who_reads_it(small_flow):
    _, _, card_text = small_flow
    head = card_text.splitlines()[:2]
    assert head[0] == "* lutrim card ref (literal)"
    assert "no fitting stage reads it" in head[1]


def test_only_targets_reports_and_the_ref_corner_name_the_reference_folder():
    import lutrim
    from pathlib import Path
    package = Path(lutrim.__file__).parent
    users = {path.relative_to(package).as_posix() for path in package.rglob("*.py")
             if "paths.reference(" in path.read_text()}
    assert users == {"targets.py", "report.py", "cells/char.py", "cells/report.py"}


def interrupt(*args, **kwargs):
    raise KeyboardInterrupt


@pytest.mark.parametrize("point", ["bank simulation", "after bank.npz"])
def test_interrupt_leaves_the_old_set_whole(flow, monkeypatch, point):
    small, build = flow
    before = stage_files(build)
    if point == "bank simulation":
        calls = iter([False, True])
        real = bank.simulate_card

        def simulate(*args, **kwargs):
            if next(calls):
                raise KeyboardInterrupt
            return real(*args, **kwargs)
        monkeypatch.setattr(bank, "simulate_card", simulate)
    else:
        monkeypatch.setattr(bank, "digest", interrupt)

    with pytest.raises(KeyboardInterrupt):
        bank.run(small, "other", "seven")
    assert stage_files(build) == before
    assert not list(build.rglob("*.part.*"))
    figures.device_figures(small)


def test_truncated_npz_fails_figures(flow):
    small, build = flow
    data = build / "bank.npz"
    saved = data.read_bytes()
    try:
        data.write_bytes(saved[: len(saved) // 2])
        with pytest.raises(DataError, match="does not belong"):
            figures.lines(small)
    finally:
        data.write_bytes(saved)


def test_stage_refuses_targets_of_another_configuration(flow, tmp_path):
    small, _ = flow
    text = small.path.read_text().replace("seed = 20261222", "seed = 31337")
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    with pytest.raises(DataError, match="another configuration"):
        bank.run(config.load("sky130", path), "ci", "seven")


def test_report_fails_before_writing(flow):
    # the flow ran no lutrim speed, which the report reads past, and left no reference
    small, build = flow
    with pytest.raises(DataError, match="run lutrim targets --kit sky130"):
        report.write(small)
    assert not (build / "release1.md").exists() and not (build / "release2.md").exists()


def test_stage_without_inputs_names_the_command(small_flow, tmp_path, monkeypatch):
    small, _, _ = small_flow
    monkeypatch.setenv("LUTRIM_BUILD", str(tmp_path / "empty"))
    with pytest.raises(DataError, match="run lutrim targets --kit sky130"):
        bank.run(small, "ci", "seven")
    with pytest.raises(DataError, match="run lutrim screen --kit sky130"):
        bank.parameter_set(small, "screened")
    with pytest.raises(DataError, match="run lutrim bank --kit sky130 --set screened"):
        bank.load_summary(small, "screened")


def test_card_rebuilt_from_the_screened_record(flow, capsys):
    small, build = flow
    record = build / "cards" / "bank_screened.json"
    flow_card = (build / "cards" / "bank_screened.spice").read_text()
    args = ["card", "--kit", "sky130", "--config", str(small.path), "--name", "bank_screened",
            "--multipliers", str(record), "--literal"]
    saved = record.read_text()
    try:
        assert cli.main(args) == 0
        rebuilt = (build / "cards" / "bank_screened.spice").read_text()
    finally:
        record.write_text(saved)
        (build / "cards" / "bank_screened.spice").write_text(flow_card)

    # the second line says where the card came from
    assert rebuilt.splitlines()[2:] == flow_card.splitlines()[2:]
    present = json.loads(saved)["parameters"]
    assert len(present["pfet_01v8"]) > 7


def test_card_record_faults(sky130, tmp_path, capsys):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"parameters": ["vth0"],
                                "multipliers": {"nfet_01v8": {"vth0": 1.1, "u0": 0.9}}}))
    assert cli.main(["card", "--kit", "sky130", "--name", "x", "--multipliers", str(path)]) == 1
    assert "u0, which its parameters do not hold" in capsys.readouterr().err

    # a screened card needs the screening run
    assert cli.main(["card", "--kit", "sky130", "--name", "x", "--set", "screened"]) == 1
    assert "run lutrim screen --kit sky130" in capsys.readouterr().err


def test_interrupt_prints_one_line(monkeypatch, capsys):
    monkeypatch.setattr(cli, "_figures", interrupt)
    assert cli.main(["figures", "--kit", "sky130"]) == 130
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "Traceback" not in err
