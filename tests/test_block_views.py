"""signoff.block's checks of the Blat views before the flow (no flow run)."""
import re

import pytest

from blat import catalog, kit
from signoff import block, gds


def _macro(name, pins, power=('POWER', 'GROUND')):
    body = [f'MACRO {name}', '  CLASS CORE ;', '  SIZE 1.44 BY 3.78 ;']
    for p in pins:
        body += [f'  PIN {p}', '    DIRECTION INPUT ;', '    USE SIGNAL ;', f'  END {p}']
    for p, use in zip(catalog.SUPPLY_PINS, power):
        body += [f'  PIN {p}', '    DIRECTION INOUT ;', f'    USE {use} ;', f'  END {p}']
    return '\n'.join(body + [f'END {name}', ''])


def _lef(**override):
    return ''.join(override.get(n, _macro(n, catalog.cell(n)['pins'])) for n in catalog.ROW_CELLS)


def test_complete_lef_passes():
    assert block.lef_problems(_lef()) == []


def test_lef_without_power_use_fails():
    bad = _lef(blat_inv_1=_macro('blat_inv_1', ['A', 'Y'], power=('SIGNAL', 'GROUND')))
    assert block.lef_problems(bad) == ['blat_inv_1: no PIN VDD with USE POWER (the PDN would leave it unpowered)']


def test_lef_missing_macro_or_pin_fails():
    assert block.lef_problems(_lef(blat_tgmux2_1='')) == ['blat_tgmux2_1: no MACRO in the Blat LEF']
    bad = _lef(blat_tgmux2_1=_macro('blat_tgmux2_1', ['A', 'B', 'X']))
    assert block.lef_problems(bad) == ['blat_tgmux2_1: no PIN S']


def test_cdl_needs_every_row_cell():
    text = catalog.CDL.read_text()
    assert block.cdl_problems(text) == []
    without_mux = re.sub(r'\.SUBCKT blat_tgmux2_1 .*?\.ENDS\n', '', text, flags=re.S | re.I)
    assert without_mux != text
    assert block.cdl_problems(without_mux) == ['blat_tgmux2_1: no .SUBCKT in the Blat CDL']


@pytest.fixture
def kit_gds():
    return kit.path(gds.KIT_GDS)


def _gds(path, names):
    import klayout.db as db
    layout = db.Layout()
    for n in names:
        cell = layout.create_cell(n)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def test_gds_names_checked(tmp_path, kit_gds):
    good = _gds(tmp_path / 'good.gds', list(catalog.ROW_CELLS) + ['blat_tg'])
    assert block.gds_problems(good, kit_gds, 'blat_block') == []
    clash = _gds(tmp_path / 'clash.gds', list(catalog.ROW_CELLS) + ['sg13g2_inv_1', 'blat_block'])
    problems = block.gds_problems(clash, kit_gds, 'blat_block')
    assert [p.split(':')[0] for p in problems] == ['blat_block', 'sg13g2_inv_1']
    missing = _gds(tmp_path / 'missing.gds', ['blat_inv_1'])
    assert block.gds_problems(missing, kit_gds, 'blat_block')[0].startswith('blat_tgmux2_1: no cell')
