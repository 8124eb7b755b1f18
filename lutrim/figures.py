from lutrim import paths
from lutrim.errors import DataError
from lutrim.files import check_digest, read_json


def device_figures(config):
    from lutrim.bank import load_summary
    summary = load_summary(config, "seven")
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
    build = paths.build(config.kit)
    figures = {}
    for set_name in ("seven", "screened"):
        path = build / f"surrogate_{set_name}.json"
        summary = read_json(path, "surrogate summary",
                            f"; run lutrim train --kit {config.kit} --set {set_name} first")
        check_digest(summary, "pkl_sha256", build / f"surrogate_{set_name}.pkl",
                     "surrogate summary")
        for k, device in enumerate(summary["devices"]):
            figures[f"surrogate_rrms_{set_name}_{device}"] = summary["check_rrms"][k]
            figures[f"surrogate_heldout_rrms_{set_name}_{device}"] = summary["heldout_rrms"][k]
    path = build / "screen.json"
    screened = read_json(path, "screening summary",
                         f"; run lutrim screen --kit {config.kit} first").get("screened")
    if not isinstance(screened, list):
        raise DataError(f"{path} holds no screened list")
    figures["screened_count"] = len(screened)
    return figures


def cell_figures(config):
    """Cells, arcs (default timing groups), conditional timing groups and constraint
    tables (setup, hold, recovery, removal and pulse width, each sense its own) in the
    committed libraries of each corner."""
    from lutrim.cells import liberty, netlists
    from lutrim.config import ROOT
    figures = {}
    for corner in netlists.CORNERS:
        cells = arcs = conditional = constraints = 0
        libraries = sorted((ROOT / "libs" / config.kit / corner).glob("*.lib"))
        if not libraries:
            raise DataError(f"no libraries in libs/{config.kit}/{corner}; run make libs")
        for path in libraries:
            for cell in liberty.read(path)["cells"]:
                cells += 1
                for pin in cell["outputs"].values():
                    groups = [group for group in pin["timing"] if "when" in group]
                    conditional += len(groups)
                    arcs += len(pin["timing"]) - len(groups)
                for pin in cell["inputs"].values():
                    constraints += sum(table in group for group in pin.get("constraints", [])
                                       for table in ("rise_constraint", "fall_constraint"))
        figures[f"cells_written_{corner}"] = cells
        figures[f"arcs_written_{corner}"] = arcs
        figures[f"when_groups_written_{corner}"] = conditional
        figures[f"constraint_tables_written_{corner}"] = constraints
    return figures


def lines(config, only=None):
    from lutrim import fit
    from lutrim.score import stage_targets

    # the cell figures read the committed libraries alone, so they need no targets
    if only != "cells":
        stage_targets(config)

    if only == "cells":
        figures = cell_figures(config)
    elif only == "fit":
        figures = fit.figures(config)
    else:
        figures = device_figures(config)
    if only is None:
        figures.update(surrogate_figures(config))
        figures.update(fit.figures(config))
        figures.update(cell_figures(config))
    return [f"{name} = {value:.6g}" for name, value in figures.items()]
