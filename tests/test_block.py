"""Gate 4: the routed block that uses every row cell passes the kit DRC and LVS on its
merged GDS, meets timing at every corner, and reads every Liberty without a problem."""
from blat import catalog
from signoff import block


def test_block_uses_every_row_cell(block_run):
    assert block_run['missing_blat_cells'] == []
    for name in catalog.ROW_CELLS:
        assert block_run['cells'].get(name, 0) >= 1


def test_block_merged_gds_drc_clean(block_run):
    assert block_run['drc'] == {}


def test_block_merged_gds_lvs_match(block_run):
    assert block_run['lvs']['match'], block_run['lvs']['reasons']


def test_block_liberty_reads_clean(block_run):
    assert all(p == [] for p in block_run['liberty_problems'].values()), block_run['liberty_problems']


def test_block_gate_passes(block_run):
    assert block.passed(block_run), block.summary(block_run)


def test_block_times_every_latch_path(block_run):
    """STA at typ and slow times the paths into D and through Q of every Blat latch, and
    reports no unclocked or unconstrained pin (check_setup warnings fail the gate)."""
    latches = catalog.cells_of('latch')
    placed = sum(block_run['cells'].get(m, 0) for m in latches)
    assert placed >= 1
    for corner in ('typ', 'slow'):
        timed = block_run['sequential'][corner]
        assert len(timed) == placed, timed
        for inst, paths in timed.items():
            assert set(paths) == set(block.SEQ_PATHS), (corner, inst)
    assert block_run['untimed_sequential'] == []
    assert block_run['sta_warnings'] == []
