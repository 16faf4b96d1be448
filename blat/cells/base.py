"""What every Blat PCell shares: string parameters checked before drawing, loud failure."""
import sys

import klayout.db as db

from blat.draw import Canvas
from blat import params, tech
from blat.params import BadParameter


def _in_batch():
    """True inside `klayout -zz/-z -r`: an application without a main window."""
    try:
        import pya
        app = pya.Application.instance()
    except (ImportError, AttributeError):
        return False
    return app is not None and app.main_window() is None


class BlatPCell(db.PCellDeclarationHelper):
    """Subclasses declare params in __init__, and define check() -> dict and draw(canvas, values)."""

    def display_text_impl(self):
        return f'{type(self).__name__}(' + ', '.join(
            f'{d.name}={getattr(self, d.name)}' for d in self.get_parameters()) + ')'

    def produce_impl(self):
        try:
            values = self.check()
        except BadParameter as err:
            message = f'Blat {type(self).__name__}: {err}'
            print(message, file=sys.stderr)
            # klayout -zz logs a PCell error and exits 0 with an empty cell:
            # in batch mode a bad parameter ends the run with a non-zero code instead.
            if _in_batch():
                import pya
                pya.Application.instance().exit(2)
            raise BadParameter(message) from None
        self.draw(Canvas(self.layout, self.cell), values)

    def values(self):
        return {d.name: getattr(self, d.name) for d in self.get_parameters()}


class OneContactPrimitive(BlatPCell):
    """A standalone primitive whose sg13_lv_nmos and sg13_lv_pmos are one contact wide:
    its EN/ENB pads sit in the rows above and below, so only one contact's width fits."""

    def __init__(self):
        super().__init__()
        self.param('wn', self.TypeString, 'sg13_lv_nmos width', default='0.30u')
        self.param('wp', self.TypeString, 'sg13_lv_pmos width', default='0.30u')

    def check(self):
        return {'wn': params.length_nm('wn', self.wn, tech.W_MIN, tech.W_MIN),
                'wp': params.length_nm('wp', self.wp, tech.W_MIN, tech.W_MIN)}
