"""Well-tie DC test, on the netlist extracted from the layout: every NWell reaches VDD,
the substrate reaches VSS, each through a tie of bounded resistance.

Extraction: klayout.db LayoutToNetlist with the kit LVS deck's own derivations and
connections (libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs,
general_connections.lvs), for the layers a Blat cell draws:
    nactiv = Activ not pSD          pactiv = Activ and pSD
    pwell  = cell extent not NWell  (the deck's CHIP.not(nwell_drw))
    ntap   = nactiv and NWell, not GatPoly      ptap = pactiv and pwell, not GatPoly
    connect NWell-ntap, ntap-Cont, pwell-ptap, ptap-Cont, Cont-Metal1, Metal1-labels (8/25)
(The deck's exceptions - diode recognition, ntap1/ptap1 markers, butted S/D-tap joins -
are on layers or shapes Blat never draws.)

Pass when, for a cell:
  * the net of every NWell polygon carries the label VDD and no other label, the net of
    every substrate (pwell) polygon the label VSS and no other (a short fails too);
  * each tie's resistance R = R_cont / n <= R_SITE_MAX / sites, where n = the tie's
    contacts (Cont on ntap or ptap, inside Metal1) and sites = cell width / 0.48 um.

R_cont is read at run time from the klayout-pex tech file (process_parasitics.resistance
.contacts, in mOhm per contact: klayout_pex/tech_info.py converts it with /1000):
cont_nsd_con for the N+ tie, cont_psd_con for the P+ tie (17 Ohm each in kpex's file).

The bound, R_SITE_MAX = 20 Ohm per site (R * sites <= 20 Ohm): a tie serves the row length
it sits in, and the well current it must sink (well leakage, displacement current of the
switching drains, a latch-up trigger) grows with that length, so its conductance is set per
site. The kit ties every sg13g2_stdcell cell with one Cont a site under each rail, and so
does Blat's frame (tech.TIE_CONT_PITCH): 17 Ohm x site. 20 Ohm x site accepts that density
and fails a tie that lost more than 15 % of its contacts (n < 0.85 x sites: a 10-site tie
missing 2). Not modelled: the spreading in the salicided tie Activ and in the NWell, in
series and the same for every tie of this pattern (the kpex file holds no Activ value).

Why not the kit LVS alone: a tie has no device, and the kit deck compares no device-less
circuit. rule_decks/rfmos_model_mapping.lvs calls netlist.purge on the layout netlist
before `align`, and KLayout's purge deletes a circuit without devices or subcircuits
(the schematic's is deleted by `simplify`): the cross-reference is empty and the deck
says "Netlists don't match" (the kit's own sg13g2_fill_1 against its CDL alike). So the
kit LVS checks a tap in a row beside a logic cell instead (context_layout/context_cdl:
the tap must add no device and join no nets but VDD and VSS), and this module checks
what a tie is for.

API: check(gds, cell) -> TieReport (.problems empty = pass); bound_ohm(sites);
     contact_ohm() -> {'ntap': Ohm, 'ptap': Ohm}
CLI: $PYTHON_EXE -m signoff.tap GDS CELL [CELL ...]
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blat import catalog, kit, tech
from signoff import gds as gds_io

REPO = Path(__file__).resolve().parents[1]
KPEX_TECH = 'klayout_pex_protobuf/ihp-sg13g2_tech.pb.json'
# kpex contact names whose value stands for each tie's contact.
TIE_CONTACT = {'ntap': 'cont_nsd_con', 'ptap': 'cont_psd_con'}
TIE_NET = {'ntap': 'VDD', 'ptap': 'VSS'}
R_SITE_MAX = 20.0           # Ohm x site: a tie's resistance times the sites it serves


def kpex_tech_file():
    found = sorted((REPO / '.venv-kpex' / 'lib').glob(f'python3*/site-packages/{KPEX_TECH}'))
    if not found:
        raise FileNotFoundError(f'no klayout-pex tech file {KPEX_TECH} under {REPO / ".venv-kpex"} '
                                f'(bash signoff/setup_kpex.sh installs it)')
    return found[-1]


def contact_ohm():
    """{'ntap': Ohm, 'ptap': Ohm}: one tie contact's resistance from the kpex tech file."""
    path = kpex_tech_file()
    contacts = json.loads(path.read_text())['process_parasitics']['resistance']['contacts']
    by_name = {c['contact_name']: c['resistance'] for c in contacts}
    missing = [n for n in TIE_CONTACT.values() if n not in by_name]
    if missing:
        raise KeyError(f'{path}: no contact {", ".join(missing)}; has {", ".join(sorted(by_name))}')
    return {tie: by_name[name] / 1000.0 for tie, name in TIE_CONTACT.items()}   # mOhm -> Ohm


def bound_ohm(sites):
    """The largest resistance a tie of a cell `sites` sites wide may have."""
    return R_SITE_MAX / sites


@dataclass
class TieReport:
    cell: str
    sites: int
    nwell_labels: list = field(default_factory=list)      # label set per NWell polygon
    substrate_labels: list = field(default_factory=list)  # label set per pwell polygon
    contacts: dict = field(default_factory=dict)           # tie -> n
    r_ohm: dict = field(default_factory=dict)              # tie -> R_cont / n (inf: n = 0)
    bound: float = 0.0
    problems: list = field(default_factory=list)


def _extract(cell):
    """(l2n, layers, label points) of a flat cell under the deck's derivations."""
    layout = cell.layout()
    scratch = layout.layer()                       # the deck's CHIP: the cell's extent
    cell.shapes(scratch).insert(cell.bbox())
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    get = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in
           (('activ', tech.Activ), ('psd', tech.pSD), ('nwell', tech.NWell),
            ('poly', tech.GatPoly), ('cont', tech.Cont), ('metal1', tech.Metal1))}
    chip = l2n.make_layer(scratch, 'chip')
    labels = l2n.make_text_layer(layout.layer(*tech.Metal1_text), 'labels')
    nactiv = get['activ'] - get['psd']
    pactiv = get['activ'] & get['psd']
    pwell = chip - get['nwell']
    ntap = (nactiv & get['nwell']) - get['poly']
    ptap = (pactiv & pwell) - get['poly']
    for name, region in (('pwell', pwell), ('ntap', ntap), ('ptap', ptap)):
        l2n.register(region, name)
    conductors = (get['nwell'], ntap, pwell, ptap, get['cont'], get['metal1'])
    for layer in conductors:
        l2n.connect(layer)
    for a, b in ((get['nwell'], ntap), (ntap, get['cont']), (pwell, ptap), (ptap, get['cont']),
                 (get['cont'], get['metal1']), (get['metal1'], labels)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    layers = dict(get, pwell=pwell, ntap=ntap, ptap=ptap)
    points = []
    for it in cell.begin_shapes_rec(layout.layer(*tech.Metal1_text)).each():
        if it.shape().is_text():
            points.append((it.shape().text.string, it.trans() * it.shape().text.position()))
    return l2n, layers, points


def _net_labels(l2n, metal1, points):
    """{net cluster id: set of labels} from the Metal1 under each label."""
    out = {}
    for name, p in points:
        net = l2n.probe_net(metal1, p)
        if net is not None:
            out.setdefault(net.cluster_id, set()).add(name)
    return out


def _labels_per_polygon(l2n, region, labels_of):
    """The label set of the net of each polygon of a region (a point inside each)."""
    sets = []
    for poly in region.merged().each():
        # A point strictly inside: the centre of the polygon's first trapezoid (Manhattan: a box).
        inner = next(iter(db.Region(poly).decompose_trapezoids_to_region().each())).bbox().center()
        net = l2n.probe_net(region, inner)
        sets.append(labels_of.get(net.cluster_id, set()) if net is not None else set())
    return sets


def check_cell(cell):
    """TieReport of a flat cell (it gets a scratch layer: pass a copy)."""
    width = cell.bbox_per_layer(cell.layout().layer(*tech.prBoundary)).width()
    sites = width // tech.SITE_WIDTH
    report = TieReport(cell.name, sites, bound=bound_ohm(sites) if sites else 0.0)
    if sites < 1 or width % tech.SITE_WIDTH:
        report.problems.append(f'{cell.name}: prBoundary width {width} nm is not whole sites')
        return report
    l2n, layers, points = _extract(cell)
    labels_of = _net_labels(l2n, layers['metal1'], points)
    report.nwell_labels = _labels_per_polygon(l2n, layers['nwell'], labels_of)
    report.substrate_labels = _labels_per_polygon(l2n, layers['pwell'], labels_of)
    for what, sets, want in (('NWell', report.nwell_labels, 'VDD'),
                             ('substrate', report.substrate_labels, 'VSS')):
        if not sets:
            report.problems.append(f'{cell.name}: no {what} region')
        for i, found in enumerate(sets):
            if found != {want}:
                report.problems.append(f'{cell.name}: {what} region {i} reaches '
                                       f'{", ".join(sorted(found)) or "no labelled net"}, not {want} alone')
    r_cont = contact_ohm()
    for tie in ('ntap', 'ptap'):
        n = layers['cont'].interacting(layers[tie]).inside(layers['metal1']).count()
        r = r_cont[tie] / n if n else float('inf')
        report.contacts[tie], report.r_ohm[tie] = n, r
        if not r <= report.bound:
            report.problems.append(f'{cell.name}: {TIE_NET[tie]} tie R = {r_cont[tie]:g} Ohm / {n} '
                                   f'contacts = {r:.3f} Ohm > {R_SITE_MAX:g} Ohm / {sites} sites '
                                   f'= {report.bound:.3f} Ohm')
    return report


def check(gds, cell):
    """TieReport of `cell` in a GDS file."""
    layout, flat = gds_io.flat_copy(gds_io.read_layout(gds), cell)
    return check_cell(flat)


# --- the kit LVS of a tap: in a row beside a logic cell ------------------------

CONTEXT_NEIGHBOUR = 'blat_inv_1'


def context_layout(src_layout, tap, name=None):
    """(layout, cell): CONTEXT_NEIGHBOUR with the tap abutting it on its right, flat."""
    name = name or f'{tap}_in_row'
    out = db.Layout()
    out.dbu = src_layout.dbu
    top = out.create_cell(name)
    x = 0
    for part in (CONTEXT_NEIGHBOUR, tap):
        cell = out.create_cell(part)
        cell.copy_tree(src_layout.cell(part))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox_per_layer(out.layer(*tech.prBoundary)).width()
    top.flatten(True)
    return out, top


def context_cdl(tap, out, name=None):
    """A CDL for context_layout: the row cells' CDL and a top holding the neighbour and
    the tap (the tap brings no device, so the top's devices are the neighbour's)."""
    name = name or f'{tap}_in_row'
    pins = ' '.join(catalog.cell(CONTEXT_NEIGHBOUR)['pins'])
    text = catalog.CDL.read_text()
    text += (f'\n.SUBCKT {name} {pins} VDD VSS\n'
             f'Xn {_cdl_ports(text, CONTEXT_NEIGHBOUR)} {CONTEXT_NEIGHBOUR}\n'
             f'Xt {_cdl_ports(text, tap)} {tap}\n.ENDS\n')
    Path(out).write_text(text)
    return Path(out)


def _cdl_ports(text, subckt):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == '.SUBCKT' and words[1] == subckt:
            return ' '.join(words[2:])
    raise KeyError(f'{catalog.CDL} has no .SUBCKT {subckt}')


def main(argv):
    kit.require()
    if len(argv) < 3:
        print(__doc__)
        return 2
    bad = 0
    for cell in argv[2:]:
        r = check(argv[1], cell)
        shown = ', '.join(f'{TIE_NET[t]} tie {r.contacts[t]} Cont {r.r_ohm[t]:.3f} Ohm'
                          for t in r.contacts)
        print(f'{cell}: {"PASS" if not r.problems else "FAIL"}: {r.sites} sites, '
              f'bound {r.bound:.3f} Ohm; {shown}')
        for p in r.problems:
            print(f'  {p}')
        bad += bool(r.problems)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
