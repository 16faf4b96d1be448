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
    cv.box(tech.NWell, -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM,
           width + tech.NWELL_OVERHANG, h + tech.TIE_HALF + tech.RULES['NW.e'])


def min_sites():
    """The narrowest tie whose pSD alone meets pSD.k (a one-site tie's does not: 0.223 um2;
    grown into the cell it came 0.16 um from a kit filler's N+ Activ, pSD.d, in a routed row)."""
    for n in range(1, 10):
        if (n * tech.SITE_WIDTH + 2 * tech.PSD_OVERHANG) * 2 * tech.PSD_TIE_HALF >= tech.RULES['pSD.k']:
            return n
    raise ValueError('no tie width meets pSD.k')


class WellTie(BlatPCell):
    """The ties alone in a row frame, `sites` sites wide."""

    def __init__(self):
        super().__init__()
        self.param('sites', self.TypeString, 'Width in 0.48 um sites', default='2')

    def check(self):
        return {'sites': params.sites(self.sites, min_sites())}

    def draw(self, cv, v):
        cv.frame(v['sites'] * tech.SITE_WIDTH)
