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
