"""Clocked (C2MOS, tristate) inverter: Y = !A while EN = 1 / ENB = 0, Y floats otherwise.

Stacks, clocked devices next to Y (so a switching A sees no Y charge sharing):
    VDD - sg13_lv_pmos(A) - x1 - sg13_lv_pmos(ENB) - Y
    VSS - sg13_lv_nmos(A) - x2 - sg13_lv_nmos(EN)  - Y
Columns: supply | gate A | x (uncontacted) | clocked gate | Y. As a standalone PCell
it sits in a row frame (its own DRC, LVS and DC test); row cells draw the same columns
with draw_cinv_devices and bring A, EN and ENB in their own way.
"""
from blat import tech
from blat.cells.base import OneContactPrimitive
from blat.draw import SD_TO_GATE, GATE_TO_GATE, HALF_CONT, ENDCAP, TRACK

H1 = 2840                     # Metal1 track above a minimum PMOS row (as blat_tg)
X0 = 310                      # supply column: the 3-site cell centred on its Activ


def draw_cinv_devices(cv, x0, wn, wp):
    """Activ, supply and Y contacts of one clocked inverter from supply column x0.

    The supply columns run to the rails; Y gets a Metal1 strip from the NMOS to the
    PMOS contacts. Returns (gate_a_x, gate_clk_x, x_y); the caller draws the gates.
    """
    gate_a = x0 + SD_TO_GATE
    gate_clk = gate_a + GATE_TO_GATE
    x_y = gate_clk + SD_TO_GATE
    cv.n_activ(x0 - 150, x_y + 150, wn)
    cv.p_activ(x0 - 150, x_y + 150, wp)
    cv.sd(x0, 'n', wn, y_to=0)
    cv.sd(x0, 'p', wp, y_to=tech.ROW_HEIGHT)
    n0, _ = cv.sd(x_y, 'n', wn)
    _, p1 = cv.sd(x_y, 'p', wp)
    cv.vwire(x_y, n0, p1)
    return gate_a, gate_clk, x_y


class Cinv(OneContactPrimitive):
    """Standalone clocked inverter, pins A (pad in the channel), Y, EN (below the
    NMOS row) and ENB (above the PMOS row)."""

    def draw(self, cv, v):
        wn, wp = v['wn'], v['wp']
        gate_a, gate_clk, x_y = draw_cinv_devices(cv, X0, wn, wp)
        cap = tech.RULES['Gat.c']
        # A: one strip over both rows, its pad in the channel abutting it on the left.
        cv.gate(gate_a, tech.N_TOP - wn - cap, tech.P_BOTTOM + wp + cap)
        pad_a = gate_a - tech.RULES['Gat.a'] // 2 - 150
        cv.gate_contact(pad_a, TRACK['T2'], m1_cap='y')
        # Clocked gate split: EN down to its pad under the NMOS row, ENB up to its pad.
        en_y, enb_y = TRACK['L1'], H1
        cv.gate(gate_clk, en_y, tech.N_TOP + cap)
        cv.gate(gate_clk, tech.P_BOTTOM - cap, enb_y)
        # Their pads sit right of the strip (flush with its left edge): Gat.b from gate A's end caps.
        pad_dx = 150 - tech.RULES['Gat.a'] // 2
        cv.gate_contact(gate_clk, en_y, pad_dx=pad_dx, m1_cap='x')
        cv.gate_contact(gate_clk, enb_y, pad_dx=pad_dx, m1_cap='x')
        wide = HALF_CONT + ENDCAP          # 0.26 um pin strips: a Via1 lands without a patch
        # EN/ENB pins run from M1.b past the supply strip to the right of Y.
        pin_x0 = X0 + HALF_CONT + tech.RULES['M1.b']
        cv.pin('EN', pin_x0, en_y - HALF_CONT, x_y + wide, en_y + HALF_CONT)
        cv.pin('ENB', pin_x0, enb_y - HALF_CONT, x_y + wide, enb_y + HALF_CONT)
        cv.pin('A', pad_a - HALF_CONT - 100, TRACK['T1'] - 80, x_y - wide - tech.RULES['M1.b'],
               TRACK['T3'] + 80)
        cv.pin('Y', x_y - wide, tech.N_TOP - wn + 70 - ENDCAP, x_y + wide,
               tech.P_BOTTOM + wp - 70 + ENDCAP)
        cv.frame(3 * tech.SITE_WIDTH)
