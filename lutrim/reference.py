import numpy as np


def draw(config):
    """The hidden reference multipliers, one draw per device type.

    Each is uniform over the middle share of its bank range, from a fixed seed.
    """
    table = config.section("reference")
    rng = np.random.default_rng(table["seed"])
    middle = float(table["middle"])
    found = {}
    for device in config.devices:
        found[device.name] = {}
        for param, (low, high) in config.bounds["seven"].items():
            margin = (1 - middle) / 2 * (high - low)
            found[device.name][param] = float(rng.uniform(low + margin, high - margin))
    return found
