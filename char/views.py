"""Liberty views of the whole library, from the built GDS.

    $PYTHON_EXE -m char.views GDS OUT_DIR RUN_DIR [--jobs N]

Each row cell is extracted with klayout-pex (signoff.pex), characterized on that
netlist at every corner, and the corners are written as
OUT_DIR/blat_typ_1p20V_25C.lib and OUT_DIR/blat_slow_1p08V_125C.lib.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from blat import catalog, kit, tech
from signoff import pex

from . import characterize, liberty
from .corners import CORNERS

LIBRARY_FILES = {name: f'{c["library"]}.lib' for name, c in CORNERS.items()}


def cell_area(gds, name):
    """um^2 of the cell's prBoundary."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise KeyError(f'{gds} has no cell {name}')
    li = layout.find_layer(*tech.prBoundary)
    box = cell.bbox_per_layer(li)
    return round(box.width() * box.height() * tech.DBU_UM ** 2, 6)


def spec(name, area):
    e = catalog.cell(name)
    return characterize.CellSpec(name, dict(e['pins']), dict(e['function']), e['footprint'], area)


def extracted_netlists(gds, run_dir, names=None):
    """{cell: extracted netlist path}."""
    return {n: pex.extract(gds, n, Path(run_dir) / 'pex' / n) for n in (names or catalog.logic_cells())}


def characterize_all(gds, netlists, run_dir, jobs, corners=None):
    """{corner: [cell results]} for the row cells, from their extracted netlists {cell: path}."""
    results = {}
    for corner in corners or CORNERS:
        results[corner] = [
            characterize.characterize(str(path), name, spec(name, cell_area(gds, name)), corner,
                                      str(Path(run_dir) / 'char' / corner / name), jobs)
            for name, path in netlists.items() if name in catalog.logic_cells()]
    return results


def write(results, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, cells in results.items():
        path = out_dir / LIBRARY_FILES[corner]
        path.write_text(liberty.library_text(cells, CORNERS[corner]['library']))
        written.append(path)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m char.views', description=__doc__.split('\n')[0])
    ap.add_argument('gds')
    ap.add_argument('out_dir')
    ap.add_argument('run_dir')
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    args = ap.parse_args(argv)
    kit.require()
    try:
        netlists = extracted_netlists(args.gds, args.run_dir)
        for path in write(characterize_all(args.gds, netlists, args.run_dir, args.jobs), args.out_dir):
            print(f'wrote {path}')
    except (kit.NoKit, pex.PexError, characterize.CharError) as e:
        sys.exit(f'char.views: {e}')


if __name__ == '__main__':
    main()
