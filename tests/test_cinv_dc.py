"""signoff/dc.py on the clocked inverter: the extracted blat_cinv drives Y = !A within 5 % of
the rail under a 100 nA load when enabled, and does not drive Y when disabled (a 100 nA
source or sink takes Y to its rail, A = 0 and A = 1), at typ and slow. A netlist copy with
the stack's EN NMOS gate tied to VDD (always on) fails the disabled test.

Needs the kit, ngspice, kpex (conftest `extracted`).
"""
from pathlib import Path

from signoff import dc, pex

CINV = 'blat_cinv'
CORNERS = ('typ', 'slow')


def tie_gate(netlist, cell, model, gate, to, out):
    """Copy of an extracted netlist with the gate of the `model` device driven by `gate`
    moved to net `to`; returns how many devices changed."""
    changed = 0
    lines = []
    for line in Path(netlist).read_text().splitlines(keepends=True):
        words = line.split()
        # X$n d g s b model ...: the kpex form (signoff.pex)
        if words and words[0].upper().startswith('X') and len(words) > 5 \
                and words[5] == model and words[2] == gate:
            words[2] = to
            line = ' '.join(words) + '\n'
            changed += 1
        lines.append(line)
    Path(out).write_text(''.join(lines))
    pex.check_netlist(out, cell)
    return changed


def test_cinv_drives_when_enabled_and_floats_when_disabled(extracted, run_root):
    for corner in CORNERS:
        levels, problems = dc.cinv_dc(extracted[CINV], corner, run_root / 'dc' / 'cinv' / corner)
        assert problems == [], problems
        vdd = levels['vdd']
        assert levels['on_a0'] >= 0.95 * vdd and levels['on_a1'] <= 0.05 * vdd, levels
        for a in (0, 1):
            assert levels[f'off_src_a{a}'] >= 0.95 * vdd, levels
            assert levels[f'off_sink_a{a}'] <= 0.05 * vdd, levels
        assert levels['load_A'] >= 1e-9


def test_en_nmos_always_on_fails_disabled(extracted, run_root):
    folder = run_root / 'dc' / 'cinv_en_on'
    folder.mkdir(parents=True)
    planted = folder / 'blat_cinv_en_on.spice'
    assert tie_gate(extracted[CINV], CINV, 'sg13_lv_nmos', 'EN', 'VDD', planted) == 1
    for corner in CORNERS:
        levels, problems = dc.cinv_dc(planted, corner, folder / corner)
        # Disabled with A = 1, the A NMOS and the always-on EN NMOS hold Y low.
        assert len(problems) == 1 and 'off_src_a1' in problems[0], (levels, problems)
        assert levels['off_src_a1'] < 0.05 * levels['vdd']
        assert levels['on_a0'] >= 0.95 * levels['vdd']      # enabled it still works


def test_cinv_threshold_cases():
    vdd = 1.2
    good = {'on_a0': vdd, 'on_a1': 0.0, 'off_src_a0': vdd, 'off_src_a1': vdd,
            'off_sink_a0': 0.0, 'off_sink_a1': 0.0}
    assert dc.level_problems(good, vdd, dc.CINV_CASES) == []
    for name, want in dc.CINV_CASES:
        just_in = 0.951 * vdd if want else 0.049 * vdd
        just_out = 0.949 * vdd if want else 0.051 * vdd
        assert dc.level_problems(dict(good, **{name: just_in}), vdd, dc.CINV_CASES) == []
        found = dc.level_problems(dict(good, **{name: just_out}), vdd, dc.CINV_CASES)
        assert len(found) == 1 and found[0].startswith(name), found
