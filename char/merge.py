"""CLI: one Liberty library from several cells' JSON results (written by `python -m char --json`).

  $PYTHON_EXE -m char.merge --corner typ --out views/lib/blat_typ_1p20V_25C.lib A.json B.json
      [--base views/lib/blat_typ_1p20V_25C.lib]

--base: a library of the same corner written by char/liberty.py; its cells that no JSON
result replaces are kept as they are (e.g. new cells added to the committed views).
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
    ap.add_argument('--base', help='Liberty file of the same corner whose other cells are kept')
    args = ap.parse_args(argv)
    base = Path(args.base).read_text() if args.base else None
    library = CORNERS[args.corner]['library']
    if base is not None and f'library ({library})' not in base:
        sys.exit(f'{args.base}: not the library {library} of corner {args.corner}')
    results = []
    for f in args.results:
        r = json.loads(Path(f).read_text())
        if r.get('corner') != args.corner:
            sys.exit(f'{f}: corner {r.get("corner")!r}, not {args.corner!r}')
        results.append(r)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(liberty.library_text(results, library, base))
    print(f'{len(results)} cells{" over " + args.base if base else ""} -> {args.out}',
          file=sys.stderr)


if __name__ == '__main__':
    main()
