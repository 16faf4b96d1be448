"""blat_tgmux2: 2:1 transmission-gate mux, X = S ? A : B (thesis Table 1).

Data path: A and B each pass one complementary TG into node n; two inverters
restore n to X. Select decode is break-before-make, so the two TGs never conduct
together (the thesis's conflict-free rule):

    gAb = NAND(S, gBb)   gA = INV(gAb)      TG_A: nmos gate gA, pmos gate gAb
    gB  = NOR(S, gA)     gBb = INV(gB)      TG_B: nmos gate gB, pmos gate gBb

TG_A turns on only once gBb is high (TG_B's last device off); TG_B turns on only
once gA is low (TG_A's last device off).

Floor plan, left to right (columns 510 nm apart, GatPoly lines run under Metal1):

    gA | INV3(gAb) | NAND(gBb, S) || NOR(S, gA) | INV6(gB) | gBb || B TG_B n TG_A A || INV1 INV2 X

gA reaches TG_A and the NOR on GatPoly line BP under the NMOS row; gAb reaches
TG_A on TP2 above the PMOS row; gBb reaches the NAND and TG_B on TP1 (and P2);
gB reaches TG_B on P1 in the channel; n leaves on Metal1 track L1 to INV1.
"""
from blat import params, tech
from blat.cells.base import BlatPCell
from blat.cells.tg import draw_tg_devices
from blat.draw import SD_TO_GATE, HALF_CONT, TRACK, POLY_LINE

R = tech.RULES
P = SD_TO_GATE                     # 255: diffusion column to gate
GATE_HALF = R['Gat.a'] // 2
PAD = 150                          # half a GatPoly contact pad
W_CTL = tech.W_MIN                 # decode and TG devices: one contact wide
W_INV1 = tech.W_MIN
# Pad centre that abuts a gate on its left (-) or right (+) side without a GatPoly notch.
PAD_BESIDE = PAD - GATE_HALF       # 85


def columns():
    """x of every diffusion column (d*) and gate (c*), nm."""
    x = {}
    x['d0'] = 400                          # gA strip; the BP pad sits left of it
    x['cA'] = x['d0'] + P                  # INV3, gate gAb
    x['d1'] = x['cA'] + P                  # VSS / VDD
    x['cG'] = x['d1'] + P                  # NAND input gBb
    x['d2'] = x['cG'] + P                  # N: x1 (stack), P: gAb
    x['cS1'] = x['d2'] + P                 # NAND input S
    x['d3L'] = x['cS1'] + P                # N: gAb, P: VDD
    x['d3R'] = x['d3L'] + 2 * P            # N: VSS, P: gB   (Activ break between)
    x['cS2'] = x['d3R'] + P                # NOR input S
    x['d4'] = x['cS2'] + P                 # N: gB, P: y1 (stack)
    x['cA2'] = x['d4'] + P                 # NOR input gA
    x['d5'] = x['cA2'] + P                 # VSS / VDD
    x['cB'] = x['d5'] + P                  # INV6, gate gB
    x['d6'] = x['cB'] + P                  # gBb strip
    # gBb pad: Gat.b from the INV6 gate; the B strip keeps M1.b from its Metal1.
    x['pBb'] = x['cB'] + GATE_HALF + R['Gat.b'] + PAD
    # B: a 0.26 um pin strip keeps M1.b from the gBb pad's Metal1.
    x['d7'] = x['pBb'] + 2 * (HALF_CONT + R['M1.c1']) + R['M1.b']
    x['c8'] = x['d7'] + P                  # TG_B
    x['d8'] = x['c8'] + P                  # n
    x['c7'] = x['d8'] + P                  # TG_A
    x['d9'] = x['c7'] + P                  # A
    x['d10'] = x['d9'] + 2 * P             # nb   (Activ break)
    x['c9'] = x['d10'] + P                 # INV1, gate n
    x['d11'] = x['c9'] + P                 # VSS / VDD
    x['c10'] = x['d11'] + P                # INV2, gate nb
    x['d12'] = x['c10'] + P + R['M1.c1']   # X: room for a 0.26 um pin strip
    return x


def draw_tgmux2(cv, wn_out, wp_out):
    x = columns()
    cap = R['Gat.c']
    n_lo, n_hi = tech.N_TOP - W_CTL, tech.N_TOP          # narrow NMOS Activ
    p_lo, p_hi = tech.P_BOTTOM, tech.P_BOTTOM + W_CTL      # narrow PMOS Activ
    gate_n_end = n_lo - cap                                # end caps of narrow devices
    gate_p_end = p_hi + cap
    top = tech.ROW_HEIGHT

    # --- Activ -----------------------------------------------------------
    for a, b in (('d0', 'd3L'), ('d3R', 'd6')):
        cv.n_activ(x[a] - 150, x[b] + 150, W_CTL)
        cv.p_activ(x[a] - 150, x[b] + 150, W_CTL)
    draw_tg_devices(cv, x['d7'], W_CTL, W_CTL)             # TG_B: B | c8 | n
    draw_tg_devices(cv, x['d8'], W_CTL, W_CTL)             # TG_A: n | c7 | A
    cv.n_activ(x['d10'] - 150, x['d11'] + 150, W_INV1)
    cv.p_activ(x['d10'] - 150, x['d11'] + 150, W_INV1)
    # INV2's wider Activ keeps Gat.d from INV1's gate; the shared source column
    # is contacted within INV1's narrow Activ.
    wide_x0 = x['c9'] + GATE_HALF + R['Gat.d']
    cv.n_activ(wide_x0, x['d12'] + 150, wn_out)
    cv.p_activ(wide_x0, x['d12'] + 150, wp_out)

    # --- supplies --------------------------------------------------------
    for d in ('d1', 'd5'):
        cv.sd(x[d], 'n', W_CTL, y_to=0, cap='x')
        cv.sd(x[d], 'p', W_CTL, y_to=top, cap='x')
    cv.sd(x['d3L'], 'p', W_CTL, y_to=top, cap='x')
    cv.sd(x['d3R'], 'n', W_CTL, y_to=0, cap='x')
    cv.sd(x['d11'], 'n', W_INV1, y_to=0)
    cv.sd(x['d11'], 'p', W_INV1, y_to=top)

    # --- gA: INV3 output strip -> pad on BP -> NOR input and TG_A nmos ---
    _, p1 = cv.sd(x['d0'], 'p', W_CTL)
    cv.sd(x['d0'], 'n', W_CTL)
    cv.vwire(x['d0'], TRACK['L1'] - 80, p1)
    pad_bp = x['d0'] - 140
    cv.gate_contact(pad_bp, TRACK['L1'], m1_cap='x')
    cv.poly_line('BP', pad_bp, x['c7'] + GATE_HALF)

    # --- gAb: NAND output (P d2, N d3L) and INV3 input pad on T3 ---------
    cv.gate_contact(x['cA'] + PAD_BESIDE, TRACK['T3'], m1_cap='y')
    cv.sd(x['d2'], 'p', W_CTL, y_to=TRACK['T3'])
    cv.sd(x['d3L'], 'n', W_CTL, y_to=TRACK['T3'])
    cv.hwire(x['cA'] + PAD_BESIDE - HALF_CONT, x['d3L'] + HALF_CONT, TRACK['T3'])

    # --- gB: NOR output (P d3R, N d4) to INV6 input pad on T2 ------------
    cv.sd(x['d3R'], 'p', W_CTL, y_to=TRACK['T2'])
    cv.sd(x['d4'], 'n', W_CTL, y_to=TRACK['T2'])
    cv.gate_contact(x['cB'] - PAD_BESIDE, TRACK['T2'], m1_cap='y')
    cv.hwire(x['d3R'] - HALF_CONT, x['cB'] - PAD_BESIDE + HALF_CONT, TRACK['T2'])

    # --- gBb: INV6 output strip, pad in the gap, P2 to TG_B pmos ---------
    n0, _ = cv.sd(x['d6'], 'n', W_CTL)
    _, p1 = cv.sd(x['d6'], 'p', W_CTL)
    cv.vwire(x['d6'], n0, p1)
    cv.gate_contact(x['pBb'], TRACK['T3'], m1_cap='x')
    cv.hwire(x['d6'], x['pBb'], TRACK['T3'])
    cv.poly_line('P2', x['pBb'] - PAD, x['c8'] + GATE_HALF)

    # --- S: pad on the NAND's S gate, strap to the NOR's S gate ----------
    s_pad = x['cS1'] - PAD_BESIDE
    cv.gate_contact(s_pad, TRACK['T1'], m1_cap='y')
    cv.poly_line('P1', x['cS1'], x['cS2'])
    # S pin runs down over the NAND stack (no contacts there) for area and access.
    cv.pin('S', s_pad - HALF_CONT - 100, TRACK['L1'] - 80, s_pad + HALF_CONT, TRACK['T2'] + 80)

    # --- decode gates ----------------------------------------------------
    cv.gate(x['cA'], gate_n_end, POLY_LINE['TP2'] + GATE_HALF)      # up to TP2
    cv.poly_line('TP2', x['cA'] - GATE_HALF, x['c7'] + GATE_HALF)
    cv.gate(x['cG'], gate_n_end, POLY_LINE['TP1'] + GATE_HALF)      # up to TP1
    cv.poly_line('TP1', x['cG'] - GATE_HALF, x['c8'] + GATE_HALF)
    cv.gate(x['cS1'], gate_n_end, gate_p_end)
    cv.gate(x['cS2'], gate_n_end, gate_p_end)
    cv.gate(x['cA2'], POLY_LINE['BP'] - GATE_HALF, gate_p_end)      # down to BP
    cv.gate(x['cB'], gate_n_end, gate_p_end)
    cv.poly_line('P1', x['cB'], x['c8'] + GATE_HALF)                # gB to TG_B

    # --- TG gates: split, fed by GatPoly lines ---------------------------
    cv.gate(x['c8'], gate_n_end, POLY_LINE['P1'] + GATE_HALF)       # gB from P1
    cv.gate(x['c8'], POLY_LINE['P2'] - GATE_HALF, POLY_LINE['TP1'] + GATE_HALF)  # gBb
    cv.gate(x['c7'], POLY_LINE['BP'] - GATE_HALF, n_hi + cap)       # gA from BP
    cv.gate(x['c7'], p_lo - cap, POLY_LINE['TP2'] + GATE_HALF)      # gAb from TP2

    # --- n: TG output strip down to L1, along to INV1's pad --------------
    cv.vwire(x['d8'], TRACK['L1'] - 80, tech.N_TOP - W_CTL + 70)
    # Pad left of INV1's gate: M1.b from the VSS strip on its right, M1.e from the rail.
    n_pad = x['d11'] - HALF_CONT - R['M1.b'] - R['M1.c1'] - HALF_CONT
    cv.gate_contact(n_pad, TRACK['L1'], m1_cap='x')
    cv.hwire(x['d8'] - HALF_CONT, n_pad + HALF_CONT, TRACK['L1'])
    cv.gate(x['c9'], TRACK['L1'] - PAD, p_hi + cap)

    # --- nb: INV1 output strip to INV2's pad on T2 -----------------------
    n0, _ = cv.sd(x['d10'], 'n', W_INV1)
    _, p1 = cv.sd(x['d10'], 'p', W_INV1)
    cv.vwire(x['d10'], n0, p1)
    nb_pad = x['c10'] - PAD_BESIDE
    cv.gate_contact(nb_pad, TRACK['T2'], m1_cap='y')
    cv.hwire(x['d10'] - HALF_CONT, nb_pad + HALF_CONT, TRACK['T2'])
    cv.gate(x['c10'], tech.N_TOP - wn_out - cap, tech.P_BOTTOM + wp_out + cap)

    # --- X: INV2 output strip --------------------------------------------
    n0, _ = cv.sd(x['d12'], 'n', wn_out)
    _, p1 = cv.sd(x['d12'], 'p', wp_out)
    cv.vwire(x['d12'], n0, p1)

    # --- pins: the TG strips and the output strip ------------------------
    for name, d, wn, wp in (('B', 'd7', W_CTL, W_CTL), ('A', 'd9', W_CTL, W_CTL),
                            ('X', 'd12', wn_out, wp_out)):
        half = HALF_CONT + R['M1.c1']
        cv.pin(name, x[d] - half, tech.N_TOP - wn + 20, x[d] + half, tech.P_BOTTOM + wp - 20)
    return x['d12']


class TgMux2(BlatPCell):
    """2:1 TG mux; drive sets the output inverter (fingers of wn_out/wp_out)."""

    def __init__(self):
        super().__init__()
        self.param('drive', self.TypeString, 'Drive strength', default='1')
        self.param('wn_out', self.TypeString, 'output sg13_lv_nmos width', default='0.55u')
        self.param('wp_out', self.TypeString, 'output sg13_lv_pmos width', default='0.84u')

    def check(self):
        drive = params.drive(self.drive)
        if drive != 1:
            raise params.BadParameter(f'tgmux2 drive={self.drive!r}: only drive 1 is drawn so far')
        return {'wn_out': params.length_nm('wn_out', self.wn_out, tech.W_MIN, tech.N_MAX_W),
                'wp_out': params.length_nm('wp_out', self.wp_out, tech.W_MIN, tech.P_MAX_W)}

    def draw(self, cv, v):
        from blat.cells.inv import width_for
        last = draw_tgmux2(cv, v['wn_out'], v['wp_out'])
        cv.frame(width_for(last))
