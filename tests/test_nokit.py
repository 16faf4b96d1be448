"""nokit: asked for a kit that is absent or is not IHP SG13G2, every Blat command stops with
an error that says 'nokit' and names what it looked for."""
import os
import subprocess
import sys

import pytest

from blat import kit

# (module, arguments): every command-line tool of the project. Arguments name real files
# where a tool reads them before the kit, so the kit check is what stops it.
COMMANDS = [
    ('blat.build', ['{tmp}/out.gds']),
    ('signoff.drc', ['{gds}', 'blat_inv_1', '{tmp}/drc']),
    ('signoff.lvs', ['{gds}', 'blat_inv_1', '{repo}/views/cdl/blat.cdl', '{tmp}/lvs']),
    ('signoff.pex', ['{gds}', 'blat_inv_1', '{tmp}/pex']),
    ('signoff.lef', ['write', '{gds}', '{tmp}/blat.lef']),
    ('signoff.xor', ['{gds}']),
    ('signoff.array', ['abutment', '{gds}', '{tmp}/abut.gds']),
    ('signoff.sta', ['{repo}']),
    ('signoff.block', ['{tmp}/block', '1']),
    ('char', ['{repo}/views/cdl/blat.cdl', 'blat_inv_1', 'blat_inv_1', '--corner', 'typ',
              '--area', '5.4432', '--out', '{tmp}/x.lib', '--run-dir', '{tmp}/char']),
    ('char.views', ['{gds}', '{tmp}/lib', '{tmp}/views']),
    ('char.merge', ['--corner', 'typ', '--out', '{tmp}/m.lib', '{tmp}/none.json']),
    ('signoff.verilog', ['check', '{repo}/views/lib/blat_typ_1p20V_25C.lib',
                         '{repo}/views/verilog/blat.v']),
    ('signoff.sim', ['{tmp}/sim', 'blat_inv_1={repo}/views/cdl/blat.cdl']),
    ('signoff.dc', ['{repo}/views/cdl/blat.cdl', '{tmp}/dc']),
    ('signoff.figures', ['report', '--gds', '{gds}', '--run-dir', '{tmp}/fig', '--out-dir', '{tmp}']),
    ('signoff.unmet', ['check']),
    ('signoff.unmet', ['release', '{repo}/UNMET.md']),
    ('signoff.liberty', ['compare', '{repo}/views/lib/blat_typ_1p20V_25C.lib',
                         '{repo}/views/lib/blat_typ_1p20V_25C.lib']),
]


def _kits(tmp_path):
    """PDK_ROOT values that hold no SG13G2 kit, and the path each one makes Blat look for.
    The other kit is the made-up `nokit`: no kit but the one on this machine is named."""
    other = tmp_path / 'other_root'
    (other / 'nokit' / 'libs.tech').mkdir(parents=True)
    fake = tmp_path / 'fake_root'
    (fake / kit.KIT_NAME / 'libs.tech').mkdir(parents=True)        # named right, not SG13G2
    return {'absent': tmp_path / 'nothing', 'other kit': other, 'not sg13g2': fake}


@pytest.mark.parametrize('module, args', COMMANDS, ids=[f'{m}-{a[0]}' for m, a in COMMANDS])
def test_command_stops_with_nokit(module, args, tmp_path, repo, built_gds):
    for case, root in _kits(tmp_path).items():
        env = dict(os.environ, PDK_ROOT=str(root), PYTHONPATH=str(repo))
        argv = [a.format(tmp=tmp_path, gds=built_gds, repo=repo) for a in args]
        proc = subprocess.run([sys.executable, '-m', module] + argv, capture_output=True,
                              text=True, env=env, cwd=repo)
        out = proc.stdout + proc.stderr
        assert proc.returncode != 0, f'{module} ({case}) exited 0'
        assert 'nokit' in out, f'{module} ({case}): no nokit in {out[-500:]!r}'
        assert str(root / kit.KIT_NAME) in out, f'{module} ({case}) does not say what it looked for'
        assert 'Traceback' not in out, f'{module} ({case}) crashed: {out[-800:]}'


def test_unset_pdk_root_is_nokit(repo, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != 'PDK_ROOT'}
    env['PYTHONPATH'] = str(repo)
    proc = subprocess.run([sys.executable, '-m', 'blat.build', str(tmp_path / 'x.gds')],
                          capture_output=True, text=True, env=env, cwd=repo)
    assert proc.returncode != 0 and 'nokit' in proc.stderr and 'PDK_ROOT' in proc.stderr


def test_the_real_kit_is_found():
    assert kit.root().name == kit.KIT_NAME
