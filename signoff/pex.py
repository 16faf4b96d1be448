"""Parasitic extraction of one cell with klayout-pex (kpex), 2.5D analytical engine.

kpex needs Python >= 3.12, so it lives in .venv-kpex/ (made by signoff/setup_kpex.sh)
and runs here as a subprocess:

    kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --gds GDS --cell CELL ...

kpex runs KLayout LVS (the `klayout` program on PATH, or $KPEX_KLAYOUT_EXE) with the
SG13G2 deck and tech stack bundled in the klayout-pex wheel, then computes the
capacitances. It reads no file of the kit; kit.root() is still asked first, so that a
missing kit stops here with 'nokit', and kit.env() sets PDK=ihp-sg13g2 for it.

The netlist kpex 0.6.12 writes (checked for inv_1, inv_4, mux2_1 of the kit):
  * one .SUBCKT named as the cell. Port ORDER is KLayout's extracted-layout order, not
    the CDL order (inv_1: VDD A Y VSS, CDL: Y A VDD VSS; inv_4: Y A VDD VSS), so callers
    connect by name: ports(netlist, cell).
  * transistors as subcircuit calls `X$1 d g s b sg13_lv_nmos w= l= as= ad= ps= pd=`
    (the kit's ngspice models are subcircuits with pins d g s b). One X per finger
    (no ng=, so the model's ng=1 holds; as/ad given, so the model does not recompute them).
  * in mode CC: capacitors `Cext_N net1 net2 <value>f` between nets (coupling). The
    caps to the substrate are folded by kpex into the substrate net (the net of the
    ptap, VSS for the kit cells): there is no separate ground node.
  * in mode RC: also Rext_N resistors; nets split into nodes 'NET.<id>.<layer>',
    e.g. 'A.$2.Metal1', 'Y.P0.nSD'; net_of() maps a node back to its net.
  * internal nets are named '\\$3' (escaped '$'); ngspice takes these names as they are.
It simulates under ngspice with `.lib cornerMOSlv.lib mos_tt` as written: no rewrite is
done. check_netlist() fails on anything that would need one (e.g. M-prefixed devices).

CLI: $PYTHON_EXE -m signoff.pex GDS CELL RUN_DIR [--mode CC|RC]  -> prints the netlist path
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from blat import kit

REPO = Path(__file__).resolve().parents[1]
KPEX = REPO / '.venv-kpex' / 'bin' / 'kpex'
KPEX_PDK = 'ihp-sg13g2'
MODES = ('CC', 'RC')
# Subcircuit models of the kit that an extracted X line may call.
KIT_DEVICE_MODELS = ('sg13_lv_nmos', 'sg13_lv_pmos', 'sg13_hv_nmos', 'sg13_hv_pmos')


class PexError(RuntimeError):
    """Extraction could not be run or gave no usable netlist."""


# ---------------------------------------------------------------- extraction

def extract(gds, cell, run_dir, mode='CC'):
    """Extract CELL of GDS with kpex 2.5D; return the path of its SPICE netlist (in run_dir).

    mode 'CC': devices + lumped coupling caps between nets (ports only, no internal nodes);
    mode 'RC': also wire/via resistances, nets split into nodes.
    """
    kit.root()  # 'nokit' before anything else
    if mode not in MODES:
        raise PexError(f'unknown mode {mode!r}, expected one of {MODES}')
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f'GDS not found: {gds}')
    _check_cell_in_gds(gds, cell)
    if not KPEX.is_file():
        raise PexError(f'kpex not installed ({KPEX} missing): run bash signoff/setup_kpex.sh')
    klayout_exe = os.environ.get('KPEX_KLAYOUT_EXE') or shutil.which('klayout')
    if not klayout_exe:
        raise PexError('klayout program not found on PATH (kpex runs KLayout LVS with it)')

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f'{cell}.pex.spice'
    log = run_dir / f'{cell}.kpex.log'
    netlist.unlink(missing_ok=True)  # never report a netlist of an earlier run

    cmd = [str(KPEX), 'extract',
           '--pdk', KPEX_PDK,
           '--2.5D', '--mode', mode,
           '--gds', str(gds), '--cell', cell,
           '--out-dir', str(run_dir / 'kpex'),
           '--out-netlist', str(netlist),
           '--cache-lvs', 'false',  # always a fresh LVS: the layout is what we are checking
           '--threads', '1']
    env = kit.env()
    env['KPEX_KLAYOUT_EXE'] = klayout_exe
    env['OMP_NUM_THREADS'] = '1'
    env['COLUMNS'] = '160'  # kpex logs through rich, which wraps at 80 columns otherwise
    with open(log, 'w', encoding='utf-8') as f:
        proc = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=f,
                              stderr=subprocess.STDOUT, env=env, cwd=run_dir)
    if proc.returncode != 0 or not netlist.is_file():
        raise PexError(f'kpex failed on {cell} of {gds} (exit {proc.returncode}, '
                       f'netlist {"written" if netlist.is_file() else "missing"}); '
                       f'log {log}:\n{_tail(log)}')
    check_netlist(netlist, cell)
    return netlist


def _check_cell_in_gds(gds, cell):
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise PexError(f'cannot read {gds} as a layout: {e}') from None
    if not layout.has_cell(cell):
        names = sorted(c.name for c in layout.each_cell())
        raise PexError(f'cell {cell!r} not in {gds} (has: {", ".join(names[:20])}'
                       f'{" ..." if len(names) > 20 else ""})')


def _tail(path, lines=20):
    text = Path(path).read_text(encoding='utf-8', errors='replace').splitlines()
    return '\n'.join(text[-lines:])


def check_netlist(netlist_path, subckt):
    """Raise PexError unless the netlist holds SUBCKT with devices callable with the kit models."""
    sub = read_subckt(netlist_path, subckt)  # raises if the subckt is missing
    if not sub.ports:
        raise PexError(f'{subckt} in {netlist_path} has no ports')
    devs = devices(netlist_path, subckt)
    if not devs:
        raise PexError(f'{subckt} in {netlist_path} has no devices')
    for line in sub.lines:
        head = line.split()[0].upper()
        if head[0] not in 'XCR':
            raise PexError(f'{netlist_path}: unexpected element (needs a rewrite?): {line}')
    for d in devs:
        if d.model not in KIT_DEVICE_MODELS:
            raise PexError(f'{netlist_path}: device {d.name} calls {d.model}, '
                           f'not a kit model {KIT_DEVICE_MODELS}')


# ---------------------------------------------------------------- netlist reading

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)  # element lines, continuations joined


@dataclass
class Device:
    name: str
    nodes: list   # d g s b for the kit MOS models
    model: str
    params: dict  # lower-case name -> float (SI units)


@dataclass
class Cap:
    name: str
    node1: str
    node2: str
    farad: float


_SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
          'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
_NUMBER = re.compile(r'^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$', re.I)


def spice_number(text):
    """'0.0849903f' -> 8.49903e-17, '1.12u' -> 1.12e-06, '7.4e-07' -> 7.4e-07."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f'not a SPICE number: {text!r}')
    return float(m.group(1)) * _SCALE.get((m.group(2) or '').lower(), 1.0)


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text(encoding='utf-8').splitlines():
        s = raw.strip()
        if not s or s.startswith('*'):
            continue
        if s.startswith('+') and lines:
            lines[-1] += ' ' + s[1:].strip()
        else:
            lines.append(s)
    return lines


def read_subckt(netlist_path, subckt):
    """The .SUBCKT named subckt (case-insensitive, as SPICE) of a netlist file."""
    path = Path(netlist_path)
    if not path.is_file():
        raise PexError(f'netlist not found: {path}')
    current = None
    for line in _logical_lines(path):
        tokens = line.split()
        key = tokens[0].lower()
        if key == '.subckt' and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
            # params (name=value) on the .SUBCKT line are not ports
            current = Subckt(tokens[1], [t for t in tokens[2:] if '=' not in t])
        elif key == '.ends' and current is not None:
            return current
        elif current is not None:
            current.lines.append(line)
    raise PexError(f'no complete .SUBCKT {subckt} in {path}')


def regated_copy(netlist_path, subckt, gates, out, title, extra_lines=()):
    """Write to `out` a copy of the subckt whose devices {name: net} take a new gate net
    (the third word of an X line), plus extra_lines; title heads the file. Returns out."""
    sub = read_subckt(netlist_path, subckt)
    lines = []
    for line in sub.lines:
        words = line.split()
        if words[0] in gates:
            words[2] = gates[words[0]]
        lines.append(' '.join(words))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f'* {title}, from {netlist_path}\n.SUBCKT {sub.name} {" ".join(sub.ports)}\n'
                   + '\n'.join(lines + list(extra_lines)) + f'\n.ENDS {sub.name}\n')
    return out


def ports(netlist_path, subckt):
    """Port names of the subckt in netlist order (kpex reorders them: connect by name)."""
    return read_subckt(netlist_path, subckt).ports


def devices(netlist_path, subckt):
    """Subcircuit-call devices (X lines) of the subckt."""
    out = []
    for line in read_subckt(netlist_path, subckt).lines:
        tokens = line.split()
        if tokens[0][0].upper() != 'X':
            continue
        positional = [t for t in tokens[1:] if '=' not in t]
        params = {}
        for t in tokens[1:]:
            if '=' in t:
                k, v = t.split('=', 1)
                params[k.lower()] = spice_number(v)
        out.append(Device(tokens[0], positional[:-1], positional[-1], params))
    return out


def caps(netlist_path, subckt):
    """Capacitors (C lines) of the subckt."""
    out = []
    for line in read_subckt(netlist_path, subckt).lines:
        tokens = line.split()
        if tokens[0][0].upper() == 'C':
            out.append(Cap(tokens[0], tokens[1], tokens[2], spice_number(tokens[3])))
    return out


def net_of(node):
    """The net of a node: 'A.$2.Metal1' (mode RC) -> 'A'; 'A' -> 'A'."""
    return node.split('.', 1)[0]


def net_cap(netlist_path, subckt, net):
    """Total extracted C (F) from net to all other nets (ground = the substrate net, e.g. VSS).

    Caps between two nodes of the same net (mode RC) are not counted.
    """
    total = 0.0
    for c in caps(netlist_path, subckt):
        n1, n2 = net_of(c.node1), net_of(c.node2)
        if n1 != n2 and net in (n1, n2):
            total += c.farad
    return total


# ---------------------------------------------------------------- CLI

def main(argv=None):
    kit.require()
    ap = argparse.ArgumentParser(prog='python -m signoff.pex',
                                 description='Extract one cell with kpex (2.5D); print the netlist path.')
    ap.add_argument('gds')
    ap.add_argument('cell')
    ap.add_argument('run_dir')
    ap.add_argument('--mode', choices=MODES, default='CC')
    args = ap.parse_args(argv)
    try:
        print(extract(args.gds, args.cell, args.run_dir, mode=args.mode))
    except (PexError, kit.NoKit) as e:
        print(f'pex: {e}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
