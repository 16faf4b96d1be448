"""Shared, once-per-session artefacts for the gates: the GDS built from source, the
extracted netlists, the regenerated views. Everything lands in one run folder,
run/test/ (or $BLAT_RUN_DIR), cleared at the start of the session.
"""
import os
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from blat import build, catalog  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line('markers', 'heavy: runs a kit tool flow (DRC, LVS, ORFS)')


@pytest.fixture(scope='session')
def repo():
    return REPO


@pytest.fixture(scope='session')
def jobs():
    """Processes a gate may run at once: the machine's cores."""
    return max(1, len(os.sched_getaffinity(0)))


@pytest.fixture(scope='session')
def run_root():
    root = Path(os.environ.get('BLAT_RUN_DIR', REPO / 'run' / 'test'))
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    return root


@pytest.fixture(scope='session')
def regen(run_root):
    """A library folder (build/, views/) regenerated from source this session; the
    hand-written CDL is taken as it is."""
    root = run_root / 'regen'
    (root / 'views' / 'cdl').mkdir(parents=True)
    shutil.copy(REPO / 'views' / 'cdl' / 'blat.cdl', root / 'views' / 'cdl' / 'blat.cdl')
    return root


@pytest.fixture(scope='session')
def built_gds(regen):
    """build/blat.gds made from source in this session: every row cell and blat_tg."""
    out = regen / 'build' / 'blat.gds'
    out.parent.mkdir(parents=True)
    build.main(['build', str(out)])
    return out


@pytest.fixture(scope='session')
def extracted(built_gds, run_root):
    """{cell: klayout-pex netlist} for every row cell with devices (not the well taps:
    their test is signoff.tap) and every primitive."""
    from signoff import pex
    names = catalog.logic_cells() + list(build.PRIMITIVES)
    return {n: pex.extract(built_gds, n, run_root / 'pex' / n) for n in names}


@pytest.fixture(scope='session')
def regen_lef(built_gds, regen):
    from signoff import lef
    out = regen / 'views' / 'lef' / 'blat.lef'
    out.parent.mkdir(parents=True)
    out.write_text(lef.lef_text(built_gds))
    return out


@pytest.fixture(scope='session')
def regen_libs(built_gds, extracted, regen, run_root, jobs):
    """{corner: Liberty file} characterized from the extracted netlists this session."""
    from char import views
    results = views.characterize_all(built_gds, extracted, run_root / 'char', jobs)
    paths = views.write(results, regen / 'views' / 'lib')
    return dict(zip(results, paths))


@pytest.fixture(scope='session')
def block_run(regen_lef, regen_libs, built_gds, regen, run_root, jobs):
    """The routed block (signoff.block) on the regenerated views: its result dict."""
    from signoff import block
    return block.run(run_root / 'block', jobs, views_root=regen)
