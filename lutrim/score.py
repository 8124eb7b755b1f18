import numpy as np

from lutrim.errors import DataError
from lutrim.files import read_npz

TARGET_KEYS = ("drain", "body", "mask", "sweep", "curves", "kinds", "devices", "geometries",
               "held_out")


def curve_rrms(current, target):
    """RRMS of each curve over its last axis."""
    current, target = np.asarray(current, float), np.asarray(target, float)
    if current.shape != target.shape:
        raise DataError(f"candidate shape {current.shape} differs from target {target.shape}")
    scale = np.mean(np.abs(target), axis=-1)
    if np.any(scale == 0):
        raise DataError("a curve whose targets are all zero cannot be scored")
    return np.sqrt(np.mean((current - target) ** 2, axis=-1)) / scale


def inclusion_mask(target, kinds, floor):
    """Which curves are scored: every transfer curve, and each output curve whose
    largest |ID| reaches floor times the largest over that device's output curves."""
    target = np.asarray(target, float)
    kinds = np.asarray(kinds)
    output = kinds == "output"
    peak = np.max(np.abs(target), axis=-1)
    if not output.any():
        return np.ones(peak.shape, bool)
    largest = np.max(peak[..., output], axis=-1, keepdims=True)
    mask = np.where(output, peak >= floor * largest, True)
    scored = np.where(mask, peak, 1.0)
    if np.any(scored == 0):
        raise DataError("a curve whose targets are all zero cannot be scored")
    return mask


def device_rrms(current, target, mask):
    """Mean RRMS over the scored curves of each device and geometry."""
    mask = np.asarray(mask, bool)
    current = np.asarray(current, float)
    target = np.broadcast_to(target, current.shape)
    per_curve = np.where(mask, curve_rrms(np.where(mask[..., None], current, 1.0),
                                          np.where(mask[..., None], target, 1.0)), 0.0)
    counts = mask.sum(axis=-1)
    if np.any(counts == 0):
        raise DataError("a device has no scored curve")
    return per_curve.sum(axis=-1) / counts


def type_rrms(per_device, geometry_index):
    """Mean over the given geometries (last axis)."""
    return np.asarray(per_device)[..., list(geometry_index)].mean(axis=-1)


def best_sample(per_type):
    """Index of the lowest mean RRMS for each device type, per_type being (sample, type)."""
    per_type = np.asarray(per_type, float)
    if per_type.ndim != 2 or per_type.shape[0] == 0:
        raise DataError("bank scores must be a (sample, device type) table")
    if not np.all(np.isfinite(per_type)):
        raise DataError("bank scores hold NaN")
    return np.argmin(per_type, axis=0)


def load_targets(path, hint=""):
    found = read_npz(path, TARGET_KEYS, "target file", hint)
    drain, mask = found["drain"], found["mask"]
    if drain.ndim != 4 or mask.shape != drain.shape[:3]:
        raise DataError(f"target file {path}: drain {drain.shape} and mask {mask.shape} "
                        f"do not agree")
    if drain.shape[3] != len(found["sweep"]) or drain.shape[2] != len(found["curves"]):
        raise DataError(f"target file {path}: curves or sweep do not match the currents")
    if not np.all(np.isfinite(drain)):
        raise DataError(f"target file {path} holds NaN")
    return found


def geometry_split(targets):
    names = [str(g) for g in targets["geometries"]]
    held = {str(g) for g in targets["held_out"]}
    training = [k for k, g in enumerate(names) if g not in held]
    held_out = [k for k, g in enumerate(names) if g in held]
    return training, held_out


def stage_targets(config):
    """The build's targets, which must have been made from this configuration."""
    from lutrim import paths
    path = paths.build(config.kit) / "targets.npz"
    hint = f"; run lutrim targets --kit {config.kit} first"
    found = load_targets(path, hint)
    if "config_digest" not in found:
        raise DataError(f"target file {path} records no configuration digest{hint}")
    if str(found["config_digest"]) != config.digest():
        raise DataError(f"target file {path} was made from another configuration than "
                        f"{config.path.name}{hint}")
    return found
