"""Each kind of Liberty entry of views/lib/blat_typ_1p20V_25C.lib, re-measured by a hand-written
ngspice bench (tests/cases/lib_*.sp) on this session's extracted netlist.

The benches share nothing with the characterizer (char/) but ngspice, the kit models and the
definitions written in the library header; their header comments say what each measures and
how. This test fills in their two placeholders (@NETLIST@, @PORTS@), runs them (char.spice
only copies the kit's .spiceinit and reads `name = value` lines) and compares.

Tolerances, per entry type, relative to the bench. The benches agree with the committed
library to 0.14 % or better (0.84 % for S fall_capacitance, see below); each tolerance leaves
room for that and must stay below the distance to every wrong value the test names: a
factor of 2 (100 %), the other edge (rise for fall), the other sense or state (a swapped
unate sense / `when`), min for max. Those distances are asserted too, from the committed
library itself, so a test point that could no longer tell them apart fails.
"""
import functools
from pathlib import Path

import pytest

from char import spice
from signoff import liberty, pex

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / 'views' / 'lib' / 'blat_typ_1p20V_25C.lib'
CASES = REPO / 'tests' / 'cases'
MUX, INV = 'blat_tgmux2_1', 'blat_inv_1'
VDD = 1.2

TOLERANCE = {
    # Delays: bench vs library <= 0.14 %. Nearest wrong values at the chosen points: the
    # other sense (min for max, or a swapped sense of the `when` groups) 6.9 .. 13.9 %,
    # the other edge 7.6 % (rise) and 9.2 % (fall).
    'cell_rise': 0.02, 'cell_fall': 0.02,
    # Transitions: bench vs library <= 0.02 %. The other edge at this point: 17 % / 21 %.
    'rise_transition': 0.02, 'fall_transition': 0.02,
    # Internal energy: bench vs library <= 0.02 %. The other edge 11.5 % / 12.1 %, the other
    # `when` state 7.8 %, forgetting to take Cload*VDD off 4.6 %.
    'rise_power': 0.02, 'fall_power': 0.02,
    # Pin capacitance is the heaviest input state's mean; the committed S ranges span
    # 1.1 % (rise) and 1.9 % (fall) and the bench sits 0.1 % / 0.84 % from the means (1.8 %
    # above the S fall range's low end). Rise and fall are the same charge either way
    # (charge conservation: bench 0.4 % apart), so a swap is neither visible nor harmful;
    # x2 is, and so is min for max of a range (A: 0.00081 vs 0.00387, 79 %).
    'rise_capacitance': 0.02, 'fall_capacitance': 0.02,
    # Leakage: bench vs library < 0.001 %. Nearest other input state 3.9 %; VDD alone
    # (input gate leakage left out) 19 %.
    'leakage': 0.01,
}


# ---------------------------------------------------------------- running the benches

@pytest.fixture(scope='module')
def lib():
    return liberty.read(LIB)


@pytest.fixture(scope='module')
def bench(extracted, run_root):
    """bench(name, cell) -> {measurement: value} of tests/cases/<name>.sp on the extracted cell."""
    folder = run_root / 'liberty_independent'

    @functools.lru_cache(maxsize=None)
    def run(name, cell=MUX):
        text = (CASES / f'{name}.sp').read_text()
        assert '@NETLIST@' in text and '@PORTS@' in text, f'{name}.sp lacks a placeholder'
        netlist = Path(extracted[cell])
        deck = text.replace('@NETLIST@', str(netlist)).replace(
            '@PORTS@', ' '.join(pex.ports(netlist, cell)))
        names = [line.split()[2] for line in deck.splitlines() if line.startswith('.meas')]
        names += [line.split()[1] for line in deck.splitlines() if line.startswith('print ')]
        return spice.run(deck, name, folder, expect=names)
    return run


def close(measured, committed, tol, what):
    """The committed value lies within tol of the bench's."""
    off = (committed - measured) / measured
    assert abs(off) <= tol, (f'{what}: library {committed:.6g}, bench {measured:.6g} '
                             f'({off:+.2%}; tolerance {tol:.0%})')
    return off


def distinct(measured, wrong, tol, what):
    """A wrong value (the other edge, sense, ...) lies outside tol of the bench's: the test
    point can tell it apart."""
    off = (wrong - measured) / measured
    assert abs(off) > tol, (f'the test point cannot tell {what} apart: {wrong:.6g} is within '
                            f'{tol:.0%} of the bench {measured:.6g} ({off:+.2%})')
    return off


def check(measured, committed, kind, what, wrongs):
    tol = TOLERANCE[kind]
    close(measured, committed, tol, what)
    for label, wrong in {**wrongs, 'x2': committed * 2, '/2': committed / 2}.items():
        distinct(measured, wrong, tol, f'{what} from {label}')


def value(lib, group, name, point):
    """Table value name[i][j] of a timing/internal_power group."""
    i, j = point
    return liberty.table(lib, group, name).values[i][j]


def settled(values, names, level, what):
    for n in names:
        assert abs(values[n] - level) < 0.01 * VDD, f'{what}: {n} = {values[n]:.4g} V, expected {level} V'


# ---------------------------------------------------------------- delays: S -> X, non_unate

def _s_arcs(lib):
    c = liberty.cell(lib, MUX)
    return (liberty.timing(c, 'X', 'S'), liberty.timing(c, 'X', 'S', 'A&!B'),
            liberty.timing(c, 'X', 'S', '!A&B'))


def _check_s_delay(lib, bench, table, x_before, x_after, point):
    """S->X `table` (cell_rise / cell_fall) against its bench lib_<table>: the unconditional
    (worst) arc is the slower sense, each `when` arc its own sense."""
    other = {'cell_rise': 'cell_fall', 'cell_fall': 'cell_rise'}[table]
    r = bench(f'lib_{table}')
    settled(r, ['xp_0', 'xn_0'], x_before, 'X before the edge')
    settled(r, ['xp_1', 'xn_1'], x_after, 'X after the edge')
    worst, pos, neg = _s_arcs(lib)
    d_pos, d_neg = r['d_pos'] * 1e9, r['d_neg'] * 1e9
    check(max(d_pos, d_neg), value(lib, worst, table, point), table, f'S->X {table} (max)',
          {'min of the senses': min(d_pos, d_neg), other: value(lib, worst, other, point)})
    # The conditional tables: each sense on its own (a swapped sense swaps these two).
    check(d_pos, value(lib, pos, table, point), table, f'S->X {table} when A&!B',
          {'the other sense': value(lib, neg, table, point)})
    check(d_neg, value(lib, neg, table, point), table, f'S->X {table} when !A&B',
          {'the other sense': value(lib, pos, table, point)})


def test_cell_rise(lib, bench):
    _check_s_delay(lib, bench, 'cell_rise', 0, VDD, (1, 2))       # 0.0966 ns, 0.0648 pF


def test_cell_fall(lib, bench):
    _check_s_delay(lib, bench, 'cell_fall', VDD, 0, (3, 3))       # 1.263 ns, 0.18 pF


# ---------------------------------------------------------------- transitions: A -> X

def test_rise_transition(lib, bench):
    r = bench('lib_rise_transition')
    settled(r, ['x_0'], 0, 'X before')
    settled(r, ['x_1'], VDD, 'X after')
    arc, point = liberty.timing(liberty.cell(lib, MUX), 'X', 'A'), (2, 1)   # 0.3294 ns, 0.0234 pF
    check(r['t_rise'] * 1e9, value(lib, arc, 'rise_transition', point), 'rise_transition',
          'A->X rise_transition', {'fall_transition': value(lib, arc, 'fall_transition', point)})


def test_fall_transition(lib, bench):
    r = bench('lib_fall_transition')
    settled(r, ['x_0'], VDD, 'X before')
    settled(r, ['x_1'], 0, 'X after')
    arc, point = liberty.timing(liberty.cell(lib, MUX), 'X', 'A'), (2, 1)
    check(r['t_fall'] * 1e9, value(lib, arc, 'fall_transition', point), 'fall_transition',
          'A->X fall_transition', {'rise_transition': value(lib, arc, 'rise_transition', point)})


# ---------------------------------------------------------------- internal power

WINDOW = 2e-9          # s: the power benches integrate over 0.1 .. 2.1 ns
LOAD = 1e-15           # F: index_2 = 0.001 pF


def _energies(r, rising_output):
    """Internal energy (pJ) by the library's definition and by charge conservation."""
    def delivered(q, i):                    # charge a source delivers, less its static share
        return -(r[q] - r[i] * WINDOW)
    q_dd = delivered('qdd', 'idd_q')
    q_ss = -delivered('qss', 'iss_q')       # returned into VSS
    q_in = sum(delivered(f'q{p}', f'i{p}_q') for p in ('a', 'b', 's'))
    by_definition = VDD / 2 * (q_dd + q_ss - LOAD * VDD)
    by_conservation = VDD * q_dd + VDD / 2 * q_in - (LOAD * VDD ** 2 if rising_output else 0.0)
    return by_definition * 1e12, by_conservation * 1e12


def test_rise_power(lib, bench):
    r = bench('lib_rise_power')
    settled(r, ['x_0'], 0, 'X before')
    settled(r, ['x_1'], VDD, 'X after')
    c = liberty.cell(lib, MUX)
    group = liberty.internal_power(c, 'X', 'S', 'A&!B')
    other = liberty.internal_power(c, 'X', 'S', '!A&B')
    point = (1, 0)                                  # 0.0966 ns, 0.001 pF
    e_def, e_kcl = _energies(r, True)
    # Both accounts of the same charges must agree (else a source was missed).
    close(e_def, e_kcl, 0.005, 'energy by definition vs by charge conservation')
    check(e_def, value(lib, group, 'rise_power', point), 'rise_power',
          'S->X rise_power when A&!B',
          {'fall_power': value(lib, group, 'fall_power', point),
           'the other when (!A&B)': value(lib, other, 'rise_power', point),
           'Cload*VDD^2 not taken off': e_def + LOAD * VDD ** 2 * 1e12 / 2})


def test_fall_power(lib, bench):
    r = bench('lib_fall_power')
    settled(r, ['x_0'], VDD, 'X before')
    settled(r, ['x_1'], 0, 'X after')
    group = liberty.internal_power(liberty.cell(lib, MUX), 'X', 'A')
    point = (1, 0)
    e_def, e_kcl = _energies(r, False)
    close(e_def, e_kcl, 0.005, 'energy by definition vs by charge conservation')
    check(e_def, value(lib, group, 'fall_power', point), 'fall_power', 'A->X fall_power',
          {'rise_power': value(lib, group, 'rise_power', point)})


# ---------------------------------------------------------------- pin capacitance

CAP_WINDOW = 3e-9


def _caps(r, rising):
    sign = -1 if rising else 1              # a rising input's source delivers: q < 0
    return {n: sign * (r[f'q_{n}'] - r[f'i_{n}'] * CAP_WINDOW) / VDD * 1e12
            for n in ('s10', 's01', 's00', 'asel', 'adsel')}


def _check_caps(lib, bench, edge):
    r = bench(f'lib_{edge}_capacitance')
    caps = _caps(r, edge == 'rise')
    kind, tol = f'{edge}_capacitance', TOLERANCE[f'{edge}_capacitance']
    c = liberty.cell(lib, MUX)
    s_pin, a_pin = liberty.pin(c, 'S'), liberty.pin(c, 'A')
    s_low, s_high = liberty.flat_numbers(s_pin.attribute(f'{kind}_range'))
    a_low, a_high = liberty.flat_numbers(a_pin.attribute(f'{kind}_range'))
    # S: the same charge in every state of A, B (its load is the select logic only).
    s_states = [caps['s10'], caps['s01'], caps['s00']]
    assert max(s_states) - min(s_states) < 0.001 * max(s_states), s_states
    s_cap = sum(s_states) / 3
    check(s_cap, float(s_pin.attr(kind)), kind, f'S {kind}', {})
    for end in (s_low, s_high):
        close(s_cap, end, tol, f'S {kind}_range end')
    # A: selected it drives the mux's inner node (range max), deselected only the off TG (min).
    assert caps['asel'] > 3 * caps['adsel'], caps
    check(caps['asel'], a_high, kind, f'A {kind}_range max (A selected)',
          {'the range min': a_low})
    check(caps['adsel'], a_low, kind, f'A {kind}_range min (A not selected)',
          {'the range max': a_high})
    # The library's A value is its heaviest state: A selected.
    check(caps['asel'], float(a_pin.attr(kind)), kind, f'A {kind} (A selected)',
          {'the deselected state': caps['adsel']})
    return caps


def test_rise_capacitance(lib, bench):
    _check_caps(lib, bench, 'rise')


def test_fall_capacitance(lib, bench):
    caps = _check_caps(lib, bench, 'fall')
    rise = _caps(bench('lib_rise_capacitance'), True)
    # capacitance = the mean of rise and fall; rise and fall are one charge each way.
    s = liberty.pin(liberty.cell(lib, MUX), 'S')
    s_mean = sum(rise[n] + caps[n] for n in ('s10', 's01', 's00')) / 6
    close(s_mean, float(s.attr('capacitance')), TOLERANCE['fall_capacitance'], 'S capacitance')
    close(float(s.attr('rise_capacitance')), float(s.attr('fall_capacitance')),
          TOLERANCE['fall_capacitance'], 'S rise vs fall capacitance in the library')


# ---------------------------------------------------------------- leakage

def test_leakage(lib, bench):
    r = bench('lib_leakage')
    settled(r, ['x_level'], 0, 'X with A=0 selected')
    # Charge conservation at DC: the five source currents sum to zero.
    total = r['i_vdd'] + r['i_vss'] + r['i_a'] + r['i_b'] + r['i_s']
    assert abs(total) < 1e-3 * abs(r['i_vdd']), total
    power = -VDD * (r['i_vdd'] + r['i_b'] + r['i_s']) * 1e12       # pW
    c = liberty.cell(lib, MUX)
    others = {g.attr('when'): float(g.attr('value')) for g in c.children('leakage_power')
              if g.attr('when') != '!A&B&S'}
    assert len(others) == 7
    check(power, liberty.leakage(c, '!A&B&S'), 'leakage', 'leakage_power when !A&B&S',
          {f'when {w}': v for w, v in others.items()} |
          {'VDD only (input gate leakage left out)': -VDD * r['i_vdd'] * 1e12})


# ---------------------------------------------------------------- timing_sense

def _sense(pairs):
    """Liberty timing_sense from (output with input 0, output with input 1) per side state."""
    moves = {('positive' if hi > lo else 'negative') for lo, hi in pairs if lo != hi}
    return {frozenset({'positive'}): 'positive_unate', frozenset({'negative'}): 'negative_unate',
            frozenset({'positive', 'negative'}): 'non_unate'}.get(frozenset(moves))


def test_timing_sense_mux(lib, bench):
    r = bench('lib_timing_sense')
    levels = {}
    for key, v in r.items():
        if key.startswith('x_'):
            assert min(abs(v), abs(v - VDD)) < 0.01 * VDD, f'{key} = {v} V is no logic level'
            levels[tuple(int(b) for b in key[2:])] = int(v > VDD / 2)
    assert len(levels) == 8
    order = ('A', 'B', 'S')
    found = {}
    for k, pin_name in enumerate(order):
        pairs = {}
        for state, out in levels.items():
            side = tuple(b for n, b in enumerate(state) if n != k)
            pairs.setdefault(side, [None, None])[state[k]] = out
        found[(pin_name, None)] = _sense(pairs.values())
        for side, pair in pairs.items():
            names = [p for p in order if p != pin_name]
            when = '&'.join(n if b else f'!{n}' for n, b in zip(names, side))
            found[(pin_name, when)] = _sense([pair])
    checked = 0
    for t in liberty.pin(liberty.cell(lib, MUX), 'X').children('timing'):
        key = (t.attr('related_pin'), t.attr('when'))
        assert key in found, f'timing group {t.label()} has a `when` the bench does not cover'
        assert t.attr('timing_sense') == found[key], \
            f'{t.label()}: library {t.attr("timing_sense")}, bench {found[key]}'
        checked += 1
    assert checked == 5                 # A, B, S, S when A&!B, S when !A&B
    assert found[('A', None)] == 'positive_unate' and found[('S', None)] == 'non_unate'


def test_timing_sense_inv(lib, bench):
    r = bench('lib_timing_sense_inv', INV)
    for n in ('y_0', 'y_1'):
        assert min(abs(r[n]), abs(r[n] - VDD)) < 0.01 * VDD, f'{n} = {r[n]} V is no logic level'
    sense = _sense([(int(r['y_0'] > VDD / 2), int(r['y_1'] > VDD / 2))])
    (t,) = liberty.pin(liberty.cell(lib, INV), 'Y').children('timing')
    assert t.attr('timing_sense') == sense == 'negative_unate', (t.attr('timing_sense'), sense)
