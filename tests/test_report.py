"""The Release 2 text, rendered from small hand-made inputs."""
from lutrim import report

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
