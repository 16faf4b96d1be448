"""Complementary transmission gate: sg13_lv_nmos (gate EN) beside sg13_lv_pmos (gate ENB).

As a standalone PCell it sits in a row frame so it can be checked and extracted on its
own (the stated DC test); row cells draw the same device columns with draw_tg_devices.
"""
from blat import tech
from blat.cells.base import OneContactPrimitive
from blat.draw import SD_TO_GATE, HALF_CONT, TRACK

H1 = 2840                     # Metal1 track above a minimum PMOS row


def draw_tg_devices(cv, x_a, wn, wp):
    """Activ, contacts and strips of one TG from diffusion column x_a to x_a + 510.

    Returns (gate_x, x_y). The gates are left for the caller to draw: a row cell
    brings EN and ENB in on GatPoly lines, the standalone cell on pads.
    """
    x_y = x_a + 2 * SD_TO_GATE
    cv.n_activ(x_a - 150, x_y + 150, wn)
    cv.p_activ(x_a - 150, x_y + 150, wp)
    for x in (x_a, x_y):
        n0, _ = cv.sd(x, 'n', wn)
        _, p1 = cv.sd(x, 'p', wp)
        cv.vwire(x, n0, p1)
    return x_a + SD_TO_GATE, x_y


class Tg(OneContactPrimitive):
    """Standalone TG with pins A, Y, EN (NMOS gate, below) and ENB (PMOS gate, above)."""

    def draw(self, cv, v):
        x_a = 400
        gate, x_y = draw_tg_devices(cv, x_a, v['wn'], v['wp'])
        cap = tech.RULES['Gat.c']
        en_y, enb_y = TRACK['L1'], H1
        # NMOS gate runs down to its pad under the NMOS row, PMOS gate up to its pad.
        cv.gate(gate, en_y, tech.N_TOP + cap)
        cv.gate(gate, tech.P_BOTTOM - cap, enb_y)
        cv.gate_contact(gate, en_y, m1_cap='x')
        cv.gate_contact(gate, enb_y, m1_cap='x')
        # Pins run the cell's width under and over the rows (M1.d area, router access).
        cv.pin('EN', x_a - 200, en_y - HALF_CONT, x_y + 200, en_y + HALF_CONT)
        cv.pin('ENB', x_a - 200, enb_y - HALF_CONT, x_y + 200, enb_y + HALF_CONT)
        for name, x in (('A', x_a), ('Y', x_y)):
            cv.pin(name, x - HALF_CONT, tech.N_TOP - v['wn'] + 20, x + HALF_CONT,
                   tech.P_BOTTOM + v['wp'] - 20)
        cv.frame(3 * tech.SITE_WIDTH)
