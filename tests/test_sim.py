"""signoff/sim.py (gate 3): extracted row cells under ngspice vs the Verilog model under
iverilog, at typ and slow; and that damaged netlists (A/B swapped, an inner node cut) or a
wrong Verilog model fail.

Needs the kit, ngspice, iverilog/vvp, kpex (through the conftest `extracted` fixture).
"""
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from blat import catalog  # noqa: E402
from signoff import pex, sim  # noqa: E402

MUX = 'blat_tgmux2_1'


def _jobs(jobs):
    return min(2, jobs)


def _rewrite(netlist, cell, out, edit):
    """A copy of the extracted subckt with edit(tokens) applied to each element line."""
    sub = pex.read_subckt(netlist, cell)
    lines = [f'.SUBCKT {sub.name} ' + ' '.join(sub.ports)]
    lines += [' '.join(edit(line.split())) for line in sub.lines]
    lines.append(f'.ENDS {sub.name}')
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text('\n'.join(lines) + '\n')
    return out


def _swap_ab(tokens):
    other = {'A': 'B', 'B': 'A'}
    return [tokens[0]] + [other.get(t, t) for t in tokens[1:]]


def _tg_node(netlist, cell):
    """The node the A transmission gate drives (the other source/drain of devices on A)."""
    nodes = {d.nodes[2] if d.nodes[0] == 'A' else d.nodes[0]
             for d in pex.devices(netlist, cell) if 'A' in (d.nodes[0], d.nodes[2])}
    assert len(nodes) == 1, nodes
    return nodes.pop()


def test_euler_steps_cover_every_state_and_toggle():
    for n in (1, 2, 3):
        steps = sim.euler_steps(n)
        assert len(steps) == n * 2 ** n
        state, seen = 0, set()
        for i in steps:
            seen.add((state, i))
            state ^= 1 << i
        assert len(seen) == n * 2 ** n and state == 0


def test_sample_times_follow_the_liberty(run_root):
    p = sim.plan(MUX, sim.SLOW_LIB)
    assert p.slew_ns == 0.0186 and len(p.steps) == 24
    after = [s for s in p.samples if s.kind == 'after']
    settled = [s for s in p.samples if s.kind == 'settled']
    assert len(after) == len(settled) == 24
    for a, b in zip(after, settled):
        start = p.steps[a.step][2]
        # slow S arc, 5 fF: ~0.59 ns delay; sample (a) lands after it, well before (b)
        assert start + p.ramp_ns / 2 + 0.05 < a.time_ns < b.time_ns - p.period_ns / 3
        assert abs(b.time_ns - (start + p.period_ns - sim.HOLD_GUARD_NS)) < 1e-9


def test_a_well_tap_has_nothing_to_simulate(run_root):
    with pytest.raises(sim.SimError, match='welltap'):
        sim.simulate_all({'blat_tap_1': str(sim.REPO / 'views' / 'cdl' / 'blat.cdl')},
                         run_root / 'sim' / 'tap', 1)


def test_level_thresholds():
    vdd = 1.2
    assert sim.level_problem(0.9 * vdd + 1e-4, '1', vdd) == ''
    assert sim.level_problem(0.9 * vdd - 1e-4, '1', vdd) != ''
    assert sim.level_problem(0.1 * vdd - 1e-4, '0', vdd) == ''
    assert sim.level_problem(0.1 * vdd + 1e-4, '0', vdd) != ''
    assert sim.level_problem(0.0, 'x', vdd) != ''


def test_all_combinational_cells_pass_typ_and_slow(extracted, run_root, jobs):
    """Every combinational row cell (the latch: tests/test_sim_latch.py; a well tap has no logic)."""
    cells = catalog.cells_of('combinational')
    netlists = {c: extracted[c] for c in cells}
    runs = sim.simulate_all(netlists, run_root / 'sim' / 'good', _jobs(jobs))
    assert set(runs) == {(c, k) for c in cells for k in sim.CORNERS}
    for (cell, corner), r in runs.items():
        assert r.problems == [], '\n'.join(r.problems)
        n = len(catalog.inputs(cell))
        samples = r.plan.samples
        assert len(samples) == len(catalog.outputs(cell)) * (1 + 2 * n * 2 ** n)
        # the comparison saw both values, at real levels
        assert {s.expected for s in samples} == {'0', '1'}
        assert all(s.level == s.level for s in samples)          # no NaN


def test_swapped_a_b_fails(extracted, run_root):
    bad = _rewrite(extracted[MUX], MUX, run_root / 'sim' / 'swap' / 'mux.spice', _swap_ab)
    for corner in sim.CORNERS:
        problems = sim.check_cell(bad, MUX, corner, run_root / 'sim' / 'swap' / corner)
        # S=0 (B selected) and S=1 (A selected) with A != B: 4 states x (a, b) samples, and more
        assert len(problems) >= 8, problems
        assert any('A rise from A=0,B=0,S=0' in q and 'Verilog model says 0' in q for q in problems)


def test_cut_inner_node_fails(extracted, run_root):
    node = _tg_node(extracted[MUX], MUX)
    changed = []

    def cut(tokens):
        # open the TG output from the restoring inverter: its gates get a floating node
        if tokens[0].startswith('X') and tokens[2] == node:
            changed.append(tokens[0])
            return tokens[:2] + [node + '_cut'] + tokens[3:]
        return tokens
    bad = _rewrite(extracted[MUX], MUX, run_root / 'sim' / 'cut' / 'mux.spice', cut)
    assert len(changed) == 2, changed            # INV1: one nmos, one pmos gate
    for corner in sim.CORNERS:
        problems = sim.check_cell(bad, MUX, corner, run_root / 'sim' / 'cut' / corner)
        assert len(problems) >= 10, problems


def test_wrong_verilog_model_fails(extracted, run_root):
    """The expected values come from the Verilog model: a model with A and B swapped fails
    against the good netlist."""
    text = sim.VERILOG.read_text()
    assert text.count('assign X = (A & S) | (B & ~S);') == 1
    model = run_root / 'sim' / 'model' / 'blat.v'
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(text.replace('assign X = (A & S) | (B & ~S);', 'assign X = (B & S) | (A & ~S);'))
    problems = sim.check_cell(extracted[MUX], MUX, 'typ', run_root / 'sim' / 'model' / 'typ',
                              verilog=model)
    assert len(problems) >= 8, problems
