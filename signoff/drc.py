"""Kit DRC sign-off: run the SG13G2 KLayout DRC on one top cell and count violations per rule.

The kit's run_drc.py exits 1 on violations and also when a deck fails, so its exit code
says nothing on its own. The verdict is read from what it writes into the run folder:

  <stem>_<top>_main.log            log of the main deck (ihp-sg13g2.drc)
  <stem>_<top>_sg13g2_maximal.log  log of the extra-rules deck (sg13g2_maximal.drc)
  <stem>_<top>_full.lyrdb          both decks' results merged (the per-deck .lyrdb are deleted)

A run counts as complete only when both deck logs say 'completed', no 'ERROR' line was
printed and the merged .lyrdb parses. Density is left out (--no_density): it is a
chip-level rule, a single cell cannot meet it.

In deep mode a violation inside a cell is reported once in that cell, not once per
instance; the counts are report items, not instances.
"""
import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from blat import kit
from signoff.gds import require_cell

RUN_DRC = 'libs.tech/klayout/tech/drc/run_drc.py'
# Decks run_drc.py runs with --no_density: main table set, then the extra ('maximal') rules.
DECKS = ('main', 'sg13g2_maximal')
# The deck sets KLayout's thread count from --density_thr (default: all cores).
THREADS = 2


class DrcRunError(RuntimeError):
    """The kit DRC did not run to the end; no verdict can be read."""


class DrcCounts(dict):
    """Rule name -> violation count (empty = clean).

    Also carries .by_cell (cell name -> {rule: count}) and .report (the .lyrdb read).
    """

    def __init__(self, counts, by_cell, report):
        super().__init__(counts)
        self.by_cell = by_cell
        self.report = report

    @property
    def total(self):
        return sum(self.values())


def _python_exe():
    return os.environ.get('PYTHON_EXE') or sys.executable


def _output_names(gds, topcell):
    # run_drc.py names its outputs after Path(layout).stem and the top cell.
    stem = f'{Path(gds).stem}_{topcell}'
    return {
        'report': f'{stem}_full.lyrdb',
        'logs': {deck: f'{stem}_{deck}.log' for deck in DECKS},
        'partial': [f'{stem}_{deck}.lyrdb' for deck in DECKS],
    }


def read_report(lyrdb):
    """Parse a KLayout .lyrdb: returns (Counter rule -> n, {cell: Counter rule -> n})."""
    try:
        root = ET.parse(lyrdb).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcRunError(f'cannot read DRC report {lyrdb}: {e}') from None
    items = root.find('items')
    if items is None or root.find('categories') is None:
        raise DrcRunError(f'DRC report {lyrdb} has no <items>/<categories>: not a KLayout report')
    by_rule = collections.Counter()
    by_cell = collections.defaultdict(collections.Counter)
    for item in items.findall('item'):
        # Categories are written quoted ('M1.b'); sub-categories as 'a'.'b'.
        rule = (item.findtext('category') or '').replace("'", '')
        cell = item.findtext('cell') or ''
        by_rule[rule] += 1
        by_cell[cell][rule] += 1
    return by_rule, {c: dict(r) for c, r in by_cell.items()}


# ERROR-level lines the kit's run_drc.py logs when it merely found violations.
VIOLATION_SUMMARY = ('DRC Check Failed', 'Violated rules are')


def _error_lines(output_text):
    """Lines of the run's output that report a failure of the run itself."""
    found = []
    for line in output_text.splitlines():
        text = line.split('| ERROR', 1)[-1].strip(' |') if '| ERROR' in line else line.strip()
        is_error = line.lstrip().startswith('ERROR') or '| ERROR' in line or 'Traceback' in line
        if not is_error or set(text) <= set('='):
            continue
        if any(s in text for s in VIOLATION_SUMMARY):
            continue
        found.append(text)
    return found


def _check_complete(run_dir, names, output_text):
    """Raise DrcRunError unless every deck ran to its end."""
    problems = []
    for deck, log_name in names['logs'].items():
        log = run_dir / log_name
        if not log.is_file():
            problems.append(f'deck {deck}: no log {log}')
        elif 'completed in' not in log.read_text(errors='replace'):
            problems.append(f'deck {deck}: log {log} does not say completed')
    report = run_dir / names['report']
    if not report.is_file():
        problems.append(f'no merged report {report}')
    problems += _error_lines(output_text)
    if problems:
        raise DrcRunError(f'kit DRC did not complete (output in {run_dir / "signoff_drc.out"}): '
                          + '; '.join(problems[:6]))


def run(gds, topcell, run_dir):
    """Run the kit DRC on topcell of gds; returns DrcCounts (rule -> count, empty = clean)."""
    drc_script = kit.path(RUN_DRC)
    gds = require_cell(gds, topcell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    names = _output_names(gds, topcell)
    # Old outputs of the same name would pass for this run's results.
    for stale in [names['report'], *names['logs'].values(), *names['partial']]:
        (run_dir / stale).unlink(missing_ok=True)

    cmd = [_python_exe(), str(drc_script), f'--path={gds}', f'--topcell={topcell}',
           f'--run_dir={run_dir}', '--no_density', '--run_mode=deep',
           f'--density_thr={THREADS}', '--mp=1']
    proc = subprocess.run(cmd, env=kit.env(), cwd=run_dir, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run_dir / 'signoff_drc.out').write_text(proc.stdout)
    _check_complete(run_dir, names, proc.stdout)

    by_rule, by_cell = read_report(run_dir / names['report'])
    # Cross-check with the kit's own verdict: exit 0 only when clean.
    if (proc.returncode == 0) != (sum(by_rule.values()) == 0):
        raise DrcRunError(f'kit DRC exit code {proc.returncode} disagrees with '
                          f'{sum(by_rule.values())} items in {run_dir / names["report"]}')
    return DrcCounts(sorted(by_rule.items()), by_cell, run_dir / names['report'])


def main(argv=None):
    kit.require()
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print('usage: python -m signoff.drc GDS TOPCELL RUN_DIR', file=sys.stderr)
        return 2
    gds, topcell, run_dir = argv
    try:
        counts = run(gds, topcell, run_dir)
    except (kit.NoKit, DrcRunError, FileNotFoundError, ValueError) as e:
        print(f'DRC FAILED TO RUN: {e}', file=sys.stderr)
        return 1
    for rule, n in counts.items():
        print(f'{rule}\t{n}')
    print(f'total\t{counts.total}')
    print(f'report\t{counts.report}')
    return 1 if counts.total else 0


if __name__ == '__main__':
    sys.exit(main())
