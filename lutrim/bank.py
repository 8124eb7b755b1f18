import json
import time

import numpy as np
from scipy.stats import qmc

from lutrim import bench, cards, ngspice, paths
from lutrim.errors import DataError
from lutrim.files import Outputs, check_digest, digest, made_by, read_json
from lutrim.kits import adapter as kit_adapter
from lutrim.score import best_sample, device_rrms, geometry_split, stage_targets, type_rrms


def draw(bounds, count, seed):
    """Latin-hypercube rows in [0, 1] and the multipliers they map onto."""
    unit = qmc.LatinHypercube(d=len(bounds), seed=seed).random(count)
    return unit, scale(bounds, unit)


def scale(bounds, unit):
    low = np.array([b[0] for b in bounds.values()])
    high = np.array([b[1] for b in bounds.values()])
    return low + np.asarray(unit) * (high - low)


def profile_draw(config, profile, bounds):
    """The bank of a profile. A profile that extends another starts with that
    profile's samples and adds a hypercube of its own seed."""
    table = config.profile(profile)
    base = table.get("extends")
    if base is None:
        return draw(bounds, table["bank_samples"], table["bank_seed"])
    first, _ = profile_draw(config, base, bounds)
    rest, _ = draw(bounds, table["bank_samples"] - len(first), table["bank_seed"])
    unit = np.vstack([first, rest])
    return unit, scale(bounds, unit)


def score(drain, targets):
    per_device = device_rrms(drain, targets["drain"], targets["mask"])
    training, held_out = geometry_split(targets)
    return per_device, type_rrms(per_device, training), per_device[..., held_out].mean(axis=-1)


def simulate_card(config, adapter, card_name, card_file, sets, stage):
    job = bench.job(config, adapter, sets, card_file, card_name, label=stage)
    results, fresh = ngspice.run(job, paths.runs(config.kit, stage), paths.cache())
    drain, _ = bench.currents(config, results)
    return drain, job, fresh


def parameter_set(config, set_name):
    """Parameters, bounds and each device type's own parameters of a set."""
    if set_name == "seven":
        params = list(config.bounds["seven"])
        return params, config.bounds["seven"], {d.name: params for d in config.devices}
    if set_name == "screened":
        from lutrim import screen
        data = screen.load(config)
        params = data["screened"]
        bounds = data.get("bounds")
        if not isinstance(bounds, dict) or set(bounds) != set(params):
            raise DataError("screen.json gives no bounds for the screened set; run lutrim "
                            f"screen --kit {config.kit}")
        return params, {p: tuple(bounds[p]) for p in params}, data["present"]
    raise DataError(f"unknown parameter set {set_name!r} (seven or screened)")


def names(set_name):
    """Card and file names of a set's bank."""
    tail = "" if set_name == "seven" else f"_{set_name}"
    return f"cand{tail}", f"bank{tail}"


def load_summary(config, set_name):
    _, bank_name = names(set_name)
    build = paths.build(config.kit)
    option = "" if set_name == "seven" else f" --set {set_name}"
    summary = read_json(build / f"{bank_name}.json", "bank summary",
                        f"; run lutrim bank --kit {config.kit}{option} first")
    check_digest(summary, "npz_sha256", build / f"{bank_name}.npz", "bank summary")
    return summary


def run(config, profile, set_name="seven"):
    start = time.monotonic()
    adapter = kit_adapter(config)
    build = paths.build(config.kit)
    targets = stage_targets(config)
    if list(targets["devices"]) != [d.name for d in config.devices]:
        raise DataError("targets were made for other device types; run lutrim targets")
    params, bounds, present = parameter_set(config, set_name)
    cand_name, bank_name = names(set_name)
    folder = paths.cards(config.kit)

    with Outputs() as outputs:
        anchor_card = cards.write(adapter, folder, "anchor", {}, list(config.bounds["seven"]),
                                  outputs=outputs)
        anchor, _, _ = simulate_card(config, adapter, "anchor", anchor_card, [{}], "anchor")
        anchor_device, anchor_type, anchor_held = score(anchor, targets)
        ngspice.timed("anchor simulated", start)

        # bank
        unit, rows = profile_draw(config, profile, bounds)
        count = len(rows)
        cand_card = cards.write(adapter, folder, cand_name, {}, present, suffix="cand",
                                outputs=outputs)
        sets = bench.multiplier_sets(config, params, rows, present)
        bank_start = time.monotonic()
        drain, job, fresh = simulate_card(config, adapter, "cand", cand_card, sets, bank_name)
        bank_seconds = time.monotonic() - bank_start
        per_device, per_type, held = score(drain, targets)
        ngspice.timed(f"bank of {count} sets over {len(params)} parameters simulated "
                      f"({fresh} fresh)", start)

        # bank-best card, written literal and simulated again
        best = best_sample(per_type)
        multipliers = {d.name: {p: float(v) for p, v in zip(params, rows[best[k]])
                                if p in present[d.name]}
                       for k, d in enumerate(config.devices)}
        bank_card = cards.write(adapter, folder, bank_name, multipliers, present, literal=True,
                                about=f"bank-best card of the {set_name} set, {profile} profile",
                                outputs=outputs)
        check, _, _ = simulate_card(config, adapter, bank_name, bank_card, [{}],
                                    f"{bank_name}_card")
        check_device, check_type, check_held = score(check, targets)
        for k, device in enumerate(config.devices):
            recorded = per_device[best[k], k]
            if not np.allclose(check_device[0, k], recorded, rtol=1e-6, atol=1e-12):
                raise DataError(f"the written bank card of {device.name} does not repeat its "
                                f"bank sample's RRMS ({check_device[0, k]} against {recorded})")
        ngspice.timed("bank-best card written and simulated again", start)

        data = outputs.temp(build / f"{bank_name}.npz")
        np.savez(data, unit=unit, multipliers=rows, params=np.array(params), drain=drain,
                 rrms=per_device, type_rrms=per_type, held_rrms=held, anchor_drain=anchor[0],
                 anchor_rrms=anchor_device[0])

        times = max(job.times, key=len) if job.times else np.array([])
        block = max(1, min(20, len(times) // 5))
        summary = {
            "set": set_name, "profile": profile, "samples": count, "params": params,
            "bounds": {p: list(b) for p, b in bounds.items()},
            "devices": [d.name for d in config.devices],
            "anchor_rrms": anchor_type[0].tolist(),
            "anchor_heldout_rrms": anchor_held[0].tolist(),
            "bank_rrms": check_type[0].tolist(), "bank_heldout_rrms": check_held[0].tolist(),
            "bank_index": best.tolist(), "multipliers": multipliers,
            "excluded_output_curves": {d.name: int((~targets["mask"][k]).sum())
                                       for k, d in enumerate(config.devices)},
            "bank_seconds": bank_seconds, "bank_fresh_sets": fresh,
            "bank_workers": len(job.times),
            "per_set_seconds": {
                "block": block,
                "first_block": float(np.mean(times[:block])) if len(times) >= 2 else None,
                "last_block": float(np.mean(times[-block:])) if len(times) >= 2 else None,
                "sets_in_session": int(len(times) + 1) if len(times) else 0},
            "npz_sha256": digest(data),
            "made_by": made_by(),
        }
        outputs.write_text(build / f"{bank_name}.json", json.dumps(summary, indent=2) + "\n")
    return summary
