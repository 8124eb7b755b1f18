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


def surrogate_figures(config):
    figures = {}
    for set_name in ("seven", "screened"):
        path = paths.build(config.kit) / f"surrogate_{set_name}.json"
        try:
            summary = json.loads(path.read_text())
        except FileNotFoundError:
            raise DataError(f"{path} is missing; run lutrim train --set {set_name}") from None
        except json.JSONDecodeError as exc:
            raise DataError(f"{path}: {exc}") from None
        for k, device in enumerate(summary["devices"]):
            figures[f"surrogate_rrms_{set_name}_{device}"] = summary["check_rrms"][k]
            figures[f"surrogate_heldout_rrms_{set_name}_{device}"] = summary["heldout_rrms"][k]
    path = paths.build(config.kit) / "screen.json"
    try:
        figures["screened_count"] = len(json.loads(path.read_text())["screened"])
    except (FileNotFoundError, json.JSONDecodeError, KeyError) as exc:
        raise DataError(f"{path} cannot be read: {exc}") from None
    return figures


def lines(config):
    figures = {**device_figures(config), **surrogate_figures(config)}
    return [f"{name} = {value:.6g}" for name, value in figures.items()]
