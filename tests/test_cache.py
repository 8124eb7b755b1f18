import copy
import hashlib

import numpy as np
import pytest

from lutrim import bench, ngspice
from lutrim.kits import adapter

DIVIDER = """* resistor divider
.include "@lower@"
v1 top 0 dc 1.8
r1 top mid 1k
xlow mid 0 lower
.end
"""


def divider_job(folder, model="r1 a b 2k", command="op"):
    lower = folder / "divider.lib"
    lower.write_text(f".subckt lower a b\n{model}\n.ends\n")
    step = ngspice.Step("bias", [command], ["v(mid)"])
    return ngspice.Job(DIVIDER, [step], [{}], files={"lower": lower})


def test_key_follows_bias_value(sky130, tmp_path):
    changed = copy.deepcopy(sky130)
    changed.raw["bias"]["output_vgs"][0] = 0.45
    keys = [ngspice.job_keys(bench.job(config, adapter(config), [{}]), tmp_path)
            for config in (sky130, changed)]
    assert keys[0] != keys[1]


def test_key_follows_model_file(tmp_path):
    job = divider_job(tmp_path)
    before = ngspice.job_keys(job, tmp_path)
    assert ngspice.job_keys(job, tmp_path) == before
    divider_job(tmp_path, model="r1 a b 2.2k")
    assert ngspice.job_keys(job, tmp_path) != before


def test_key_follows_control_line(tmp_path):
    before = ngspice.job_keys(divider_job(tmp_path), tmp_path)
    after = ngspice.job_keys(divider_job(tmp_path, command="dc v1 0 1.8 0.9"), tmp_path)
    assert before != after


def test_hit_and_corrupted_entry(tmp_path):
    job = divider_job(tmp_path)
    cache = tmp_path / "cache"
    results, fresh = ngspice.run(job, tmp_path / "run", cache, count=1)
    assert fresh == 1
    assert results[0]["bias"][0, 1] == pytest.approx(1.2, rel=1e-9)

    _, fresh = ngspice.run(job, tmp_path / "run", cache, count=1)
    assert fresh == 0

    # flip the last bytes of the stored payload
    (entry,) = cache.rglob("*.npz")
    blob = bytearray(entry.read_bytes())
    blob[-8:] = bytes(b ^ 0xFF for b in blob[-8:])
    entry.write_bytes(bytes(blob))

    again, fresh = ngspice.run(job, tmp_path / "run", cache, count=1)
    assert fresh == 1
    head, _, payload = entry.read_bytes().partition(b"\n")
    assert head == hashlib.sha256(payload).hexdigest().encode()
    assert np.array_equal(again[0]["bias"], results[0]["bias"])
    _, fresh = ngspice.run(job, tmp_path / "run", cache, count=1)
    assert fresh == 0
