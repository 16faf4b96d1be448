# Blat

Low-energy clock-path standard cells for IHP SG13G2 (130 nm), written as KLayout Python
PCells. Cells sit in 3.78 um rows beside `sg13g2_stdcell` (0.48 um site, Metal1 rails and
pins, ties under the rails like the kit's cells).

## Two commands

On a fresh machine with the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`):

```sh
make build     # the library: build/blat.gds and the views regenerated from it
make check     # every gate (what CI runs: .ci/run installs the packages, then this)
```

`make build` draws every cell from its PCell into `build/blat.gds` (never committed), writes
`views/lef/blat.lef` from the layout, extracts each cell with klayout-pex and characterizes it
with ngspice into `views/lib/blat_typ_1p20V_25C.lib` and `views/lib/blat_slow_1p08V_125C.lib`,
writes `views/verilog/blat.v` with delays read from the typ Liberty, and regenerates
`reports/figures.md` and `UNMET.md`. The CDL schematics in `views/cdl/blat.cdl` are written by
hand, never derived from the layout.

## Using the PCells

```python
# user.py — run as: KLAYOUT_PYTHONPATH=/path/to/blat klayout -zz -r user.py
import klayout.db as db
import blat                      # registers the library 'Blat'

layout = db.Layout()
layout.technology_name = 'sg13g2'
mux = layout.create_cell('tgmux2', 'Blat', {'drive': '1', 'wn_out': '0.55u', 'wp_out': '0.84u'})
inv = layout.create_cell('inv', 'Blat', {'drive': '2', 'wn': '0.62u', 'wp': '1.00u'})
layout.write('mine.gds')
```

Parameters are strings, like the kit's PCells. A bad one (an unknown drive, a width below
one contact's 0.30 um or above the largest finger, a value that is not a string, a length off
the 5 nm grid) prints what is wrong and ends the `klayout -zz` run with a non-zero exit code.
`blat.create(layout, pcell, params)` does the same checks and also raises on an unknown PCell
or parameter name (plain `create_cell` returns `None` there).

| PCell | parameters | row cells |
|---|---|---|
| `inv` | drive `1`/`2`/`4`, `wn`, `wp` (per finger) | `blat_inv_1` |
| `tg` | `wn`, `wp` | (primitive `blat_tg`, not a row cell) |
| `tgmux2` | drive `1`, `wn_out`, `wp_out` | `blat_tgmux2_1`: X = S ? A : B |

`blat_tgmux2_1` passes A or B through a complementary transmission gate into a node that two
inverters restore. Its select decode is break-before-make (NAND/NOR with cross-fed inverters),
so the two gates never conduct together: the conflict-free rule of the reference thesis.

## Layout of the repo

- `blat/` the PCells: `tech.py` (layers, DRM rule values), `draw.py` (row frame, columns,
  tracks), `cells/` (one module per cell family), `library.py`, `catalog.py` (the row cells),
  `build.py`, `kit.py` (finds the kit; `nokit` otherwise).
- `signoff/` one module per gate: `drc`, `lvs`, `pex`, `sim`, `dc`, `lef`, `liberty`,
  `verilog`, `sta`, `block`, `xor`, `damage`, `array`, `figures` (with `latch_figures`: each
  latch beside the kit cell its catalog entry names as anchor).
- `char/` the Liberty characterizer (ngspice, kit models).
- `views/` committed views; `block/` the OpenROAD block; `tests/` pytest with `cases/`
  (inputs we wrote) and `fixtures/` (inputs taken from elsewhere).
- `UNMET.md` the one list of figures not yet met; CI prints it, no release while it has a row.

## Tools and packages

The kit's own `run_drc.py` (with `--no_density`) and `run_lvs.py` (`--run_mode=deep`),
klayout-pex 0.6.12 (in `.venv-kpex`, Python 3.12, made by `signoff/setup_kpex.sh`),
ngspice, OpenROAD-flow-scripts (platform ihp-sg13g2), OpenSTA, iverilog, pytest.
The Liberty characterizer is our own (`char/`): lctime is not served by the registry here, and
charlib has no power or latch support.
