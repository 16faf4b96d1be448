"""The row cells of the library: one entry per cell, read by every view writer and gate.

A row cell is a PCell with fixed parameters. Its CDL subcircuit in views/cdl/blat.cdl
and its Verilog module carry the same name.
"""

# pins: name -> direction; function: Liberty syntax for each output.
ROW_CELLS = {
    'blat_inv_1': {
        'pcell': 'inv',
        'params': {'drive': '1', 'wn': '0.62u', 'wp': '1.00u'},
        'pins': {'A': 'input', 'Y': 'output'},
        'function': {'Y': '!A'},
        'footprint': 'blat_inv',
    },
    'blat_tgmux2_1': {
        'pcell': 'tgmux2',
        'params': {'drive': '1', 'wn_out': '0.55u', 'wp_out': '0.84u'},
        # Thesis Table 1: S=1 passes A, S=0 passes B.
        'pins': {'A': 'input', 'B': 'input', 'S': 'input', 'X': 'output'},
        'function': {'X': '(A&S)|(B&!S)'},
        'footprint': 'blat_tgmux2',
    },
}

SUPPLY_PINS = ('VDD', 'VSS')


def cell(name):
    """The catalog entry of a row cell; a clear error for a name we do not have."""
    try:
        return ROW_CELLS[name]
    except KeyError:
        raise KeyError(f'unknown Blat cell {name!r}; known: {", ".join(sorted(ROW_CELLS))}') from None


def inputs(name):
    return [p for p, d in cell(name)['pins'].items() if d == 'input']


def outputs(name):
    return [p for p, d in cell(name)['pins'].items() if d == 'output']
