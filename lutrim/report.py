import os

from lutrim import paths
from lutrim.errors import DataError
from lutrim.files import Outputs, check_digest, made_by, read_json, read_npz
from lutrim.score import stage_targets


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return "\n".join(out)


def plots(config, summary, targets, bank, final, outputs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    anchor, drain = bank["anchor_drain"], bank["drain"]
    folder = paths.build(config.kit) / "plots"
    curves = [str(c) for c in targets["curves"]]
    sweep = targets["sweep"]
    for k, device in enumerate(summary["devices"]):
        best = drain[summary["bank_index"][k]]
        for g, geometry in enumerate(targets["geometries"]):
            figure, axes = plt.subplots(1, 2, figsize=(10, 4))
            for c, curve in enumerate(curves):
                ax = axes[0 if curve.startswith("out") else 1]
                scale = 1e6
                ax.plot(sweep, targets["drain"][k, g, c] * scale, "k-", lw=1.5,
                        label="target" if c in (0, 5) else None)
                ax.plot(sweep, anchor[k, g, c] * scale, "b--", lw=1,
                        label="anchor" if c in (0, 5) else None)
                ax.plot(sweep, best[k, g, c] * scale, "r:", lw=1.5,
                        label="bank-best" if c in (0, 5) else None)
                ax.plot(sweep, final[k, g, c] * scale, "g-.", lw=1,
                        label="final" if c in (0, 5) else None)
            axes[0].set_xlabel("|VDS| (V)")
            axes[1].set_xlabel("|VGS| (V)")
            axes[1].set_yscale("symlog", linthresh=1e-3)
            for ax in axes:
                ax.set_ylabel("ID (uA)")
                ax.legend()
            figure.suptitle(f"{device} at {geometry}")
            figure.tight_layout()
            figure.savefig(outputs.temp(folder / f"{device}_{geometry}.png"), dpi=80)
            plt.close(figure)
    return folder


NOT_TIMED = """Not run. The build holds no `speed.json`, so the runner was not timed
(`make fresh-seed` runs no `lutrim speed`). Run `lutrim speed --kit {kit}` before
`lutrim report` to fill this section."""


def release1(config, inputs):
    summary, reference, speed = inputs["bank"], inputs["reference"], inputs["speed"]
    run = made_by()
    flow = summary["made_by"]
    devices = summary["devices"]
    held = ", ".join(config.held_out)

    rows = []
    for k, device in enumerate(devices):
        a, b = summary["anchor_rrms"][k], summary["bank_rrms"][k]
        ha, hb = summary["anchor_heldout_rrms"][k], summary["bank_heldout_rrms"][k]
        rows.append([device, f"{a:.4f}", f"{b:.4f}", f"{b / a:.3f}", f"{ha:.4f}", f"{hb:.4f}",
                     f"{hb / ha:.3f}", summary["excluded_output_curves"][device]])
    scores = table(["device type", "anchor", "bank-best", "ratio", f"anchor at {held}",
                    f"bank-best at {held}", "ratio", "output curves excluded"], rows)

    params = summary["params"]
    mult_rows = []
    for param in params:
        row = [param]
        for device in devices:
            row += [f"{summary['multipliers'][device][param]:.3f}",
                    f"{reference[device][param]:.3f}"]
        mult_rows.append(row)
    header = ["parameter"]
    for device in devices:
        header += [f"{device} bank", f"{device} ref"]
    multipliers = table(header, mult_rows)

    per_set = summary["per_set_seconds"]
    flat = ""
    if per_set["first_block"]:
        flat = (f" In the longest bank session ({per_set['sets_in_session']} sets) a set took "
                f"{per_set['first_block']:.3f} s on average over the first {per_set['block']} "
                f"sets and {per_set['last_block']:.3f} s over the last {per_set['block']}.")
    fresh = summary["bank_fresh_sets"]
    bank_speed = (f"The bank simulated {fresh} sets afresh in {summary['bank_seconds']:.1f} s "
                  f"on {summary['bank_workers']} worker(s)." if fresh else
                  "The bank was read from the cache in this run.")

    text = f"""# SKY130 Release 1: anchor and bank-best cards

Made by `{run['command']}` at commit {run['commit']}, from the build of `{flow['command']}` at
commit {flow['commit']}, on the {summary['profile']} profile ({summary['samples']} bank samples).

Mean RRMS on the training geometries and at the held-out geometry ({held}), against
targets simulated from the reference card. The bank-best card of each device type is the
bank sample with the lowest mean RRMS on the training geometries. Its row was simulated
again from the written literal card, and the figures below come from that run.

{scores}

Output curves are excluded where their largest target current is under
{config.section('scoring')['output_floor']:g} of the largest over the device's output
curves, counted over all six geometries.

## Multipliers

The bank-best multipliers beside the reference draw. They are printed for reading only,
because several multiplier sets can give nearly the same curves, and no gate uses them.

{multipliers}

## Throughput

{throughput(config, speed)}

In the flow run, {bank_speed[0].lower() + bank_speed[1:]}{flat}
"""
    return text


def throughput(config, speed):
    if speed is None:
        return NOT_TIMED.format(kit=config.kit)
    return f"""Measured by `{speed['made_by']['command']}` at commit {speed['made_by']['commit']}, on
{speed['cores']} pinned cores, with one ngspice thread a session. Through lutrim's runner one session ran {speed['sets']} sets at
{speed['runner_sets_per_s']:.2f} sets/s, and a bare ngspice loop of the same deck and
sets (alterparam, reset and the sweeps, with nothing written) ran at
{speed['bare_sets_per_s']:.2f} sets/s, a ratio of {speed['ratio']:.2f}. Both include the
library load. The uncached bank of {speed['bank_sets']} sets ran at
{speed['bank_sets_per_s']['1']:.2f} sets/s on one worker and
{speed['bank_sets_per_s']['2']:.2f} sets/s on two."""


def release2(config, inputs):
    run = made_by()
    screen, bank = inputs["screen"], inputs["bank_screened"]
    flow = inputs["fit"]["made_by"]
    held = ", ".join(config.held_out)
    devices = bank["devices"]
    rows = inputs["screen_csv"]
    response = table(rows[0], rows[1:])
    seven = set(config.bounds["seven"])
    extras = [p for p in screen["screened"] if p not in seven]
    rule = config.section("screening")
    ranges = ", ".join(f"{p} +-{(screen['bounds'][p][1] - 1) * 100:.1f}%" for p in extras)

    bank_rows = []
    for k, device in enumerate(devices):
        a, b = bank["anchor_rrms"][k], bank["bank_rrms"][k]
        ha, hb = bank["anchor_heldout_rrms"][k], bank["bank_heldout_rrms"][k]
        bank_rows.append([device, f"{a:.4f}", f"{b:.4f}", f"{b / a:.3f}", f"{ha:.4f}",
                          f"{hb:.4f}"])
    banks = table(["device type", "anchor", "screened bank-best", "ratio", f"anchor at {held}",
                   f"screened bank-best at {held}"], bank_rows)

    accuracy_rows = []
    for set_name in ("seven", "screened"):
        summary = inputs[f"surrogate_{set_name}"]
        for k, device in enumerate(summary["devices"]):
            accuracy_rows.append([set_name, device, f"{summary['check_rrms'][k]:.4f}",
                                  f"{summary['heldout_rrms'][k]:.4f}"])
        checks = summary["check_samples"]
        iterations, training_rows = summary["iterations"], summary["rows"]
    accuracy = table(["set", "device type", "check slice", f"check slice at {held}"],
                     accuracy_rows)

    search_rows = []
    for set_name in ("seven", "screened"):
        record = inputs[f"fit_{set_name}"]
        for device in devices:
            entry = record["per_device"][device]
            anchor = entry["candidates"]["anchor"]
            search_rows.append([
                set_name, device, f"{anchor['rrms']:.4f}", f"{entry['bank_rrms']:.4f}",
                f"{entry['selected_rrms']:.4f} ({entry['selected']})",
                f"{entry['selected_over_bank']:.3f}", f"{entry['bank_heldout_rrms']:.4f}",
                f"{entry['selected_heldout_rrms']:.4f}",
                f"{entry['heldout_selected_over_bank']:.3f}",
                f"{entry['selected_surrogate_rrms']:.4f}", f"{entry['surrogate_gap']:.4f}",
                f"{entry['search_progress']:.3f}"])
    searches = table(["set", "device type", "anchor", "bank-best", "selected", "ratio",
                      f"bank-best at {held}", f"selected at {held}", "ratio",
                      "surrogate at selected", "surrogate gap", "search progress"], search_rows)

    final = inputs["fit"]["devices"]
    final_rows, regression_rows = [], []
    for device in devices:
        entry = final[device]
        final_rows.append([device, entry["set"], f"{entry['anchor_rrms']:.4f}",
                           f"{entry['final_rrms']:.4f}", f"{entry['final_over_anchor']:.4f}",
                           f"{entry['anchor_heldout_rrms']:.4f}",
                           f"{entry['final_heldout_rrms']:.4f}",
                           f"{entry['heldout_final_over_anchor']:.4f}"])
        for row in entry["regressions"]:
            regression_rows.append([device, row["geometry"], row["curve"],
                                    f"{row['anchor_rrms']:.4f}", f"{row['final_rrms']:.4f}"])
    finals = table(["device type", "set", "anchor", "final", "ratio", f"anchor at {held}",
                    f"final at {held}", "ratio"], final_rows)
    if regression_rows:
        worse = table(["device type", "geometry", "curve", "anchor", "final"], regression_rows)
    else:
        worse = "No scored curve of the final cards is worse than the anchor's by that much."

    mult_rows = []
    for param in config.bounds["seven"]:
        row = [param]
        for device in devices:
            value = final[device]["multipliers"].get(param, 1.0)
            row += [f"{value:.3f}", f"{inputs['reference'][device][param]:.3f}"]
        mult_rows.append(row)
    header = ["parameter"]
    for device in devices:
        header += [f"{device} final", f"{device} ref"]
    multipliers = table(header, mult_rows)
    settings = inputs["fit_seven"]["settings"]

    text = f"""# SKY130 Release 2: screening, surrogates, search and selection

Made by `{run['command']}` at commit {run['commit']}, from the build of `{flow['command']}` at
commit {flow['commit']}, on the {bank['profile']} profile.

## Screening

Each of the {screen['non_zero']} BSIM4 DC parameters that the kit gives a non-zero value
(of {screen['candidates']} candidates) was multiplied by {screen['step']:g} alone from the
anchor card. Its response is the RRMS of the perturbed curves against the anchor's, over
the curves that the inclusion rule scores on the anchor and the training geometries. A
parameter is kept when its response reaches {screen['threshold']:g} for any device type.
The screened set holds those and the seven, whatever the seven's response, which makes
{len(screen['screened'])}: {', '.join(screen['screened'])}. A parameter that is zero in
every bin of a device type is degenerate for it, has no response there and is named in the
degenerate column.

{response}

## Screened bank

The screened set has its own Latin-hypercube bank of {bank['samples']} samples. The seven
keep their bounds. Every other parameter ranges over 1 +- min({rule['bound_cap']:g},
{rule['step'] - 1:.2g} x {rule['bound_move']:g} / r), r being its largest response, so that it
alone moves the curves by about {rule['bound_move']:g} RRMS: {ranges}. Mean
RRMS of the best sample on the training geometries, and at {held}:

{banks}

## Surrogates

One MLP per parameter set, shared by the three device types, predicts how the multipliers
move each curve away from the anchor card's, as asinh(I / 1 nA) - asinh(I_anchor / 1 nA),
compressed to its first principal components. It was trained by L-BFGS for {iterations}
iterations on {training_rows} rows, the training geometries of every bank sample but the
check slice (samples {checks[0]} to {checks[-1]}). The table gives the mean RRMS of the
surrogate's curves against ngspice's on the check slice, on the training geometries and at
{held}, where the network has no training row and adds its change to the anchor's ngspice
curves there.

{accuracy}

## Search and selection

For each set and device type a bounded trust-region search (at most
{settings['max_evaluations']} evaluations) ran on the surrogate from {settings['starts']}
bank samples, taken in order of their ngspice RRMS at least {settings['separation']} apart in
the unit box ({inputs['fit_screened']['settings']['separation']} for the screened set). The
endpoints, the starts and the anchor were then simulated in one ngspice session, and the
lowest mean RRMS on the training geometries was selected. Ratios are against the bank-best
card of the same set. The surrogate gap is the difference between the surrogate's and
ngspice's mean RRMS at the selected card, and search progress is the median over the starts
of the surrogate's RRMS at the endpoint over that at the start.

{searches}

## Final cards

The final card of each device type is the better of its two selections, with the parameters
outside the winning set at 1. It is written literal as the card `sel`, simulated again, and
its multipliers are committed as `reports/sky130_fit.json`.

{finals}

Curves of the final cards worse than the anchor's by more than
{settings['regression_rrms']:g} RRMS and by more than
{(settings['regression_ratio'] - 1) * 100:.0f}%, over all scored curves and geometries:

{worse}

The final multipliers of the seven beside the reference draw. They are printed for reading
only, because several multiplier sets can give nearly the same curves, and no gate uses them.

{multipliers}
"""
    return text


def read_inputs(config):
    """Every file the reports read, checked before any report is rewritten."""
    from lutrim.bank import load_summary
    build = paths.build(config.kit)
    kit = config.kit
    inputs = {"targets": stage_targets(config),
              "bank": load_summary(config, "seven"),
              "bank_screened": load_summary(config, "screened"),
              "screen": read_json(build / "screen.json", "screening summary",
                                  f"; run lutrim screen --kit {kit} first"),
              "speed": None}
    # A build that was never timed (make fresh-seed's) still gets its reports, with the
    # throughput section marked as not run. Every other input must be there.
    if timed(config):
        inputs["speed"] = read_json(build / "speed.json", "throughput record",
                                    f"; run lutrim speed --kit {kit} first")
    inputs["bank_npz"] = read_npz(build / "bank.npz", ("drain", "anchor_drain"), "bank file")
    from lutrim import fit
    for set_name in ("seven", "screened"):
        inputs[f"fit_{set_name}"] = fit.load(config, set_name)
    inputs["fit"] = fit.load_final(config)
    record = read_json(paths.reference(kit) / "ref.json", "reference record",
                       f"; run lutrim targets --kit {kit} first")
    if not isinstance(record, dict) or not isinstance(record.get("multipliers"), dict):
        raise DataError(f"{paths.reference(kit) / 'ref.json'} holds no multipliers")
    inputs["reference"] = record["multipliers"]
    for set_name in ("seven", "screened"):
        summary = read_json(build / f"surrogate_{set_name}.json", "surrogate summary",
                            f"; run lutrim train --kit {kit} --set {set_name} first")
        check_digest(summary, "pkl_sha256", build / f"surrogate_{set_name}.pkl",
                     "surrogate summary")
        inputs[f"surrogate_{set_name}"] = summary
    try:
        with open(build / "screen.csv") as handle:
            inputs["screen_csv"] = [line.rstrip("\n").split(",") for line in handle]
    except FileNotFoundError:
        raise DataError(f"{build / 'screen.csv'} is missing; run lutrim screen --kit {kit} "
                        f"first") from None
    return inputs


def timed(config):
    return os.path.lexists(paths.build(config.kit) / "speed.json")


def write(config):
    """Both release reports and the I-V plots, renamed into place together."""
    inputs = read_inputs(config)
    first, second = release1(config, inputs), release2(config, inputs)
    build = paths.build(config.kit)
    with Outputs() as outputs:
        outputs.write_text(build / "release1.md", first)
        outputs.write_text(build / "release2.md", second)
        plots(config, inputs["bank"], inputs["targets"], inputs["bank_npz"],
              inputs["fit"]["drain"], outputs)
    return [build / "release1.md", build / "release2.md"]
