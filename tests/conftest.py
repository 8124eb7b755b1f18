import signal
from concurrent.futures import ThreadPoolExecutor

import pytest

from lutrim import bench, cards, config, ngspice, paths
from lutrim.kits import adapter

KIT = "sky130"


@pytest.fixture(autouse=True)
def build_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("LUTRIM_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture
def terminal_interrupt():
    """SIGINT handled as at a terminal, for this process and the commands it starts. A
    shell that runs pytest in the background sets SIGINT to be ignored, children inherit
    that, and an ignored SIGINT never becomes a KeyboardInterrupt."""
    earlier = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, earlier)


@pytest.fixture(scope="session")
def sky130():
    return config.load(KIT)


@pytest.fixture(scope="session")
def anchor_runs(sky130, tmp_path_factory):
    """Drain and body currents of the kit's own devices and of both anchor cards."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(tmp_path_factory.mktemp("anchor")))
        kit = adapter(sky130)
        params = list(sky130.bounds["seven"])
        folder = paths.cards(KIT)
        jobs = {
            "kit": bench.job(sky130, kit, [{}]),
            "anchor": bench.job(sky130, kit, [{}], cards.write(kit, folder, "anchor", {}, params),
                                "anchor"),
            "literal": bench.job(sky130, kit, [{}],
                                 cards.write(kit, folder, "literal", {}, params, literal=True),
                                 "literal"),
        }

        def simulate(name):
            results, _ = ngspice.run(jobs[name], paths.runs(KIT, name), None, count=1)
            drain, body = bench.currents(sky130, results)
            return drain[0], body[0]

        with ThreadPoolExecutor(max_workers=min(len(jobs), ngspice.workers())) as pool:
            return dict(zip(jobs, pool.map(simulate, jobs)))
