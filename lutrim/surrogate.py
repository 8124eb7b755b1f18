import json
import pickle
import time

import numpy as np
from sklearn.neural_network import MLPRegressor
from sklearn.preprocessing import StandardScaler
from threadpoolctl import threadpool_limits

from lutrim import paths
from lutrim.errors import DataError
from lutrim.files import Outputs, digest, made_by, read_npz
from lutrim.score import device_rrms, stage_targets

CURRENT_SCALE = 1e-9
BANK_KEYS = ("unit", "params", "drain")


def load_bank(path):
    bank = read_npz(path, BANK_KEYS, "bank file")
    unit, drain = bank["unit"], bank["drain"]
    if unit.ndim != 2 or drain.ndim != 5 or unit.shape[0] != drain.shape[0]:
        raise DataError(f"bank file {path}: unit {unit.shape} and drain {drain.shape} "
                        f"do not agree")
    if unit.shape[1] != len(bank["params"]):
        raise DataError(f"bank file {path}: {unit.shape[1]} columns for "
                        f"{len(bank['params'])} parameters")
    if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(unit))):
        raise DataError(f"bank file {path} holds NaN")
    return bank


def features(unit, device, geometry):
    """Inputs of one device and geometry: the normalised multipliers, polarity,
    flavour and the natural log of L and W in microns."""
    unit = np.atleast_2d(unit)
    extra = [1.0 if device.polarity == "n" else -1.0,
             1.0 if device.flavour == "high_threshold" else 0.0,
             np.log(geometry.l), np.log(geometry.w)]
    return np.hstack([unit, np.tile(extra, (unit.shape[0], 1))])


def encode(current):
    return np.arcsinh(np.asarray(current) / CURRENT_SCALE)


def decode(value):
    return np.sinh(value) * CURRENT_SCALE


def training_rows(config, bank, samples, geometries):
    """Rows of (sample, device, geometry) with their features and encoded curves."""
    names = [g.name for g in config.geometries]
    inputs, outputs, keys = [], [], []
    for d, device in enumerate(config.devices):
        for geometry in geometries:
            g = names.index(geometry.name)
            inputs.append(features(bank["unit"][samples], device, geometry))
            curves = bank["drain"][samples, d, g]
            outputs.append(encode(curves.reshape(len(samples), -1)))
            keys += [(int(s), device.name, geometry.name) for s in samples]
    return np.vstack(inputs), np.vstack(outputs), keys


class Surrogate:
    def __init__(self, settings, params, curve_shape):
        self.settings = settings
        self.params = list(params)
        self.curve_shape = tuple(curve_shape)
        self.inputs = StandardScaler()
        self.outputs = StandardScaler()
        self.model = MLPRegressor(hidden_layer_sizes=tuple(settings["hidden"]),
                                  activation=settings["activation"], solver="adam",
                                  early_stopping=True,
                                  validation_fraction=settings["validation_fraction"],
                                  max_iter=settings["max_iter"],
                                  random_state=settings["seed"])

    def fit(self, inputs, outputs):
        with threadpool_limits(limits=1):
            x = self.inputs.fit_transform(inputs)
            y = self.outputs.fit_transform(outputs)
            self.model.fit(x, y)
        return self

    def predict(self, unit, device, geometry):
        """Predicted currents (sample, curve, point) of one device and geometry."""
        unit = np.atleast_2d(unit)
        if unit.shape[1] != len(self.params):
            raise DataError(f"the surrogate takes {len(self.params)} multipliers, "
                            f"not {unit.shape[1]}")
        with threadpool_limits(limits=1):
            x = self.inputs.transform(features(unit, device, geometry))
            y = self.outputs.inverse_transform(self.model.predict(x))
        return decode(y).reshape(unit.shape[0], *self.curve_shape)

    def predict_all(self, config, unit):
        """Predicted currents (sample, device, geometry, curve, point)."""
        unit = np.atleast_2d(unit)
        out = np.empty((unit.shape[0], len(config.devices), len(config.geometries),
                        *self.curve_shape))
        for d, device in enumerate(config.devices):
            for g, geometry in enumerate(config.geometries):
                out[:, d, g] = self.predict(unit, device, geometry)
        return out


def check_slice(count, settings):
    size = int(settings["check_samples"])
    if not 0 < size < count:
        raise DataError(f"check_samples must lie between 0 and the bank size {count}")
    return np.arange(count - size, count)


def train(config, bank, settings):
    """A surrogate fitted on the training geometries of every sample outside the
    check slice. Returns the surrogate and the row keys it was fitted on."""
    count = bank["unit"].shape[0]
    checks = check_slice(count, settings)
    samples = np.setdiff1d(np.arange(count), checks)
    inputs, outputs, keys = training_rows(config, bank, samples, config.training)
    model = Surrogate(settings, [str(p) for p in bank["params"]], bank["drain"].shape[3:])
    return model.fit(inputs, outputs), keys


def accuracy(config, model, bank, mask, samples):
    """Mean RRMS of the surrogate's curves against ngspice's, by device type, on the
    training geometries and on the held-out ones, for the given bank samples."""
    predicted = model.predict_all(config, bank["unit"][samples])
    simulated = bank["drain"][samples]
    per_device = device_rrms(predicted, simulated, mask)
    names = [g.name for g in config.geometries]
    training = [names.index(g.name) for g in config.training]
    held = [names.index(g) for g in config.held_out]
    return (per_device[..., training].mean(axis=(0, -1)),
            per_device[..., held].mean(axis=(0, -1)))


def run(config, set_name):
    from lutrim.bank import load_summary, names
    start = time.monotonic()
    build = paths.build(config.kit)
    _, bank_name = names(set_name)
    load_summary(config, set_name)
    bank = load_bank(build / f"{bank_name}.npz")
    targets = stage_targets(config)
    settings = config.section("surrogate")

    model, keys = train(config, bank, settings)
    epochs = int(model.model.n_iter_)
    print(f"  surrogate of the {set_name} set trained on {len(keys)} rows, {epochs} epochs "
          f"({time.monotonic() - start:.1f} s)", flush=True)

    checks = check_slice(bank["unit"].shape[0], settings)
    training, held = accuracy(config, model, bank, targets["mask"], checks)
    with Outputs() as outputs:
        pickled = outputs.temp(build / f"surrogate_{set_name}.pkl")
        with open(pickled, "wb") as handle:
            pickle.dump(model, handle)
        summary = {"set": set_name, "params": model.params, "rows": len(keys),
                   "epochs": epochs, "check_samples": checks.tolist(),
                   "devices": [d.name for d in config.devices],
                   "check_rrms": training.tolist(), "heldout_rrms": held.tolist(),
                   "training_geometries": sorted({k[2] for k in keys}),
                   "seconds": time.monotonic() - start, "pkl_sha256": digest(pickled),
                   "made_by": made_by()}
        outputs.write_text(build / f"surrogate_{set_name}.json",
                           json.dumps(summary, indent=2) + "\n")
    print(f"  accuracy on {len(checks)} check samples written "
          f"({time.monotonic() - start:.1f} s)", flush=True)
    return summary


def load(config, set_name):
    path = paths.build(config.kit) / f"surrogate_{set_name}.pkl"
    try:
        with open(path, "rb") as handle:
            model = pickle.load(handle)
    except FileNotFoundError:
        raise DataError(f"{path} is missing; run lutrim train --kit {config.kit} "
                        f"--set {set_name} first") from None
    except (pickle.UnpicklingError, EOFError, AttributeError) as exc:
        raise DataError(f"{path} cannot be read: {exc}") from None
    if not isinstance(model, Surrogate):
        raise DataError(f"{path} holds no surrogate")
    return model
