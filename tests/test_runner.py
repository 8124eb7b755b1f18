import _thread
import os
import threading

import pytest

from lutrim import bank, bench, cache, cards, ngspice, paths
from lutrim.kits import adapter
from processes import ngspice_children

RING = """* three-stage ring of BSIM4 inverters
.model nch nmos level=54
.model pch pmos level=54
vdd vdd 0 dc 1.8
.subckt inv a y vdd
mn y a 0 0 nch w=1u l=0.15u
mp y a vdd vdd pch w=2u l=0.15u
.ends
x1 n1 n2 vdd inv
x2 n2 n3 vdd inv
x3 n3 n1 vdd inv
.ic v(n1)=0
.end
"""


def test_session_runs_one_thread(tmp_path):
    # The transient takes about two seconds, so the sampler sees the OpenMP threads.
    job = ngspice.Job(RING, [ngspice.Step("ring", ["tran 1p 80n"], ["v(n1)"])], [{}])
    counts = []
    finished = threading.Event()

    def sample():
        while not finished.is_set():
            for pid in ngspice_children():
                try:
                    counts.append(len(os.listdir(f"/proc/{pid}/task")))
                except FileNotFoundError:
                    pass
            finished.wait(0.02)

    sampler = threading.Thread(target=sample)
    sampler.start()
    try:
        ngspice.run(job, tmp_path / "run", None, count=1)
    finally:
        finished.set()
        sampler.join()
    assert counts, "no thread count of the session was sampled"
    assert max(counts) == 1


def test_interrupted_run_resumes(sky130, tmp_path, terminal_interrupt):
    kit = adapter(sky130)
    params = list(sky130.bounds["seven"])
    card = cards.write(kit, paths.cards("sky130"), "cand", {}, params)
    assert tmp_path in card.parents
    _, rows = bank.draw(sky130.bounds["seven"], 24, 0)
    job = bench.job(sky130, kit, bench.multiplier_sets(sky130, params, rows), card, "cand")
    folder = tmp_path / "cache"
    assert not folder.exists()

    # Ctrl-C once two sets are cached
    # The runner's record of the second set presses Ctrl-C and holds its session until the
    # runner stops it, so the run cannot end first, whichever thread is scheduled first.
    # ngspice then has 22 sets, about 3 s, still to run.
    stopped = threading.Event()
    stop, put = ngspice.Processes.stop, cache.Cache.put
    cached, alive = [], []

    def stop_and_tell(self):
        stop(self)
        stopped.set()

    def put_and_interrupt(self, key, arrays):
        put(self, key, arrays)
        cached.append(key)
        if len(cached) == 2:
            alive.extend(ngspice_children())
            _thread.interrupt_main()
            stopped.wait(60)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice.Processes, "stop", stop_and_tell)
        patch.setattr(cache.Cache, "put", put_and_interrupt)
        with pytest.raises(KeyboardInterrupt):
            ngspice.run(job, tmp_path / "run", folder, count=1)
    assert alive, "ngspice had ended when the second set was cached"
    assert stopped.is_set()
    assert ngspice_children() == []
    # sets that ngspice had finished before it was stopped are kept too
    assert 2 <= len(cached) < len(job.sets)
    assert len(list(folder.rglob("*.npz"))) == len(cached)

    # rerun
    results, fresh = ngspice.run(job, tmp_path / "run", folder, count=1)
    assert fresh == len(job.sets) - len(cached)
    assert all(arrays is not None for arrays in results)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice.version.cache_clear()
    job = ngspice.Job("* empty\n.end\n", [ngspice.Step("bias", ["op"], [])], [{}])
    try:
        with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
            ngspice.run(job, tmp_path / "run", None, count=1)
    finally:
        ngspice.version.cache_clear()
