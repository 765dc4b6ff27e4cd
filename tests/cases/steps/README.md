# Steps

Inputs for `tests/test_steps.py`, read without ngspice or signoff.

| file | what |
|---|---|
| `tia.json` | the parts of rf47k's sizing output that the netlist reads, with the second stage at 14.215 um, from a sizing before devices were drawn as units; each device has `units` (8 for bias_k, 1 for the rest) and Rz `segments` = 1 added so that it renders |
| `sim.txt` | what `signoff sim signoff/tia.toml startup --schematic --corner tt,ss_rbcs,ff_rwcs,ff_rbcs -j 1` printed for the variant of that sizing with the second stage one step narrower, its run folder written as RUN |
| `run.txt` | the ngspice log of that variant's run at ff_rbcs, 0 C and 3.0 V, cut down to its title and the lines around the error |
