import copy
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from lutrim import bank, bench, cards, fit, paths, reference, score, surrogate, targets
from lutrim.errors import ConfigError, DataError, SimulationError
from lutrim.files import digest

FIT = {"starts": 5, "separation": {"seven": 0.25, "screened": 0.5}, "jacobian_step": 1e-3,
       "max_evaluations": 100, "regression_rrms": 0.01, "regression_ratio": 1.1}
SEVEN = ["vth0", "u0", "vsat", "rdsw", "nfactor", "eta0", "delta"]
EXTRA = {"k1": (0.9, 1.1), "lpe0": (0.9, 1.1), "dvt0": (0.9, 1.1)}
ABSENT = {"nfet_01v8": "dvt0", "pfet_01v8": "lpe0", "pfet_01v8_hvt": "lpe0"}
TRUTH = {"vth0": 1.05, "u0": 0.9, "vsat": 1.1}
SWEEP = np.arange(37) * 0.05
OUTPUT_VGS = (0.4, 0.7, 1.0, 1.4, 1.8)
TRANSFER = ((0.05, 0.0), (0.05, 0.4), (0.05, 0.8), (1.8, 0.0), (1.8, 0.4), (1.8, 0.8))
BANK_SAMPLES = 40


@pytest.fixture(scope="module")
def fit_config(sky130):
    config = copy.deepcopy(sky130)
    config.raw["fit"] = copy.deepcopy(FIT)
    return config


def parameter_sets(config):
    seven = dict(config.bounds["seven"])
    screened = {**seven, **EXTRA}
    present = {d.name: [p for p in screened if p != ABSENT[d.name]] for d in config.devices}
    return {"seven": (SEVEN, seven, {d.name: SEVEN for d in config.devices}),
            "screened": (list(screened), screened, present)}


def device_inputs(device, geometry):
    return (1.0 if device.polarity == "n" else -1.0,
            1.0 if device.flavour == "high_threshold" else 0.0, geometry.l, geometry.w)


def square_law(inputs, count):
    """Smooth square-law currents (row, curve, point) of network inputs. The first three
    unit columns move the threshold, the gain and the output slope, and W / L scales the
    gain, so a wrong polarity or length cannot be fitted."""
    unit = inputs[:, :count]
    polarity, flavour, length, width = (inputs[:, count + k, None] for k in range(4))
    threshold = 0.35 + 0.2 * unit[:, :1] + 0.15 * flavour
    gain = 2e-4 * (0.7 + 0.6 * unit[:, 1:2]) * np.exp(width - length)
    slope = 0.05 + 0.2 * unit[:, 2:3]

    def current(vgs, vds, vbs):
        over = 0.05 * np.logaddexp(0.0, (vgs - threshold - 0.1 * np.sqrt(vbs)) / 0.05)
        return gain * over ** 2 * np.tanh(vds / (over + 0.05)) * (1 + slope * vds)

    curves = [current(vgs, SWEEP, 0.0) for vgs in OUTPUT_VGS]
    curves += [current(SWEEP, vds, vbs) for vds, vbs in TRANSFER]
    return polarity[:, :, None] * np.stack(curves, axis=1)


class Fake:
    """Stands in for the surrogate with the square law, and keeps every input it gets."""

    def __init__(self, params):
        self.params = list(params)
        self.seen = []

    def anchor_code(self, device, geometry):
        return np.zeros(len(OUTPUT_VGS) + len(TRANSFER))

    def predict_features(self, inputs, anchor_code):
        self.seen.append(np.array(inputs))
        return square_law(inputs, len(self.params)) + anchor_code[:, None]


def spice_currents(config, multipliers):
    """Square-law currents (device, geometry, curve, point) of a card, from its vth0, u0
    and vsat multipliers over the seven set's bounds."""
    bounds = config.bounds["seven"]
    drain = []
    for device in config.devices:
        table = multipliers.get(device.name, {})
        unit = [[(table.get(p, 1.0) - bounds[p][0]) / (bounds[p][1] - bounds[p][0])
                 for p in ("vth0", "u0", "vsat")]]
        drain.append([square_law(surrogate.features(unit, *device_inputs(device, g)), 3)[0]
                      for g in config.geometries])
    return np.array(drain)


class Spice:
    """Stands in for ngspice with the same square law. scale multiplies the currents of
    chosen sets of the candidate session, and sel those of the final card."""

    def __init__(self):
        self.scale = {}
        self.sel = 1.0

    def __call__(self, config, adapter, card_name, card_file, sets, stage):
        if card_name == "sel":
            record = json.loads(Path(card_file).with_suffix(".json").read_text())
            return self.sel * spice_currents(config, record["multipliers"])[None], None, 1
        drain = []
        for j, values in enumerate(sets):
            table = {d.name: {p: values.get(cards.multiplier_name(p, d), 1.0) for p in TRUTH}
                     for d in config.devices}
            drain.append(self.scale.get(j, 1.0) * spice_currents(config, table))
        return np.array(drain), None, len(sets)


def write_targets(config, drain):
    build = paths.build(config.kit)
    build.mkdir(parents=True, exist_ok=True)
    names = bench.curves(config)
    kinds = np.array([c.kind for c in names])
    np.savez(build / "targets.npz", drain=drain, body=np.zeros_like(drain),
             mask=score.inclusion_mask(drain, kinds, 0.01), sweep=bench.sweep(config),
             curves=np.array([c.name for c in names]), kinds=kinds,
             devices=np.array([d.name for d in config.devices]),
             geometries=np.array([g.name for g in config.geometries]),
             held_out=np.array(config.held_out), floor=0.01, reference_seed=0,
             config_digest=config.digest())


def write_bank(config, set_name, params, bounds, rrms):
    """A bank of the set whose scores come from rrms(unit rows), with its summary and a
    surrogate file for the digest."""
    build = paths.build(config.kit)
    _, bank_name = bank.names(set_name)
    unit, rows = bank.draw(bounds, BANK_SAMPLES, 5)
    per_type, held = rrms(unit)
    best = score.best_sample(per_type)
    np.savez(build / f"{bank_name}.npz", unit=unit, multipliers=rows, params=np.array(params),
             type_rrms=per_type)
    summary = {"bank_rrms": [float(per_type[b, k]) for k, b in enumerate(best)],
               "bank_heldout_rrms": [float(held[b, k]) for k, b in enumerate(best)],
               "npz_sha256": digest(build / f"{bank_name}.npz")}
    (build / f"{bank_name}.json").write_text(json.dumps(summary))
    (build / f"surrogate_{set_name}.pkl").write_text(f"surrogate of the {set_name} set\n")


def write_build(config, sets):
    write_targets(config, spice_currents(config, {d.name: TRUTH for d in config.devices}))
    found = score.stage_targets(config)
    for set_name, (params, bounds, _) in sets.items():
        def rrms(unit):
            rows = bank.scale(bounds, unit)
            drain = np.array([spice_currents(config, {d.name: dict(zip(params, row))
                                                      for d in config.devices})
                              for row in rows])
            _, per_type, held = bank.score(drain, found)
            return per_type, held
        write_bank(config, set_name, params, bounds, rrms)


@pytest.fixture
def fakes(fit_config, monkeypatch):
    sets = parameter_sets(fit_config)
    spice = Spice()
    monkeypatch.setattr(bank, "parameter_set", lambda config, name: sets[name])
    monkeypatch.setattr(surrogate, "load", lambda config, name: Fake(sets[name][0]))
    monkeypatch.setattr(fit, "simulate_card", spice)
    return fit_config, sets, spice


@pytest.fixture(scope="module")
def fitted(fit_config, tmp_path_factory):
    """Both sets searched and selected on the square law, and the final card."""
    folder = tmp_path_factory.mktemp("fitted") / "build"
    sets = parameter_sets(fit_config)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder))
        patch.setattr(bank, "parameter_set", lambda config, name: sets[name])
        patch.setattr(surrogate, "load", lambda config, name: Fake(sets[name][0]))
        patch.setattr(fit, "simulate_card", Spice())
        write_build(fit_config, sets)
        records = {s: fit.run(fit_config, s) for s in fit.SETS}
        summary = fit.final(fit_config)
    return folder, records, summary


@pytest.fixture
def build(fitted, tmp_path, monkeypatch):
    """A copy of the fitted build that a test may change."""
    folder = tmp_path / "copy"
    shutil.copytree(fitted[0], folder)
    monkeypatch.setenv("LUTRIM_BUILD", str(folder))
    return folder / "sky130"


class Fixed:
    """Gives every row the currents that its anchor code holds."""
    params = ["a", "b"]

    def __init__(self, currents):
        self.currents = currents

    def anchor_code(self, device, geometry):
        return self.currents[geometry.name]

    def predict_features(self, inputs, anchor_code):
        return np.broadcast_to(anchor_code, (len(inputs), *anchor_code.shape))


def test_residual_squares_sum_to_mean_squared_curve_rrms(sky130):
    target = np.array([[1.0, 2.0, 3.0, 4.0], [-4.0, -4.0, -4.0, -4.0], [1e-9, 0, 0, 1e-9]])
    wobble = np.array([1.0, -1.0, 1.0, -1.0])
    g1, g3 = sky130.geometry("g1"), sky130.geometry("g3")
    nfet = sky130.devices[0]

    # curve RRMS 0.1 and 0.2, the third curve excluded whatever it predicts
    predicted = target + np.array([0.25 * wobble, [-0.8] * 4, [5.0] * 4])
    objective = fit.Objective(Fixed({"g1": predicted}), nfet, [g1], target[None],
                              [[True, True, False]], 1e-3)
    residual = objective.residual(np.full(2, 0.5))
    assert np.sum(residual ** 2) == pytest.approx((0.1 ** 2 + 0.2 ** 2) / 2, rel=1e-12)
    assert objective.rrms(np.full((1, 2), 0.5))[0] == pytest.approx(0.15, rel=1e-12)

    # a second geometry with one scored curve at RRMS 0.3 weighs as much as the first
    other = target + np.array([0.75 * wobble, [0.0] * 4, [0.0] * 4])
    objective = fit.Objective(Fixed({"g1": predicted, "g3": other}), nfet, [g1, g3],
                              np.stack([target, target]),
                              [[True, True, False], [True, False, False]], 1e-3)
    residual = objective.residual(np.full(2, 0.5))
    assert np.sum(residual ** 2) == pytest.approx((0.025 + 0.3 ** 2) / 2, rel=1e-12)


def test_forward_difference_of_a_smooth_function():
    calls = []

    def smooth(rows):
        calls.append(rows.copy())
        x, y = rows.T
        return np.stack([np.sin(x) * y, x ** 2 + 3 * y, np.exp(y)], axis=1)

    def exact(x, y):
        return np.array([[np.cos(x) * y, np.sin(x)], [2 * x, 3.0], [0.0, np.exp(y)]])

    found = fit.forward_difference(smooth, [0.3, 0.6], 1e-3)
    assert np.allclose(found, exact(0.3, 0.6), rtol=0, atol=2e-3)
    assert len(calls) == 1 and calls[0].shape == (3, 2)

    # within one step of the upper bound the step goes down and stays in the box
    found = fit.forward_difference(smooth, [0.9995, 0.6], 1e-3)
    assert np.allclose(found, exact(0.9995, 0.6), rtol=0, atol=2e-3)
    assert calls[-1].max() <= 1.0
    assert calls[-1][1, 0] == pytest.approx(0.9985)


def test_jacobian_of_the_surrogate_against_central_differences(sky130):
    nfet = sky130.devices[0]
    geometries = [sky130.geometry(name) for name in ("g1", "g4", "g6")]
    model = Fake(SEVEN)
    truth = np.array([[0.6, 0.4, 0.5, 0.5, 0.5, 0.5, 0.5]])
    target = np.stack([fit.predict(model, truth, nfet, g)[0] for g in geometries])
    mask = np.ones(target.shape[:2], bool)
    objective = fit.Objective(model, nfet, geometries, target, mask, 1e-3)
    x = np.array([0.3, 0.7, 0.2, 0.5, 0.5, 0.5, 0.5])

    model.seen.clear()
    found = objective.jacobian(x)
    assert [rows.shape[0] for rows in model.seen] == [len(SEVEN) + 1] * len(geometries)

    step = 1e-6
    central = np.stack([(objective.residual(x + step * e) - objective.residual(x - step * e))
                        / (2 * step) for e in np.eye(len(x))], axis=1)
    # column by column, so a sign or a factor of 2 shows even in the weakest one
    miss = np.linalg.norm(found - central, axis=0)
    size = np.linalg.norm(central, axis=0)
    assert np.all(size[:3] > 0.1) and np.all(miss[:3] < 0.01 * size[:3])
    assert not found[:, 3:].any()


def test_polarity_flavour_and_length_reach_the_surrogate(sky130):
    model = Fake(SEVEN)
    unit = np.full((2, 7), 0.5)
    cases = [(0, "g1", [1.0, 0.0, 0.15, 0.42]), (1, "g4", [-1.0, 0.0, 0.5, 1.0]),
             (2, "g6", [-1.0, 1.0, 1.0, 5.0])]
    for device, geometry, (polarity, flavour, length, width) in cases:
        fit.predict(model, unit, sky130.devices[device], sky130.geometry(geometry))
        inputs = model.seen[-1]
        assert inputs.shape == (2, 11)
        assert np.allclose(inputs[:, 7:], [polarity, flavour, np.log(length), np.log(width)])


def test_start_just_inside_the_separation_is_passed_over():
    unit = np.array([[0.5, 0.5], [0.7499, 0.5], [0.5, 0.7501], [0.25, 0.5]])
    rrms = np.array([0.1, 0.2, 0.3, 0.4])
    assert fit.choose_starts(unit, rrms, 0.25, 2) == [0, 2]
    assert fit.choose_starts(unit, rrms, 0.25, 3) == [0, 2, 3]


def test_starts_follow_the_bank_rrms_either_order():
    unit = np.array([[0.1, 0.1], [0.9, 0.9], [0.1, 0.9]])
    assert fit.choose_starts(unit, [0.2, 0.1, 0.3], 0.25, 3) == [1, 0, 2]
    assert fit.choose_starts(unit, [0.1, 0.2, 0.3], 0.25, 3) == [0, 1, 2]


def test_too_few_starts_fail():
    unit = np.array([[0.5, 0.5], [0.6, 0.5], [0.9, 0.9]])
    with pytest.raises(DataError, match="holds 2 samples 0.25 apart"):
        fit.choose_starts(unit, [0.1, 0.2, 0.3], 0.25, 3)
    with pytest.raises(DataError, match="NaN"):
        fit.choose_starts(unit, [0.1, np.nan, 0.3], 0.25, 1)


def test_selection_picks_the_lowest_either_order():
    assert fit.select([0.30, 0.10, 0.20]) == 1
    assert fit.select([0.10, 0.30, 0.20]) == 0
    with pytest.raises(DataError):
        fit.select([0.1, np.nan])


def test_final_card_takes_the_better_set_either_order():
    assert fit.better(0.02, 0.03) == "seven"
    assert fit.better(0.03, 0.02) == "screened"


def test_regression_limits():
    held = {"g2"}

    # just past both limits, inside the ratio, past both, inside the difference
    anchor = {"g1": {"tr1": 0.10, "tr2": 0.20, "tr3": 0.20}, "g2": {"out1": 0.10}}
    final = {"g1": {"tr1": 0.1101, "tr2": 0.2198, "tr3": 0.2202}, "g2": {"out1": 0.1099}}
    found = fit.regressions(final, anchor, held, 0.01, 1.1)
    assert [(r["geometry"], r["curve"]) for r in found] == [("g1", "tr1"), ("g1", "tr3")]

    # past both limits at the held-out geometry, and labelled
    final["g2"]["out1"] = 0.1101
    found = fit.regressions(final, anchor, held, 0.01, 1.1)
    assert found[-1] == {"geometry": "g2", "curve": "out1", "held_out": True,
                         "anchor_rrms": 0.10, "final_rrms": 0.1101}


def test_search_and_selection_on_the_square_law(fitted, fit_config):
    _, records, summary = fitted
    for set_name, record in records.items():
        assert record["labels"] == ["anchor", *(f"start{k}" for k in range(1, 6)),
                                    *(f"end{k}" for k in range(1, 6))]
        for device in fit_config.devices:
            entry = record["per_device"][device.name]
            assert len(entry["starts"]) == len(entry["endpoints"]) == 5
            assert entry["search_progress"] < 0.01
            assert entry["selected"].startswith("end")
            assert entry["selected_over_bank"] < 0.1
            assert entry["surrogate_gap"] < 1e-9
            assert set(entry["multipliers"]) == set(record["present"][device.name])
            assert entry["multipliers"]["vth0"] == pytest.approx(TRUTH["vth0"], rel=1e-3)
            assert all(end["nfev"] <= FIT["max_evaluations"] for end in entry["endpoints"])
            best = min(entry["candidates"], key=lambda tag: entry["candidates"][tag]["rrms"])
            assert entry["selected"] == best

    for device in fit_config.devices:
        final = summary["devices"][device.name]
        assert final["final_over_anchor"] < 0.1 and final["heldout_final_over_anchor"] < 0.1
        assert final["regressions"] == []


def test_figures_name_every_row(fitted, build, fit_config):
    found = fit.figures(fit_config)
    devices = [d.name for d in fit_config.devices]
    expected = {f"{key}_{s}_{d}" for s in fit.SETS for d in devices
                for key in ("selected_over_bank", "heldout_selected_over_bank",
                            "search_progress", "surrogate_gap")}
    expected |= {f"{key}_{d}" for d in devices
                 for key in ("final_over_anchor", "heldout_final_over_anchor", "final_rrms",
                             "heldout_final_rrms")}
    assert set(found) == expected
    assert found["final_rrms_nfet_01v8"] == fitted[2]["devices"]["nfet_01v8"]["final_rrms"]
    assert not list(build.rglob("*.part.*"))
    assert (build / "cards" / "sel.spice").is_file()


def test_fit_repeats(fitted, build, fakes):
    config, _, _ = fakes
    again = fit.run(config, "seven")
    first = fitted[1]["seven"]
    assert again["per_device"] == first["per_device"]


def test_anchor_wins_when_every_card_is_worse(build, fakes):
    config, _, spice = fakes
    spice.scale = {j: 3.0 for j in range(1, 11)}
    record = fit.run(config, "screened")
    for device in config.devices:
        entry = record["per_device"][device.name]
        assert entry["selected"] == "anchor"
        assert set(entry["multipliers"].values()) == {1.0}

        # the surrogate at the anchor's unit point is the square law at multipliers 1
        assert entry["surrogate_gap"] < 1e-9
        assert entry["selected_rrms"] == entry["candidates"]["anchor"]["rrms"]


def test_failed_simulation_stops_the_stage(build, fakes, monkeypatch):
    config = copy.deepcopy(fakes[0])
    config.raw["fit"]["max_evaluations"] = 2
    before = (build / "fit_seven.json").read_bytes()

    def failed(*args, **kwargs):
        raise SimulationError("ngspice reported: singular matrix")
    monkeypatch.setattr(fit, "simulate_card", failed)
    with pytest.raises(SimulationError, match="singular matrix"):
        fit.run(config, "seven")
    assert (build / "fit_seven.json").read_bytes() == before
    assert not list(build.rglob("*.part.*"))

    (build / "fit_seven.json").unlink()
    with pytest.raises(SimulationError):
        fit.run(config, "seven")
    assert not (build / "fit_seven.json").exists()


def test_final_card_must_repeat_its_selection(build, fakes):
    config, _, spice = fakes
    before = (build / "fit.json").read_bytes()
    spice.sel = 1.0001
    with pytest.raises(DataError, match="does not repeat"):
        fit.final(config)
    assert (build / "fit.json").read_bytes() == before
    assert not list(build.rglob("*.part.*"))


def test_figures_fail_on_missing_or_foreign_files(build, fit_config):
    saved = (build / "fit.json").read_bytes()
    (build / "fit.json").write_text("{\"devices\": ")
    with pytest.raises(DataError, match="fit.json"):
        fit.figures(fit_config)
    (build / "fit.json").unlink()
    with pytest.raises(DataError, match="missing; run lutrim fit"):
        fit.figures(fit_config)
    (build / "fit.json").write_bytes(saved)

    # a set searched again after the final card
    record = (build / "fit_seven.json").read_text()
    (build / "fit_seven.json").write_text(record.replace("\"set\"", "\"set\" ", 1))
    with pytest.raises(DataError, match="does not belong"):
        fit.figures(fit_config)
    (build / "fit_seven.json").write_text(record)
    fit.figures(fit_config)

    # a surrogate trained again after the search
    (build / "surrogate_screened.pkl").write_text("another surrogate\n")
    with pytest.raises(DataError, match="does not belong"):
        fit.figures(fit_config)

    (build / "fit_screened.json").unlink()
    with pytest.raises(DataError, match="missing; run lutrim fit --kit sky130 --set screened"):
        fit.figures(fit_config)


def test_search_refuses_foreign_inputs(build, fakes, monkeypatch):
    config = fakes[0]
    monkeypatch.setattr(surrogate, "load", lambda config, name: Fake(SEVEN[::-1]))
    with pytest.raises(DataError, match="trained on other parameters"):
        fit.run(config, "seven")

    # a bank without its scores, its summary digest made to fit
    with np.load(build / "bank.npz") as data:
        kept = {k: data[k] for k in data.files if k != "type_rrms"}
    np.savez(build / "bank.npz", **kept)
    summary = json.loads((build / "bank.json").read_text())
    summary["npz_sha256"] = digest(build / "bank.npz")
    (build / "bank.json").write_text(json.dumps(summary))
    with pytest.raises(DataError, match="lacks type_rrms"):
        fit.run(config, "seven")


def test_settings_are_required(fit_config):
    config = copy.deepcopy(fit_config)
    del config.raw["fit"]
    with pytest.raises(ConfigError, match=r"\[fit\]"):
        fit.settings(config, "seven")
    config.raw["fit"] = {**FIT, "starts": 0}
    with pytest.raises(ConfigError, match="starts"):
        fit.settings(config, "seven")
    config.raw["fit"] = {**FIT, "separation": {"seven": 0.25}}
    with pytest.raises(ConfigError, match="screened"):
        fit.settings(config, "screened")


class Oracle:
    """A surrogate that knows the targets. Each curve is its target times
    1 + W (unit - aim), W a fixed curve by parameter matrix, so the search lands on aim,
    which it takes by polarity and flavour."""

    def __init__(self, params, drain, config, aims):
        self.params = list(params)
        self.drain = drain
        self.config = config
        self.aims = aims
        self.weights = np.random.default_rng(1).uniform(-1.0, 1.0, (drain.shape[2],
                                                                    len(params)))

    def anchor_code(self, device, geometry):
        d = self.config.devices.index(device)
        return self.drain[d, [g.name for g in self.config.geometries].index(geometry.name)]

    def predict_features(self, inputs, anchor_code):
        count = len(self.params)
        aim = np.array([self.aims[(p, f)] for p, f in inputs[:, count:count + 2]])
        factor = 1 + (inputs[:, :count] - aim) @ self.weights.T
        return anchor_code * factor[..., None]


def test_real_selection_session(fit_config, monkeypatch):
    config = fit_config
    targets.run(config)
    found = score.stage_targets(config)
    truth = reference.draw(config)
    training, held_out = score.geometry_split(found)
    sets = parameter_sets(config)
    models = {}
    for set_name, (params, bounds, _) in sets.items():
        # The oracle aims 3% of each range off the reference, so the selected RRMS sits
        # well above ngspice's noise (about 1e-12 at the reference itself) and the final
        # card's repeat check compares real numbers.
        low = np.array([bounds[p][0] for p in params])
        high = np.array([bounds[p][1] for p in params])
        aims = {}
        for device in config.devices:
            unit = (np.array([truth[device.name].get(p, 1.0) for p in params]) - low) / \
                (high - low)
            aims[device_inputs(device, config.geometries[0])[:2]] = unit + 0.03
        models[set_name] = Oracle(params, found["drain"], config, aims)

        # bank scores from the oracle, because a simulated bank would cost a session
        def rrms(unit, model=models[set_name]):
            per_type, held = [], []
            for k, device in enumerate(config.devices):
                currents = np.stack([fit.predict(model, unit, device, g)
                                     for g in config.geometries], axis=1)
                per_device = score.device_rrms(currents, found["drain"][k], found["mask"][k])
                per_type.append(per_device[:, training].mean(axis=1))
                held.append(per_device[:, held_out].mean(axis=1))
            return np.array(per_type).T, np.array(held).T
        write_bank(config, set_name, params, bounds, rrms)

    monkeypatch.setattr(bank, "parameter_set", lambda config, name: sets[name])
    monkeypatch.setattr(surrogate, "load", lambda config, name: models[name])
    records = {s: fit.run(config, s) for s in fit.SETS}
    summary = fit.final(config)

    for set_name, record in records.items():
        for device in config.devices:
            entry = record["per_device"][device.name]
            rrms = [entry["candidates"][tag]["rrms"] for tag in record["labels"]]
            assert entry["selected"].startswith("end"), (set_name, device.name, rrms)
            assert entry["selected_rrms"] == min(rrms)
            assert 1e-4 < entry["selected_rrms"] < 0.5 * entry["candidates"]["anchor"]["rrms"]
    for device in config.devices:
        final = summary["devices"][device.name]
        assert final["final_over_anchor"] < 0.5
        assert final["set"] in fit.SETS
    assert len(fit.figures(config)) == 36
