# Generates tests/cases/scorer_case.npz, the hand-built scorer case.
"""One pfet at one geometry with four-point curves, in the targets file layout.

out1 peaks at 2.5 uA, under 1% of the 300 uA of out2, so the rule drops it.
The candidate misses out2 by 10 uA at every point and tr1 by 3 and 4 uA at its
last two points.
"""
from pathlib import Path

import numpy as np

sweep = np.array([0.0, 0.6, 1.2, 1.8])
target = -np.array([[0.0, 1.0e-6, 2.0e-6, 2.5e-6],
                    [1.0e-4, 2.0e-4, 3.0e-4, 2.0e-4],
                    [0.0, 1.0e-5, 2.0e-5, 5.0e-5]])
candidate = target + np.array([[1.0e-3, 1.0e-3, 1.0e-3, 1.0e-3],
                               [1.0e-5, -1.0e-5, 1.0e-5, -1.0e-5],
                               [0.0, 0.0, 3.0e-6, -4.0e-6]])

np.savez(Path(__file__).with_name("scorer_case.npz"),
         drain=target[None, None], body=np.zeros((1, 1, 3, 4)),
         mask=np.array([[[False, True, True]]]), sweep=sweep,
         curves=np.array(["out1", "out2", "tr1"]),
         kinds=np.array(["output", "output", "transfer"]),
         devices=np.array(["pfet_01v8"]), geometries=np.array(["g1"]),
         held_out=np.array([], dtype=str), floor=0.01,
         candidate=candidate[None, None])
