"""Tests of the Liberty characterizer (char/): logic, netlist reading, writer, and a small run.

The simulation test characterizes the kit's sg13g2_inv_1 (schematic CDL) at 2 slews x 2 loads.
Its reference numbers are what a 5x5 run of this characterizer gave at typ (ngspice 45, kit
models); the step-size study behind bench.plan() puts numerical error below 1 %, so a band of
+-5 % catches a wrong threshold, edge, unit or sign (each of those moves a number by far more)
without tripping on solver noise. Each reference is also within 0.79..1.06x of the kit's own
Liberty (made from extracted layout, so somewhat slower than the schematic).
"""
import re
import shutil

import pytest

from blat import kit
from char import characterize, liberty, logic, netlist
from char.characterize import CellSpec

MUX = '(A&S)|(B&!S)'


# ---------------------------------------------------------------- logic

def test_mux_senses_and_sensitizing_states():
    inputs = ['A', 'B', 'S']
    a = logic.sensitizations(MUX, inputs, 'A')
    b = logic.sensitizations(MUX, inputs, 'B')
    s = logic.sensitizations(MUX, inputs, 'S')
    assert logic.timing_sense(a) == 'positive_unate'
    assert logic.timing_sense(b) == 'positive_unate'
    assert logic.timing_sense(s) == 'non_unate'
    # A matters only when S=1, B only when S=0 (the other data input is free).
    assert a == {'positive': [{'B': 0, 'S': 1}, {'B': 1, 'S': 1}], 'negative': []}
    assert b == {'positive': [{'A': 0, 'S': 0}, {'A': 1, 'S': 0}], 'negative': []}
    # S follows when A=1,B=0 and inverts when A=0,B=1; with A=B it does nothing.
    assert s == {'positive': [{'A': 1, 'B': 0}], 'negative': [{'A': 0, 'B': 1}]}
    assert logic.when({'A': 1, 'B': 0}, inputs) == 'A&!B'
    assert logic.sdf_cond({'A': 1, 'B': 0}, inputs) == "A == 1'b1 && B == 1'b0"


def test_function_syntaxes_agree_and_bad_input_is_refused():
    kit_style = logic.parse("(!S*A)+(S'*B)'")       # postfix ' and * + forms
    ours = logic.parse('(!S&A)|!(!S&B)')
    for st in logic.states(['A', 'B', 'S']):
        assert logic.evaluate(kit_style, st) == logic.evaluate(ours, st)
    assert logic.timing_sense(logic.sensitizations('!A', ['A'], 'A')) == 'negative_unate'
    assert logic.timing_sense(logic.sensitizations('A^B', ['A', 'B'], 'A')) == 'non_unate'
    assert logic.timing_sense(logic.sensitizations('A', ['A', 'B'], 'B')) is None
    # Liberty precedence: XOR binds tighter than AND, AND tighter than OR.
    for st in logic.states(['A', 'B', 'C']):
        assert logic.evaluate(logic.parse('A&B^C'), st) == logic.evaluate(logic.parse('A&(B^C)'), st)
        assert logic.evaluate(logic.parse('A^B|C'), st) == logic.evaluate(logic.parse('(A^B)|C'), st)
    assert any(logic.evaluate(logic.parse('A&B^C'), st) != logic.evaluate(logic.parse('(A&B)^C'), st)
               for st in logic.states(['A', 'B', 'C']))
    with pytest.raises(logic.FunctionError):
        logic.parse('A & (B')
    with pytest.raises(logic.FunctionError):
        logic.sensitizations('A & C', ['A', 'B'], 'A')


def test_plan_for_mux_cell():
    spec = CellSpec('m', {'A': 'input', 'B': 'input', 'S': 'input', 'X': 'output'},
                    {'X': MUX}, 'm', 1.0)
    arcs = characterize.plan_arcs(spec)
    assert [(o, p, s, [x for x, _ in ch]) for o, p, s, ch in arcs] == [
        ('X', 'A', 'positive_unate', ['positive']),
        ('X', 'B', 'positive_unate', ['positive']),
        ('X', 'S', 'non_unate', ['positive', 'negative'])]
    passive = characterize.plan_passive(spec)
    assert ('S', {'A': 0, 'B': 0}) in passive and ('S', {'A': 1, 'B': 1}) in passive
    assert ('A', {'B': 0, 'S': 0}) in passive
    assert len(passive) == 6


# ---------------------------------------------------------------- netlist

def test_netlist_ports_by_name_and_cdl_devices(tmp_path):
    f = tmp_path / 'x.spice'
    f.write_text('* extracted, port order differs from the CDL\n'
                 '.SUBCKT myinv VSS A VDD Y\n'
                 'MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n'
                 '+ ng=1\n'
                 'MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1\n'
                 'C1 Y VSS 0.5f\n'
                 '.ENDS\n'
                 '.subckt other Q\n.ends\n')
    sub = netlist.read(f, 'MYINV')
    assert sub.ports == ['VSS', 'A', 'VDD', 'Y']
    assert sub.instance('dut', {'A': 'a', 'Y': 'y', 'VDD': 'vdd', 'VSS': 'vss'}) == \
        'Xdut vss a vdd y myinv'
    assert 'XMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1' in sub.text
    assert 'C1 Y VSS 0.5f' in sub.text and 'other' not in sub.text
    with pytest.raises(netlist.NetlistError, match='no .subckt nope'):
        netlist.read(f, 'nope')
    with pytest.raises(netlist.NetlistError, match='have no net'):
        sub.instance('dut', {'A': 'a'})


# ---------------------------------------------------------------- liberty writer

def _fake_result(value=0.0123456789):
    t = [[value, 0.2], [0.3, -0.0]]
    return {
        'cell': 'c1', 'corner': 'typ', 'voltage': 1.2, 'temperature': 25.0, 'model': 'mos_tt',
        'area': 5.4432, 'footprint': 'inv', 'pins': {'A': 'input', 'Y': 'output'},
        'function': {'Y': '!A'}, 'slews': [0.0186, 2.5074], 'loads': [0.001, 0.3],
        'timing': [{'output': 'Y', 'related_pin': 'A', 'timing_sense': 'negative_unate',
                    'states': [{'sense': 'negative', 'when': '', 'sdf_cond': ''}],
                    'cell_rise': t, 'cell_fall': t, 'rise_transition': t, 'fall_transition': t}],
        'internal_power': [{'output': 'Y', 'related_pin': 'A', 'when': None,
                            'rise_power': t, 'fall_power': t}],
        'input_power': [],
        'pin_caps': {'A': {'capacitance': 0.00375, 'rise_capacitance': 0.00375,
                           'fall_capacitance': 0.00374, 'rise_capacitance_range': [0.0037, 0.0038],
                           'fall_capacitance_range': [0.0037, 0.0038]}},
        'leakage': [{'when': '!A', 'value': 40.6588}, {'when': 'A', 'value': 79.5287}],
        'cell_leakage_power': 60.09375,
    }


def test_liberty_writer_is_deterministic_and_formats_numbers():
    first = liberty.library_text([_fake_result()], 'blat_typ_1p20V_25C')
    again = liberty.library_text([_fake_result()], 'blat_typ_1p20V_25C')
    assert first == again
    assert '"0.0123457, 0.2"' in first            # 6 significant digits
    assert not re.search(r'-0(?![.\d])', first)  # no negative zero
    assert first.count('{') == first.count('}')
    assert 'cell (c1)' in first and 'timing_sense : negative_unate;' in first
    changed = liberty.library_text([_fake_result(0.0123457999)], 'blat_typ_1p20V_25C')
    assert changed != first
    # Two cells: sorted by name, whatever the order given.
    other = dict(_fake_result(), cell='b0')
    assert liberty.library_text([_fake_result(), other], 'L') == \
        liberty.library_text([other, _fake_result()], 'L')
    with pytest.raises(ValueError, match='given twice'):
        liberty.library_text([_fake_result(), _fake_result()], 'L')


# ---------------------------------------------------------------- simulation

# (slew ns, load pF) -> value, from a 5x5 typ run of the kit's schematic inv_1.
INV_REF = {
    'cell_rise': {(0, 0): 0.01941, (0, 1): 0.51389, (1, 0): 0.09169, (1, 1): 1.05766},
    'cell_fall': {(0, 0): 0.01805, (0, 1): 0.41169, (1, 0): 0.11176, (1, 1): 0.97952},
    'rise_transition': {(0, 0): 0.01096, (0, 1): 0.72604, (1, 0): 0.13954, (1, 1): 0.81804},
    'fall_transition': {(0, 0): 0.00822, (0, 1): 0.53914, (1, 0): 0.13448, (1, 1): 0.64946},
    'rise_power': {(0, 0): 0.001578, (0, 1): 0.002117, (1, 0): 0.00603, (1, 1): 0.00249},
    'fall_power': {(0, 0): 0.001451, (0, 1): 0.001988, (1, 0): 0.00574, (1, 1): 0.002323},
}


@pytest.fixture(scope='module')
def inv_result(tmp_path_factory):
    # A missing kit (nokit) or ngspice is a failure, never a skip.
    cdl = kit.path('libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl')
    assert shutil.which('ngspice'), 'ngspice is not on PATH'
    spec = CellSpec('sg13g2_inv_1', {'A': 'input', 'Y': 'output'}, {'Y': '!A'}, 'inv', 5.4432)
    run = tmp_path_factory.mktemp('char_inv')
    return characterize.characterize(cdl, 'sg13g2_inv_1', spec, 'typ', run, jobs=2,
                                     slews=(0.0186, 1.263), loads=(0.001, 0.18)), run


def test_inv_structure(inv_result):
    r, run = inv_result
    assert r['runs'] == 5                           # 4 points (both edges each) + leakage
    assert sorted(p.name for p in run.iterdir() if p.is_dir()) == ['w0', 'w1']
    (t,) = r['timing']
    assert (t['related_pin'], t['output'], t['timing_sense']) == ('A', 'Y', 'negative_unate')
    for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
        assert len(t[name]) == 2 and all(len(row) == 2 for row in t[name])
    (p,) = r['internal_power']
    assert p['when'] is None and r['input_power'] == []
    assert [x['when'] for x in r['leakage']] == ['!A', 'A']
    text = liberty.library_text([r], 'blat_typ_1p20V_25C')
    assert text.count('timing ()') == 1 and text.count('internal_power ()') == 1
    assert 'max_capacitance : 0.18;' in text and 'max_transition : 1.263;' in text


def test_inv_numbers_in_band(inv_result):
    r, _ = inv_result
    t, p = r['timing'][0], r['internal_power'][0]
    for name, ref in INV_REF.items():
        table = p[name] if name.endswith('power') else t[name]
        for (i, j), want in ref.items():
            assert table[i][j] == pytest.approx(want, rel=0.05), (name, i, j)
    # Physics, independent of the references: more load -> later and slower output.
    for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
        assert all(row[1] > row[0] for row in t[name])
    # Full-edge gate charge of a 0.74u/1.12u x 0.13u inverter: 3.75 fF (kit: 2.87 fF by a
    # charge-during-the-ramp method; ours includes the whole Miller swing).
    cap = r['pin_caps']['A']
    assert 0.0034 < cap['rise_capacitance'] < 0.0041 and 0.0034 < cap['fall_capacitance'] < 0.0041
    # Leakage: kit 43.5 pW (A=0) and 82.5 pW (A=1); ours 40.7 and 79.5.
    leak = {x['when']: x['value'] for x in r['leakage']}
    assert leak['!A'] == pytest.approx(40.66, rel=0.1) and leak['A'] == pytest.approx(79.53, rel=0.1)
    assert r['cell_leakage_power'] == pytest.approx((leak['!A'] + leak['A']) / 2)
