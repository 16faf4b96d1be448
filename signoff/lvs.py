"""Kit LVS sign-off: compare one top cell of a GDS against its CDL subcircuit.

The kit's run_lvs.py exits 0 whether the netlists match or not, so the verdict is read
from what it writes into the run folder (named after the layout file, up to its first dot):

  <stem>.log    log of the deck (sg13g2.lvs): 'Congratulations! Netlists match.' or
                "ERROR : Netlists don't match"
  <stem>.lvsdb  extracted netlist, schematic and their cross-reference (section 'Z(')

A match needs both: the deck's log says so, and the cross-reference has every circuit
matched, every top-cell pin paired with a pin of the same name and no error entry. Port
errors appear only as error entries, e.g.  M(E B('Port mismatch \\'A\\' vs. \\'Y\\''))  while
the circuit itself is marked matched, so the entries are read too.

The CDL must hold a subcircuit named like the top cell (the kit stops with "Can't find a
schematic counterpart" otherwise: LvsRunError). Devices as in the kit CDL: M... sg13_lv_nmos.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from blat import kit
from signoff.gds import require_cell

RUN_LVS = 'libs.tech/klayout/tech/lvs/run_lvs.py'
MATCH_LINE = 'Congratulations! Netlists match.'
MISMATCH_LINE = "Netlists don't match"
MAX_REASONS = 12

# An error entry of the cross-reference: M(E B('message')) with \' and \\ escaped.
ERROR_ENTRY = re.compile(r"M\(E\s+B\('((?:[^'\\]|\\.)*)'\)")


class LvsRunError(RuntimeError):
    """The kit LVS did not run to a verdict."""


@dataclass
class LvsResult:
    match: bool
    reasons: list = field(default_factory=list)   # why not matched; empty when matched
    lvsdb: Path = None
    log: Path = None

    def __bool__(self):
        return self.match


def _python_exe():
    return os.environ.get('PYTHON_EXE') or sys.executable


def _output_stem(gds):
    # run_lvs.py: os.path.basename(path).split(".")[0]
    return os.path.basename(str(gds)).split('.')[0]


def _unescape(text):
    return re.sub(r'\\(.)', r'\1', text)


def _xref_section(lvsdb_text):
    """The cross-reference part of a short-format lvsdb: from the top-level 'Z(' line."""
    m = re.search(r'^Z\($', lvsdb_text, flags=re.M)
    if not m:
        raise LvsRunError('lvsdb has no cross-reference section (top-level "Z(")')
    return lvsdb_text[m.start():]


def _name(obj):
    """Display name of a circuit, net, pin or device of a cross-reference ('(none)': no partner)."""
    if obj is None:
        return '(none)'
    if hasattr(obj, 'expanded_name'):
        return obj.expanded_name()
    return obj.name or '(unnamed)'


def read_lvsdb(lvsdb, topcell):
    """Reasons for a mismatch found in an lvsdb (empty list: everything matched).

    Pin names are checked on the top circuit (layout cell topcell), like the kit's
    flag_missing_ports.

    Order: circuit verdicts, error entries, then pins, devices and nets.
    """
    import klayout.db as db
    text = Path(lvsdb).read_text(errors='replace')
    entries = [f'lvsdb error: {_unescape(m)}' for m in ERROR_ENTRY.findall(_xref_section(text))]

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        return entries + ['lvsdb holds no compared circuits']
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    circuits, pins, devices, nets = [], [], [], []
    for cp in xref.each_circuit_pair():
        where = f'{_name(cp.first())}/{_name(cp.second())}'
        top = cp.first() is not None and cp.first().name.upper() == topcell.upper()
        for pp in xref.each_pin_pair(cp):
            a, b = pp.first(), pp.second()
            if pp.status() not in ok:
                pins.append(f'{where}: pin {_name(a)}/{_name(b)} {pp.status()}')
            elif not top:
                # Pins of inner cells may be unlabelled in the layout: only status counts.
                continue
            elif a is None or b is None:
                side = 'layout' if b is None else 'schematic'
                pins.append(f'{where}: {side} pin {_name(a if b is None else b)} has no partner')
            elif _name(a).upper() != _name(b).upper():
                # Paired by topology, named differently: swapped or wrong labels.
                pins.append(f'{where}: layout pin {_name(a)} paired with schematic pin {_name(b)}')
        if cp.status() in ok:
            continue
        circuits.append(f'circuit {where} (layout/schematic): {cp.status()}')
        for dp in xref.each_device_pair(cp):
            if dp.status() != db.NetlistCrossReference.Match:
                devices.append(f'{where}: device {_dev(dp.first())}/{_dev(dp.second())} '
                               f'{dp.status()}{_param_diff(dp.first(), dp.second())}')
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                nets.append(f'{where}: net {_name(np_.first())}/{_name(np_.second())} {np_.status()}')
    return circuits + entries + pins + devices + nets


def _dev(device):
    if device is None:
        return '(none)'
    return f'{device.expanded_name()}[{device.device_class().name}]'


def _param_diff(a, b):
    """'W 0.74/1.0' for the primary parameters that differ between two paired devices."""
    if a is None or b is None:
        return ''
    diffs = []
    for pd in a.device_class().parameter_definitions():
        va, vb = a.parameter(pd.name), b.parameter(pd.name)
        if pd.is_primary and abs(va - vb) > 1e-9 * max(abs(va), abs(vb), 1e-12):
            diffs.append(f'{pd.name} {va:g}/{vb:g}')
    return f' ({", ".join(diffs)} layout/schematic)' if diffs else ''


def _verdict_from_log(log):
    """True / False from the deck's log; LvsRunError when it reached neither."""
    if not log.is_file():
        raise LvsRunError(f'no LVS deck log {log}')
    text = log.read_text(errors='replace')
    if MATCH_LINE in text:
        return True
    if MISMATCH_LINE in text:
        return False
    raise LvsRunError(f'LVS deck log {log} has no verdict line (run did not finish)')


def _run_errors(output_text):
    """KLayout script errors and Python tracebacks printed by the run."""
    return [ln.strip() for ln in output_text.splitlines()
            if ln.startswith('ERROR:') or ln.startswith('Traceback')]


def run(gds, topcell, cdl, run_dir):
    """Run the kit LVS of topcell in gds against cdl; returns LvsResult."""
    lvs_script = kit.path(RUN_LVS)
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise FileNotFoundError(f'no such file {cdl}')
    gds = require_cell(gds, topcell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    stem = _output_stem(gds)
    lvsdb, log = run_dir / f'{stem}.lvsdb', run_dir / f'{stem}.log'
    # The deck's logger appends: an old log would still hold an old verdict.
    for stale in (lvsdb, log, run_dir / f'{stem}_extracted.cir'):
        stale.unlink(missing_ok=True)

    cmd = [_python_exe(), str(lvs_script), f'--layout={gds}', f'--netlist={cdl}',
           f'--topcell={topcell}', f'--run_dir={run_dir}', '--run_mode=deep']
    proc = subprocess.run(cmd, env=kit.env(), cwd=run_dir, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run_dir / 'signoff_lvs.out').write_text(proc.stdout)
    errors = _run_errors(proc.stdout)
    if proc.returncode != 0 or errors:
        raise LvsRunError(f'kit LVS failed (exit {proc.returncode}; output in '
                          f'{run_dir / "signoff_lvs.out"}): ' + '; '.join(errors[:5]))
    log_match = _verdict_from_log(log)
    if not lvsdb.is_file():
        raise LvsRunError(f'kit LVS wrote no {lvsdb}')

    reasons = read_lvsdb(lvsdb, topcell)
    if not log_match:
        reasons.insert(0, f"kit LVS log: Netlists don't match ({log})")
    elif reasons:
        reasons.insert(0, 'kit LVS log says match, but the cross-reference does not')
    if len(reasons) > MAX_REASONS:
        reasons = reasons[:MAX_REASONS] + [f'... {len(reasons) - MAX_REASONS} more in {lvsdb}']
    return LvsResult(match=log_match and not reasons, reasons=reasons, lvsdb=lvsdb, log=log)


def main(argv=None):
    kit.require()
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print('usage: python -m signoff.lvs GDS TOPCELL CDL RUN_DIR', file=sys.stderr)
        return 2
    gds, topcell, cdl, run_dir = argv
    try:
        result = run(gds, topcell, cdl, run_dir)
    except (kit.NoKit, LvsRunError, FileNotFoundError, ValueError) as e:
        print(f'LVS FAILED TO RUN: {e}', file=sys.stderr)
        return 1
    print(f'LVS {"MATCH" if result.match else "MISMATCH"}: {topcell}')
    for reason in result.reasons:
        print(f'  {reason}')
    print(f'lvsdb\t{result.lvsdb}')
    return 0 if result.match else 1


if __name__ == '__main__':
    sys.exit(main())
