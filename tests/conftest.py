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
def built_gds(run_root):
    """build/blat.gds made from source in this session: every row cell and blat_tg."""
    out = run_root / 'build' / 'blat.gds'
    out.parent.mkdir(parents=True)
    build.main(['build', str(out)])
    return out


@pytest.fixture(scope='session')
def extracted(built_gds, run_root):
    """{cell: klayout-pex netlist} for every row cell and the TG primitive."""
    from signoff import pex
    names = list(catalog.ROW_CELLS) + list(build.PRIMITIVES)
    return {n: pex.extract(built_gds, n, run_root / 'pex' / n) for n in names}
