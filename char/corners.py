"""The process/voltage/temperature corners Blat characterizes, and the library each one fills."""

CORNERS = {
    'typ': {'model': 'mos_tt', 'voltage': 1.2, 'temperature': 25.0,
            'library': 'blat_typ_1p20V_25C'},
    'slow': {'model': 'mos_ss', 'voltage': 1.08, 'temperature': 125.0,
             'library': 'blat_slow_1p08V_125C'},
}


def corner(name):
    """The corner's entry; a clear error for a name we do not have."""
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f'unknown corner {name!r}; known: {", ".join(sorted(CORNERS))}') from None
