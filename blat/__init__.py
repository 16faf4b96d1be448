"""Blat: KLayout Python PCells of low-energy clock-path cells for IHP SG13G2.

`import blat` registers the library 'Blat'; then
    layout.create_cell('inv', 'Blat', {'drive': '1'})
or, raising at once on an unknown PCell or a bad parameter,
    blat.create(layout, 'inv', {'drive': '1'})
"""
from blat.library import LIBRARY_NAME, PCELLS, register

register()


def create(layout, pcell, params):
    """layout.create_cell for a Blat PCell, with the parameters checked first."""
    if pcell not in PCELLS:
        raise KeyError(f'Blat has no PCell {pcell!r}; known: {", ".join(sorted(PCELLS))}')
    declaration = PCELLS[pcell]()
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise KeyError(f'Blat {pcell} has no parameter {", ".join(sorted(unknown))}; '
                       f'known: {", ".join(sorted(known))}')
    for name, value in params.items():
        setattr(declaration, name, value)
    for d in declaration.get_parameters():
        if d.name not in params:
            setattr(declaration, d.name, d.default)
    declaration.check()
    return layout.create_cell(pcell, LIBRARY_NAME, params)
