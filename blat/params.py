"""String PCell parameters, as the kit's PCells take them ('2', '0.74u', '130n')."""
import re

from blat import tech

DRIVES = ('1', '2', '4')
_LENGTH = re.compile(r'^\s*([0-9]*\.?[0-9]+)\s*(u|um|n|nm)\s*$')


class BadParameter(ValueError):
    """A PCell parameter Blat cannot draw."""


def _string(name, value):
    if not isinstance(value, str):
        raise BadParameter(f'parameter {name}={value!r} must be a string, like the kit PCells take '
                           f"(e.g. '1' or '0.74u'), not {type(value).__name__}")
    return value


def drive(value):
    """Drive strength: one of DRIVES."""
    value = _string('drive', value).strip()
    if value not in DRIVES:
        raise BadParameter(f"drive={value!r} is not a Blat drive; known drives: {', '.join(DRIVES)}")
    return int(value)


def choice(name, value, allowed):
    """One of the strings `allowed`, e.g. a PCell's option '0' or '1'."""
    value = _string(name, value).strip()
    if value not in allowed:
        raise BadParameter(f"{name}={value!r} is not one of {', '.join(repr(a) for a in allowed)}")
    return value


def length_nm(name, value, minimum, maximum=None):
    """A length like '0.74u' or '740n' in nm, checked against the rule range."""
    value = _string(name, value)
    m = _LENGTH.match(value)
    if not m:
        raise BadParameter(f"{name}={value!r} is not a length; write it like '0.74u' or '740n'")
    number, unit = float(m.group(1)), m.group(2)
    nm = number * (1000.0 if unit.startswith('u') else 1.0)
    grid = round(nm / 5) * 5          # the kit's 5 nm grid
    if abs(nm - grid) > 1e-6:
        raise BadParameter(f'{name}={value!r} is off the 5 nm grid')
    grid = int(grid)
    if grid < minimum:
        raise BadParameter(f'{name}={value!r} is below the minimum {minimum / 1000:g}u '
                           f'(Act.a with one Cont and Cnt.c on both sides)')
    if maximum is not None and grid > maximum:
        raise BadParameter(f'{name}={value!r} is above the largest single finger {maximum / 1000:g}u '
                           f'that fits the {tech.ROW_HEIGHT / 1000:g} um row')
    return grid


def sites(value, minimum):
    """A cell width in whole sites, at least `minimum`: an integer written as a string ('2')."""
    value = _string('sites', value).strip()
    if not re.fullmatch(r'[0-9]+', value):
        raise BadParameter(f"sites={value!r} is not a whole number of "
                           f"{tech.SITE_WIDTH / 1000:g} um sites (e.g. '2')")
    if int(value) < minimum:
        raise BadParameter(f"sites={value!r} is below {minimum}: a narrower tie's pSD is short "
                           f"of pSD.k, the minimum pSD area ({tech.RULES['pSD.k'] / 1e6:g} um2)")
    return int(value)
