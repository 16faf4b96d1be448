"""signoff/dc.py: the extracted blat_tg passes a full 1 and 0 (within 5 % of the rail) at
typ and slow; the same TG with its PMOS removed from the layout fails at logic 1.

Needs the kit, ngspice, kpex (conftest `built_gds` / `extracted`).
"""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import klayout.db as kdb  # noqa: E402

from blat import tech  # noqa: E402
from signoff import dc, pex  # noqa: E402

TG = 'blat_tg'
CORNERS = ('typ', 'slow')


def remove_pmos(gds, cell, out):
    """Copy of gds with the PMOS of `cell` deleted: its Activ (the Activ under GatPoly
    inside NWell; the NWell tie has no gate) and the Cont on it. Returns the area removed."""
    layout = kdb.Layout()
    layout.read(str(gds))
    c = layout.cell(cell)
    poly = kdb.Region(c.begin_shapes_rec(layout.layer(*tech.GatPoly)))
    nwell = kdb.Region(c.begin_shapes_rec(layout.layer(*tech.NWell)))
    removed = kdb.Region()
    activ = c.shapes(layout.layer(*tech.Activ))
    for s in list(activ.each()):
        r = kdb.Region(s.polygon)
        if not r.interacting(poly).is_empty() and not r.inside(nwell).is_empty():
            removed += r
            activ.erase(s)
    conts = c.shapes(layout.layer(*tech.Cont))
    for s in list(conts.each()):
        if not kdb.Region(s.polygon).inside(removed).is_empty():
            conts.erase(s)
    layout.write(str(out))
    return removed


def test_tg_passes_typ_and_slow(extracted, run_root):
    for corner in CORNERS:
        levels, problems = dc.tg_dc(extracted[TG], corner, run_root / 'dc' / 'good' / corner)
        assert problems == [], problems
        vdd = levels['vdd']
        assert levels['pass1'] >= 0.95 * vdd and levels['pass0'] <= 0.05 * vdd, levels
        assert levels['load_A'] >= 1e-9


def test_pmos_removed_fails_at_logic_1(built_gds, run_root):
    folder = run_root / 'dc' / 'no_pmos'
    folder.mkdir(parents=True)
    damaged = folder / 'blat_no_pmos.gds'
    removed = remove_pmos(built_gds, TG, damaged)
    assert removed.count() == 1 and removed.area() > 0
    netlist = pex.extract(damaged, TG, folder / 'pex')
    assert [d.model for d in pex.devices(netlist, TG)] == ['sg13_lv_nmos']
    for corner in CORNERS:
        levels, problems = dc.tg_dc(netlist, corner, folder / corner)
        assert len(problems) == 1 and 'pass1' in problems[0], (levels, problems)
        assert levels['pass1'] < 0.95 * levels['vdd']
        assert levels['pass0'] <= 0.05 * levels['vdd']     # the NMOS still passes a 0


def test_threshold_from_one_place(monkeypatch):
    assert dc.RAIL_FRACTION == 0.05
    for vdd in (1.2, 1.08):
        assert dc.level_problems({'pass1': 0.951 * vdd, 'pass0': 0.0}, vdd) == []
        assert len(dc.level_problems({'pass1': 0.949 * vdd, 'pass0': 0.0}, vdd)) == 1
        assert dc.level_problems({'pass1': vdd, 'pass0': 0.049 * vdd}, vdd) == []
        assert len(dc.level_problems({'pass1': vdd, 'pass0': 0.051 * vdd}, vdd)) == 1
    assert len(dc.level_problems({'pass1': 1.2}, 1.2)) == 1          # a missing level fails
    # the verdict follows RAIL_FRACTION: at 4 % the 0.951 VDD level fails
    monkeypatch.setattr(dc, 'RAIL_FRACTION', 0.04)
    assert len(dc.level_problems({'pass1': 0.951 * 1.2, 'pass0': 0.0}, 1.2)) == 1
