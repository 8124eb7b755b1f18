import json

import pytest

from lutrim import cli, paths
from lutrim.config import ROOT


@pytest.mark.parametrize("record, card", [
    ("reports/sky130_bank_best.json", "bank"),
    ("reports/sky130_bank_best_screened.json", "bank_screened"),
])
def test_committed_record_rebuilds_the_flow_card(flow_build, record, card):
    args = ["card", "--kit", "sky130", "--name", card, "--multipliers", str(ROOT / record),
            "--literal"]
    assert cli.main(args) == 0
    rebuilt = (paths.cards("sky130") / f"{card}.spice").read_text().splitlines()
    made = (flow_build / "cards" / f"{card}.spice").read_text().splitlines()

    # the second line says where each card came from
    assert rebuilt[2:] == made[2:]


def test_fit_card_comes_from_the_committed_record(flow_build, capsys):
    record = ROOT / "reports" / "sky130_fit.json"
    assert cli.main(["card", "--kit", "sky130", "--name", "fit"]) == 0
    fit_card = (paths.cards("sky130") / "fit.spice").read_text()
    assert cli.main(["card", "--kit", "sky130", "--name", "committed", "--multipliers",
                     str(record), "--literal"]) == 0
    committed = (paths.cards("sky130") / "committed.spice").read_text()
    assert fit_card.splitlines()[2:] == committed.replace("__committed", "__fit").splitlines()[2:]

    # a changed selection of this run leaves the fit card as it was
    selection = flow_build / "cards" / "sel.json"
    saved = selection.read_text()
    try:
        changed = json.loads(saved)
        for table in changed["multipliers"].values():
            for param in table:
                table[param] *= 1.01
        selection.write_text(json.dumps(changed))
        assert cli.main(["card", "--kit", "sky130", "--name", "fit"]) == 0
        assert (paths.cards("sky130") / "fit.spice").read_text() == fit_card
    finally:
        selection.write_text(saved)

    # the name fit takes no other record
    assert cli.main(["card", "--kit", "sky130", "--name", "fit", "--multipliers",
                     str(selection)]) == 1
    assert "committed fit record alone" in capsys.readouterr().err
