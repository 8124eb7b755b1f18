"""Writes small_bank.npz, a six-sample bank of square-law currents for surrogate tests,
with the anchor curves at the middle of the box."""
from pathlib import Path

import numpy as np

PARAMS = ["vth0", "u0", "vsat", "rdsw", "nfactor", "eta0", "delta"]


def currents(unit, polarity, width, length):
    sweep = np.arange(37) * 0.05
    vth = 0.4 + 0.2 * unit[0]
    gain = 1e-4 * (0.7 + 0.6 * unit[1]) * width / length
    curves = []
    for vgs in (0.4, 0.7, 1.0, 1.4, 1.8):
        over = max(vgs - vth, 0.0)
        vds = np.minimum(sweep, over)
        curves.append(gain * (over * vds - vds ** 2 / 2) + 1e-12 * sweep)
    for vds in (0.05, 0.05, 0.05, 1.8, 1.8, 1.8):
        over = np.maximum(sweep - vth, 0.0)
        drain = np.minimum(vds, over)
        curves.append(gain * (over * drain - drain ** 2 / 2) + 1e-12 * sweep)
    return polarity * np.array(curves)


def main():
    rng = np.random.default_rng(3)
    unit = rng.uniform(size=(6, len(PARAMS)))
    polarity = [1.0, -1.0, -1.0]
    geometries = [(0.42, 0.15), (0.65, 0.15), (1.0, 0.15), (1.0, 0.5), (3.0, 0.25), (5.0, 1.0)]
    drain = np.array([[[currents(row, p, w, l) for w, l in geometries] for p in polarity]
                      for row in unit])
    middle = np.full(len(PARAMS), 0.5)
    anchor = np.array([[currents(middle, p, w, l) for w, l in geometries] for p in polarity])
    np.savez_compressed(Path(__file__).with_name("small_bank.npz"), unit=unit,
                        params=np.array(PARAMS), drain=drain.astype(np.float32),
                        anchor_drain=anchor.astype(np.float32))


if __name__ == "__main__":
    main()
