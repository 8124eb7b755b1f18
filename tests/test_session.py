from pathlib import Path

import numpy as np

from lutrim import bank, bench, cards, ngspice, paths
from lutrim.kits import adapter
from processes import ngspice_children

# sets after which the session's memory is read
EARLY, LATE = 20, 180


def resident_kb(pid):
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise AssertionError(f"/proc/{pid}/status gives no VmRSS")


def test_session_memory_stays_flat(sky130, monkeypatch):
    kit = adapter(sky130)
    params = list(sky130.bounds["seven"])
    card = cards.write(kit, paths.cards("sky130"), "cand", {}, params)
    _, rows = bank.draw(sky130.bounds["seven"], 200, sky130.profile("ci")["bank_seed"])
    job = bench.job(sky130, kit, bench.multiplier_sets(sky130, params, rows), card, "cand")

    # ngspice's resident memory, read as the runner reads the first step of a set
    read, tables, resident = ngspice.read_table, [], {}

    def read_and_measure(path, step):
        tables.append(path.name)
        done, first = divmod(len(tables) - 1, len(job.steps))
        if first == 0 and done + 1 in (EARLY, LATE):
            [pid] = ngspice_children()
            resident[done + 1] = resident_kb(pid)
        return read(path, step)

    monkeypatch.setattr(ngspice, "read_table", read_and_measure)

    # One worker on purpose, because plots that are never freed pile up only when all 200
    # sets run in the same ngspice process. Each set left behind about 1.2 MB without
    # destroy all, and none with it.
    results, fresh = ngspice.run(job, paths.runs("sky130", "session"), None, count=1)
    assert fresh == 200 and len(results) == 200
    assert sorted(resident) == [EARLY, LATE]
    print(f"\nngspice resident memory: {resident[EARLY]} kB after set {EARLY}, "
          f"{resident[LATE]} kB after set {LATE}")
    assert resident[LATE] - resident[EARLY] <= 1024

    # the time a set takes, a figure for the log and not a check, because it follows the
    # machine's load
    (times,) = job.times
    assert len(times) == 199
    print(f"seconds per set: {np.mean(times[:20]):.3f} over the first 20, "
          f"{np.mean(times[-20:]):.3f} over the last 20")
