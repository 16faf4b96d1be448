"""Gate 5 (LEF): the committed LEF is the one regenerated from the layout, and every pin
rect lies on its pin's Metal1; a pin moved off its shape, by one grid step either way, fails."""
import pytest

from signoff import damage, lef


def test_committed_lef_equals_regenerated(repo, regen_lef):
    assert (repo / 'views' / 'lef' / 'blat.lef').read_text() == regen_lef.read_text()


def test_committed_lef_pins_on_shapes(repo, built_gds):
    assert lef.check(built_gds, repo / 'views' / 'lef' / 'blat.lef') == []


@pytest.mark.parametrize('dx', [0.005, -0.005, 0.5])
def test_lef_pin_moved_off_its_shape_fails(repo, built_gds, tmp_path, dx):
    text = (repo / 'views' / 'lef' / 'blat.lef').read_text()
    moved = tmp_path / 'moved.lef'
    moved.write_text(damage.move_lef_pin(text, 'blat_tgmux2_1', 'A', dx))
    problems = lef.check(built_gds, moved)
    assert any('not on the pin' in p for p in problems), problems
    assert any('differs' in p for p in problems), problems


def test_lef_pin_moved_by_zero_passes(repo, built_gds, tmp_path):
    text = (repo / 'views' / 'lef' / 'blat.lef').read_text()
    same = tmp_path / 'same.lef'
    same.write_text(damage.move_lef_pin(text, 'blat_tgmux2_1', 'A', 0.0))
    assert lef.check(built_gds, same) == []


def test_lef_macros_are_row_cells(repo):
    text = (repo / 'views' / 'lef' / 'blat.lef').read_text()
    for name in ('blat_inv_1', 'blat_tgmux2_1'):
        block = text.split(f'MACRO {name}\n')[1].split(f'END {name}')[0]
        assert 'CLASS CORE ;' in block and 'SITE CoreSite ;' in block and 'SYMMETRY X Y ;' in block
        assert f'FOREIGN {name} 0 0 ;' in block
        assert 'USE POWER ;' in block and 'USE GROUND ;' in block


def test_lef_well_tap_is_a_welltap_with_supplies_only(repo):
    from blat import catalog
    text = (repo / 'views' / 'lef' / 'blat.lef').read_text()
    for name in catalog.cells_of('welltap'):
        block = text.split(f'MACRO {name}\n')[1].split(f'END {name}')[0]
        assert 'CLASS CORE WELLTAP ;' in block and 'SITE CoreSite ;' in block
        assert [w.split()[1] for w in block.splitlines() if w.strip().startswith('PIN ')] == ['VDD', 'VSS']
    for name in catalog.logic_cells():
        block = text.split(f'MACRO {name}\n')[1].split(f'END {name}')[0]
        assert 'WELLTAP' not in block
