"""Run one ngspice deck in a run folder and read back its measurements.

The folder gets a copy of the kit's .spiceinit (it loads the PSP OSDI models and
sets the model search path) plus `set num_threads=1`, so each ngspice uses one thread.
Results are lines `name = value` that .meas (or an `echo` in a .control block) prints.

ngspice 45 can stop a transient that has reached its end with "Timestep too small; time =
TSTOP": the time summed step by step lands a rounding residue short of TSTOP and the last,
near-zero step fails. All the deck's work is done then, so the deck is run again with TSTOP
moved by a part of the time step (END_SHIFTS, a fixed count of retries).
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from blat import kit

NGSPICE = os.environ.get('NGSPICE', 'ngspice')
_RESULT = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)')


RUNS = 0        # ngspice runs started by this process (characterizers report the count)
END_SHIFTS = (0.5, 0.25)    # TSTOP moved by these parts of the .tran step, one retry each
_TRAN = re.compile(r'^\.tran\s+(\S+)\s+(\S+)[ \t]*$', re.M | re.I)
_END_TROUBLE = re.compile(r'Timestep too small; time = (\S+),')


class SpiceError(RuntimeError):
    """ngspice failed on a deck, or a measurement is missing."""


def prepare(folder):
    """Make `folder` a place where ngspice finds the kit models, with one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / '.spiceinit'
    if not init.exists():
        source = kit.path('libs.tech/ngspice/.spiceinit')
        shutil.copyfile(source, init)
        with open(init, 'a') as f:
            f.write('\n* Blat characterizer: one thread per ngspice\nset num_threads=1\n')
    return folder


def environment():
    env = kit.env()
    env['OMP_NUM_THREADS'] = '1'
    return env


def parse(log_text):
    """{name: value} of every `name = value` line (last one wins, names lowercase)."""
    values = {}
    for line in log_text.splitlines():
        m = _RESULT.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def _stuck_at_end(deck_text, log_text):
    """The .tran line's (step, stop) when ngspice failed exactly at its stop time, else None."""
    tran, stuck = _TRAN.search(deck_text), _END_TROUBLE.search(log_text)
    if not (tran and stuck):
        return None
    step, stop = float(tran.group(1)), float(tran.group(2))
    return (step, stop) if abs(float(stuck.group(1)) - stop) <= 1e-9 * stop else None


def run(deck_text, name, folder, expect=()):
    """Run deck `name` in `folder`; return its measurements.

    `expect`: names that must be in the result (a .meas that failed prints nothing usable).
    """
    global RUNS
    folder = prepare(folder)
    deck = folder / f'{name}.sp'
    log = folder / f'{name}.log'
    # Results are read from stdout alone: ngspice's notes on stderr (e.g. "Starting dynamic
    # gmin stepping") can land in the middle of an echoed `name = value` line otherwise.
    err = folder / f'{name}.err'
    original, shifts = deck_text, iter(END_SHIFTS)
    while True:
        RUNS += 1
        deck.write_text(deck_text)
        with open(log, 'w') as out, open(err, 'w') as notes:
            proc = subprocess.run([NGSPICE, '-b', deck.name], cwd=folder, env=environment(),
                                  stdout=out, stderr=notes, stdin=subprocess.DEVNULL)
        results = log.read_text(errors='replace')
        text = results + err.read_text(errors='replace')
        end = _stuck_at_end(deck_text, text) if proc.returncode != 0 else None
        shift = next(shifts, None) if end else None
        if shift is None:
            break
        first = _TRAN.search(original)              # shifts count from the deck's own stop
        step, stop = float(first.group(1)), float(first.group(2))
        deck_text = _TRAN.sub(f'.tran {step:.9g} {stop + shift * step:.9g}', original, count=1)
    tail = '\n'.join(text.splitlines()[-15:])
    if proc.returncode != 0:
        raise SpiceError(f'ngspice failed (exit {proc.returncode}) on deck {deck}; log {log} '
                         f'and {err}:\n{tail}')
    values = parse(results)
    missing = [k for k in expect if k.lower() not in values]
    if missing:
        failed = [ln.strip() for ln in text.splitlines() if 'failed' in ln.lower()][:5]
        raise SpiceError(f'deck {deck}: no result for {missing}; log {log}:\n'
                         + '\n'.join(failed or [tail]))
    return values
