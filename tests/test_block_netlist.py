"""The block netlist tests every Blat row cell (fast: no tool runs)."""
import re

import pytest

from blat import catalog, kit
from signoff import block, block_spec, netlist


@pytest.fixture(scope='module')
def block_netlist():
    return netlist.read_file(block_spec.NETLIST)


def test_every_catalog_row_cell_is_instantiated(block_netlist):
    used = netlist.master_counts(block_netlist)
    for name in catalog.logic_cells():
        assert used[name] >= 1, name
    assert block.netlist_problems(block_netlist) == []


def test_blat_instances_connect_every_catalog_pin(block_netlist):
    for inst, master, pins in block_netlist['instances']:
        if master in catalog.ROW_CELLS:
            assert set(pins) == set(catalog.cell(master)['pins']), inst
            assert all(pins.values()), inst


def test_block_size_and_clocked_paths(block_netlist):
    used = netlist.master_counts(block_netlist)
    assert 30 <= sum(used.values()) <= 60
    assert used['sg13g2_dfrbp_1'] >= 2
    # a Blat cell sits in the clock path: some flop's CLK is driven through blat_inv_1
    drivers = {pins.get('Y'): master for _, master, pins in block_netlist['instances']}
    clocks = {pins['CLK'] for _, m, pins in block_netlist['instances'] if m == 'sg13g2_dfrbp_1'}
    assert any(drivers.get(net) == 'blat_inv_1' for net in clocks)


def test_kit_masters_exist_in_kit(block_netlist):
    lef = kit.path('libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef').read_text()
    kit_cells = set(re.findall(r'^MACRO (\S+)', lef, re.M))
    for master in netlist.master_counts(block_netlist):
        assert master in catalog.ROW_CELLS or master in kit_cells, master


def test_netlist_problems_are_seen():
    text = block_spec.NETLIST.read_text()
    without_mux = re.sub(r'\n\s*blat_tgmux2_1 [^;]*;', '', text)
    assert 'blat_tgmux2_1: not instantiated' in block.netlist_problems(netlist.read(without_mux))
    open_pin = text.replace('.S(sel_n), .X(m[1])', '.S(), .X(m[1])')
    assert open_pin != text
    assert any('u_mux1' in p for p in block.netlist_problems(netlist.read(open_pin)))
    with_buffer = text.replace('sg13g2_inv_2 u_pinv (.A(p), .Y(par));', 'sg13g2_buf_2 u_pbuf (.A(p), .X(par));')
    assert any('u_pbuf' in p for p in block.netlist_problems(netlist.read(with_buffer)))
