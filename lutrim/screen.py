import csv
import json
import time

import numpy as np

from lutrim import bench, cards, ngspice, paths
from lutrim.errors import DataError
from lutrim.files import Outputs, made_by, read_json
from lutrim.kits import adapter as kit_adapter
from lutrim.kits import bsim4_dc
from lutrim.score import device_rrms, geometry_split, inclusion_mask, stage_targets


def responses(anchor, perturbed, kinds, floor, training):
    """Normalised response of each perturbed set: RRMS against the anchor's curves,
    over the curves that the inclusion rule scores on the anchor and the training
    geometries. anchor is (device, geometry, curve, point), perturbed has a leading
    set axis. Returns (set, device)."""
    mask = inclusion_mask(anchor, kinds, floor)
    per_device = device_rrms(perturbed, anchor, mask)
    return per_device[..., training].mean(axis=-1)


def keep(table, threshold):
    """A parameter is kept when its greatest response over device types reaches
    the threshold."""
    return {param: max(values) >= threshold for param, values in table.items()}


def screened_bounds(config, params, table):
    """The seven keep their bounds. Any other parameter ranges over
    1 +- min(cap, (step - 1) x move / r), r being its largest response, so that it
    alone moves the curves by about the same amount."""
    settings = config.section("screening")
    seven = config.bounds["seven"]
    step, cap, move = (float(settings[k]) for k in ("step", "bound_cap", "bound_move"))
    bounds = {}
    for param in params:
        if param in seven:
            bounds[param] = tuple(seven[param])
            continue
        response = max(table[param])
        if not response > 0:
            raise DataError(f"{param} has no screening response to scale its range by")
        half = min(cap, (step - 1) * move / response)
        bounds[param] = (1 - half, 1 + half)
    return bounds


def load(config):
    path = paths.build(config.kit) / "screen.json"
    data = read_json(path, "screening summary", f"; run lutrim screen --kit {config.kit} first")
    if not data.get("screened"):
        raise DataError(f"{path} holds no screened parameter")
    return data


def run(config):
    start = time.monotonic()
    adapter = kit_adapter(config)
    table = config.section("screening")
    step, threshold = float(table["step"]), float(table["threshold"])
    targets = stage_targets(config)
    training, _ = geometry_split(targets)
    build = paths.build(config.kit)

    present = {d.name: bsim4_dc.presence(adapter, d) for d in config.devices}
    candidates = [p for p in bsim4_dc.CANDIDATES if any(present[d][p] for d in present)]
    own = {d: [p for p in candidates if present[d][p]] for d in present}
    devices = [d.name for d in config.devices]

    with Outputs() as outputs:
        card = cards.write(adapter, paths.cards(config.kit), "screen", {}, own, suffix="cand",
                           outputs=outputs)
        ngspice.timed(f"{len(candidates)} of {len(bsim4_dc.CANDIDATES)} candidates are "
                      f"non-zero for some device type", start)

        # each candidate times the step alone, after the anchor row
        rows = np.ones((len(candidates) + 1, len(candidates)))
        for k in range(len(candidates)):
            rows[k + 1, k] = step
        sets = bench.multiplier_sets(config, candidates, rows, own)
        job = bench.job(config, adapter, sets, card, "cand", label="screen")
        results, fresh = ngspice.run(job, paths.runs(config.kit, "screen"), paths.cache())
        drain, _ = bench.currents(config, results)
        ngspice.timed(f"{len(sets)} sets simulated ({fresh} fresh)", start)

        kinds = targets["kinds"]
        floor = float(config.section("scoring")["output_floor"])
        response = responses(drain[0], drain[1:], kinds, floor, training)
        found = {}
        for k, param in enumerate(candidates):
            found[param] = [float(response[k, j]) if present[d][param] else 0.0
                            for j, d in enumerate(devices)]
        kept = keep(found, threshold)
        # the seven stay in whatever their response, because the reference moves them
        seven = config.bounds["seven"]
        missing = [p for p in seven if p not in candidates]
        if missing:
            raise DataError(f"the kit gives {', '.join(missing)} no value to scale")
        screened = [p for p in candidates if kept[p] or p in seven]

        with open(outputs.temp(build / "screen.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["parameter", *[f"response_{d}" for d in devices],
                             "degenerate_for", "kept", "screened"])
            for param in bsim4_dc.CANDIDATES:
                values = found.get(param, [0.0] * len(devices))
                degenerate = [d for d in devices if not present[d][param]]
                writer.writerow([param, *[f"{v:.6g}" for v in values], " ".join(degenerate),
                                 int(kept.get(param, False)), int(param in screened)])
        summary = {"step": step, "threshold": threshold,
                   "candidates": len(bsim4_dc.CANDIDATES), "non_zero": len(candidates),
                   "screened": screened,
                   "present": {d: [p for p in screened if present[d][p]] for d in devices},
                   "bounds": screened_bounds(config, screened, found),
                   "responses": {p: found[p] for p in screened},
                   "made_by": made_by()}
        outputs.write_text(build / "screen.json", json.dumps(summary, indent=2) + "\n")
    ngspice.timed(f"{len(screened)} parameters kept at a response of {threshold:g}", start)
    return summary
