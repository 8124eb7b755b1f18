import numpy as np

from lutrim import bank, bench, cards, ngspice, paths
from lutrim.kits import adapter


def test_time_per_set_stays_flat(sky130):
    kit = adapter(sky130)
    params = list(sky130.bounds["seven"])
    card = cards.write(kit, paths.cards("sky130"), "cand", {}, params)
    _, rows = bank.draw(sky130.bounds["seven"], 200, sky130.profile("ci")["bank_seed"])
    job = bench.job(sky130, kit, bench.multiplier_sets(sky130, params, rows), card, "cand")

    # One worker on purpose, because a slowdown over a long session shows only when
    # all 200 sets run in the same ngspice process.
    results, fresh = ngspice.run(job, paths.runs("sky130", "session"), None, count=1)
    assert fresh == 200 and len(results) == 200
    (times,) = job.times
    assert len(times) == 199

    first, last = np.mean(times[:20]), np.mean(times[-20:])
    print(f"\nseconds per set: {first:.3f} over the first 20, {last:.3f} over the last 20")
    assert last <= 1.5 * first
