"""Gate 5 (Liberty, Verilog): the committed Liberty files lie within the tolerance of the ones
characterized again this session from the extracted layout; one arc a cell re-simulates
within 5 % or 2 ps; the committed Verilog is the one written from the committed Liberty."""
import pytest

from char.views import LIBRARY_FILES
from signoff import liberty, verilog


@pytest.mark.parametrize('corner', sorted(LIBRARY_FILES))
def test_committed_liberty_matches_regenerated(repo, regen_libs, corner):
    committed = repo / 'views' / 'lib' / LIBRARY_FILES[corner]
    stats = {}
    problems = liberty.compare(committed, regen_libs[corner], stats)
    assert problems == [], '\n'.join(problems[:20])


@pytest.mark.parametrize('corner', sorted(LIBRARY_FILES))
@pytest.mark.parametrize('cell', ['blat_inv_1', 'blat_tgmux2_1'])
def test_one_arc_resimulates(repo, extracted, run_root, corner, cell):
    lib = repo / 'views' / 'lib' / LIBRARY_FILES[corner]
    problems = liberty.resim_one_arc(lib, corner, extracted[cell], cell,
                                     run_root / 'resim' / f'{cell}_{corner}')
    assert problems == [], problems


def test_committed_verilog_written_from_committed_liberty(repo, tmp_path):
    typ = repo / 'views' / 'lib' / LIBRARY_FILES['typ']
    out = tmp_path / 'blat.v'
    verilog.write(typ, out)
    assert out.read_text() == (repo / 'views' / 'verilog' / 'blat.v').read_text()
    assert verilog.check(typ, repo / 'views' / 'verilog' / 'blat.v') == []
