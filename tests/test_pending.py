from pathlib import Path

import pytest

from lutrim import pending
from lutrim.errors import DataError

COMMITTED = Path(__file__).resolve().parent.parent / "signoff" / "pending"
CLEAN = "lutrim:release2:screening                not built yet: the screening run\n"


def written(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("row", [
    "lutrim:release3:clkinv_4   kit median not met",
    "lutrim:release2:report     held-out RRMS over bank-best above 1",
    "lutrim:release2:report     unseen geometry got worse",
    "lutrim:release3:timing     path delay off by 12%",
    "lutrim:release3:nand2_1:arcs:A   not built yet",
    "lutrim:release3:dfrtp_1:reference   not built yet",
])
def test_gate_row_fails(tmp_path, row):
    with pytest.raises(DataError, match="accuracy gate"):
        pending.check(written(tmp_path, CLEAN + row + "\n"))


def test_clean_row_passes(tmp_path):
    assert len(pending.check(written(tmp_path, CLEAN + "\n"))) == 1


@pytest.mark.parametrize("row", ["lutrim:release2:screening", "release2_screening   not built yet"])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(DataError, match="KEY and a reason"):
        pending.check(written(tmp_path, CLEAN + row + "\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        pending.check(tmp_path / "pending")


def test_committed_list_passes():
    assert pending.check(COMMITTED)
