"""The release reports' text, rendered from small hand-made inputs."""
import json

import numpy as np
import pytest

from lutrim import paths, report
from lutrim.errors import DataError
from lutrim.files import digest

SETS = ("seven", "screened")


def inputs(config):
    devices = [d.name for d in config.devices]
    seven = list(config.bounds["seven"])
    screened = seven + ["toxe"]
    three = [0.1, 0.2, 0.3]
    run = {"command": "lutrim run --kit sky130 --profile ci", "commit": "0123456789ab"}
    entry = {"rrms": 0.05}
    per_device = {d: {"candidates": {"anchor": entry}, "bank_rrms": 0.04, "selected": "end1",
                      "selected_rrms": 0.01, "selected_over_bank": 0.25,
                      "bank_heldout_rrms": 0.04, "selected_heldout_rrms": 0.01,
                      "heldout_selected_over_bank": 0.25, "selected_surrogate_rrms": 0.011,
                      "surrogate_gap": 0.001, "search_progress": 0.1} for d in devices}
    settings = {"max_evaluations": 100, "starts": 5, "separation": 0.25,
                "regression_rrms": 0.01, "regression_ratio": 1.1}
    found = {
        "screen": {"non_zero": 2, "candidates": 3, "step": 1.1, "threshold": 0.01,
                   "screened": screened,
                   "bounds": {p: [0.9, 1.1] for p in screened}},
        "bank_screened": {"devices": devices, "anchor_rrms": three, "bank_rrms": three,
                          "anchor_heldout_rrms": three, "bank_heldout_rrms": three,
                          "profile": "ci", "samples": 200},
        "screen_csv": [["parameter", "response"], ["toxe", "0.2"]],
        "fit": {"made_by": run, "devices": {d: {
            "set": "seven", "anchor_rrms": 0.05, "final_rrms": 0.01, "final_over_anchor": 0.2,
            "anchor_heldout_rrms": 0.05, "final_heldout_rrms": 0.01,
            "heldout_final_over_anchor": 0.2, "regressions": [],
            "multipliers": {p: 1.0 for p in seven}} for d in devices}},
        "reference": {d: {p: 1.0 for p in seven} for d in devices},
    }
    for set_name in SETS:
        found[f"surrogate_{set_name}"] = {
            "devices": devices, "check_rrms": [0.0065, 0.0106, 0.0078],
            "heldout_rrms": [0.008, 0.06, 0.0311], "check_samples": list(range(180, 200)),
            "iterations": 2000, "rows": 2700}
        found[f"fit_{set_name}"] = {"per_device": per_device, "settings": settings}
    return found


def test_release2_has_no_previous_design(sky130):
    text = report.release2(sky130, inputs(sky130))
    assert "previous design" not in text.lower()
    assert not hasattr(report, "PREVIOUS")
    surrogates = text[text.index("## Surrogates"):text.index("## Search")]
    assert "| set | device type | check slice | check slice at g2 |\n|---|---|---|---|\n" \
        in surrogates
    assert "| seven | pfet_01v8 | 0.0106 | 0.0600 |" in surrogates
    # no figure of the earlier design, which doc/surrogate_history.md keeps
    assert "0.2029" not in text and "959bcd8141e5" not in text


# the throughput section of Release 1, with and without the record of lutrim speed

SPEED = {"made_by": {"command": "lutrim speed --kit sky130", "commit": "0123456789ab"},
         "cores": 2, "sets": 40, "runner_sets_per_s": 2.5, "bare_sets_per_s": 2.6,
         "ratio": 0.96, "bank_sets": 200, "bank_sets_per_s": {"1": 2.4, "2": 4.7}}


def bank_summary(config):
    devices = [d.name for d in config.devices]
    params = list(config.bounds["seven"])
    three = [0.1, 0.2, 0.3]
    return {"made_by": {"command": "lutrim run --kit sky130 --profile ci",
                        "commit": "0123456789ab"},
            "devices": devices, "params": params, "profile": "ci", "samples": 200,
            "anchor_rrms": three, "bank_rrms": three, "anchor_heldout_rrms": three,
            "bank_heldout_rrms": three, "excluded_output_curves": {d: 0 for d in devices},
            "multipliers": {d: {p: 1.0 for p in params} for d in devices},
            "per_set_seconds": {"first_block": 0, "sets_in_session": 0, "block": 0,
                                "last_block": 0},
            "bank_fresh_sets": 200, "bank_seconds": 80.0, "bank_workers": 2}


def release1_inputs(config, speed):
    found = inputs(config)
    found.update(bank=bank_summary(config), speed=speed)
    return found


def test_release1_says_when_the_runner_was_not_timed(sky130):
    timed = report.release1(sky130, release1_inputs(sky130, SPEED))
    section = timed[timed.index("## Throughput"):]
    assert "Measured by `lutrim speed --kit sky130` at commit 0123456789ab" in section
    assert "Not run" not in timed

    untimed = report.release1(sky130, release1_inputs(sky130, None))
    section = untimed[untimed.index("## Throughput"):]
    assert section.startswith(
        "## Throughput\n\nNot run. The build holds no `speed.json`, so the runner was not "
        "timed\n(`make fresh-seed` runs no `lutrim speed`). Run `lutrim speed --kit sky130` "
        "before\n`lutrim report` to fill this section.\n\nIn the flow run, the bank "
        "simulated 200 sets afresh")
    assert "Measured by" not in untimed
    # the rest of the report is the same
    assert timed[:timed.index("## Throughput")] == untimed[:untimed.index("## Throughput")]


@pytest.fixture
def built(sky130, monkeypatch):
    """A build that holds the bank summaries, the screening summary and the bank, and
    neither the fit nor the record of lutrim speed. The targets are taken as read, since
    they would need ngspice."""
    monkeypatch.setattr(report, "stage_targets", lambda config: {})
    build = paths.build("sky130")
    build.mkdir(parents=True)
    np.savez(build / "bank.npz", drain=np.zeros(2), anchor_drain=np.zeros(2))
    (build / "bank_screened.npz").write_bytes(b"screened bank")
    for name in ("bank", "bank_screened"):
        (build / f"{name}.json").write_text(json.dumps(
            {"npz_sha256": digest(build / f"{name}.npz")}))
    (build / "screen.json").write_text("{}")
    return build


def test_report_reads_past_a_missing_speed_record(sky130, built):
    # the fit is the next input that the build lacks
    with pytest.raises(DataError, match=r"^fit summary .*fit_seven.json is missing; run "
                                        r"lutrim fit --kit sky130 --set seven first$"):
        report.read_inputs(sky130)


def test_report_stops_at_a_garbled_speed_record(sky130, built):
    (built / "speed.json").write_text('{"cores": 2,')
    with pytest.raises(DataError, match=r"^throughput record .*speed.json: Expecting"):
        report.read_inputs(sky130)
    (built / "speed.json").write_text(json.dumps(SPEED))
    with pytest.raises(DataError, match="run lutrim fit --kit sky130 --set seven first$"):
        report.read_inputs(sky130)


@pytest.mark.parametrize("speed", [False, True])
def test_report_stops_at_a_missing_bank(sky130, built, speed):
    if speed:
        (built / "speed.json").write_text(json.dumps(SPEED))
    (built / "bank.json").unlink()
    with pytest.raises(DataError, match=r"^bank summary .*bank.json is missing; run lutrim "
                                        r"bank --kit sky130 first$"):
        report.read_inputs(sky130)


def test_report_of_another_bank_is_refused(sky130, built):
    (built / "bank_screened.npz").write_bytes(b"another bank")
    with pytest.raises(DataError, match=r"bank_screened.npz does not belong to its bank "
                                        r"summary \(digest differs\); run the stage again$"):
        report.read_inputs(sky130)


def test_report_command_names_the_section_not_run(sky130, built, monkeypatch, capsys):
    from lutrim import cli
    monkeypatch.setattr(report, "write", lambda config: [built / "release1.md"])
    assert cli.main(["report", "--kit", "sky130"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"  report written to {built / 'release1.md'}",
        "  throughput section not run: the build holds no speed.json (lutrim speed --kit "
        "sky130 times the runner)"]

    (built / "speed.json").write_text(json.dumps(SPEED))
    assert cli.main(["report", "--kit", "sky130"]) == 0
    assert capsys.readouterr().out.splitlines() == [f"  report written to {built / 'release1.md'}"]
