# Mictra

Mictra sizes, draws and signs off the electrode front end of a microelectrode-array chip on
IHP SG13G2. A chip is described by a spec file in `specs/`, and the tool turns it into sized
netlists, layouts drawn from the kit's PCells, and a sign-off run. The central block is a
resistive-feedback TIA around a two-stage Miller op-amp. Beside it sits a PTAT temperature
monitor built on npn13G2.

The TIA is sized for both chips and simulated as a schematic at every corner and at every
vertex of the operating range (`doc/tia.md`, `doc/crossings.md`). Its five row cells are drawn
and signed off for DRC, LVS and extraction, and our own channel router (`layout/router.py`)
routes a stack of them; the top cell that joins them is not built yet. The gm/ID tables of the hv MOS devices are built at
0, 27 and 60 C and held to direct operating points (`doc/gmid.md`), and the two electrode loads
are fitted to the reference papers (`doc/electrode.md`).

| cell | what it is | ports |
|---|---|---|
| `tia_pair` | PMOS input pair (sg13_hv_pmos), drawn A B B A with a dummy at each end, in one n-well inside a closed n-tap guard ring | gate_a, gate_b, drain_a, drain_b, tail, vdd |
| `tia_prow` | PMOS row: the bias mirror's devices interleaved, tail, load and the start-up pull-ups, a dummy at each end, in an n-well inside an n-tap ring | pbias, nbias, tail, out, kick, vdd, vss |
| `tia_nrow` | NMOS row: the first stage's mirror A B B A with dummies, second stage, the bias unit among the K units of the beta multiplier, start-up sense and kick, inside a p-tap ring | first_a, first_b, out, nbias, pbias, source_k, kick, vss |
| `tia_rnet` | Rf and the bias resistor as interleaved rppd segments with a dummy at each end, and Rz, in a closed p-tap guard ring | vin, fb, bias, first_b, comp, vss |
| `tia_caps` | Cc and Cf as cmim, each bottom plate on its driven node | comp, out, vin, fb |
| `tia` | the whole TIA, schematic only so far | vin, out, fb, vref, vdd, vss |

Every schematic and layout of a chip is drawn from the sizing's output `build/<chip>/tia.json`.
Everything that is not built or not met yet is listed in `signoff/pending`.

## Use

    make          # gm/ID tables, sizing, schematics and layouts of the default chip
    make test     # the same, then pytest, the table and load checks, and the comparison and sign-off runs of both chips

`make CHIP=rf47k` takes the other spec file. The steps can be run alone:

| command | what it does |
|---|---|
| `make tables` | gm/ID tables of all five MOS corners at 27 C into `build/gmid/` (the sizing builds its own tt, ss and ff tables at 0, 27 and 60 C) |
| `make gmid-check` | the nine tables the sizing reads against direct operating points at their temperatures |
| `make charts` | gm/ID charts of the tt table |
| `make loads` | fits both electrode loads and writes `benches/loads/` and `doc/electrode.md` |
| `make loads-check` | the electrode subcircuits against their models in ngspice |
| `make sizing` | `mictra optimise specs/<chip>.toml` into `build/<chip>/optimum.json` (the optimiser's end point), then `mictra size` draws the sizes from it into `build/<chip>/tia.json` |
| `make netlists`, `make cells` | schematics and GDS files from `tia.json` |
| `make compare` | predicted figures beside the schematic's simulated ones at tt (the ac and loop benches with the sizing's wiring allowances) and at the ends of the operating range, and beside the drawn cells' areas; a failing pair passes only where `signoff/pending` lists it. `make compare-chips` runs both chips |
| `make points` | the benches at points of our own (`benches/tia/points.toml`) that the TIA notes quote, for both chips |
| `make crossings` | every TIA bench at the 80 vertices of the operating range into `doc/crossings.md` (`doc/crossings-rf47k.md` for `CHIP=rf47k`), outside CI |
| `make mc400` | the TIA's offset over 400 mismatch samples at tt, held to the offset rows, into `doc/offset.md` (`doc/offset-rf47k.md` for `CHIP=rf47k`), outside CI |
| `make draws` | four variants of the sizing, each with one sized quantity scaled, on every bench beside the clean design (`mictra draws`), outside CI |
| `make steps` | the start-up bench at the 16 points of its rows on the clean design and on every variant with one sized quantity moved by one 5 nm step up or down, counting the runs without a value, into `doc/steps.md` (`doc/steps-rf47k.md` for `CHIP=rf47k`), outside CI |
| `make signoff` | `signoff run signoff/tia.toml -D chip=<chip>` for rf100k and then rf47k, each with the planted faults of `tests/faults/` |

`make` sets up its own Python. When `.venv` is missing or older than `pyproject.toml`, every
target that runs Python first makes it with `$PYTHON_EXE` (`python3` when that is not set) and
installs the package into it with `pip install -e '.[test]'`. `.ci/run` checks the machine's
tools and then calls `make` and `make test`.

## Tools it needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/tia.toml`). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| KLayout 0.30 | layouts, from the kit's SG13_dev PCells (`KLAYOUT_PATH` at the kit's KLayout folder) |
| ngspice 45 | simulation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| Magic and Netgen | extraction and LVS inside `signoff` |
| OpenVAF | the Verilog-A views, installed as OpenVAF-reloaded (`openvaf`) |
| IHP SG13G2 | the process kit under `$PDK_ROOT` |

## Layout

```
mictra/      Python package: spec files, gm/ID tables and lookups, electrode loads, sizing,
             netlists, comparison, GDS read-back
layout/      KLayout generators and the channel router
templates/   jinja2 netlists
specs/       one spec file per chip
benches/     ngspice decks of the TIA and the electrode loads
signoff/     sign-off configuration, locked limits, pending list
tests/       pytest; cases/ holds our own inputs, fixtures/ files from elsewhere
doc/         design notes and the design review table
```
