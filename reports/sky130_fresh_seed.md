# SKY130 fresh reference seed 31337

Made by `make fresh-seed` on the code of commit da57fc1, with the configuration
`tests/cases/sky130_seed31337.toml` (the SKY130 configuration with reference seed 31337,
which no committed run uses). It is a score, not a gate, and CI does not run it.

With this seed the Release 1 bank-best card of pfet_01v8 was worse than the anchor at the
held-out geometry g2. The Release 2 fit repairs it. Mean RRMS on the training geometries and
at g2, and each card over the anchor:

| device type | anchor | bank-best / anchor | final | final / anchor | anchor at g2 | bank-best / anchor at g2 | final at g2 | final / anchor at g2 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.1565 | 0.310 | 0.00175 | 0.0112 | 0.1362 | 0.264 | 0.00214 | 0.0157 |
| pfet_01v8 | 0.0644 | 0.855 | 0.00332 | 0.0516 | 0.0546 | 1.322 | 0.00435 | 0.0796 |
| pfet_01v8_hvt | 0.4365 | 0.088 | 0.00415 | 0.0095 | 0.3495 | 0.074 | 0.00481 | 0.0138 |
