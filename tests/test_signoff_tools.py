"""signoff.drc / signoff.lvs / signoff.xor on kit stdcells and damaged copies of them.

The kit cells are copied out of the kit GDS into tmp folders at test time; each kit DRC
or LVS run takes seconds, so every run is shared by the assertions that need it.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import klayout.db as db  # noqa: E402

from blat import kit, tech  # noqa: E402
from signoff import drc, gds, lvs, xor  # noqa: E402

CASES = REPO / 'tests' / 'cases'
INV_CDL = CASES / 'sg13g2_inv_1.cdl'
PYTHON = os.environ.get('PYTHON_EXE') or sys.executable

# Kit sg13g2_inv_1: Metal1 of input A (also drawn on Metal1_pin) and the nMOS Activ.
INV_A_METAL1 = db.Box(310, 1520, 625, 1850)    # 230 nm left of the Y bar at x=855
INV_N_ACTIV = db.Box(310, 590, 1120, 1330)
INV_WIDTH = 1440                               # prBoundary (0,0;1440,3780)


# ---------------------------------------------------------------- layout builders

def kit_layout():
    layout = db.Layout()
    layout.read(str(kit.path(gds.KIT_GDS)))
    return layout


def copy_kit_cell(src, dst, kit_name, new_name=None):
    """Flattened copy of a kit cell into layout dst."""
    cell = dst.create_cell(new_name or kit_name)
    cell.copy_tree(src.cell(kit_name))
    cell.flatten(True)
    return cell


def replace_box(cell, layer, old, new):
    shapes = cell.shapes(cell.layout().layer(*layer))
    hits = [s for s in shapes.each() if s.is_box() and s.box == old]
    assert len(hits) == 1, f'expected one {old} on {layer} in {cell.name}, found {len(hits)}'
    hits[0].box = new


def move_a_metal1(cell, dx):
    """Move input A's Metal1 (and its pin shape) right by dx: gap to Y becomes 230-dx nm."""
    for layer in (tech.Metal1, tech.Metal1_pin):
        replace_box(cell, layer, INV_A_METAL1, INV_A_METAL1.moved(dx, 0))


def swap_labels(cell, a, b):
    texts = cell.shapes(cell.layout().layer(*tech.Metal1_text))
    swapped = 0
    for shape in texts.each():
        t = shape.text
        if t.string in (a, b):
            t.string = b if t.string == a else a
            shape.text = t
            swapped += 1
    assert swapped == 2


@pytest.fixture(scope='module')
def cases(tmp_path_factory):
    """GDS files built from kit cells; returns a dict of paths."""
    folder = tmp_path_factory.mktemp('kit_cases')
    src = kit_layout()
    out = {}

    # Kit cells, the damaged copies, a mirrored copy and a DRC probe, all in one GDS.
    lay = db.Layout()
    lay.dbu = src.dbu
    copy_kit_cell(src, lay, 'sg13g2_inv_1')
    copy_kit_cell(src, lay, 'sg13g2_mux2_1')
    gap175 = copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_m1gap175')
    move_a_metal1(gap175, 55)
    gap180 = copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_m1gap180')
    move_a_metal1(gap180, 50)
    mirrored = copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_mirror_y')
    mirrored.transform(db.Trans(db.Trans.M90, INV_WIDTH, 0))   # x -> 1440 - x
    # Moved 100 nm inside its frame: XOR places by the compared layers' box, still equal.
    copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_shifted').transform(db.Trans(100, 0))
    shrunk = copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_activ_shrunk')
    replace_box(shrunk, tech.Activ, INV_N_ACTIV, db.Box(310, 590, 1110, 1330))
    probe = lay.create_cell('m1_gap_probe')
    for i, cell in enumerate((gap175, gap180)):
        probe.insert(db.CellInstArray(cell.cell_index(), db.Trans(i * 10000, 0)))
    out['cells'] = folder / 'kit_cells.gds'
    lay.write(str(out['cells']))

    # Only modified copies: none of them may equal a kit cell.
    lay = db.Layout()
    lay.dbu = src.dbu
    move_a_metal1(copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_m1gap175'), 55)
    replace_box(copy_kit_cell(src, lay, 'sg13g2_inv_1', 'inv_1_activ_shrunk'), tech.Activ,
                INV_N_ACTIV, db.Box(310, 590, 1110, 1330))
    out['modified'] = folder / 'modified.gds'
    lay.write(str(out['modified']))

    # LVS needs the layout top cell named like the CDL subcircuit: one file per variant.
    lay = db.Layout()
    lay.dbu = src.dbu
    swap_labels(copy_kit_cell(src, lay, 'sg13g2_inv_1'), 'A', 'Y')
    out['swapped'] = folder / 'inv_1_swapped_labels.gds'
    lay.write(str(out['swapped']))
    return out


def cdl_variant(tmp_path, old, new):
    """The inv_1 CDL case with one text replaced, written to tmp_path."""
    text = INV_CDL.read_text()
    assert text.count(old) == 1, f'{old!r} not found once in {INV_CDL}'
    path = tmp_path / 'sg13g2_inv_1.cdl'
    path.write_text(text.replace(old, new))
    return path


def run_cli(module, *args):
    return subprocess.run([PYTHON, '-m', module, *map(str, args)], cwd=REPO, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


# ---------------------------------------------------------------- DRC

def test_drc_cli_kit_inv_1_is_clean(cases, tmp_path):
    proc = run_cli('signoff.drc', cases['cells'], 'sg13g2_inv_1', tmp_path)
    assert proc.returncode == 0, proc.stdout
    assert 'total\t0' in proc.stdout
    report = tmp_path / 'kit_cells_sg13g2_inv_1_full.lyrdb'
    by_rule, by_cell = drc.read_report(report)
    assert not by_rule and not by_cell


def test_drc_metal1_gap_175_fails_180_passes(cases, tmp_path):
    counts = drc.run(cases['cells'], 'm1_gap_probe', tmp_path)
    assert counts.get('M1.b', 0) > 0
    assert set(counts) == {'M1.b'}, counts          # nothing else broken by the move
    assert set(counts.by_cell) == {'inv_1_m1gap175'}, counts.by_cell
    assert counts.report.is_file()


def test_drc_reports_a_run_that_did_not_complete(cases, tmp_path, monkeypatch):
    # A klayout that reports its version but fails every deck, as a broken deck would.
    fake_bin = tmp_path / 'bin'
    fake_bin.mkdir()
    fake = fake_bin / 'klayout'
    fake.write_text('#!/bin/sh\ncase "$*" in *-v*) echo "KLayout 0.30.8"; exit 0;; esac\n'
                    'echo "ERROR: deck failed (test stand-in)"; exit 0\n')
    fake.chmod(0o755)
    monkeypatch.setenv('PATH', f'{fake_bin}{os.pathsep}{os.environ["PATH"]}')
    with pytest.raises(drc.DrcRunError, match='did not complete'):
        drc.run(cases['cells'], 'sg13g2_inv_1', tmp_path / 'run')


def test_drc_unknown_cell_is_an_error(cases, tmp_path):
    with pytest.raises(ValueError, match='no_such_cell'):
        drc.run(cases['cells'], 'no_such_cell', tmp_path)


# ---------------------------------------------------------------- LVS

def test_lvs_kit_inv_1_matches_its_cdl(cases, tmp_path):
    result = lvs.run(cases['cells'], 'sg13g2_inv_1', INV_CDL, tmp_path)
    assert result.match, result.reasons
    assert result.reasons == []


def test_lvs_swapped_pin_labels_do_not_match(cases, tmp_path):
    result = lvs.run(cases['swapped'], 'sg13g2_inv_1', INV_CDL, tmp_path)
    assert not result.match
    assert any('Port mismatch' in r for r in result.reasons), result.reasons


def test_lvs_cli_device_width_change_does_not_match(cases, tmp_path):
    cdl = cdl_variant(tmp_path, 'w=740.00n', 'w=1.00u')
    proc = run_cli('signoff.lvs', cases['cells'], 'sg13g2_inv_1', cdl, tmp_path / 'run')
    assert proc.returncode == 1, proc.stdout
    assert 'LVS MISMATCH' in proc.stdout
    assert 'W 0.74/1' in proc.stdout


def test_lvs_net_change_does_not_match(cases, tmp_path):
    # nMOS source on VDD instead of VSS.
    cdl = cdl_variant(tmp_path, 'MN0 Y A VSS VSS', 'MN0 Y A VDD VSS')
    result = lvs.run(cases['cells'], 'sg13g2_inv_1', cdl, tmp_path / 'run')
    assert not result.match
    assert any('NoMatch' in r or 'Mismatch' in r for r in result.reasons), result.reasons


# ---------------------------------------------------------------- XOR

def test_xor_finds_kit_cells_and_mirrored_copy(cases):
    equal = set(xor.equal_kit_cells(cases['cells']))
    assert ('sg13g2_inv_1', 'sg13g2_inv_1', 'r0') in equal
    assert ('sg13g2_mux2_1', 'sg13g2_mux2_1', 'r0') in equal
    assert ('inv_1_mirror_y', 'sg13g2_inv_1', 'mirror_y') in equal
    assert ('inv_1_mirror_y', 'sg13g2_inv_1', 'r0') not in equal
    assert ('inv_1_shifted', 'sg13g2_inv_1', 'r0') in equal
    assert not any(kit_cell == 'sg13g2_inv_2' for _, kit_cell, _ in equal)
    ours = {o for o, _, _ in equal}
    assert not ours & {'inv_1_m1gap175', 'inv_1_m1gap180', 'inv_1_activ_shrunk', 'm1_gap_probe'}


def test_xor_modified_copies_are_compared_but_differ(cases):
    ours, _ = xor.cell_shapes(cases['modified'])
    theirs, _ = xor.cell_shapes(kit.path(gds.KIT_GDS))
    kit_inv = next(k for k in theirs if k.name == 'sg13g2_inv_1')
    assert xor.equal_in(kit_inv, kit_inv) == ['r0']
    assert {c.name for c in ours} == {'inv_1_m1gap175', 'inv_1_activ_shrunk'}
    for cell in ours:
        assert cell.size == kit_inv.size     # same box: the XOR itself must tell them apart
        assert xor.equal_in(cell, kit_inv) == []


def test_xor_cli_exit_codes(cases):
    proc = run_cli('signoff.xor', cases['cells'])
    assert proc.returncode == 1
    assert 'EQUAL\tsg13g2_inv_1\tsg13g2_inv_1\tr0' in proc.stdout
    proc = run_cli('signoff.xor', cases['modified'])
    assert proc.returncode == 0, proc.stdout
    assert 'EQUAL' not in proc.stdout
