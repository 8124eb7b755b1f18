import json
import shutil

from lutrim import config, fit, paths

INPUTS = ["targets.npz", "bank.npz", "bank.json", "bank_screened.npz", "bank_screened.json",
          "screen.json", "screen.csv", "surrogate_seven.pkl", "surrogate_seven.json",
          "surrogate_screened.pkl", "surrogate_screened.json"]


def test_fit_repeats(flow_build, tmp_path, monkeypatch):
    sky130 = config.load("sky130")
    build = tmp_path / "build"
    (build / "sky130").mkdir(parents=True)
    for name in INPUTS:
        shutil.copy2(flow_build / name, build / "sky130" / name)
    # the selection sessions read the flow's cache, which holds the same runs
    (build / "cache").symlink_to(flow_build.parent / "cache")
    monkeypatch.setenv("LUTRIM_BUILD", str(build))

    for set_name in ("seven", "screened"):
        fit.run(sky130, set_name)
    fit.final(sky130)

    again = fit.figures(sky130)
    repeated = json.loads((paths.cards("sky130") / "sel.json").read_text())
    monkeypatch.setenv("LUTRIM_BUILD", str(flow_build.parent))
    assert again == fit.figures(sky130)
    selected = json.loads((flow_build / "cards" / "sel.json").read_text())
    assert repeated["multipliers"] == selected["multipliers"]
