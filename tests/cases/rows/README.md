# Rows

Sizing outputs that the row cells' layout tests and `tests/test_stack.py` draw from.

| file | what |
|---|---|
| `tia-rf100k.json` | `build/rf100k/tia.json` as `mictra size specs/rf100k.toml --optimum build/rf100k/optimum.json` wrote it |
| `tia-rf47k.json` | `build/rf47k/tia.json` as `mictra size specs/rf47k.toml --optimum build/rf47k/optimum.json` wrote it |

`tests/test_sizing_chips.py` holds both to a fresh sizing of their spec file, so a change to the
sizing shows here and the copies are taken again with it.
