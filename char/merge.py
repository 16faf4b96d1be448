"""CLI: one Liberty library from several cells' JSON results (written by `python -m char --json`).

  $PYTHON_EXE -m char.merge --corner typ --out views/lib/blat_typ_1p20V_25C.lib A.json B.json
"""
import argparse
import json
import sys
from pathlib import Path

from blat import kit

from . import liberty
from .corners import CORNERS


def main(argv=None):
    kit.require()
    ap = argparse.ArgumentParser(prog='python -m char.merge', description=__doc__.split('\n')[0])
    ap.add_argument('results', nargs='+', help='JSON results, one per cell')
    ap.add_argument('--corner', required=True, choices=sorted(CORNERS))
    ap.add_argument('--out', required=True)
    args = ap.parse_args(argv)
    results = []
    for f in args.results:
        r = json.loads(Path(f).read_text())
        if r.get('corner') != args.corner:
            sys.exit(f'{f}: corner {r.get("corner")!r}, not {args.corner!r}')
        results.append(r)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(liberty.library_text(results, CORNERS[args.corner]['library']))
    print(f'{len(results)} cells -> {args.out}', file=sys.stderr)


if __name__ == '__main__':
    main()
