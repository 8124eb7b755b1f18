import json
import pickle
import time
import warnings

import numpy as np
from sklearn.decomposition import PCA
from sklearn.exceptions import ConvergenceWarning
from sklearn.neural_network import MLPRegressor
from sklearn.preprocessing import StandardScaler
from threadpoolctl import threadpool_limits

from lutrim import paths
from lutrim.errors import DataError
from lutrim.files import Outputs, digest, made_by, read_npz
from lutrim.score import device_rrms, stage_targets

CURRENT_SCALE = 1e-9
BANK_KEYS = ("unit", "params", "drain", "anchor_drain")


def load_bank(path):
    bank = read_npz(path, BANK_KEYS, "bank file")
    unit, drain = bank["unit"], bank["drain"]
    if unit.ndim != 2 or drain.ndim != 5 or unit.shape[0] != drain.shape[0]:
        raise DataError(f"bank file {path}: unit {unit.shape} and drain {drain.shape} "
                        f"do not agree")
    if unit.shape[1] != len(bank["params"]):
        raise DataError(f"bank file {path}: {unit.shape[1]} columns for "
                        f"{len(bank['params'])} parameters")
    if bank["anchor_drain"].shape != drain.shape[1:]:
        raise DataError(f"bank file {path}: anchor curves {bank['anchor_drain'].shape} do not "
                        f"match the bank's {drain.shape[1:]}")
    if not all(np.all(np.isfinite(bank[k])) for k in ("unit", "drain", "anchor_drain")):
        raise DataError(f"bank file {path} holds NaN")
    return bank


def features(unit, polarity, flavour, length, width):
    """Network inputs: the normalised multipliers, polarity (+1 n, -1 p), flavour
    (0 standard, 1 high threshold) and the natural log of L and W in microns."""
    unit = np.atleast_2d(unit)
    extra = [polarity, flavour, np.log(length), np.log(width)]
    return np.hstack([unit, np.tile(extra, (unit.shape[0], 1))])


def device_features(unit, device, geometry):
    return features(unit, 1.0 if device.polarity == "n" else -1.0,
                    1.0 if device.flavour == "high_threshold" else 0.0, geometry.l, geometry.w)


def encode(current):
    return np.arcsinh(np.asarray(current) / CURRENT_SCALE)


def decode(value):
    return np.sinh(value) * CURRENT_SCALE


def training_rows(config, bank, samples, geometries):
    """Rows of (sample, device, geometry): features, and each curve's change from the
    anchor card's in the encoded form."""
    names = [g.name for g in config.geometries]
    inputs, outputs, keys = [], [], []
    for d, device in enumerate(config.devices):
        for geometry in geometries:
            g = names.index(geometry.name)
            inputs.append(device_features(bank["unit"][samples], device, geometry))
            curves = bank["drain"][samples, d, g].reshape(len(samples), -1)
            outputs.append(encode(curves) - encode(bank["anchor_drain"][d, g].reshape(-1)))
            keys += [(int(s), device.name, geometry.name) for s in samples]
    return np.vstack(inputs), np.vstack(outputs), keys


class Surrogate:
    """Predicts how the multipliers move a device's curves away from the anchor card's.
    The curves themselves span ten decades, but that change is small and smooth."""

    def __init__(self, settings, params, config, anchor_drain):
        self.settings = settings
        self.params = list(params)
        self.curve_shape = tuple(anchor_drain.shape[2:])
        self.anchor = {(device.name, geometry.name): encode(anchor_drain[d, g].reshape(-1))
                       for d, device in enumerate(config.devices)
                       for g, geometry in enumerate(config.geometries)}
        self.inputs = StandardScaler()
        self.outputs = StandardScaler()
        self.components = PCA(n_components=settings["components"], svd_solver="full")
        self.model = MLPRegressor(hidden_layer_sizes=tuple(settings["hidden"]),
                                  activation=settings["activation"], solver="lbfgs",
                                  max_iter=settings["iterations"], max_fun=10 ** 9,
                                  tol=settings["tol"], random_state=settings["seed"])

    def fit(self, inputs, outputs):
        with threadpool_limits(limits=1), warnings.catch_warnings():
            # a fixed iteration count is the design, so reaching it is no warning
            warnings.simplefilter("ignore", ConvergenceWarning)
            x = self.inputs.fit_transform(inputs)
            y = self.components.fit_transform(self.outputs.fit_transform(outputs))
            self.model.fit(x, y)
        return self

    def anchor_code(self, device, geometry):
        try:
            return self.anchor[(device.name, geometry.name)]
        except KeyError:
            raise DataError(f"the surrogate has no anchor curves of {device.name} at "
                            f"{geometry.name}") from None

    def predict_features(self, inputs, anchor_code):
        """Predicted currents (row, curve, point) from network inputs and the anchor
        curves they change. Callers hold BLAS to one thread around their whole loop,
        because entering threadpool_limits costs milliseconds a call."""
        inputs = np.atleast_2d(inputs)
        if inputs.shape[1] != len(self.params) + 4:
            raise DataError(f"the surrogate takes {len(self.params)} multipliers and four "
                            f"device inputs, not {inputs.shape[1]} columns")
        z = self.model.predict(self.inputs.transform(inputs)).reshape(len(inputs), -1)
        change = self.outputs.inverse_transform(self.components.inverse_transform(z))
        return decode(anchor_code + change).reshape(len(inputs), *self.curve_shape)

    def predict(self, unit, device, geometry):
        """Predicted currents (sample, curve, point) of one device and geometry."""
        return self.predict_features(device_features(unit, device, geometry),
                                     self.anchor_code(device, geometry))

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
    model = Surrogate(settings, [str(p) for p in bank["params"]], config, bank["anchor_drain"])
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
    iterations = int(model.model.n_iter_)
    print(f"  surrogate of the {set_name} set trained on {len(keys)} rows, {iterations} L-BFGS iterations "
          f"({time.monotonic() - start:.1f} s)", flush=True)

    checks = check_slice(bank["unit"].shape[0], settings)
    with threadpool_limits(limits=1):
        training, held = accuracy(config, model, bank, targets["mask"], checks)
    with Outputs() as outputs:
        pickled = outputs.temp(build / f"surrogate_{set_name}.pkl")
        with open(pickled, "wb") as handle:
            pickle.dump(model, handle)
        summary = {"set": set_name, "params": model.params, "rows": len(keys),
                   "iterations": iterations, "check_samples": checks.tolist(),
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
