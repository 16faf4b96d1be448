"""Well tie: N+ Activ in the NWell under the VDD rail, P+ (pSD) Activ in the substrate
under the VSS rail, one Cont a site into each rail; the row cell blat_tap_1.

draw_ties is the one drawing of the ties: the row frame (Canvas.frame) calls it for
every cell, so each cell ties its wells under the rails the kit's way, and the
standalone PCell is a row frame with nothing else in it.
"""
from blat import params, tech
from blat.cells.base import BlatPCell


def draw_ties(cv, width):
    """Tie Activ and contacts under both rails of a cell `width` nm wide, the pSD that
    makes the VSS tie P+, and the row's NWell that the N+ VDD tie sits in."""
    h = tech.ROW_HEIGHT
    for y in (0, h):
        cv.box(tech.Activ, 0, y - tech.TIE_HALF, width, y + tech.TIE_HALF)
        for x in range(tech.TIE_CONT_PITCH // 2, width, tech.TIE_CONT_PITCH):
            cv.cont(x, y)
    # Substrate tie is P+ (pSD); the NWell tie is N+ (no pSD).
    cv.box(tech.pSD, -tech.PSD_OVERHANG, -tech.PSD_TIE_HALF,
           width + tech.PSD_OVERHANG, tech.PSD_TIE_HALF)
    # pSD.k: a one-site cell's tie pSD alone is short of the minimum area; it grows up
    # into the cell, never past the cell edges (the neighbours' ties) or below the rail.
    area = (width + 2 * tech.PSD_OVERHANG) * 2 * tech.PSD_TIE_HALF
    short = tech.RULES['pSD.k'] - area
    if short > 0:
        grow = 5 * -(-short // (5 * width))        # up to the 5 nm grid
        cv.box(tech.pSD, 0, tech.PSD_TIE_HALF, width, tech.PSD_TIE_HALF + grow)
    cv.box(tech.NWell, -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM,
           width + tech.NWELL_OVERHANG, h + tech.TIE_HALF + tech.RULES['NW.e'])


class WellTie(BlatPCell):
    """The ties alone in a row frame, `sites` sites wide."""

    def __init__(self):
        super().__init__()
        self.param('sites', self.TypeString, 'Width in 0.48 um sites', default='1')

    def check(self):
        return {'sites': params.sites(self.sites)}

    def draw(self, cv, v):
        cv.frame(v['sites'] * tech.SITE_WIDTH)
