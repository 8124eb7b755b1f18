import copy
import hashlib
import io
import os

import numpy as np
import pytest

from lutrim import bench, cache, ngspice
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


def test_key_follows_nested_include(tmp_path):
    job = divider_job(tmp_path, model='.include "inner.lib"')
    inner = tmp_path / "inner.lib"
    inner.write_text("r1 a b 2k\n")
    before = ngspice.job_keys(job, tmp_path)
    inner.write_text("r1 a b 2.5k\n")
    assert ngspice.job_keys(job, tmp_path) != before
    assert set(cache.opened_files(job.text(tmp_path), tmp_path)) == {
        ("divider.lib", None), ("inner.lib", None)}


def test_key_follows_edit_with_mtime_restored(tmp_path):
    job = divider_job(tmp_path)
    model = tmp_path / "divider.lib"
    old = os.stat(model)
    before = ngspice.job_keys(job, tmp_path)

    # same size, old mtime
    text = model.read_text().replace("2k", "3k")
    model.write_text(text)
    while os.stat(model).st_ctime_ns == old.st_ctime_ns:
        model.write_text(text)
    os.utime(model, ns=(old.st_atime_ns, old.st_mtime_ns))
    new = os.stat(model)
    assert (new.st_size, new.st_mtime_ns) == (old.st_size, old.st_mtime_ns)

    assert ngspice.job_keys(job, tmp_path) != before


def check_checksum(entry):
    head, _, payload = entry.read_bytes().partition(b"\n")
    assert head == hashlib.sha256(payload).hexdigest().encode()


def bad_checksum(blob):
    head, _, payload = blob.partition(b"\n")
    return hashlib.sha256(b"other" + payload).hexdigest().encode() + b"\n" + payload


def other_payload(blob):
    head, _, payload = blob.partition(b"\n")
    with np.load(io.BytesIO(payload)) as data:
        arrays = {name: data[name] + 1.0 for name in data.files}
    buffer = io.BytesIO()
    np.savez(buffer, **arrays)
    return head + b"\n" + buffer.getvalue()


@pytest.mark.parametrize("corrupt", [bad_checksum, other_payload])
def test_hit_and_corrupted_entry(tmp_path, corrupt):
    job = divider_job(tmp_path)
    folder = tmp_path / "cache"
    results, fresh = ngspice.run(job, tmp_path / "run", folder, count=1)
    assert fresh == 1
    assert results[0]["bias"][0, 1] == pytest.approx(1.2, rel=1e-9)

    _, fresh = ngspice.run(job, tmp_path / "run", folder, count=1)
    assert fresh == 0

    # a readable npz that only the checksum line rejects
    (entry,) = folder.rglob("*.npz")
    entry.write_bytes(corrupt(entry.read_bytes()))
    head, _, payload = entry.read_bytes().partition(b"\n")
    with np.load(io.BytesIO(payload)) as data:
        assert set(data.files) == {"bias"}

    again, fresh = ngspice.run(job, tmp_path / "run", folder, count=1)
    assert fresh == 1
    assert np.array_equal(again[0]["bias"], results[0]["bias"])
    check_checksum(entry)

    hit, fresh = ngspice.run(job, tmp_path / "run", folder, count=1)
    assert fresh == 0
    assert np.array_equal(hit[0]["bias"], results[0]["bias"])
