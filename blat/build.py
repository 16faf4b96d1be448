"""Build the library GDS: every row cell (and the primitive test cells) as a plain cell.

    $PYTHON_EXE -m blat.build [OUT.gds [CELL ...]]        (default build/blat.gds, all cells)
"""
import sys
from pathlib import Path

import klayout.db as db

import blat
from blat import catalog, kit, tech

ROOT = Path(__file__).resolve().parent.parent

# Cells that are not row cells but are built for their own DC test and LVS.
PRIMITIVES = catalog.PRIMITIVES


def make_cell(layout, pcell, params, name):
    """Instantiate a Blat PCell and turn it into a static cell named `name`."""
    pcell_cell = layout.create_cell(pcell, blat.LIBRARY_NAME, params)
    if pcell_cell is None:
        raise KeyError(f'Blat has no PCell {pcell!r}; known: {", ".join(sorted(blat.PCELLS))}')
    static = layout.create_cell(name)
    static.copy_tree(pcell_cell)
    layout.delete_cell(pcell_cell.cell_index())
    if static.bbox().empty():
        raise RuntimeError(f'{name}: the PCell {pcell} drew nothing')
    return static


def build_layout(names=None):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cells = dict(PRIMITIVES)
    cells.update({n: (e['pcell'], e['params']) for n, e in catalog.ROW_CELLS.items()})
    for name in (names or cells):
        if name not in cells:
            raise KeyError(f'unknown Blat cell {name!r}; known: {", ".join(sorted(cells))}')
        pcell, params = cells[name]
        make_cell(layout, pcell, params, name)
    return layout


def main(argv):
    kit.require()
    out = Path(argv[1]) if len(argv) > 1 else ROOT / 'build' / 'blat.gds'
    try:
        layout = build_layout(argv[2:] or None)
    except KeyError as err:
        raise SystemExit(f'blat.build: {err.args[0]}') from None
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f'wrote {out}: ' + ' '.join(c.name for c in layout.top_cells()))


if __name__ == '__main__':
    main(sys.argv)
