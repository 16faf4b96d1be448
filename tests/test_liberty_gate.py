"""The Liberty gate's limits (signoff/liberty.py): every tolerance has a case just past it on
each side that must fail and one just inside that must pass.

compare(): copies of the committed views/lib/blat_typ_1p20V_25C.lib with one figure changed
  by +-1.01 % (fails) and +-0.99 % (passes), for each kind of measured figure; a small delay
  and a small transition changed by +-0.6 ps (fails) and +-0.4 ps (passes), where 1 % is
  below 0.5 ps so the absolute rule governs; each kind of non-numeric attribute changed, a
  setting changed, and a cell, pin or arc missing (all fail).
resim_one_arc(): the table value at the re-simulated point set so the re-simulation is
  +-5.1 % off (fails) and +-4.9 % (passes); at a small value (the index corner, where 5 % is
  below 2 ps) +-2.1 ps (fails) and +-1.9 ps (passes).
Planted damage: a delay halved at the very point resim checks is caught by compare() and
  by resim, for each catalog cell with logic (one arc a cell re-simulates: resim passes on
  each).
"""
import re
from pathlib import Path

import pytest

from blat import catalog
from signoff import liberty

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / 'views' / 'lib' / 'blat_typ_1p20V_25C.lib'
INV, MUX = 'blat_inv_1', 'blat_tgmux2_1'
_NUMBER = re.compile(r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?')


# ---------------------------------------------------------------- making damaged copies

@pytest.fixture(scope='module')
def lib():
    return liberty.read(LIB)


@pytest.fixture(scope='module')
def folder(run_root):
    path = run_root / 'liberty_gate'
    path.mkdir(parents=True, exist_ok=True)
    return path


def _group(lib, path):
    """Group at a path of (kind, name-or-None, key attributes) steps from the library."""
    group = lib
    for kind, arg, keys in path:
        found = [g for g in group.children(kind)
                 if (arg is None or g.args[:1] == [arg])
                 and all(g.attr(k) == v for k, v in keys.items())]
        assert len(found) == 1, (kind, arg, keys, len(found))
        group = found[0]
    return group


def figure_line(lib, path, name, row=0):
    """(line number, attribute) of a figure: the rows of a 2-D table sit on lines of their own
    below `values`; everything else is on the attribute's line."""
    attr = _group(lib, path).attribute(name)
    assert attr is not None, (path, name)
    return (attr.line + 1 + row if name == 'values' and len(attr.values) > 1 else attr.line), attr


def _locate(lib, path, name, row, col):
    """(lines of the committed file, line index, match of the number)."""
    lines = LIB.read_text().splitlines(keepends=True)
    number, _ = figure_line(lib, path, name, row)
    text = lines[number - 1]
    start = text.index(name) + len(name) if name in text else 0
    return lines, number - 1, list(_NUMBER.finditer(text, start))[col]


def figure(lib, path, name, row=0, col=0):
    """The committed number, as written in the file."""
    return float(_locate(lib, path, name, row, col)[2].group())


def with_figure(lib, folder, label, path, name, new, row=0, col=0):
    """A copy of the committed file with one number replaced by `new` (written in full)."""
    lines, k, m = _locate(lib, path, name, row, col)
    lines[k] = lines[k][:m.start()] + repr(float(new)) + lines[k][m.end():]
    out = folder / f'{label}.lib'
    out.write_text(''.join(lines))
    return out


def with_text(folder, label, old, new, count=1):
    text = LIB.read_text()
    assert text.count(old) >= count, old
    out = folder / f'{label}.lib'
    out.write_text(text.replace(old, new, count))
    return out


def cell_path(cell):
    return [('cell', cell, {})]


def timing_path(cell, out, related, when=None):
    keys = {'related_pin': related, 'when': when}
    return [('cell', cell, {}), ('pin', out, {}), ('timing', None, keys)]


# ---------------------------------------------------------------- compare: relative limit

# One figure of each measured kind: (label, group path, attribute, row, col).
FIGURES = [
    ('area', cell_path(MUX), 'area', 0, 0),
    ('cell_leakage_power', cell_path(INV), 'cell_leakage_power', 0, 0),
    ('leakage value', cell_path(MUX) + [('leakage_power', None, {'when': '!A&B&S'})], 'value', 0, 0),
    ('capacitance', cell_path(MUX) + [('pin', 'S', {})], 'capacitance', 0, 0),
    ('rise_capacitance', cell_path(MUX) + [('pin', 'A', {})], 'rise_capacitance', 0, 0),
    ('fall_capacitance', cell_path(INV) + [('pin', 'A', {})], 'fall_capacitance', 0, 0),
    ('rise_capacitance_range max', cell_path(MUX) + [('pin', 'A', {})], 'rise_capacitance_range', 0, 1),
    ('fall_capacitance_range min', cell_path(MUX) + [('pin', 'B', {})], 'fall_capacitance_range', 0, 0),
    ('internal power', cell_path(MUX) + [('pin', 'X', {}), ('internal_power', None,
                                         {'related_pin': 'S', 'when': 'A&!B'}),
                                         ('rise_power', None, {})], 'values', 2, 3),
    ('input pin power', cell_path(MUX) + [('pin', 'S', {}), ('internal_power', None, {'when': 'A&B'}),
                                          ('fall_power', None, {})], 'values', 0, 4),
    ('large delay', timing_path(INV, 'Y', 'A') + [('cell_rise', None, {})], 'values', 4, 4),
    ('large transition', timing_path(MUX, 'X', 'S', '!A&B') + [('fall_transition', None, {})],
     'values', 3, 2),
]


def _measured_figures(group):
    own = sum(len(liberty.flat_numbers(a)) for a in group.attributes
              if a.name in liberty.MEASURED_ATTRIBUTES)
    return own + sum(_measured_figures(g) for g in group.groups)


def test_committed_file_passes_against_itself(lib):
    stats = {}
    assert liberty.compare(LIB, LIB, stats) == []
    # every measured figure of the file was compared (952 in the two-cell library)
    assert stats['figures'] == _measured_figures(lib) > 900


@pytest.mark.parametrize('factor,fails', [(1.0101, True), (1.0099, False),
                                          (0.9899, True), (0.9901, False)])
@pytest.mark.parametrize('label,path,name,row,col', FIGURES, ids=[f[0] for f in FIGURES])
def test_relative_limit(lib, folder, label, path, name, row, col, factor, fails):
    original = figure(lib, path, name, row, col)
    copy = with_figure(lib, folder, f'rel_{label}_{factor}'.replace(' ', '_'),
                       path, name, original * factor, row, col)
    if name == 'values' and path[-1][0] in liberty.TIME_TABLES:
        # a delay this large: 1 % is above 0.5 ps, so the relative rule governs
        assert abs(original) * liberty.REL_TOL > liberty.TIME_ABS_TOL_PS * 1e-3 / 0.99
    problems = liberty.compare(copy, LIB)
    if fails:
        assert len(problems) == 1, problems
        assert f'regenerated {original:.6g}' in problems[0], problems
    else:
        assert problems == []


# ---------------------------------------------------------------- compare: 0.5 ps on small times

SMALL_TIMES = [
    ('small delay', timing_path(INV, 'Y', 'A') + [('cell_fall', None, {})], 'values', 0, 0),
    ('small transition', timing_path(INV, 'Y', 'A') + [('rise_transition', None, {})], 'values', 0, 0),
]


@pytest.mark.parametrize('shift_ps,fails', [(0.6, True), (0.4, False), (-0.6, True), (-0.4, False)])
@pytest.mark.parametrize('label,path,name,row,col', SMALL_TIMES, ids=[f[0] for f in SMALL_TIMES])
def test_absolute_time_limit(lib, folder, label, path, name, row, col, shift_ps, fails):
    original = figure(lib, path, name, row, col)
    # The value is small: 1 % of it is below 0.4 ps, so only the 0.5 ps rule can pass 0.4 ps.
    assert abs(original) * liberty.REL_TOL < 0.4e-3
    copy = with_figure(lib, folder, f'abs_{label}_{shift_ps}'.replace(' ', '_'), path, name,
                          original + shift_ps * 1e-3, row, col)
    problems = liberty.compare(copy, LIB)
    if fails:
        assert len(problems) == 1 and 'limit 1% or 0.5 ps' in problems[0], problems
    else:
        assert problems == []


def test_absolute_rule_is_for_times_only(lib, folder):
    """0.4 ps more on a power value as small as a small delay fails: only times get 0.5 ps."""
    path = cell_path(INV) + [('pin', 'Y', {}), ('internal_power', None, {'related_pin': 'A'}),
                             ('rise_power', None, {})]
    original = figure(lib, path, 'values', 0, 0)
    assert original < 0.01                  # as small as the small delay of the test above
    copy = with_figure(lib, folder, 'abs_power', path, 'values', original + 0.4e-3, 0, 0)
    assert len(liberty.compare(copy, LIB)) == 1


# ---------------------------------------------------------------- compare: names, settings, structure

NAME_CHANGES = [
    ('timing_sense', 'timing_sense : negative_unate;', 'timing_sense : positive_unate;'),
    ('function', 'function : "(A&S)|(B&!S)";', 'function : "(A&!S)|(B&S)";'),
    ('related_pin', 'related_pin : "B";', 'related_pin : "A";'),
    ('when', 'when : "A&!B";', 'when : "!A&B";'),
    ('leakage when', 'when : "!A&B&S";', 'when : "A&B&S";'),
    ('footprint', 'cell_footprint : "blat_inv";', 'cell_footprint : "blat_buf";'),
    ('time unit', 'time_unit : "1ns";', 'time_unit : "1ps";'),
    ('capacitance unit', 'capacitive_load_unit (1,pf);', 'capacitive_load_unit (1,ff);'),
    ('table template', 'cell_rise (delay_template_5x5)', 'cell_rise (power_template_5x5)'),
    ('template variable', 'variable_1 : input_net_transition;',
     'variable_1 : total_output_net_capacitance;'),
    ('direction', 'direction : "input";', 'direction : "output";'),
    ('sdf_cond', "sdf_cond : \"A == 1'b1 && B == 1'b0\";", "sdf_cond : \"A == 1'b0 && B == 1'b0\";"),
    # settings: inputs of the characterization, equal or nothing
    ('table index', 'index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");',
     'index_2 ("0.001, 0.0234, 0.0649, 0.18, 0.3");'),
    ('threshold', 'slew_upper_threshold_pct_rise : 80;', 'slew_upper_threshold_pct_rise : 90;'),
    ('nom_voltage', 'nom_voltage : 1.2;', 'nom_voltage : 1.21;'),
    ('max_capacitance', 'max_capacitance : 0.3;', 'max_capacitance : 0.301;'),
]


@pytest.mark.parametrize('label,old,new', NAME_CHANGES, ids=[c[0] for c in NAME_CHANGES])
def test_non_numeric_change_fails(folder, label, old, new):
    problems = liberty.compare(with_text(folder, f'name_{label}'.replace(' ', '_'), old, new), LIB)
    assert problems, f'{label} changed from {old!r} to {new!r} passed'


STRUCTURE_CHANGES = [
    ('cell missing', 'cell (blat_inv_1)', 'cell (blat_inv_2)'),
    ('pin missing', 'pin (B) {', 'pin (C) {'),
    ('arc missing', 'related_pin : "B";\n        timing_sense',
     'related_pin : "Q";\n        timing_sense'),
]


@pytest.mark.parametrize('label,old,new', STRUCTURE_CHANGES, ids=[c[0] for c in STRUCTURE_CHANGES])
def test_structure_change_fails(folder, label, old, new):
    problems = liberty.compare(with_text(folder, f'struct_{label}'.replace(' ', '_'), old, new), LIB)
    assert any('only in the committed file' in p for p in problems) or \
        any('must be equal' in p for p in problems), problems


def test_dropped_group_fails(folder):
    """A whole leakage group deleted: reported as only in the regenerated file."""
    text = LIB.read_text()
    block = '    leakage_power () {\n      value : 181.83;\n      when : "!A&B&S";\n    }\n'
    assert block in text
    copy = folder / 'dropped_leakage.lib'
    copy.write_text(text.replace(block, ''))
    problems = liberty.compare(copy, LIB)
    assert len(problems) == 1 and 'only in the regenerated file' in problems[0], problems


# ---------------------------------------------------------------- resim limits

@pytest.fixture(scope='module')
def inv_resim(lib, extracted, folder):
    """The re-simulation of the inverter at its default (interior) point and at (0, 0)."""
    middle = liberty.resim_measure(LIB, 'typ', extracted[INV], INV, folder / 'resim_mid')
    corner = liberty.resim_measure(LIB, 'typ', extracted[INV], INV, folder / 'resim_corner',
                                   point=(0, 0))
    assert middle['problems'] == [] and corner['problems'] == []
    return middle, corner


def test_resim_passes_on_committed_library(extracted, folder):
    for cell in catalog.logic_cells():
        assert liberty.resim_one_arc(LIB, 'typ', extracted[cell], cell, folder / f'ok_{cell}') == []


def test_resim_picks_an_interior_point_and_both_edges(inv_resim, lib):
    middle, _ = inv_resim
    tab = liberty.table(lib, liberty.timing(liberty.cell(lib, INV), 'Y', 'A'), 'cell_rise')
    i, j = middle['point']
    assert 0 < i < len(tab.index_1) - 1 and 0 < j < len(tab.index_2) - 1
    assert 'cell_rise' in middle and 'cell_fall' in middle


def _resim_with(lib, folder, extracted, point, edge, table_value, label):
    path = timing_path(INV, 'Y', 'A') + [(edge, None, {})]
    copy = with_figure(lib, folder, label, path, 'values', table_value, *point)
    return liberty.resim_one_arc(copy, 'typ', extracted[INV], INV, folder / f'resim_{label}',
                                 point=point)


@pytest.mark.parametrize('edge', ['cell_rise', 'cell_fall'])
@pytest.mark.parametrize('off,fails', [(0.051, True), (0.049, False), (-0.051, True), (-0.049, False)])
def test_resim_relative_limit(inv_resim, lib, folder, extracted, edge, off, fails):
    middle, _ = inv_resim
    measured, _ = middle[edge]
    # table such that (measured - table) / table = off
    table_value = measured / (1 + off)
    problems = _resim_with(lib, folder, extracted, middle['point'], edge, table_value,
                           f'rel_{edge}_{off}')
    assert 0.05 * table_value > liberty.RESIM_ABS_TOL_PS * 1e-3     # 5 % governs here
    if fails:
        assert len(problems) == 1 and edge in problems[0], problems
    else:
        assert problems == [], problems


@pytest.mark.parametrize('shift_ps,fails', [(2.1, True), (1.9, False), (-2.1, True), (-1.9, False)])
def test_resim_absolute_limit(inv_resim, lib, folder, extracted, shift_ps, fails):
    _, corner = inv_resim
    measured, _ = corner['cell_rise']
    table_value = measured - shift_ps * 1e-3          # re-simulation shift_ps off the table
    assert 0.05 * table_value < 1.9e-3                # a small value: 2 ps governs here
    problems = _resim_with(lib, folder, extracted, corner['point'], 'cell_rise', table_value,
                           f'abs_{shift_ps}')
    if fails:
        assert len(problems) == 1 and 'cell_rise' in problems[0], problems
    else:
        assert problems == [], problems


# ---------------------------------------------------------------- planted damage: a delay halved

@pytest.mark.parametrize('cell', catalog.logic_cells())
def test_halved_delay_caught_by_compare_and_resim(lib, folder, extracted, cell):
    arc = liberty.pick_arc(liberty.cell(lib, cell))
    tab = liberty.table(lib, arc.group, 'cell_rise')
    point = liberty.interior_point(tab)            # the point resim checks by default
    path = timing_path(cell, arc.output, arc.related, arc.when) + [('cell_rise', None, {})]
    original = figure(lib, path, 'values', *point)
    assert original == tab.values[point[0]][point[1]]
    copy = with_figure(lib, folder, f'halved_{cell}', path, 'values', original / 2, *point)
    by_compare = liberty.compare(copy, LIB)
    assert len(by_compare) == 1, by_compare
    assert 'cell_rise' in by_compare[0] and '-50.00%' in by_compare[0], by_compare
    by_resim = liberty.resim_one_arc(copy, 'typ', extracted[cell], cell, folder / f'halved_{cell}')
    assert len(by_resim) == 1 and 'cell_rise' in by_resim[0], by_resim
