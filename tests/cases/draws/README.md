# Draws

Inputs for `tests/test_draws.py`, read without ngspice or signoff.

| file | what |
|---|---|
| `tia.json` | the parts of rf100k's sizing output that the netlist reads, from a sizing before devices were drawn as units; each device has `units` (8 for bias_k, 1 for the rest) and Rz `segments` = 1 added so that it renders |
| `tia.toml`, `limits.toml` | a configuration with a row over the operating range, one over samples, a stretch row and a row on no bench |
| `samples.toml` | vos_pt_mv of three mismatch samples at each corner |
