"""Inverter: the restoring stage of every Blat cell, and the row cell blat_inv_<drive>."""
from blat import params, tech
from blat.cells.base import BlatPCell
from blat.draw import SD_TO_GATE, TRACK, POLY_LINE, HALF_CONT, ENDCAP

# Left-most diffusion column: Activ keeps half of Act.b from the cell edge, with room for the pin.
X0 = 400


def draw_inv(cv, x0, fingers, wn, wp, a='A', y='Y', pins=True):
    """Draw an inverter with `fingers` gates starting at diffusion column x0; return the last column x.

    Sources (VSS/VDD) on even columns, drains (y) on odd ones; the gates are strapped on
    GatPoly line P1 and contacted at T2 just left of the first gate.
    """
    cols = [x0 + 2 * SD_TO_GATE * k for k in range(fingers + 1)]
    cv.n_activ(cols[0] - 150, cols[-1] + 150, wn)
    cv.p_activ(cols[0] - 150, cols[-1] + 150, wp)
    for k, x in enumerate(cols):
        if k % 2 == 0:
            cv.sd(x, 'n', wn, y_to=0)
            cv.sd(x, 'p', wp, y_to=tech.ROW_HEIGHT)
        else:
            n0, _ = cv.sd(x, 'n', wn)
            _, p1 = cv.sd(x, 'p', wp)
            cv.vwire(x, n0, p1)
    gates = [x + SD_TO_GATE for x in cols[:-1]]
    cap = tech.RULES['Gat.c']
    for g in gates:
        cv.gate(g, tech.N_TOP - wn - cap, tech.P_BOTTOM + wp + cap)
    if fingers > 1:
        cv.poly_line('P1', gates[0], gates[-1])
    drains = cols[1::2]
    if len(drains) > 1:
        cv.hwire(drains[0] - HALF_CONT, drains[-1] + HALF_CONT, TRACK['T3'])
    # Gate contact: the pad abuts the first gate on its left (no GatPoly notch).
    pad_x = gates[0] - tech.RULES['Gat.a'] // 2 - 150
    cv.gate_contact(pad_x, TRACK['T2'], m1_cap='y')
    if pins:
        # Pins 0.26 um wide or more, so a Via1 lands without a Metal1 patch.
        wide = HALF_CONT + ENDCAP
        a_right = drains[0] - wide - tech.RULES['M1.b']
        cv.pin(a, min(pad_x - HALF_CONT, x0 - 150), TRACK['T1'] - 80, a_right, TRACK['T3'] + 80)
        for x in drains:
            cv.pin(y, x - wide, tech.N_TOP - wn + 70 - ENDCAP, x + wide,
                   tech.P_BOTTOM + wp - 70 + ENDCAP)
    return cols[-1]


def width_for(last_x):
    """Cell width: the last Activ edge plus half of Act.b, rounded up to whole sites."""
    need = last_x + 150 + tech.RULES['Act.b'] // 2
    return -(-need // tech.SITE_WIDTH) * tech.SITE_WIDTH


class Inv(BlatPCell):
    """CMOS inverter; drive = fingers of (wn, wp)."""

    def __init__(self):
        super().__init__()
        self.param('drive', self.TypeString, 'Drive strength (fingers)', default='1')
        self.param('wn', self.TypeString, 'sg13_lv_nmos width per finger', default='0.62u')
        self.param('wp', self.TypeString, 'sg13_lv_pmos width per finger', default='1.00u')

    def check(self):
        return {
            'fingers': params.drive(self.drive),
            'wn': params.length_nm('wn', self.wn, tech.W_MIN, tech.N_MAX_W),
            'wp': params.length_nm('wp', self.wp, tech.W_MIN, tech.P_MAX_W),
        }

    def draw(self, cv, v):
        last = draw_inv(cv, X0, v['fingers'], v['wn'], v['wp'])
        cv.frame(width_for(last))
