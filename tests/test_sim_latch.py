"""signoff/sim.py (gate 3) for the latch blat_dlhq_1: the netlist under ngspice vs the Verilog
model under iverilog at typ and slow (transparent pass, capture on GATE falling), the static
hold test at slow, and that a keeper cut, a wrong Verilog model and a bound just past the
measured excursion fail.

Interim, until the layout and the characterizer land: the netlist is the hand-written CDL
(char.netlist turns its M lines into kit X lines), the keeper cut a CDL copy with MP4's drain
on a dangling node, and the Liberty the committed one holding the latch (conftest.with_latch:
the kit's sg13g2_dlhq_1 group, renamed, pasted in at run time).
Needs the kit, ngspice, iverilog/vvp.
"""
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from conftest import edited_latch_lib  # noqa: E402
from signoff import sim, verilog  # noqa: E402

LATCH = 'blat_dlhq_1'
CDL = REPO / 'views' / 'cdl' / 'blat.cdl'
KEEPER = 'MP4 Mb M VDD VDD'            # the keeper PMOS: drain Mb, gate M (views/cdl/blat.cdl)


@pytest.fixture(scope='module')
def latch_netlist():
    """The latch netlist under test (the hand-written CDL until the layout lands)."""
    return CDL


@pytest.fixture(scope='module')
def model(latch_libs, run_root):
    """The Verilog view written from the typ Liberty that holds the latch."""
    return verilog.write(latch_libs['typ'], run_root / 'sim_latch' / 'blat.v')


@pytest.fixture(scope='module')
def healthy(latch_netlist, latch_libs, model, run_root, jobs):
    """simulate_all on the latch: {(LATCH, 'typ' / 'slow' / 'hold'): run}."""
    return sim.simulate_all({LATCH: latch_netlist}, run_root / 'sim_latch' / 'good', min(2, jobs),
                            typ_lib=latch_libs['typ'], slow_lib=latch_libs['slow'], verilog=model)


@pytest.fixture(scope='module')
def keeper_cut(run_root):
    """Static hold run of a CDL copy whose keeper PMOS MP4 has its drain on a dangling node."""
    text = CDL.read_text()
    assert text.count(KEEPER) == 1
    bad = run_root / 'sim_latch' / 'keeper_cut.cdl'
    bad.write_text(text.replace(KEEPER, 'MP4 Mb_keeper_cut M VDD VDD'))
    return sim.hold_test(bad, LATCH, run_root / 'sim_latch' / 'keeper_cut')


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
    flip M/Mb through the write NMOS first; the CDL latch missed D rising even 80 ps before,
    at typ), so Q keeps the old value where the model (window at the GATE edge) took the new."""
    for corner in sim.CORNERS:
        lib = edited_latch_lib(latch_libs[corner], run_root / 'sim_latch' / f'setup0_{corner}.lib',
                               'D', 'setup_falling', lambda v: 0.0)
        libs = {'typ': latch_libs['typ'], 'slow': latch_libs['slow'], corner: lib}
        problems = sim.check_cell(latch_netlist, LATCH, corner,
                                  run_root / 'sim_latch' / f'setup0_{corner}', libs['typ'],
                                  libs['slow'], model)
        assert any('20 ps before GATE closes' in q for q in problems), problems


def test_latch_passes_typ_and_slow_and_holds(healthy):
    assert set(healthy) == {(LATCH, 'typ'), (LATCH, 'slow'), (LATCH, 'hold')}
    for corner in sim.CORNERS:
        r = healthy[(LATCH, corner)]
        assert r.problems == [], '\n'.join(r.problems)
        samples = r.plan.samples
        assert len(samples) == 17 and {s.expected for s in samples} == {'0', '1'}
        held = [s for s in samples if 'after GATE closed' in s.note]
        assert {s.expected for s in held} == {'0', '1'} and len(held) == 4
    hold = healthy[(LATCH, 'hold')]
    assert hold.problems == [] and hold.corner == 'slow' and hold.vdd == 1.08
    assert hold.window_ns[1] - hold.window_ns[0] == pytest.approx(1000.0)
    bound = sim.HOLD_BOUND_FRACTION * hold.vdd
    for k in (0, 1):
        # measured ~0.01 mV: a thousand times inside the 10.8 mV bound
        assert hold.cases[k]['excursion'] < bound / 100, hold.cases


def test_keeper_cut_fails_the_hold_test(keeper_cut):
    bound = sim.HOLD_BOUND_FRACTION * keeper_cut.vdd
    assert len(keeper_cut.problems) == 1 and 'D=0 written' in keeper_cut.problems[0], keeper_cut.problems
    assert keeper_cut.cases[0]['excursion'] > 10 * bound        # Mb floats: Q leaves 0
    assert keeper_cut.cases[1]['excursion'] < bound             # Mb = 0 is driven by MN4


def test_hold_bound_just_past_each_measured_excursion(healthy, keeper_cut):
    """The same runs judged with the bound just below / just above the measured excursion."""
    for run in (healthy[(LATCH, 'hold')], keeper_cut):
        worst = max(m['excursion'] for m in run.cases.values()) / run.vdd
        assert sim.judge_hold(run, worst * (1 - 1e-3)) != []
        assert sim.judge_hold(run, worst * (1 + 1e-3)) == []


@pytest.mark.parametrize('name, statement, mismatch', [
    ('transparent_low', 'if (~GATE) IQ = D;', 'Q holds 1'),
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
