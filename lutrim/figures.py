import json

from lutrim import paths
from lutrim.errors import DataError


def device_figures(config):
    path = paths.build(config.kit) / "bank.json"
    try:
        summary = json.loads(path.read_text())
    except FileNotFoundError:
        raise DataError(f"{path} is missing; run lutrim bank first") from None
    except json.JSONDecodeError as exc:
        raise DataError(f"{path}: {exc}") from None
    figures = {}
    for k, device in enumerate(summary["devices"]):
        anchor, bank = summary["anchor_rrms"][k], summary["bank_rrms"][k]
        held_anchor, held_bank = summary["anchor_heldout_rrms"][k], summary["bank_heldout_rrms"][k]
        if anchor <= 0 or held_anchor <= 0:
            raise DataError(f"{device}: anchor RRMS is not positive")
        figures[f"anchor_rrms_{device}"] = anchor
        figures[f"bank_rrms_{device}"] = bank
        figures[f"bank_over_anchor_{device}"] = bank / anchor
        figures[f"heldout_anchor_rrms_{device}"] = held_anchor
        figures[f"heldout_bank_rrms_{device}"] = held_bank
        figures[f"heldout_bank_over_anchor_{device}"] = held_bank / held_anchor
        figures[f"excluded_output_curves_{device}"] = summary["excluded_output_curves"][device]
    return figures


def lines(config):
    return [f"{name} = {value:.6g}" for name, value in device_figures(config).items()]
