import json
import time

import numpy as np

from lutrim import bench, cards, ngspice, paths, reference
from lutrim.files import Outputs
from lutrim.kits import adapter as kit_adapter
from lutrim.score import inclusion_mask

ABOUT = ("hidden reference card, read by the targets stage and by the report that prints "
         "the reference multipliers; no fitting stage reads it")


def write_card(config, outputs=None):
    """The hidden reference card and its record, from the seeded draw."""
    return cards.write(kit_adapter(config), paths.reference(config.kit), "ref",
                       reference.draw(config), list(config.bounds["seven"]), literal=True,
                       about=ABOUT, outputs=outputs)


def run(config):
    start = time.monotonic()
    adapter = kit_adapter(config)
    build = paths.build(config.kit)

    # kit files, geometries and ngspice are checked before anything is written
    bench.deck(config, adapter)
    ngspice.version()

    with Outputs() as outputs:
        card = write_card(config, outputs)
        ngspice.timed("reference card written", start)

        job = bench.job(config, adapter, [{}], card, "ref", label="targets")
        results, _ = ngspice.run(job, paths.runs(config.kit, "targets"), paths.cache())
        drain, body = bench.currents(config, results)
        ngspice.timed("reference card simulated", start)

        names = bench.curves(config)
        kinds = np.array([c.kind for c in names])
        floor = config.section("scoring")["output_floor"]
        mask = inclusion_mask(drain[0], kinds, floor)
        np.savez(outputs.temp(build / "targets.npz"), drain=drain[0], body=body[0], mask=mask,
                 sweep=bench.sweep(config), curves=np.array([c.name for c in names]),
                 kinds=kinds, devices=np.array([d.name for d in config.devices]),
                 geometries=np.array([g.name for g in config.geometries]),
                 held_out=np.array(config.held_out), floor=floor,
                 reference_seed=config.section("reference")["seed"],
                 config_digest=config.digest())
        excluded = {d.name: int((~mask[k]).sum()) for k, d in enumerate(config.devices)}
        outputs.write_text(build / "mask.json", json.dumps(excluded, indent=2) + "\n")
    ngspice.timed(f"targets and inclusion mask written, {int((~mask).sum())} output curves "
                  f"excluded", start)
    return build / "targets.npz"
