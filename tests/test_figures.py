"""signoff/figures.py: the reported figures, the conflict-free check, UNMET.md regenerated.

The module runs once on the session's built GDS and its extracted blat_tgmux2_1 (conftest);
it extracts the kit's sg13g2_mux2_1 itself. Needs the kit, klayout, .venv-kpex, ngspice;
without them the tests fail ('nokit', 'kpex not installed', ...).

Committed vs regenerated (reports/figures.md, UNMET.md): equal text, numbers within 1 % or one
unit of their last printed digit. For one layout, kpex and ngspice the numbers are identical
run to run (no random seed, one thread per ngspice); 3 significant digits round by up to
0.5..1 % already, and the rest covers floating-point differences between machines. A change
of the cell that moves a figure by 2 % or more shows.

Cross-checks (each catches a factor of 2 in any figure by a wide margin):
- pin capacitance: the transient full-edge charge against the small-signal route
  (figures.quasistatic_pin_charge: AC capacitance integrated over the DC input voltage; charge
  is a state function, so the two must agree). Measured agreement 0.2 %; band 3 %.
- energy per cycle and delay of the kit cell against the kit's own Liberty (IHP's
  characterization, a different tool and netlist), bilinear at 50 ps / 5 fF. Measured
  18.6 fJ vs 17.4 fJ (+7 %), delay 111/136 ps vs 104/123 ps (+7 %, +10 %); bands 20 %, 15 %.
  Our cell goes through exactly the same code, netlist handling and bench, so a factor of
  2 in that chain would show here.
- energy per cycle and delay of blat_tgmux2_1 against views/lib (char/: its energy
  arithmetic, VDD/2 * (Q_VDD + Q_VSS - C_L * VDD) per edge, is another than ours); the
  committed Liberty must be current with the cell (char/views.py regenerates it). Measured
  +2 % (energy), +1 %/+2.4 % (delay rise/fall); bands 10 % and 5 % cover the interpolation
  between the table's 19 and 97 ps slews.
A damaged figure (x2, x0.5; delays of ours x1.1, x0.9; pin cap x1.05) fails these checks.
"""
import functools

import pytest

from blat import kit
from signoff import figures, liberty, unmet

LIB = 'views/lib/blat_typ_1p20V_25C.lib'


def close(value, reference, rel, what=''):
    """|value - reference| <= rel * |reference|. (pytest.approx keeps an absolute 1e-12 beside
    `rel`, which would swallow every fJ, fF and ps here.)"""
    assert abs(value - reference) <= rel * abs(reference), \
        f'{what}: {value:.4g} vs {reference:.4g} (off by {value / reference - 1:+.1%}, band {rel:.0%})'


@pytest.fixture(scope='module')
def measured(built_gds, extracted, run_root, jobs):
    return figures.measure(built_gds, run_root / 'figures', netlist=extracted[figures.CELL],
                           jobs=jobs)


# ---------------------------------------------------------------- Liberty look-up (cross-check)

@functools.lru_cache(maxsize=None)
def _read(path):
    return liberty.read(path)


def liberty_value(path, cell, group, related_pin, table, slew_ns, load_pf):
    """Bilinear value of a table (cell_rise, rise_power ...) of the `group` (timing,
    internal_power) with related_pin and no `when`, at (slew, load)."""
    lib = _read(path)
    cells = [c for c in lib.children('cell') if c.args[:1] == [cell]]
    assert len(cells) == 1, f'{cell} in {path}'
    found = [g for p in cells[0].children('pin') for g in p.children(group)
             if g.attr('related_pin') == related_pin and g.attr('when') is None]
    assert len(found) == 1, f'{group} of {related_pin} in {cell}'
    return liberty.table(lib, found[0], table).interpolate(slew_ns, load_pf)


def _at_bench(path, cell, pin, table, group):
    return liberty_value(path, cell, group, pin, table, figures.SLEW * 1e9, figures.LOAD * 1e12)


def test_liberty_lookup_reads_a_known_kit_entry():
    lib = kit.path(figures.KIT_LIB)
    # the first entry of the kit's A0 -> X cell_rise table, and a point half-way along a row
    first = liberty_value(lib, figures.KIT_CELL, 'timing', 'A0', 'cell_rise', 0.0186, 0.001)
    assert first == pytest.approx(0.0777625)
    mid = liberty_value(lib, figures.KIT_CELL, 'timing', 'A0', 'cell_rise', 0.0186, 0.0122)
    assert mid == pytest.approx((0.0777625 + 0.147273) / 2)


# ---------------------------------------------------------------- the figures

def test_bench_cases_follow_each_cell_function():
    figures.check_case(figures.KIT_CASE, figures.kit_function())
    assert figures.kit_function() == '(!S*A0)+(S*A1)'   # X = S ? A1 : A0
    with pytest.raises(figures.FiguresError, match='does not follow'):
        figures.check_case(figures.Case('bad', figures.KIT_CELL, 'A1', (('S', 0), ('A0', 0))),
                           figures.kit_function())


def test_schematic_kit_cell_gives_the_known_sanity_figures(measured):
    """Kit mux2_1 on its CDL: about 16 fJ/cycle, A0 3.5 fF over a full edge, 100/124 ps."""
    f = measured['cases'][figures.SCHEMATIC_CASE.key]
    close(f['e_cycle'], 16e-15, 0.1, 'e_cycle')
    close(f['c_rise'], 3.5e-15, 0.1, 'c_rise')
    close(f['c_fall'], 3.5e-15, 0.1, 'c_fall')
    close(f['d_rise'], 100e-12, 0.1, 'd_rise')
    close(f['d_fall'], 124e-12, 0.1, 'd_fall')


def test_pin_capacitance_agrees_with_small_signal_route(measured, run_root):
    nets = run_root / 'figures' / 'crosscheck'
    ours = figures._spice_netlist(measured['netlists'][figures.CELL], figures.CELL, nets)
    kit_net = figures._spice_netlist(measured['netlists'][figures.KIT_CELL], figures.KIT_CELL, nets)
    vdd = 1.2
    for net, case in [(ours, c) for c in figures.OUR_CASES] + [(kit_net, figures.KIT_CASE)]:
        q = figures.quasistatic_pin_charge(*net, case, nets / case.key, points=121)
        f = measured['cases'][case.key]
        close(f['c_rise'], q / vdd, 0.03, case.title)
        close(f['c_fall'], q / vdd, 0.03, case.title)
        close(f['e_in'], q * vdd, 0.03, case.title)


def test_kit_cell_agrees_with_kit_liberty(measured):
    lib = kit.path(figures.KIT_LIB)
    f = measured['cases'][figures.KIT_CASE.key]
    e_lib = sum(_at_bench(lib, figures.KIT_CELL, 'A0', t, 'internal_power')
                for t in ('rise_power', 'fall_power')) * 1e-12     # pJ -> J
    close(f['e_cycle'], e_lib, 0.2, 'e_cycle')
    for key, table in (('d_rise', 'cell_rise'), ('d_fall', 'cell_fall')):
        close(f[key], _at_bench(lib, figures.KIT_CELL, 'A0', table, 'timing') * 1e-9, 0.15, key)


def test_blat_cell_agrees_with_committed_liberty(measured, repo):
    lib = repo / LIB
    for case in figures.OUR_CASES:
        f = measured['cases'][case.key]
        e_lib = sum(_at_bench(lib, figures.CELL, case.pin, t, 'internal_power')
                    for t in ('rise_power', 'fall_power')) * 1e-12
        close(f['e_cycle'], e_lib, 0.1, case.title)
        for key, table in (('d_rise', 'cell_rise'), ('d_fall', 'cell_fall')):
            d_lib = _at_bench(lib, figures.CELL, case.pin, table, 'timing') * 1e-9
            close(f[key], d_lib, 0.05, (case.title, key))


def test_area_from_prboundary(measured):
    assert measured['areas'][figures.KIT_CELL] == pytest.approx(4.8 * 3.78)   # kit LEF SIZE
    assert measured['areas'][figures.CELL] > 0


# ---------------------------------------------------------------- conflict-free select

def test_conflict_free_ours_and_planted_fault_fails(measured):
    rows = measured['conflict']
    assert {(r['edge'], r['a'], r['b']) for r in rows} == {
        (e, a, b) for e in ('rise', 'fall') for a, b in ((1, 0), (0, 1))}
    for r in rows:
        case = f'S {r["edge"]}, A={r["a"]} B={r["b"]}'
        assert r['ours'] < figures.CONFLICT_LIMIT, f'{case}: {r["ours"]:.3g} C'
        assert r['fault'] > figures.CONFLICT_LIMIT, f'{case}: fault {r["fault"]:.3g} C'
        # clearly apart, not just on either side of the line
        assert r['fault'] > 10 * figures.CONFLICT_LIMIT > 100 * r['ours'], case
        assert r['ours_ok'] and not r['fault_ok']


def test_planted_fault_rewires_only_the_tg_gates(extracted, tmp_path):
    src = extracted[figures.CELL]
    fault = figures.overlapping_decode(src, figures.CELL, tmp_path / 'fault.spice')
    before = figures.tg_devices(src, figures.CELL)
    after = figures.tg_devices(fault, figures.CELL)
    assert {k: d.nodes[1] for k, d in after.items()} == {
        ('A', 'sg13_lv_nmos'): 'S', ('A', 'sg13_lv_pmos'): 'fault_sb',
        ('B', 'sg13_lv_nmos'): 'fault_sb', ('B', 'sg13_lv_pmos'): 'S'}
    assert all(before[k].nodes[1] not in ('S', 'fault_sb') for k in before)
    assert len(figures.pex.devices(fault, figures.CELL)) == \
        len(figures.pex.devices(src, figures.CELL)) + 2


def test_not_a_tg_mux_is_refused(extracted):
    with pytest.raises(figures.FiguresError, match='TG devices not found'):
        figures.tg_devices(extracted['blat_inv_1'], 'blat_inv_1')


# ---------------------------------------------------------------- committed files

def test_committed_report_equals_regenerated(measured, repo):
    diffs = figures.compare_text((repo / 'reports' / 'figures.md').read_text(),
                                 figures.report_text(measured))
    assert not diffs, 'reports/figures.md is stale (python -m signoff.figures report):\n' + \
        '\n'.join(diffs[:20])


def test_committed_unmet_equals_regenerated(measured, repo):
    """The whole list regenerated: the brief's open rows (figure benches and proofs judged
    from this measurement) and the unmet figures; dates kept from the committed list."""
    committed = (repo / 'UNMET.md').read_text()
    lib = unmet.Library.current()
    fresh = unmet.text(unmet.open_rows(lib, measured), figures.unmet_rows(measured),
                       previous=committed)
    diffs = figures.compare_text(committed, fresh)
    assert not diffs, 'UNMET.md is stale (python -m signoff.figures report):\n' + '\n'.join(diffs)
    assert unmet.honesty(committed, lib, measured) == []
    not_met = [t for t in measured['targets'] if not t['met']]
    figure_rows = [rows for head, rows in unmet.tables(committed)
                   if head[0] == unmet.FIGURE_COLUMNS[0]]
    assert len(figure_rows[0] if figure_rows else []) == len(not_met)


def test_compare_catches_a_two_percent_change_and_a_changed_word():
    text = '| delay | ps | 124 | 0.974 |\n'
    assert figures.compare_text(text, '| delay | ps | 125 | 0.976 |\n') == []
    assert figures.compare_text(text, '| delay | ps | 127 | 0.974 |\n')
    assert figures.compare_text(text, '| delay | ps | 124 | 0.994 |\n')
    assert figures.compare_text(text, '| delay | fs | 124 | 0.974 |\n')
    assert figures.compare_text(text, text + 'more\n')


def test_unmet_figure_rows():
    case = figures.OUR_CASES[0]
    targets = [{'case': case, 'figure': 'delay, rising input', 'key': 'd_rise', 'limit': 1.05,
                'ours': 124e-12, 'kit': 111e-12, 'ratio': 124 / 111, 'met': False},
               {'case': case, 'figure': 'energy per cycle', 'key': 'e_cycle', 'limit': 0.6,
                'ours': 9e-15, 'kit': 18e-15, 'ratio': 0.5, 'met': True},
               {'case': None, 'figure': 'area (prBoundary)', 'key': 'area', 'limit': 1.0,
                'ours': 29.03, 'kit': 18.14, 'ratio': 29.03 / 18.14, 'met': False}]
    assert figures.unmet_rows({'targets': targets}) == [
        (f'{figures.CELL} A (S=1, B=0): delay, rising input', f'<= 1.05x {figures.KIT_CELL} A0',
         '124 ps vs 111 ps', '1.12'),
        (f'{figures.CELL}: area (prBoundary)', f'<= 1.00x {figures.KIT_CELL}',
         '29.0 um^2 vs 18.1 um^2', '1.60')]


def test_targets_hold_the_area_and_name_their_anchor():
    cases = {c.key: {key: 1.0 for _, key, _ in figures.TARGETS}
             for c in figures.OUR_CASES + (figures.KIT_CASE,)}
    areas = {figures.CELL: 18.15, figures.KIT_CELL: 18.144}     # just past 1.0x
    found = figures.targets(cases, areas)
    assert {(t['cell'], t['anchor']) for t in found} == {(figures.CELL, figures.KIT_CELL)}
    area = [t for t in found if t['key'] == 'area']
    assert len(area) == 1 and area[0]['case'] is None and not area[0]['met']
    areas[figures.CELL] = 18.144
    assert [t['met'] for t in figures.targets(cases, areas) if t['key'] == 'area'] == [True]
