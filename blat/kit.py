"""Where the IHP SG13G2 kit lives.

Every Blat tool asks here before it touches the kit. A missing kit, or a
PDK_ROOT that holds another kit, stops the tool with an error that says
'nokit' and names what was looked for.
"""
import os
from pathlib import Path

KIT_NAME = 'ihp-sg13g2'

# Files whose presence says "this is SG13G2" (one per tool family we use).
MARKERS = (
    'libs.tech/klayout/tech/sg13g2.lyt',
    'libs.tech/klayout/tech/drc/run_drc.py',
    'libs.tech/klayout/tech/lvs/run_lvs.py',
    'libs.tech/ngspice/models/cornerMOSlv.lib',
    'libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef',
)


class NoKit(RuntimeError):
    """The IHP SG13G2 kit is not where PDK_ROOT says."""


def root():
    """Path of the SG13G2 kit: $PDK_ROOT/ihp-sg13g2, checked."""
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        raise NoKit('nokit: PDK_ROOT is not set; Blat looks for the IHP SG13G2 kit '
                    f'at $PDK_ROOT/{KIT_NAME}')
    kit = Path(pdk_root) / KIT_NAME
    missing = [m for m in MARKERS if not (kit / m).is_file()]
    if missing:
        raise NoKit(f'nokit: no IHP SG13G2 kit at {kit} (PDK_ROOT={pdk_root}); '
                    f'looked for {kit / missing[0]}')
    return kit


def path(relative):
    """A file or folder inside the kit, e.g. path('libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')."""
    p = root() / relative
    if not p.exists():
        raise NoKit(f'nokit: {p} is missing from the SG13G2 kit')
    return p


def env():
    """Environment for the kit's own scripts and .spiceinit: they read PDK_ROOT and PDK."""
    e = dict(os.environ)
    e['PDK_ROOT'] = str(root().parent)
    e['PDK'] = KIT_NAME
    return e


def require():
    """For command-line tools: the kit path, or stop with the 'nokit' message (exit 1)."""
    try:
        return root()
    except NoKit as err:
        raise SystemExit(str(err)) from None
