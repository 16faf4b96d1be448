"""Small GDS look-ups shared by the sign-off wrappers."""
from pathlib import Path

from blat import kit

KIT_GDS = 'libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'      # in the kit (kit.path)


def read_layout(gds):
    """A klayout.db.Layout read from gds; FileNotFoundError if it is not there."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f'no GDS file {gds}')
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def cell_names(gds):
    """Names of all cells in a GDS."""
    layout = read_layout(gds)
    return {layout.cell(i).name for i in layout.each_cell_bottom_up()}


def require_cell(gds, cell):
    """The resolved path of gds, checked to exist and to hold `cell` (a tool's input check)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f'no GDS file {gds}')
    if cell not in cell_names(gds):
        raise ValueError(f'cell {cell!r} is not in {gds}')
    return gds


def flat_copy(src_layout, name, new_name=None):
    """(layout, cell): a new layout holding a flat copy of cell `name`, renamed `new_name`."""
    import klayout.db as db
    if not src_layout.has_cell(name):
        raise KeyError(f'no cell {name} in the layout')
    out = db.Layout()
    out.dbu = src_layout.dbu
    cell = out.create_cell(new_name or name)
    cell.copy_tree(src_layout.cell(name))
    cell.flatten(True)
    return out, cell


def kit_cell_gds(cell, out):
    """The kit cell, flattened, alone in a GDS written to `out` (made at run time, never
    copied into the repo)."""
    src = kit.path(KIT_GDS)
    try:
        layout, _ = flat_copy(read_layout(src), cell)
    except KeyError:
        raise KeyError(f'no cell {cell} in {src}') from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
