import string
from dataclasses import dataclass

import numpy as np

from pathlib import Path

from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.ngspice import Job, Step

DECK = ROOT / "decks" / "iv_bench.sp"


@dataclass(frozen=True)
class Curve:
    name: str
    kind: str
    vgs: float
    vds: float
    vbs: float


def curves(config):
    bias = config.raw["bias"]
    found = []
    for k, vgs in enumerate(bias["output_vgs"], 1):
        found.append(Curve(f"out{k}", "output", vgs, float("nan"), bias["output_vbs"]))
    for k, (vds, vbs) in enumerate(zip(bias["transfer_vds"], bias["transfer_vbs"]), 1):
        found.append(Curve(f"tr{k}", "transfer", float("nan"), vds, vbs))
    return found


def sweep(config):
    bias = config.raw["bias"]
    count = int(round((bias["sweep_stop"] - bias["sweep_start"]) / bias["sweep_step"])) + 1
    return bias["sweep_start"] + bias["sweep_step"] * np.arange(count)


def tag(device, geometry):
    return f"{device.name}_{geometry.name}"


def deck(config, adapter, card_file=None, card=None):
    lines = []
    for device in config.devices:
        source = "0" if device.polarity == "n" else "sup"
        side = device.polarity
        for geometry in config.geometries:
            adapter.check_geometry(device, geometry)
            name = tag(device, geometry)
            lines += [f"vd_{name} d{side} d_{name} 0",
                      f"vb_{name} b{side} b_{name} 0",
                      adapter.instance(name, f"d_{name}", f"g{side}", source, f"b_{name}",
                                       device, geometry, card)]
    models = adapter.model_lines()
    if card_file is not None:
        models += '\n.include "@card@"'
    template = string.Template(DECK.read_text())
    return template.substitute(models=models, temp=adapter.temp, vdd=adapter.vdd,
                               instances="\n".join(lines))


def vectors(config):
    names = []
    for device in config.devices:
        for geometry in config.geometries:
            names += [f"i(vd_{tag(device, geometry)})", f"i(vb_{tag(device, geometry)})"]
    return names


def steps(config):
    bias = config.raw["bias"]
    start, stop, step = bias["sweep_start"], bias["sweep_stop"], bias["sweep_step"]
    found = []
    for curve in curves(config):
        if curve.kind == "output":
            commands = [f"alter vgs dc={curve.vgs!r}", f"alter vbs dc={curve.vbs!r}",
                        f"dc vds {start!r} {stop!r} {step!r}"]
        else:
            commands = [f"alter vds dc={curve.vds!r}", f"alter vbs dc={curve.vbs!r}",
                        f"dc vgs {start!r} {stop!r} {step!r}"]
        found.append(Step(curve.name, commands, vectors(config)))
    return found


def job(config, adapter, sets, card_file=None, card=None, label="iv"):
    files = {"card": Path(card_file)} if card_file is not None else {}
    return Job(deck(config, adapter, card_file, card), steps(config), sets,
               adapter.spiceinit(), label, files)


def currents(config, results):
    """Drain and body currents as arrays of (set, device, geometry, curve, point)."""
    points = sweep(config)
    names = curves(config)
    shape = (len(results), len(config.devices), len(config.geometries), len(names), len(points))
    drain, body = np.empty(shape), np.empty(shape)
    for s, arrays in enumerate(results):
        for c, curve in enumerate(names):
            table = arrays[curve.name]
            if table.shape[0] != len(points) or not np.allclose(table[:, 0], points, atol=1e-9):
                raise DataError(f"curve {curve.name} has {table.shape[0]} points, "
                                f"the bias plan {len(points)}")
            columns = table[:, 1:].reshape(len(points), len(config.devices),
                                           len(config.geometries), 2)
            drain[s, :, :, c, :] = np.moveaxis(columns[..., 0], 0, -1)
            body[s, :, :, c, :] = np.moveaxis(columns[..., 1], 0, -1)
    return drain, body


def multiplier_sets(config, params, rows, present=None):
    """alterparam values for each row of multipliers, the same row on every device
    type. present maps a device type to the parameters its card carries."""
    from lutrim.cards import multiplier_name
    sets = []
    for row in np.atleast_2d(rows):
        values = {}
        for device in config.devices:
            own = present[device.name] if present is not None else params
            for param, value in zip(params, row):
                if param in own:
                    values[multiplier_name(param, device)] = float(value)
        sets.append(values)
    return sets
