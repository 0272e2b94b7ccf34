# Gudrel

Gudrel is a library of dual-rail dynamic DCVSL gates and handshake cells (C-elements, a completion detector and a
mutex) for IHP SG13G2 at 1.2 V. The cells serve self-timed dual-rail datapaths, where each stage is precharged and
evaluated by its handshake controller and the data are timed by completion detection. Every cell is a KLayout PCell
written in Python on `klayout.db`, and its device sizes come from a hand-written CDL schematic.

## Getting started

The machine must provide `$PYTHON_EXE` (a Python 3.11 with `klayout.db`), `$PDK_ROOT` holding `ihp-sg13g2`, and
the `signoff` command. On a fresh machine, two commands are used:

```
make setup all    # build/venv, then the GDS, LEF, Liberty and Verilog of every cell
make test         # extracts the cells, then runs the tests (pytest)
```

`.ci/run` calls the same test command, rebuilds every view and then runs the whole sign-off.

| Target | Result |
|---|---|
| `setup` | `build/venv` with pytest; the package itself is imported from the source tree through `PYTHONPATH` |
| `gds` | `build/gds/CELL.gds` for every cell |
| `lef` | `build/lef/CELL.lef` from the GDS |
| `template` | regenerates `gudrel/template.py` from the kit's stdcell GDS |
| `lib` | extracts the cells and the kit inverter, then characterises every cell at typ and slow into `build/lib/` |
| `verilog` | `build/verilog/gudrel.v`: the hand-written models of `cells/` with specify blocks from the committed Liberty |
| `views` | copies the rebuilt LEF and Liberty to `lef/` and `lib/`, then writes and copies `verilog/gudrel.v` |
| `test` | extracts the cells and the kit inverter, then runs pytest |
| `extract` | `signoff extract signoff/gudrel.toml` for every cell and sg13g2_inv_1 |
| `coupling` | extracts, then prints each cell's largest coupling between its rails and from an input to a rail |
| `data-delay` | one ngspice run of gu_dcvsl_xor2 beside sg13g2_xor2_1 after extraction, written to `doc/data_delay.md` |
| `signoff` | `signoff run signoff/gudrel.toml` |
| `variants` | builds the cells of `tests/cases/variants.toml` at sizes other than their CDL's, each under its own name with a resized copy of its CDL, and runs drc, lvs and lef on them with `signoff/variants.toml` |

The list of cells is the `CELLS` variable at the top of the Makefile.

## Sign-off

`signoff`, the machine's sign-off command, is a tool the project needs. It judges the views we build, and only its
last line counts. The library is signed off only when that line is SIGNOFF PASS. SIGNOFF OPEN means that everything
still failing is listed, with its reason, in `signoff/pending`. The configuration is `signoff/gudrel.toml`. It
includes `signoff/gudrel.limits.toml`, the specification's corners and spec rows, which is an equal copy of the
locked file and is never edited here; `signoff run` compares the two. Rows for later cells and our own benches go
in `signoff/gudrel.toml`. `signoff/variants.toml` is a second configuration, for `make variants` only.

## Cells

| Cell | Function | Status |
|---|---|---|
| gu_c2_x1 | Muller C-element with a keeper that the inputs switch off | drawn |
| gu_dcvsl_xor2 | Dy-DCVSL XOR2 and XNOR2 | drawn |
| gu_tgedcvsl_xor2 | TG-EDCVSL XOR2 and XNOR2 | drawn |
| gu_ac2p_x1 | asymmetric C-element (A common, P plus-only) | drawn |
| gu_cd2_x1 | two-bit dual-rail completion detector with a keeper that the inputs switch off | drawn |
| gu_edcvsl_xor2 | EDCVSL XOR2 | not drawn yet |
| gu_tgedcvsl_and2 | TG-EDCVSL AND2 | not drawn yet |
| gu_tgedcvsl_xor3 | TG-EDCVSL XOR3 | not drawn yet |
| gu_edcvsl_lct_xor2 | EDCVSL XOR2 with LECTOR leakage control | not drawn yet |
| gu_mutex_x1 | mutex | not drawn yet |

## Repository

| Folder | Contents |
|---|---|
| `gudrel/` | rule table, layers, template, primitives, cell PCells, library, GDS, LEF and Verilog writers |
| `gudrel/char/` | the characteriser: delay grid, leakage, setup and hold runs, Liberty writer |
| `cells/` | per cell, the hand-written CDL and the Verilog model |
| `lef/` | committed LEF views |
| `lib/` | committed Liberty, typ (1.20 V, 25 C) and slow (1.08 V, 125 C), written by `make lib` |
| `verilog/` | committed Verilog view, written by `make verilog` |
| `signoff/` | sign-off configuration and pending list |
| `tools/` | generators of committed files, such as the template measurement |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` |
| `doc/` | design notes and the design review table |
| `sim/` | schematic simulations used for sizing |

Build output goes to `build/` only, and GDS, extraction output and logs are never committed.

## Placing the PCells in KLayout

Importing `gudrel.library` registers the KLayout library "Gudrel" with every PCell. A PCell is named after its
cell, and its parameters are the widths and lengths of its devices, with the CDL values as defaults.

In batch, with the repository's root on `PYTHONPATH`:

```python
import klayout.db as db
import gudrel.library

layout = db.Layout()
cell = layout.create_cell("gu_c2_x1", "Gudrel", {})
```

In the GUI, a Python macro that puts the repository's root on `sys.path` and imports `gudrel.library` makes the
library appear in the library browser. Note that KLayout's own Python is not `$PYTHON_EXE`, so the package is
found through `sys.path` there and not through the venv.

## Packages

pytest is installed from PyPI by `make setup`. The package is never installed, so a copy of the tree (as the
sign-off's fault runs make) builds its own cells. klayout is taken from `$PYTHON_EXE`, which the venv can see because
it is created with `--system-site-packages`, and `pyproject.toml` pins it to the 0.30 series that the machine has.
numpy is needed only by the scripts under `sim/` (extra `sizing`), and `$PYTHON_EXE` already has it.
