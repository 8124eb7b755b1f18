import json
import os
import time

from lutrim import bank, bench, cards, ngspice, paths
from lutrim.errors import LutrimError
from lutrim.files import Outputs, made_by
from lutrim.kits import adapter as kit_adapter

CORES = 2


def pinned(cores):
    """The first cores this process may use. ngspice children inherit the mask."""
    allowed = sorted(os.sched_getaffinity(0))
    if len(allowed) < cores:
        raise LutrimError(f"the throughput run needs {cores} cores, this process has "
                          f"{len(allowed)}")
    return set(allowed[:cores])


def run(config, profile):
    """Sets a second through lutrim's runner against a bare ngspice loop, and the
    uncached bank at one and two workers on two cores."""
    start = time.monotonic()
    adapter = kit_adapter(config)
    params = list(config.bounds["seven"])
    folder = paths.runs(config.kit, "speed")
    card = cards.write(adapter, folder, "card", {}, params, suffix="cand")
    _, rows = bank.profile_draw(config, profile, config.bounds["seven"])
    sets = bench.multiplier_sets(config, params, rows)

    before = os.sched_getaffinity(0)
    os.sched_setaffinity(0, pinned(CORES))
    try:
        # runner against a bare loop, one session each
        job = bench.job(config, adapter, sets[:20], card, "cand", label="speed")
        began = time.monotonic()
        ngspice.run(job, folder / "runner", None, count=1)
        runner = 20 / (time.monotonic() - began)
        began = time.monotonic()
        ngspice.bare_loop(job, folder / "bare")
        bare = 20 / (time.monotonic() - began)
        ngspice.timed("runner and bare loop timed on 20 sets", start)

        # the whole bank, uncached
        bank_rates = {}
        for count in (1, 2):
            job = bench.job(config, adapter, sets, card, "cand", label="speed")
            began = time.monotonic()
            ngspice.run(job, folder / f"bank{count}", None, count=count)
            bank_rates[str(count)] = len(sets) / (time.monotonic() - began)
            ngspice.timed(f"bank of {len(sets)} sets on {count} worker(s)", start)
    finally:
        os.sched_setaffinity(0, before)

    summary = {"profile": profile, "cores": CORES, "sets": 20, "runner_sets_per_s": runner,
               "bare_sets_per_s": bare, "ratio": runner / bare, "bank_sets": len(sets),
               "bank_sets_per_s": bank_rates,
               "made_by": made_by()}
    with Outputs() as outputs:
        outputs.write_text(paths.build(config.kit) / "speed.json",
                           json.dumps(summary, indent=2) + "\n")
    return summary
