"""signoff/sim.py (gate 3) for the latch blat_dlhq_1: the extracted netlist under ngspice vs
the Verilog model under iverilog at typ and slow (transparent pass, capture on GATE falling),
the static hold test at slow, and that the keeper cut (one contact removed in a copy of the
layout, signoff.damage.keeper_cut; and the same cut in the CDL), a wrong Verilog model, a
Liberty setup of 0 and a bound just past the measured excursion fail.

Interim, until the characterizer writes the latch's Liberty group: the Liberty is the
committed one with the kit's sg13g2_dlhq_1 group, renamed, pasted in at run time
(conftest.with_latch). Its setup is the kit latch's, shorter than this latch's: the capture
comparison fails on it (see test_latch_passes_typ_and_slow) until the real group lands.
Needs the kit, ngspice, iverilog/vvp, kpex.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from conftest import edited_latch_lib  # noqa: E402
from signoff import damage, gds, pex, sim, verilog  # noqa: E402

LATCH = 'blat_dlhq_1'
CDL = REPO / 'views' / 'cdl' / 'blat.cdl'
KEEPER = 'MP4 Mb M VDD VDD'            # the keeper PMOS: drain Mb, gate M (views/cdl/blat.cdl)


@pytest.fixture(scope='module')
def latch_netlist(extracted):
    """The latch netlist under test: extracted from the GDS built this session."""
    return extracted[LATCH]


@pytest.fixture(scope='module')
def model(latch_libs, run_root):
    """The Verilog view written from the typ Liberty that holds the latch."""
    return verilog.write(latch_libs['typ'], run_root / 'sim_latch' / 'blat.v')


@pytest.fixture(scope='module')
def healthy(latch_netlist, latch_libs, model, run_root, jobs):
    """simulate_all on the latch: {(LATCH, 'typ' / 'slow' / 'hold'): run}."""
    return sim.simulate_all({LATCH: latch_netlist}, run_root / 'sim_latch' / 'good', min(2, jobs),
                            typ_lib=latch_libs['typ'], slow_lib=latch_libs['slow'], verilog=model)


def _layout_copy(src, case, change, folder):
    """Extracted netlist of a flat copy of the latch with `change` applied to it."""
    layout, cell = gds.flat_copy(src, LATCH)
    change(cell)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f'{case}.gds'))
    return pex.extract(folder / f'{case}.gds', LATCH, folder / 'pex')


@pytest.fixture(scope='module')
def faults(built_gds, run_root, jobs):
    """Static hold runs: {'layout': the keeper cut in a copy of the layout (one contact),
    'intact': a copy made the same way with nothing removed, 'cdl': the CDL with MP4's drain
    on a dangling node}."""
    src = db.Layout()
    src.read(str(built_gds))
    root = run_root / 'sim_latch' / 'faults'
    netlists = {case: _layout_copy(src, case, change, root / case)
                for case, change in (('layout', damage.keeper_cut), ('intact', lambda c: None))}
    text = CDL.read_text()
    assert text.count(KEEPER) == 1
    netlists['cdl'] = root / 'keeper_cut.cdl'
    netlists['cdl'].write_text(text.replace(KEEPER, 'MP4 Mb_keeper_cut M VDD VDD'))
    with ThreadPoolExecutor(max_workers=min(2, jobs)) as pool:
        runs = {case: pool.submit(sim.hold_test, n, LATCH, root / f'{case}_hold')
                for case, n in netlists.items()}
        return {case: r.result() for case, r in runs.items()}


def test_capture_edges_sit_outside_the_liberty_window(latch_libs):
    """D's edges around each GATE fall: setup (the D edge's constraint, < 0 as 0) + 20 ps
    before, hold + 20 ps after, at the stimulus slew on both axes."""
    for corner, lib in latch_libs.items():
        p = sim.plan(LATCH, lib)
        t = verilog.latch_timing(lib, LATCH)
        assert p.initial == {'D': 0, 'GATE': 1} and len(p.steps) == 11 and len(p.samples) == 17
        t50 = [(pin, before[pin], start + p.ramp_ns / 2) for pin, before, start in p.steps]
        closes = [k for k, (pin, level, _) in enumerate(t50) if pin == 'GATE' and level == 1]
        assert len(closes) == 2
        for k, held in zip(closes, (1, 0)):
            (pin0, from0, d_in), (_, _, g), (pin1, from1, d_out) = t50[k - 1:k + 2]
            assert (pin0, pin1, from0, from1) == ('D', 'D', 1 - held, held)
            edge_in, edge_out = ('rise', 'fall') if held else ('fall', 'rise')
            setup = t.setup[f'{edge_in}_constraint'].interpolate(p.slew_ns, p.slew_ns)
            hold = t.hold[f'{edge_out}_constraint'].interpolate(p.slew_ns, p.slew_ns)
            assert abs((g - d_in) - (max(0.0, setup) + 0.020)) < 1e-9, corner
            assert abs((d_out - g) - (max(0.0, hold) + 0.020)) < 1e-9, corner


def test_setup_of_zero_fails_the_capture(latch_netlist, latch_libs, model, run_root):
    """The capture samples see the setup: a Liberty whose setup_falling is 0 puts D's edge
    only the 20 ps margin before GATE's 50 % point, inside this latch's real setup (D must
    flip M/Mb through the write NMOS first; the extracted latch missed D rising even 123 ps
    before at typ, 170 ps at slow), so Q keeps the old value where the model (window at the
    GATE edge) took the new."""
    for corner in sim.CORNERS:
        lib = edited_latch_lib(latch_libs[corner], run_root / 'sim_latch' / f'setup0_{corner}.lib',
                               'D', 'setup_falling', lambda v: 0.0)
        libs = {'typ': latch_libs['typ'], 'slow': latch_libs['slow'], corner: lib}
        problems = sim.check_cell(latch_netlist, LATCH, corner,
                                  run_root / 'sim_latch' / f'setup0_{corner}', libs['typ'],
                                  libs['slow'], model)
        assert any('20 ps before GATE closes' in q for q in problems), problems


def test_latch_passes_typ_and_slow(healthy):
    for corner in sim.CORNERS:
        r = healthy[(LATCH, corner)]
        assert r.problems == [], '\n'.join(r.problems)
        samples = r.plan.samples
        assert len(samples) == 17 and {s.expected for s in samples} == {'0', '1'}
        held = [s for s in samples if 'after GATE closed' in s.note]
        assert {s.expected for s in held} == {'0', '1'} and len(held) == 4


def test_latch_holds_at_slow(healthy):
    hold = healthy[(LATCH, 'hold')]
    assert set(healthy) == {(LATCH, 'typ'), (LATCH, 'slow'), (LATCH, 'hold')}
    assert hold.problems == [] and hold.corner == 'slow' and hold.vdd == 1.08
    assert hold.window_ns[1] - hold.window_ns[0] == pytest.approx(1000.0)
    bound = sim.HOLD_BOUND_FRACTION * hold.vdd
    for k in (0, 1):
        # measured 2.0 / 2.2 mV (D edges coupling into Q): about a fifth of the 10.8 mV bound
        assert hold.cases[k]['excursion'] < bound / 2, hold.cases


def test_keeper_cut_fails_the_hold_test(faults):
    """The keeper cut, in the layout and in the CDL: after the D=0 write Mb is only charged
    through the write NMOS and then floats, so Q leaves 0; D=1 (Mb = 0, held by MN4) holds.
    A copy of the layout made the same way, with nothing removed, passes."""
    assert faults['intact'].problems == [], faults['intact'].problems
    for case in ('layout', 'cdl'):
        run = faults[case]
        bound = sim.HOLD_BOUND_FRACTION * run.vdd
        assert len(run.problems) == 1 and 'D=0 written' in run.problems[0], (case, run.problems)
        assert run.cases[0]['excursion'] > 10 * bound, case
        assert run.cases[1]['excursion'] < bound, case


def test_hold_bound_just_past_each_measured_excursion(healthy, faults):
    """The same runs judged with the bound just below / just above the measured excursion."""
    for run in (healthy[(LATCH, 'hold')], faults['layout']):
        worst = max(m['excursion'] for m in run.cases.values()) / run.vdd
        assert sim.judge_hold(run, worst * (1 - 1e-3)) != []
        assert sim.judge_hold(run, worst * (1 + 1e-3)) == []


@pytest.mark.parametrize('name, statement, mismatch', [
    ('transparent_low', 'if (~GATE) IQ = D;', 'D to 1 while GATE=1 (transparent)'),
    ('roles_swapped', 'if (D) IQ = GATE;', 'D fall while GATE=1 (transparent)')])
def test_wrong_verilog_model_fails(name, statement, mismatch, latch_netlist, latch_libs, model,
                                   run_root):
    text = model.read_text()
    assert text.count('if (GATE) IQ = D;') == 1
    bad = run_root / 'sim_latch' / name / 'blat.v'
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text.replace('if (GATE) IQ = D;', statement))
    problems = sim.check_cell(latch_netlist, LATCH, 'typ', bad.parent, latch_libs['typ'],
                              latch_libs['slow'], bad)
    # not only an unknown start: a level the circuit reaches differs from the model's
    assert any(mismatch in q and 'the Verilog model says' in q for q in problems), problems
