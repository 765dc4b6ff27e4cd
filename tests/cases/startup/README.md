# Start-up cases

| file | what it holds |
|---|---|
| `rf47k-second-14.21.spice` | the rf47k schematic as `mictra netlist` wrote it from the sizing with the second stage at 14.21 um, on which the start-up bench stopped at ff_rbcs, 0 C, 3.0 V (timestep too small at vin_ref) before its reference copy was given sources of its own |
