"""Small GDS look-ups shared by the sign-off wrappers."""
from pathlib import Path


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
