"""signoff/pex.py: kpex 2.5D extraction of the kit's sg13g2_inv_1.

Needs the kit ($PDK_ROOT/ihp-sg13g2), the `klayout` program and .venv-kpex/
(bash signoff/setup_kpex.sh). Without them the tests fail with 'nokit' / 'kpex not installed'.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # repo root, for blat/ and signoff/

from signoff import gds, pex  # noqa: E402

CELL = 'sg13g2_inv_1'

# C(Y) measured with kpex 0.6.12 (mode CC) on the kit inv_1: 0.332 fF
#   = Y-A 0.057 + Y-VDD 0.108 + Y-VSS 0.058 + Y-substrate (folded into VSS) 0.109 fF.
# Bounds +-25..50 % around it: losing any one of the big parts (substrate 0.109,
# VDD 0.108) drops below 0.25 fF; counting caps twice, or a unit slip, goes above 0.5 fF.
Y_CAP_MIN = 0.25e-15
Y_CAP_MAX = 0.50e-15


@pytest.fixture(scope='module')
def inv_gds(tmp_path_factory):
    return gds.kit_cell_gds(CELL, tmp_path_factory.mktemp('gds') / 'inv_1.gds')


@pytest.fixture(scope='module')
def inv_netlist(inv_gds, tmp_path_factory):
    return pex.extract(inv_gds, CELL, tmp_path_factory.mktemp('pex_inv'))


def test_ports_by_name(inv_netlist):
    ports = pex.ports(inv_netlist, CELL)
    assert len(ports) == 4
    assert set(ports) == {'A', 'Y', 'VDD', 'VSS'}


def test_two_devices_with_kit_sizes(inv_netlist):
    devs = {d.model: d for d in pex.devices(inv_netlist, CELL)}
    assert len(pex.devices(inv_netlist, CELL)) == 2
    assert set(devs) == {'sg13_lv_nmos', 'sg13_lv_pmos'}
    for model, width, supply in (('sg13_lv_nmos', 0.74e-6, 'VSS'), ('sg13_lv_pmos', 1.12e-6, 'VDD')):
        d = devs[model]
        assert d.name[0].upper() == 'X'  # the kit models are subcircuits
        assert d.params['w'] == pytest.approx(width, rel=1e-3)
        assert d.params['l'] == pytest.approx(0.13e-6, rel=1e-3)
        drain, gate, source, bulk = d.nodes
        assert gate == 'A'
        assert {drain, source} == {'Y', supply}
        assert bulk == supply
        assert d.params['as'] > 0 and d.params['ad'] > 0  # diffusion from layout, not the model default


def test_parasitic_cap_on_y(inv_netlist):
    c_y = pex.net_cap(inv_netlist, CELL, 'Y')
    assert Y_CAP_MIN < c_y < Y_CAP_MAX, f'C(Y) = {c_y * 1e15:.3f} fF'
    assert all(c.farad > 0 for c in pex.caps(inv_netlist, CELL))


def test_missing_cell_is_an_error(inv_gds, tmp_path):
    with pytest.raises(pex.PexError, match='not in'):
        pex.extract(inv_gds, 'sg13g2_no_such_cell', tmp_path)


def test_netlist_without_subckt_is_an_error(tmp_path):
    bad = tmp_path / 'bad.spice'
    bad.write_text('.SUBCKT other A Y\n.ENDS other\n')
    with pytest.raises(pex.PexError, match=f'no complete .SUBCKT {CELL}'):
        pex.check_netlist(bad, CELL)
