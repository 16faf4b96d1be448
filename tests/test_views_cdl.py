"""views/cdl: blat.cdl is the file a user passes to the flow (write_cdl -masters), so it holds
exactly the catalog's row cells and nothing they do not define themselves: a primitive's test
subcircuit there (or a row cell calling one) made write_cdl warn `Master blat_tg not found`.
The primitives' subcircuits are in primitives.cdl, exactly catalog.PRIMITIVES."""
import re

from blat import catalog


def subckts(path):
    """Names of the .SUBCKT blocks of a CDL file, in file order."""
    return re.findall(r'^\s*\.SUBCKT\s+(\S+)', path.read_text(), re.M | re.I)


def called(path):
    """Subcircuits the file's cells instantiate (X lines: the row cells are flat, M lines only)."""
    return [[w for w in line.split() if '=' not in w][-1]
            for line in path.read_text().splitlines() if line.strip()[:1] in ('x', 'X')]


def test_blat_cdl_holds_exactly_the_row_cells():
    names = subckts(catalog.CDL)
    assert sorted(names) == sorted(catalog.ROW_CELLS), names
    assert not set(names) & set(catalog.PRIMITIVES)
    assert called(catalog.CDL) == []


def test_primitives_cdl_holds_exactly_the_primitives():
    names = subckts(catalog.PRIMITIVES_CDL)
    assert sorted(names) == sorted(catalog.PRIMITIVES), names
    for name in catalog.PRIMITIVES:
        assert catalog.cdl_file(name) == catalog.PRIMITIVES_CDL
    for name in catalog.ROW_CELLS:
        assert catalog.cdl_file(name) == catalog.CDL


def test_a_primitive_in_the_user_cdl_is_caught(tmp_path):
    """The check above fails on the old layout: blat_tg beside the row cells."""
    mixed = tmp_path / 'blat.cdl'
    mixed.write_text(catalog.CDL.read_text() + catalog.PRIMITIVES_CDL.read_text())
    assert sorted(subckts(mixed)) != sorted(catalog.ROW_CELLS)
    calls = tmp_path / 'calls.cdl'
    calls.write_text('.SUBCKT blat_x A Y EN ENB VDD VSS\nX0 A Y EN ENB VDD VSS blat_tg\n.ENDS\n')
    assert called(calls) == ['blat_tg']
