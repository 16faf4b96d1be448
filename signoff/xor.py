"""XOR against the kit: is any cell of our GDS a copy of a kit standard cell?

For every cell of a GDS (flattened) and every kit stdcell, the merged Activ, GatPoly and
Metal1 are XORed in four orientations: r0, mirror_x (y -> -y), mirror_y (x -> -x), r180.
A pair is 'equal' when all three XORs are empty in one orientation.

Placement: each cell's geometry is moved so that its box sits at the origin, after
orienting. The box is the bounding box of the three compared layers, not the prBoundary:
two cells equal about their prBoundary are also equal about this box, and a copy shifted
inside its boundary or without a prBoundary is still found. Only kit cells whose box has
the same size are XORed.

Layers are merged before the XOR: the kit GDS holds duplicate and overlapping shapes
(contacts, pin boxes on drawing layers).
"""
import sys
from pathlib import Path

from blat import kit, tech
from signoff.gds import KIT_GDS, read_layout


# Compared layers, kit names -> (layer, datatype), from the project's layer table.
COMPARED_LAYERS = {'Activ': tech.Activ, 'GatPoly': tech.GatPoly, 'Metal1': tech.Metal1}

ORIENTATIONS = ('r0', 'mirror_x', 'mirror_y', 'r180')


def _trans(orientation):
    import klayout.db as db
    return {'r0': db.Trans.R0, 'mirror_x': db.Trans.M0,
            'mirror_y': db.Trans.M90, 'r180': db.Trans.R180}[orientation]


class CellShape:
    """Merged compared layers of one cell, flattened, in database units."""

    def __init__(self, layout, cell):
        import klayout.db as db
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for lname, (layer, datatype) in COMPARED_LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[lname] = region.merged()
        self.box = db.Box()
        for region in self.regions.values():
            self.box += region.bbox()

    @property
    def empty(self):
        return self.box.empty()

    @property
    def size(self):
        return (self.box.width(), self.box.height())

    def placed(self, orientation):
        """Regions oriented, then moved so that their box starts at the origin."""
        import klayout.db as db
        t = _trans(orientation)
        box = self.box.transformed(t)
        to_origin = db.Trans(-box.left, -box.bottom) * t
        return {n: r.transformed(to_origin) for n, r in self.regions.items()}


def cell_shapes(gds):
    """CellShape of every cell in gds that has any compared layer."""
    layout = read_layout(gds)
    shapes = [CellShape(layout, layout.cell(i)) for i in layout.each_cell_bottom_up()]
    return [s for s in shapes if not s.empty], layout.dbu


def equal_in(ours, theirs):
    """Orientations of ours in which its compared layers equal those of theirs."""
    if ours.size != theirs.size:
        return []
    reference = theirs.placed('r0')
    found = []
    for orientation in ORIENTATIONS:
        placed = ours.placed(orientation)
        if all((placed[n] ^ reference[n]).is_empty() for n in COMPARED_LAYERS):
            found.append(orientation)
    return found


def equal_kit_cells(gds, kit_gds=None):
    """[(our_cell, kit_cell, orientation)] for every cell of gds equal to a kit stdcell."""
    kit_gds = Path(kit_gds) if kit_gds else kit.path(KIT_GDS)
    ours, our_dbu = cell_shapes(gds)
    theirs, kit_dbu = cell_shapes(kit_gds)
    if abs(our_dbu - kit_dbu) > 1e-12:
        raise ValueError(f'{gds} has dbu {our_dbu}, the kit {kit_dbu}: cannot XOR')
    by_size = {}
    for k in theirs:
        by_size.setdefault(k.size, []).append(k)
    equal = []
    for o in ours:
        for k in by_size.get(o.size, []):
            equal += [(o.name, k.name, orient) for orient in equal_in(o, k)]
    return equal


def main(argv=None):
    kit.require()
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print('usage: python -m signoff.xor GDS', file=sys.stderr)
        return 2
    try:
        equal = equal_kit_cells(argv[0])
    except (kit.NoKit, FileNotFoundError, ValueError) as e:
        print(f'XOR FAILED TO RUN: {e}', file=sys.stderr)
        return 1
    for our_cell, kit_cell, orientation in equal:
        print(f'EQUAL\t{our_cell}\t{kit_cell}\t{orientation}')
    print(f'{len(equal)} cell(s) of {argv[0]} equal to kit stdcells '
          f'(layers {", ".join(COMPARED_LAYERS)})')
    return 1 if equal else 0


if __name__ == '__main__':
    sys.exit(main())
