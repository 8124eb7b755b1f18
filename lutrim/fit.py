"""Search on the frozen surrogate, and selection of each device type's card by ngspice."""
import json
import time

import numpy as np
from scipy.optimize import least_squares
from threadpoolctl import threadpool_limits

from lutrim import bank, cards, ngspice, paths, surrogate
from lutrim.bank import simulate_card
from lutrim.errors import ConfigError, DataError
from lutrim.files import Outputs, check_digest, digest, made_by, read_json, read_npz
from lutrim.kits import adapter as kit_adapter
from lutrim.score import curve_rrms, device_rrms, geometry_split, stage_targets

SETS = ("seven", "screened")
SETTINGS = ("starts", "separation", "jacobian_step", "max_evaluations", "regression_rrms",
            "regression_ratio")


def settings(config, set_name=None):
    # config.load has already required every key of [fit]
    table = config.section("fit")
    found = {key: table[key] for key in SETTINGS if key != "separation"}
    for key in ("starts", "max_evaluations"):
        if isinstance(found[key], bool) or not isinstance(found[key], int) or found[key] < 1:
            raise ConfigError(f"{config.path.name}: fit.{key} must be a positive whole number")
    if not 0 < found["jacobian_step"] < 0.5:
        raise ConfigError(f"{config.path.name}: fit.jacobian_step must lie between 0 and 0.5")
    if set_name is not None:
        separation = table["separation"]
        if not isinstance(separation, dict) or set_name not in separation:
            raise ConfigError(f"{config.path.name}: fit.separation gives no value for the "
                              f"{set_name} set")
        found["separation"] = float(separation[set_name])
    return found


def predict(model, unit, device, geometry):
    """Surrogate currents (row, curve, point) of one device and geometry."""
    polarity = 1.0 if device.polarity == "n" else -1.0
    flavour = 1.0 if device.flavour == "high_threshold" else 0.0
    inputs = surrogate.features(unit, polarity, flavour, geometry.l, geometry.w)
    return model.predict_features(inputs, model.anchor_code(device, geometry))


def forward_difference(function, x, step):
    """Jacobian at x of a function that maps rows to rows, from one call on x and its
    N steps. A coordinate within one step of the upper bound 1 steps down, so every
    row stays in the box."""
    x = np.asarray(x, float)
    steps = np.where(x + step > 1.0, -step, step)
    values = function(np.vstack([x, x + np.diag(steps)]))
    return ((values[1:] - values[0]) / steps[:, None]).T


class Objective:
    """Residuals of one device type on the training geometries. Each point of a scored
    curve is divided by the curve's mean |target| and by the square root of its point
    count, scored curves and geometries, so the sum of squares is the mean over the
    geometries of the mean squared curve RRMS."""

    def __init__(self, model, device, geometries, target, mask, step):
        self.model = model
        self.device = device
        self.geometries = list(geometries)
        self.target = np.asarray(target, float)
        self.mask = np.asarray(mask, bool)
        self.step = step
        points = self.target.shape[-1]
        counts = self.mask.sum(axis=-1, keepdims=True)
        if np.any(counts == 0):
            raise DataError(f"{device.name} has a training geometry with no scored curve")
        scale = np.mean(np.abs(self.target), axis=-1)
        if np.any(scale[self.mask] == 0):
            raise DataError("a curve whose targets are all zero cannot be scored")
        scale = np.where(self.mask, scale, 1.0)
        self.weight = np.where(self.mask, 1.0 / (scale * np.sqrt(
            points * counts * len(self.geometries))), 0.0)

    def currents(self, unit):
        unit = np.atleast_2d(unit)
        return np.stack([predict(self.model, unit, self.device, geometry)
                         for geometry in self.geometries], axis=1)

    def rows(self, unit):
        miss = (self.currents(unit) - self.target) * self.weight[..., None]
        return miss[:, self.mask].reshape(len(miss), -1)

    def residual(self, x):
        return self.rows(x)[0]

    def jacobian(self, x):
        return forward_difference(self.rows, x, self.step)

    def rrms(self, unit):
        """Surrogate mean RRMS over the training geometries, one a row."""
        return device_rrms(self.currents(unit), self.target, self.mask).mean(axis=-1)


def choose_starts(unit, rrms, separation, count):
    """Bank samples in order of RRMS, each at least the separation from every one
    already taken."""
    unit, rrms = np.asarray(unit, float), np.asarray(rrms, float)
    if not np.all(np.isfinite(rrms)):
        raise DataError("bank RRMS holds NaN")
    chosen = []
    for index in np.argsort(rrms, kind="stable"):
        if all(np.linalg.norm(unit[index] - unit[other]) >= separation for other in chosen):
            chosen.append(int(index))
            if len(chosen) == count:
                return chosen
    raise DataError(f"the bank holds {len(chosen)} samples {separation} apart in the unit "
                    f"box, and the search needs {count} starts")


def search(objective, starts, max_evaluations):
    return [least_squares(objective.residual, x0, jac=objective.jacobian, bounds=(0, 1),
                          method="trf", max_nfev=max_evaluations) for x0 in starts]


def search_device(objective, bank_unit, bank_rrms, params, bounds, table):
    """Starts, endpoints and search progress of one device type, and the unit rows of
    both."""
    chosen = choose_starts(bank_unit, bank_rrms, table["separation"], table["starts"])
    begin = bank_unit[chosen]
    results = search(objective, begin, table["max_evaluations"])
    end = np.array([result.x for result in results])
    begin_rrms, end_rrms = objective.rrms(begin), objective.rrms(end)
    if not np.all(begin_rrms > 0):
        raise DataError(f"{objective.device.name}: the surrogate scores a start at RRMS 0")
    record = {
        "starts": [{"bank_index": index, "unit": row.tolist(), "surrogate_rrms": float(r)}
                   for index, row, r in zip(chosen, begin, begin_rrms)],
        "endpoints": [{"unit": result.x.tolist(),
                       "multipliers": dict(zip(params, bank.scale(bounds, result.x).tolist())),
                       "surrogate_rrms": float(r), "status": int(result.status),
                       "nfev": int(result.nfev)}
                      for result, r in zip(results, end_rrms)],
        "search_progress": float(np.median(end_rrms / begin_rrms)),
    }
    return record, begin, end


def select(rrms):
    """Index of the candidate with the lowest ngspice RRMS."""
    rrms = np.asarray(rrms, float)
    if rrms.ndim != 1 or len(rrms) == 0 or not np.all(np.isfinite(rrms)):
        raise DataError("candidate RRMS must be a list of finite numbers")
    return int(np.argmin(rrms))


def labels(count):
    starts = [f"start{k}" for k in range(1, count + 1)]
    return ["anchor", *starts, *(f"end{k}" for k in range(1, count + 1))]


def candidate_sets(config, params, present, rows):
    """alterparam values of each candidate, set j carrying candidate j of every device
    type. rows maps a device type to its candidates' multipliers (candidate, param).
    Every multiplier is written in every set, so no set depends on the one before it."""
    count = len(next(iter(rows.values())))
    sets = [{} for _ in range(count)]
    for device in config.devices:
        for j in range(count):
            for param, value in zip(params, rows[device.name][j]):
                if param in present[device.name]:
                    sets[j][cards.multiplier_name(param, device)] = float(value)
    return sets


def scored_curves(rrms, mask, geometries, curves):
    """Curve RRMS of one device as {geometry: {curve: value}} for the scored curves."""
    return {str(geometry): {str(curve): float(rrms[g, c]) for c, curve in enumerate(curves)
                            if mask[g, c]}
            for g, geometry in enumerate(geometries)}


def regressions(final, anchor, held_out, least, factor):
    """Scored curves whose final RRMS exceeds the anchor's by more than least and by
    more than the factor. Both are {geometry: {curve: value}}."""
    found = []
    for geometry, table in final.items():
        for curve, value in table.items():
            before = anchor[geometry][curve]
            if value - before > least and value > factor * before:
                found.append({"geometry": geometry, "curve": curve,
                              "held_out": geometry in held_out,
                              "anchor_rrms": before, "final_rrms": value})
    return found


def ratio(value, base, what):
    if not base > 0:
        raise DataError(f"{what} is not positive, so no ratio can be taken")
    return value / base


def names(set_name):
    return f"fit_{set_name}"


def run(config, set_name):
    """Search and selection of one parameter set. Writes build/KIT/fit_SET.json."""
    start = time.monotonic()
    table = settings(config, set_name)
    adapter = kit_adapter(config)
    build = paths.build(config.kit)
    targets = stage_targets(config)
    if list(targets["devices"]) != [d.name for d in config.devices]:
        raise DataError("targets were made for other device types; run lutrim targets")
    training, held_out = geometry_split(targets)
    geometries = [config.geometry(str(g)) for g in targets["geometries"]]
    curves = [str(c) for c in targets["curves"]]

    # bank and surrogate of the set
    params, bounds, present = bank.parameter_set(config, set_name)
    summary = bank.load_summary(config, set_name)
    _, bank_name = bank.names(set_name)
    bank_path = build / f"{bank_name}.npz"
    data = read_npz(bank_path, ("unit", "params", "type_rrms"), "bank file")
    if [str(p) for p in data["params"]] != list(params):
        raise DataError(f"{bank_path} holds other parameters than the {set_name} set; "
                        f"run lutrim bank --kit {config.kit} --set {set_name}")
    if data["type_rrms"].shape != (len(data["unit"]), len(config.devices)):
        raise DataError(f"{bank_path}: type_rrms {data['type_rrms'].shape} does not match "
                        f"{len(data['unit'])} samples of {len(config.devices)} device types")
    model = surrogate.load(config, set_name)
    model_digest = digest(build / f"surrogate_{set_name}.pkl")
    if list(model.params) != list(params):
        raise DataError(f"the surrogate of the {set_name} set was trained on other "
                        f"parameters; run lutrim train --kit {config.kit} --set {set_name}")
    low = np.array([bounds[p][0] for p in params])
    high = np.array([bounds[p][1] for p in params])
    anchor_unit = (1.0 - low) / (high - low)
    tags = labels(table["starts"])

    with threadpool_limits(limits=1), Outputs() as outputs:
        # search on the surrogate
        records, rows, objectives = {}, {}, {}
        for k, device in enumerate(config.devices):
            objective = Objective(model, device, [geometries[g] for g in training],
                                  targets["drain"][k][training], targets["mask"][k][training],
                                  table["jacobian_step"])
            record, begin, end = search_device(objective, data["unit"], data["type_rrms"][:, k],
                                               params, bounds, table)
            records[device.name] = record
            rows[device.name] = np.vstack([np.ones(len(params)), bank.scale(bounds, begin),
                                           bank.scale(bounds, end)])
            objectives[device.name] = (objective, np.vstack([anchor_unit, begin, end]))
            ngspice.timed(f"{device.name}: {len(begin)} searches, median progress "
                          f"{record['search_progress']:.3g}", start)

        # every candidate of every device type in one session
        card = cards.write(adapter, paths.cards(config.kit), names(set_name), {}, present,
                           suffix="cand", outputs=outputs)
        sets = candidate_sets(config, params, present, rows)
        drain, _, fresh = simulate_card(config, adapter, "cand", card, sets, names(set_name))
        per_device, simulated, held = bank.score(drain, targets)
        ngspice.timed(f"{len(sets)} candidates simulated ({fresh} fresh)", start)

        anchor_curves = curve_rrms(np.where(targets["mask"][..., None], drain[0], 1.0),
                                   np.where(targets["mask"][..., None], targets["drain"], 1.0))
        for k, device in enumerate(config.devices):
            record = records[device.name]
            best = select(simulated[:, k])
            objective, units = objectives[device.name]
            predicted = float(objective.rrms(units[best])[0])
            bank_rrms = float(summary["bank_rrms"][k])
            bank_held = float(summary["bank_heldout_rrms"][k])
            record.update({
                "candidates": {tag: {"rrms": float(simulated[j, k]),
                                     "heldout_rrms": float(held[j, k])}
                               for j, tag in enumerate(tags)},
                "anchor_curve_rrms": scored_curves(anchor_curves[k], targets["mask"][k],
                                                   targets["geometries"], curves),
                "selected": tags[best],
                "multipliers": {p: float(v) for p, v in zip(params, rows[device.name][best])
                                if p in present[device.name]},
                "selected_rrms": float(simulated[best, k]),
                "selected_heldout_rrms": float(held[best, k]),
                "selected_surrogate_rrms": predicted,
                "surrogate_gap": abs(predicted - float(simulated[best, k])),
                "bank_rrms": bank_rrms, "bank_heldout_rrms": bank_held,
                "selected_over_bank": ratio(float(simulated[best, k]), bank_rrms,
                                            f"bank-best RRMS of {device.name}"),
                "heldout_selected_over_bank": ratio(float(held[best, k]), bank_held,
                                                    f"bank-best held-out RRMS of {device.name}"),
            })

        result = {
            "set": set_name, "params": list(params),
            "bounds": {p: list(bounds[p]) for p in params},
            "present": {d.name: list(present[d.name]) for d in config.devices},
            "devices": [d.name for d in config.devices],
            "training_geometries": [str(targets["geometries"][g]) for g in training],
            "held_out": [str(targets["geometries"][g]) for g in held_out],
            "settings": table, "labels": tags, "per_device": records,
            "bank_sha256": digest(bank_path), "surrogate_sha256": model_digest,
            "made_by": made_by(),
        }
        outputs.write_text(build / f"{names(set_name)}.json", json.dumps(result, indent=2) + "\n")
    ngspice.timed(f"{names(set_name)}.json written", start)
    return result


def load(config, set_name):
    """fit_SET.json, which must belong to the bank and surrogate beside it."""
    build = paths.build(config.kit)
    path = build / f"{names(set_name)}.json"
    record = read_json(path, "fit summary",
                       f"; run lutrim fit --kit {config.kit} --set {set_name} first")
    if not isinstance(record, dict) or record.get("set") != set_name:
        raise DataError(f"{path} is no fit summary of the {set_name} set")
    devices = [d.name for d in config.devices]
    present = record.get("present")
    if record.get("devices") != devices or not isinstance(record.get("per_device"), dict) or \
            not isinstance(present, dict) or set(present) != set(devices):
        raise DataError(f"{path} was made for other device types")
    _, bank_name = bank.names(set_name)
    check_digest(record, "bank_sha256", build / f"{bank_name}.npz", "fit summary")
    check_digest(record, "surrogate_sha256", build / f"surrogate_{set_name}.pkl",
                 "fit summary")
    return record


def device_entry(record, device, path):
    tables = record.get("per_device") if isinstance(record, dict) else None
    table = tables.get(device) if isinstance(tables, dict) else None
    if not isinstance(table, dict):
        raise DataError(f"{path} holds no entry for {device}")
    return table


def number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DataError(f"{where} has no number {key}")
    return float(value)


def better(seven, screened):
    """Set whose selection has the lower ngspice training RRMS, the seven on a tie."""
    return "screened" if screened < seven else "seven"


def final(config):
    """The final card sel and build/KIT/fit.json."""
    start = time.monotonic()
    table = settings(config)
    adapter = kit_adapter(config)
    build = paths.build(config.kit)
    targets = stage_targets(config)
    records = {s: load(config, s) for s in SETS}
    _, held_out = geometry_split(targets)
    held_names = {str(targets["geometries"][g]) for g in held_out}
    curves = [str(c) for c in targets["curves"]]

    # better selection of each device type
    chosen, multipliers, params = {}, {}, {}
    for device in config.devices:
        entries = {s: device_entry(records[s], device.name, f"{names(s)}.json") for s in SETS}
        scores = {s: number(entries[s], "selected_rrms", f"{names(s)}.json {device.name}")
                  for s in SETS}
        winner = better(scores["seven"], scores["screened"])
        if not isinstance(entries[winner].get("multipliers"), dict):
            raise DataError(f"{names(winner)}.json: {device.name} has no selected multipliers")
        chosen[device.name] = (winner, entries[winner])
        multipliers[device.name] = dict(entries[winner]["multipliers"])
        params[device.name] = list(records[winner]["present"][device.name])

    with threadpool_limits(limits=1), Outputs() as outputs:
        card = cards.write(adapter, paths.cards(config.kit), "sel", multipliers, params,
                           literal=True, about="this run's selection, the better of the seven "
                           "and screened cards of each device type", outputs=outputs)
        drain, _, _ = simulate_card(config, adapter, "sel", card, [{}], "fit_sel")
        _, training, held = bank.score(drain, targets)
        mask = targets["mask"]
        per_curve = curve_rrms(np.where(mask[..., None], drain[0], 1.0),
                               np.where(mask[..., None], targets["drain"], 1.0))
        ngspice.timed("final card sel written and simulated", start)

        devices = {}
        for k, device in enumerate(config.devices):
            winner, selection = chosen[device.name]
            where = f"{names(winner)}.json {device.name}"
            recorded = [number(selection, key, where)
                        for key in ("selected_rrms", "selected_heldout_rrms")]
            found = [float(training[0, k]), float(held[0, k])]
            if not np.allclose(found, recorded, rtol=1e-6, atol=1e-12):
                raise DataError(f"the final card of {device.name} does not repeat its "
                                f"{winner} selection's RRMS ({found} against {recorded})")
            candidates = selection.get("candidates")
            anchor = candidates.get("anchor") if isinstance(candidates, dict) else None
            anchor_rrms = number(anchor, "rrms", f"{where} anchor")
            anchor_held = number(anchor, "heldout_rrms", f"{where} anchor")
            anchor_curves = selection.get("anchor_curve_rrms")
            final_curves = scored_curves(per_curve[k], mask[k], targets["geometries"], curves)
            if not isinstance(anchor_curves, dict) or any(
                    set(anchor_curves.get(g, {})) != set(c) for g, c in final_curves.items()):
                raise DataError(f"{where}: the anchor's curve RRMS does not cover the "
                                f"scored curves")
            devices[device.name] = {
                "set": winner, "multipliers": multipliers[device.name],
                "final_rrms": found[0], "final_heldout_rrms": found[1],
                "anchor_rrms": anchor_rrms, "anchor_heldout_rrms": anchor_held,
                "final_over_anchor": ratio(found[0], anchor_rrms,
                                           f"anchor RRMS of {device.name}"),
                "heldout_final_over_anchor": ratio(found[1], anchor_held,
                                                   f"anchor held-out RRMS of {device.name}"),
                "regressions": regressions(final_curves, anchor_curves, held_names,
                                           table["regression_rrms"], table["regression_ratio"]),
            }

        curves_file = outputs.temp(build / "fit.npz")
        np.savez(curves_file, drain=drain[0])
        summary = {"devices": devices,
                   "fit_seven_sha256": digest(build / "fit_seven.json"),
                   "fit_screened_sha256": digest(build / "fit_screened.json"),
                   "npz_sha256": digest(curves_file),
                   "made_by": made_by()}
        outputs.write_text(build / "fit.json", json.dumps(summary, indent=2) + "\n")
    count = sum(len(d["regressions"]) for d in devices.values())
    ngspice.timed(f"fit.json written, {count} curves worse than the anchor", start)
    return summary


def load_final(config):
    """fit.json with the final cards' curves, both belonging to the fit files beside them."""
    build = paths.build(config.kit)
    path = build / "fit.json"
    summary = read_json(path, "final fit summary", f"; run lutrim fit --kit {config.kit} first")
    if not isinstance(summary, dict) or not isinstance(summary.get("devices"), dict):
        raise DataError(f"{path} holds no final cards")
    for set_name in SETS:
        check_digest(summary, f"{names(set_name)}_sha256", build / f"{names(set_name)}.json",
                     "final fit summary")
    check_digest(summary, "npz_sha256", build / "fit.npz", "final fit summary")
    summary["drain"] = read_npz(build / "fit.npz", ("drain",), "final curves")["drain"]
    return summary


def figures(config):
    """Sign-off figures of the search and selection, by name."""
    build = paths.build(config.kit)
    found = {}
    for set_name in SETS:
        record = load(config, set_name)
        for device in config.devices:
            where = f"{names(set_name)}.json {device.name}"
            table = device_entry(record, device.name, f"{names(set_name)}.json")
            for key in ("selected_over_bank", "heldout_selected_over_bank", "search_progress",
                        "surrogate_gap"):
                found[f"{key}_{set_name}_{device.name}"] = number(table, key, where)

    path = build / "fit.json"
    summary = load_final(config)
    record = {"per_device": summary["devices"]}
    for device in config.devices:
        table = device_entry(record, device.name, path.name)
        where = f"{path.name} {device.name}"
        for key in ("final_over_anchor", "heldout_final_over_anchor"):
            found[f"{key}_{device.name}"] = number(table, key, where)
        found[f"final_rrms_{device.name}"] = number(table, "final_rrms", where)
        found[f"heldout_final_rrms_{device.name}"] = number(table, "final_heldout_rrms", where)
    return found
