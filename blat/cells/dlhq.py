"""blat_dlhq: transparent-high D latch with a differential NMOS write (views/cdl/blat.cdl).

    Db = !D (INV0)   GATE=1: MN1 joins D to M, MN2 joins Db to Mb
    keeper INV3 (M = !Mb) / INV4 (Mb = !M)   Q = !Mb (INV5, `drive` fingers)

GATE drives only the two write NMOS. The NMOS row is one diffusion, left to right:

    d0 D |MN1 GATE| d1 M |MN3 Mb| d2 VSS |MN4 M| d3 Mb |MN2 GATE| d4 Db ~~ |MN0 D| d5 VSS |MN5 Mb| d6 Q ...
    PMOS:      d1 M |MP3 Mb| d2 VDD |MP4 M| d3 Mb          d4 Db ~~ |MP0 D| d5 VDD |MP5 Mb| d6 Q ...

The shared gates of the keeper are cross-coupled in the channel: M from the d1 strip
on track T1 to a pad on MN4/MP4, Mb from the d3 strip on a track just under T3 to a
pad on MN3/MP3. Mb reaches INV5 on poly line T2 under the Db strip, then on Metal1 over
the INV0 gate: the Db drain (~~) is stretched to make room for that pad.
GATE: the two NMOS-only gates joined on GatPoly line BP under the NMOS row, one pad.
D: the d0 strip rises beside the rows to a pad on GatPoly line TP1 above the PMOS
row, which runs to the INV0 gate. The keeper PMOS MP4 meets Mb through the one
contact at (d3, PMOS row): signoff.damage.keeper_cut removes it.
"""
from blat import params, tech
from blat.cells.base import BlatPCell
from blat.cells.inv import width_for
from blat.draw import SD_TO_GATE, HALF_CONT, TRACK, POLY_LINE

R = tech.RULES
P = SD_TO_GATE                     # 255: diffusion column to gate
GATE_HALF = R['Gat.a'] // 2
PAD = 150                          # half a GatPoly contact pad
PAD_BESIDE = PAD - GATE_HALF       # 85: pad centre that abuts a gate without a notch
STRIP = HALF_CONT                  # half a Metal1 strip over a contact column (cap 'y')
WIDE = HALF_CONT + R['M1.c1']      # half a 0.26 um pin strip or a cap 'x' contact
W = tech.W_MIN                     # every device but INV5: 0.30u
WN_OUT, WP_OUT = 620, 1000         # INV5 per finger: 0.62u / 1.00u
MB_PAD_Y = TRACK['T3'] - 20        # Mb pad on MN3/MP3: cap 'y' metal 190 under the PMOS contacts
GATE_PIN_Y = (400, 690)            # GATE pin: M1.b over the rail (run < 1 um), under the NMOS contacts
GATE_PAD_Y = sum(GATE_PIN_Y) // 2
D_PAD_Y = POLY_LINE['TP1']

# The contact that joins the keeper PMOS MP4's drain to Mb: (column, row).
KEEPER_DRAIN = ('d3', 'p')


def columns(fingers=1):
    """x of every diffusion column (d*), gate (g*) and pad (p*), nm."""
    x = {'d0': 400}
    for k in range(1, 5):
        x[f'g{k}'] = x[f'd{k - 1}'] + P
        x[f'd{k}'] = x[f'g{k}'] + P
    # Mb pad right of the Db strip (M1.b), then Gat.b to the INV0 gate.
    x['pMb'] = x['d4'] + STRIP + R['M1.b'] + STRIP
    x['g5'] = x['pMb'] + PAD + R['Gat.b'] + GATE_HALF
    x['d5'] = x['g5'] + P
    for k in range(fingers):                       # INV5: d5, g6, d6, g7, d7 ...
        x[f'g{6 + k}'] = x[f'd{5 + k}'] + P
        x[f'd{6 + k}'] = x[f'g{6 + k}'] + P
    return x


def _strip(cv, x, n_cap='y'):
    """Contacts of a column in both rows joined by a Metal1 strip through the channel."""
    n0, _ = cv.sd(x, 'n', W, cap=n_cap)
    _, p1 = cv.sd(x, 'p', W)
    cv.vwire(x, n0, p1)


def _pad(cv, x, y):
    """GatPoly pad with its contact; the caller draws the Metal1 over it."""
    cv.poly(x - PAD, y - PAD, x + PAD, y + PAD)
    cv.cont(x, y)


def draw_dlhq(cv, fingers):
    x = columns(fingers)
    cap = R['Gat.c']
    top = tech.ROW_HEIGHT
    last = x[f'd{5 + fingers}']
    n_end = tech.N_TOP - W - cap                     # end caps of the 0.30u devices
    p_end = tech.P_BOTTOM + W + cap

    # --- Activ: one NMOS diffusion; PMOS d1..d3 and d4..; INV5 wide past the INV0 gate
    wide_x0 = x['g5'] + GATE_HALF + R['Gat.d']
    cv.n_activ(x['d0'] - 150, last + 150, W)
    cv.n_activ(wide_x0, last + 150, WN_OUT)
    cv.p_activ(x['d1'] - 150, x['d3'] + 150, W)
    cv.p_activ(x['d4'] - 150, last + 150, W)
    cv.p_activ(wide_x0, last + 150, WP_OUT)

    # --- supplies: d2 (MN3/MN4, MP3/MP4), d5 (MN0/MN5, MP0/MP5) and INV5's other sources
    sources = ['d2'] + [f'd{5 + k}' for k in range(0, fingers + 1, 2)]
    for d in sources:
        cv.sd(x[d], 'n', W, y_to=0, cap='x')
        cv.sd(x[d], 'p', W, y_to=top, cap='x')

    # --- GATE: MN1 and MN2 only, joined on BP under the NMOS row; one pad under d1
    cv.gate(x['g1'], POLY_LINE['BP'] - GATE_HALF, tech.N_TOP + cap)
    cv.gate(x['g4'], POLY_LINE['BP'] - GATE_HALF, tech.N_TOP + cap)
    cv.poly_line('BP', x['g1'] - GATE_HALF, x['g4'] + GATE_HALF)
    # Pad left of d1: Gat.b from MN3's end cap, merged with MN1's gate.
    gate_pad = x['g2'] - GATE_HALF - R['Gat.b'] - PAD
    _pad(cv, gate_pad, GATE_PAD_Y)
    cv.poly(gate_pad - PAD, POLY_LINE['BP'] - GATE_HALF, gate_pad + PAD, GATE_PAD_Y)
    half = 180                                       # 0.36 x 0.29 um: a Via1 lands, M1.d area
    cv.pin('GATE', gate_pad - half, GATE_PIN_Y[0], gate_pad + half, GATE_PIN_Y[1])

    # --- D: d0 strip up past the PMOS row to a pad on TP1, TP1 over to the INV0 gate
    cv.sd(x['d0'], 'n', W, cap='x')
    _pad(cv, x['d0'], D_PAD_Y)
    d_bottom = tech.N_TOP - W + R['Cnt.c']
    cv.pin('D', x['d0'] - WIDE, d_bottom, x['d0'] + WIDE, D_PAD_Y + HALF_CONT + R['M1.c1'])
    cv.poly_line('TP1', x['d0'], x['g5'] + GATE_HALF)
    cv.gate(x['g5'], n_end, POLY_LINE['TP1'] + GATE_HALF)

    # --- M: d1 strip, track T1 to a pad left of MN4/MP4
    _strip(cv, x['d1'], n_cap='x')
    m_pad = x['g3'] - PAD_BESIDE
    _pad(cv, m_pad, TRACK['T1'])
    cv.hwire(x['d1'] - STRIP, m_pad + STRIP, TRACK['T1'])
    cv.m1(m_pad - STRIP, TRACK['T1'] - STRIP - R['M1.c1'], m_pad + STRIP,
          TRACK['T1'] + STRIP + R['M1.c1'])
    cv.gate(x['g3'], n_end, p_end)

    # --- Mb: d3 strip; under T3 to a pad right of MN3/MP3 ...
    _strip(cv, x['d3'])
    mb_pad = x['g2'] + PAD_BESIDE
    _pad(cv, mb_pad, MB_PAD_Y)
    cv.hwire(mb_pad - STRIP, x['d3'] + STRIP, MB_PAD_Y)
    cv.m1(mb_pad - STRIP, MB_PAD_Y - STRIP - R['M1.c1'], mb_pad + STRIP,
          MB_PAD_Y + STRIP + R['M1.c1'])
    cv.gate(x['g2'], n_end, p_end)
    # ... and on T2: a pad on the d3 strip (Gat.b right of MN4), GatPoly under the Db
    # strip to the pad in the stretched Db drain, Metal1 over MN0 to a pad left of MN5.
    t2 = TRACK['T2']
    mb_start = x['g3'] + GATE_HALF + R['Gat.b'] + PAD
    _pad(cv, mb_start, t2)
    cv.m1(mb_start - STRIP, t2 - STRIP - R['M1.c1'], mb_start + STRIP, t2 + STRIP + R['M1.c1'])
    cv.poly(mb_start, t2 - GATE_HALF, x['pMb'], t2 + GATE_HALF)
    _pad(cv, x['pMb'], t2)
    out_pad = x['g6'] - PAD_BESIDE
    _pad(cv, out_pad, t2)
    cv.hwire(x['pMb'] - STRIP, out_pad + STRIP, t2)
    for px in (x['pMb'], out_pad):
        cv.m1(px - STRIP, t2 - STRIP - R['M1.c1'], px + STRIP, t2 + STRIP + R['M1.c1'])

    # --- Db: d4 strip (MN0, MN2, MP0 drains)
    _strip(cv, x['d4'])

    # --- INV5: gates from Mb, strapped on P1; drains Q joined on T3
    gates = [x[f'g{6 + k}'] for k in range(fingers)]
    for g in gates:
        cv.gate(g, tech.N_TOP - WN_OUT - cap, tech.P_BOTTOM + WP_OUT + cap)
    if fingers > 1:
        cv.poly_line('P1', gates[0], gates[-1])
    drains = [x[f'd{6 + k}'] for k in range(0, fingers, 2)]
    for d in drains:
        n0, _ = cv.sd(d, 'n', WN_OUT)
        _, p1 = cv.sd(d, 'p', WP_OUT)
        cv.vwire(d, n0, p1)
    if len(drains) > 1:
        cv.hwire(drains[0] - STRIP, drains[-1] + STRIP, TRACK['T3'])
    q_y0 = tech.N_TOP - WN_OUT + 70 - R['M1.c1']
    q_y1 = tech.P_BOTTOM + WP_OUT - 70 + R['M1.c1']
    for i, d in enumerate(drains):
        # The first Q strip keeps M1.b from the Mb pad on its left: it widens to the right.
        left = d - STRIP if i == 0 else d - WIDE
        cv.pin('Q', left, q_y0, d + WIDE + (R['M1.c1'] if i == 0 else 0), q_y1)
    return last


class Dlhq(BlatPCell):
    """Transparent-high D latch; drive = fingers of the output inverter INV5 (0.62u/1.00u)."""

    def __init__(self):
        super().__init__()
        self.param('drive', self.TypeString, 'Drive strength (fingers of the output inverter)',
                   default='1')

    def check(self):
        return {'fingers': params.drive(self.drive)}

    def draw(self, cv, v):
        last = draw_dlhq(cv, v['fingers'])
        cv.frame(width_for(last))
