import json
import re

import pytest

from lutrim import cards
from lutrim.errors import DataError
from lutrim.kits import adapter
from lutrim.kits.spice import VALUE

VTH0 = {"vth0", "lvth0", "wvth0", "pvth0"}
PAIR = re.compile(rf"(?<![\w.])(\w+)\s*=\s*{VALUE}")
FIRST_BIN = r"^\.model\s+\S+{}\.1\s.*?(?=^\.model|^\.ends)"
VTH0_VALUE = re.compile(r"(?<![\w.])vth0\s*=\s*(\S+)")


def model_pairs(text):
    return [(name.lower(), value) for name, value in PAIR.findall(text.partition("\n.model")[2])]


@pytest.fixture(scope="module")
def kit(sky130):
    return adapter(sky130)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_parametric_card_scales_vth0_only(sky130, kit, index):
    device = sky130.devices[index]
    lines = kit.subckt(device)
    text, count = cards.rewrite_subckt(lines, device, "t", ["vth0"])
    assert all(count[name] > 0 for name in VTH0), count

    multiplier = f"m_vth0_{device.name}"
    original, rewritten = model_pairs("\n".join(lines)), model_pairs(text)
    assert [name for name, _ in original] == [name for name, _ in rewritten]
    for (name, old), (_, new) in zip(original, rewritten):
        bare = old[1:-1] if old.startswith("{") else old
        assert new == (f"{{({bare})*{multiplier}}}" if name in VTH0 else old), name
    assert "kvth0" in {name for name, _ in original}

    # subckt and local models renamed
    assert text.startswith(f".subckt  {device.model}__t ")
    assert re.search(rf"^\.ends {device.model}__t$", text, re.MULTILINE)
    for model in set(re.findall(r"^\.model\s+(\S+?)\.\d+\s", "\n".join(lines), re.MULTILINE)):
        assert not re.search(rf"(?<![\w.]){re.escape(model)}(?!__t)(?=[\s.])", text), model
    assert not re.search(rf"(?<![\w.]){re.escape(device.model)}(?!__t)(?!\w)", text)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_literal_card_folds_vth0_of_bin_one(sky130, kit, index):
    device = sky130.devices[index]
    source = kit.models_file.read_text()
    block = source[source.index(f".subckt  {device.model} "):]
    first_bin = re.search(FIRST_BIN.format(""), block, re.MULTILINE | re.DOTALL)
    kit_value = float(VTH0_VALUE.search(first_bin.group()).group(1))

    text, _ = cards.rewrite_subckt(kit.subckt(device), device, "t", ["vth0"], {"vth0": 1.1})
    card_bin = re.search(FIRST_BIN.format("__t"), text, re.MULTILINE | re.DOTALL)
    card_value = float(VTH0_VALUE.search(card_bin.group()).group(1))
    assert card_value == pytest.approx(kit_value * 1.1, rel=1e-12)


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("{ multipliers:", "card file"),
    (json.dumps({"multipliers": {"nfet_05v0": {"vth0": 1.0}}}), "unknown device type nfet_05v0"),
    (json.dumps({"multipliers": {"nfet_01v8": {"vth0": 0.0}}}), "not a positive number"),
    (json.dumps({"multipliers": {"pfet_01v8": {"u0": -1.2}}}), "not a positive number"),
])
def test_read_multipliers_faults(sky130, tmp_path, content, message):
    path = tmp_path / "card.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(DataError, match=message):
        cards.read_multipliers(path, sky130)
