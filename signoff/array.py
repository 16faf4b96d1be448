"""Layouts the DRC gate runs on besides single cells.

  sheet:     every Blat cell once, apart, in one top cell (one DRC run, counts per cell)
  abutment:  rows of Blat row cells beside each other and beside kit cells, every other
             row flipped in Y (as a placer does), every cell also mirrored in X

    $PYTHON_EXE -m signoff.array sheet|abutment BLAT_GDS OUT_GDS
"""
import itertools
import sys

import klayout.db as db

from blat import catalog, kit, tech
from signoff.gds import KIT_GDS

# Kit cells a placer puts beside ours: logic, and the fillers and decaps the flow adds.
KIT_NEIGHBOURS = ('sg13g2_inv_1', 'sg13g2_mux2_1', 'sg13g2_dfrbp_1', 'sg13g2_nand2_1',
                  'sg13g2_fill_1', 'sg13g2_fill_2', 'sg13g2_decap_4', 'sg13g2_decap_8')
SHEET_GAP = 5000          # nm between cells on the sheet: no interaction


def _copy_cells(dst, src_path, names):
    """Copy the named cells (with their subcells) of a GDS into dst; return {name: cell}."""
    src = db.Layout()
    src.read(str(src_path))
    out = {}
    for name in names:
        cell = src.cell(name)
        if cell is None:
            raise KeyError(f'{src_path} has no cell {name}')
        new = dst.create_cell(name)
        new.copy_tree(cell)
        out[name] = new
    return out


def _width(cell):
    li = cell.layout().find_layer(*tech.prBoundary)
    return cell.bbox_per_layer(li).width()


def sheet(blat_gds, names):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cells = _copy_cells(layout, blat_gds, names)
    top = layout.create_cell('blat_sheet')
    x = 0
    for name in names:
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(x, 0)))
        x += _width(cells[name]) + SHEET_GAP
    return layout


def row_sequence(blat_names, kit_names):
    """Cells of one row: every ordered pair of Blat cells abuts once, and each Blat cell
    sits between kit cells on both sides."""
    seq = []
    for a, b in itertools.product(blat_names, repeat=2):
        seq += [a, b]
    for b, k in zip(itertools.cycle(blat_names), kit_names * len(blat_names)):
        seq += [k, b]
    return seq + [kit_names[0]]


def abutment(blat_gds, rows=4):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    blat_names = list(catalog.ROW_CELLS)
    cells = _copy_cells(layout, blat_gds, blat_names)
    cells.update(_copy_cells(layout, kit.path(KIT_GDS), KIT_NEIGHBOURS))
    top = layout.create_cell('blat_abutment')
    h = tech.ROW_HEIGHT
    seq = row_sequence(blat_names, list(KIT_NEIGHBOURS))
    for r in range(rows):
        x = 0
        flip_y = r % 2 == 1
        for i, name in enumerate(seq):
            w = _width(cells[name])
            mirror_x = (i + r // 2) % 2 == 1     # alternate X mirroring along the row
            # R0; MX mirrors about the y axis (cell spans x..x+w); rows flip about their top edge.
            if flip_y and mirror_x:
                t = db.Trans(db.Trans.R180, x + w, (r + 1) * h)
            elif flip_y:
                t = db.Trans(db.Trans.M0, x, (r + 1) * h)
            elif mirror_x:
                t = db.Trans(db.Trans.M90, x + w, r * h)
            else:
                t = db.Trans(db.Trans.R0, x, r * h)
            top.insert(db.CellInstArray(cells[name].cell_index(), t))
            x += w
    return layout


def main(argv):
    kit.require()
    if len(argv) != 4 or argv[1] not in ('sheet', 'abutment'):
        print(__doc__)
        return 2
    if argv[1] == 'sheet':
        from blat import build
        layout = sheet(argv[2], list(catalog.ROW_CELLS) + list(build.PRIMITIVES))
    else:
        layout = abutment(argv[2])
    layout.write(argv[3])
    print(f'wrote {argv[3]}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
