"""signoff/tap.py: every row cell and primitive ties its NWell to VDD and the substrate to
VSS through ties within the resistance bound; planted copies of blat_tap_1 without the N+
tie, without the P+ tie, and a 10-site tie with contacts removed just past the bound fail.

Needs the kit (conftest `built_gds`); no kit tool runs here (klayout.db extraction).
"""
import math

import klayout.db as db
import pytest

from blat import build, catalog, tech
from signoff import damage, gds, tap

TAP = 'blat_tap_1'
CELLS = list(catalog.ROW_CELLS) + list(build.PRIMITIVES)


@pytest.fixture(scope='module')
def source(built_gds):
    return gds.read_layout(built_gds)


def _flat(source, name=TAP):
    """(layout, cell): keep the layout alive while the cell is used."""
    return gds.flat_copy(source, name)


@pytest.mark.parametrize('cell', CELLS)
def test_every_cell_ties_its_wells(built_gds, cell):
    report = tap.check(built_gds, cell)
    assert report.problems == [], report.problems
    assert report.nwell_labels and all(s == {'VDD'} for s in report.nwell_labels)
    assert report.substrate_labels and all(s == {'VSS'} for s in report.substrate_labels)
    assert all(r <= report.bound for r in report.r_ohm.values()), report


def test_tap_has_a_contact_per_site_and_tie(built_gds):
    report = tap.check(built_gds, TAP)
    sites = int(catalog.cell(TAP)['params']['sites'])
    assert report.problems == [] and report.sites == sites
    assert report.contacts == {'ntap': sites, 'ptap': sites}
    r_cont = tap.contact_ohm()
    assert report.r_ohm == {t: r / sites for t, r in r_cont.items()}
    assert report.bound == tap.bound_ohm(sites) == tap.R_SITE_MAX / sites


def test_contact_value_is_read_in_ohm():
    # kpex's file holds mOhm per contact; a Cont on diffusion is some Ohm to some tens.
    for ohm in tap.contact_ohm().values():
        assert 1.0 < ohm < 100.0


@pytest.mark.parametrize('rail, region, other', [('VDD', 'NWell', 'substrate'),
                                                 ('VSS', 'substrate', 'NWell')])
def test_tie_removed_fails(source, rail, region, other):
    layout, cell = _flat(source)
    assert damage.drop_tie(cell, rail) > 0
    problems = tap.check_cell(cell).problems
    assert any(p.startswith(f'{TAP}: {region} region') and f'not {rail} alone' in p
               for p in problems), problems
    assert not any(other in p for p in problems), problems


def test_rails_shorted_fails(source):
    layout, cell = _flat(source)
    damage.short_rails(cell)
    problems = tap.check_cell(cell).problems
    assert any('NWell' in p and 'VDD, VSS' in p for p in problems), problems


SITES = 10


@pytest.fixture(scope='module')
def wide_tie():
    """A SITES-wide well tie (one contact a site), built from the PCell."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    build.make_cell(layout, 'welltie', {'sites': str(SITES)}, 'tie10')
    return layout


@pytest.mark.parametrize('rail, tie', [('VDD', 'ntap'), ('VSS', 'ptap')])
def test_contacts_removed_just_past_the_bound_fails(wide_tie, rail, tie):
    r_cont = tap.contact_ohm()[tie]
    # The most contacts that may go: R_cont / (SITES - k) <= R_SITE_MAX / SITES.
    k_max = SITES - math.ceil(r_cont * SITES / tap.R_SITE_MAX)
    assert 1 <= k_max < SITES - 1          # the bound lies between the full tie and none
    for k, passes in ((k_max, True), (k_max + 1, False)):
        layout, cell = gds.flat_copy(wide_tie, 'tie10')
        assert damage.drop_tie_contacts(cell, rail, k) == SITES - k
        report = tap.check_cell(cell)
        assert report.contacts[tie] == SITES - k
        if passes:
            assert report.problems == [], (k, report.problems)
        else:
            assert len(report.problems) == 1 and f'{rail} tie R' in report.problems[0], report.problems


def test_bound_just_below_the_tap_fails(built_gds, monkeypatch):
    report = tap.check(built_gds, TAP)
    r = max(report.r_ohm.values()) * report.sites        # the bound per site it just meets
    monkeypatch.setattr(tap, 'R_SITE_MAX', r)
    assert tap.check(built_gds, TAP).problems == []
    monkeypatch.setattr(tap, 'R_SITE_MAX', r * 0.999)
    assert len(tap.check(built_gds, TAP).problems) == 2          # both ties
