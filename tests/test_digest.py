import json
import shutil

import pytest

from lutrim import cards, paths
from lutrim.cells import char, liberty
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.kits import adapter

FIT = ROOT / "reports" / "sky130_fit.json"
INVERTER = ROOT / "libs" / "sky130" / "tt" / "sky130_fd_sc_hd__clkinv_4.lib"


def record_digest(config, path):
    params, multipliers = cards.read_record(path, config)
    return cards.digest(adapter(config), params, multipliers)


def test_two_checkouts_give_one_digest(sky130, tmp_path):
    # the fit card written from the same record at two paths: the files differ in their
    # comment line, the digests do not
    texts, digests = [], []
    for place in ("first/checkout", "second/elsewhere/checkout"):
        record = tmp_path / place / "reports" / "sky130_fit.json"
        record.parent.mkdir(parents=True)
        shutil.copy(FIT, record)
        params, multipliers = cards.read_record(record, sky130)
        card = cards.write(adapter(sky130), tmp_path / place / "cards", "fit", multipliers,
                           params, literal=True, about=f"rebuilt from {record}")
        texts.append(card.read_text())
        digests.append(record_digest(sky130, record))
    assert texts[0] != texts[1]
    assert digests[0] == digests[1] == char.card_digest(sky130, "fit")


def test_a_multiplier_moved_by_1e_9_gives_another_digest(sky130, tmp_path):
    data = json.loads(FIT.read_text())
    device = sorted(data["multipliers"])[0]
    param = sorted(data["multipliers"][device])[0]
    data["multipliers"][device][param] += 1e-9
    moved = tmp_path / "moved.json"
    moved.write_text(json.dumps(data))
    assert record_digest(sky130, moved) != record_digest(sky130, FIT)


def test_parameter_list_and_model_files_enter_the_digest(sky130, tmp_path, monkeypatch):
    params, multipliers = cards.read_record(FIT, sky130)
    kit = adapter(sky130)
    base = cards.digest(kit, params, multipliers)

    # a multiplier of 1 on one more parameter folds to the same values, but the card
    # lists another parameter set
    device = sorted(params)[0]
    widened = {name: list(own) for name, own in params.items()}
    widened[device].append("k1")
    assert cards.digest(kit, widened, multipliers) != base

    # one byte of one model file, in a copy of the kit's folder
    files = kit.model_files()
    copy = tmp_path / files[-1].relative_to(kit.pdk_root)
    copy.parent.mkdir(parents=True)
    copy.write_bytes(files[-1].read_bytes())
    moved = adapter(sky130)
    moved.__dict__["pdk_root"] = tmp_path
    monkeypatch.setattr(type(moved), "model_files", lambda self: [copy])
    alone = cards.digest(moved, params, multipliers)
    copy.write_bytes(copy.read_bytes() + b"*\n")
    assert cards.digest(moved, params, multipliers) != alone


def test_corners_differ_and_ref_needs_its_record(sky130):
    assert char.card_digest(sky130, "tt") != char.card_digest(sky130, "fit")
    with pytest.raises(DataError, match="run lutrim targets"):
        char.card_digest(sky130, "ref")
    with pytest.raises(DataError, match="unknown corner"):
        char.card_digest(sky130, "nokit")


def test_ref_digest_is_its_record(sky130):
    folder = paths.reference(sky130.kit)
    folder.mkdir(parents=True)
    shutil.copy(FIT, folder / "ref.json")
    assert char.card_digest(sky130, "ref") == char.card_digest(sky130, "fit")


def test_library_comment_carries_the_digest(tmp_path):
    library = liberty.read(INVERTER)
    library["card"] = "0123456789abcdef"
    path = tmp_path / "inverter.lib"
    path.write_text(liberty.render(library))
    assert 'comment : "card 0123456789abcdef";' in path.read_text()
    assert liberty.read(path)["card"] == "0123456789abcdef"

    # garbled, short or doubled
    for change, message in (("card 0123456789abcdeg", "names no card digest"),
                            ("card 0123456789abcde", "names no card digest"),
                            ("digest 0123456789abcdef", "names no card digest")):
        path.write_text(liberty.render(library).replace("card 0123456789abcdef", change))
        with pytest.raises(DataError, match=message):
            liberty.read(path)
    text = liberty.render(library)
    path.write_text(text.replace('  comment : "card', '  comment : "card 1";\n  comment : "card', 1))
    with pytest.raises(DataError, match="2 comment attributes"):
        liberty.read(path)
    library["card"] = "0123456789ABCDEF"
    with pytest.raises(DataError, match="16 hex digits"):
        liberty.render(library)
