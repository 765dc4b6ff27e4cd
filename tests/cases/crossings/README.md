# Crossing logs

ngspice logs of the crossing benches for rf100k, as `mictra crossings` wrote them, for tests
that read them without ngspice.

| file | bench and vertex |
|---|---|
| `ac.txt`, `loop.txt`, `noise.txt`, `supply.txt`, `startup.txt`, `op.txt` | each bench at ff-rbcs-cwcs-60C-3.6V |
| `loop-warning.txt` | loop at ss-rbcs-cbcs-60C-3.0V, whose operating point warns of a singular matrix at comp and recovers |

The logs are of the first sizing. The lines `start_us`, `kick_vgs_mv` and `kick_share_pct`, which
the benches print since, are taken from the same vertex of the crossings run on the sizing of the
20 mV tables.
