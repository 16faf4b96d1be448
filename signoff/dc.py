"""DC tests of the primitives on their extracted netlists: the TG (blat_tg) and the clocked
inverter (blat_cinv). Both have pins A, Y, EN, ENB, VDD, VSS; each case sets A and EN
(ENB = !EN), loads Y with a DC current of LOAD_A (100 nA) to one rail and reads Y by `.op`.
A level passes within RAIL_FRACTION (5 %) of the rail it should sit at.

TG, turned on (EN = VDD, ENB = 0), must pass a full 1 and a full 0.
Why a load: with Y left open, `.op` lets the subthreshold current of an NMOS-only gate
creep Y up to ~0.93 VDD at ss, which hides a missing PMOS behind an almost-pass. So Y is
loaded with a DC current of LOAD_A (100 nA, >= the 1 nA the spec asks), which a real
downstream gate's leakage or a keeper can draw:
  passing 1: A = VDD, a sink from Y to VSS;  passing 0: A = 0, a source from VDD into Y.
A complementary TG holds Y within mV of the rail under it (R_on ~ 10 kOhm); an NMOS
alone cannot pass a 1 past VDD - Vth, and a PMOS alone not a 0 below Vth.

Clocked inverter: enabled (EN = VDD, ENB = 0) it drives Y = !A against the load (A = 0:
Y high under a sink; A = 1: Y low under a source). Disabled (EN = 0, ENB = VDD) it must
not drive: a 100 nA source pulls Y up to >= 0.95 VDD and a 100 nA sink down to <= 0.05 VDD,
with A = 0 and with A = 1 (one-sided: an undriven Y goes past the rail until the off
stack's junctions take the 100 nA). A stack device that conducts while disabled (e.g. the EN NMOS
on) holds Y against the 100 nA (R_on ~ 10 kOhm: 1 mV) and fails.

One ngspice run per test and corner (`.op` per case in a .control block), one thread.

API: tg_dc(netlist, corner, run_dir, cell='blat_tg') -> (levels dict, problems)
     cinv_dc(netlist, corner, run_dir, cell='blat_cinv') -> (levels dict, problems)
     level_problems(levels, vdd, cases=CASES) -> problems   (the threshold, RAIL_FRACTION only here)
CLI: $PYTHON_EXE -m signoff.dc NETLIST RUN_DIR [--corners typ slow] [--test tg|cinv] [--cell NAME]
"""
import argparse
import sys
from pathlib import Path

from blat import kit
from char import bench, corners, spice
from signoff import pex

RAIL_FRACTION = 0.05        # Y within 5 % of the rail it should sit at
LOAD_A = 100e-9             # DC load on Y, A
PINS = ('A', 'Y', 'EN', 'ENB', 'VDD', 'VSS')
TG_PINS = PINS
# A case: (name, A, EN, load on Y: 'sink' to VSS or 'src' from VDD, expected Y level).
TG_RUNS = (('pass1', 1, 1, 'sink', 1), ('pass0', 0, 1, 'src', 0))
CINV_RUNS = (('on_a0', 0, 1, 'sink', 1), ('on_a1', 1, 1, 'src', 0),
             ('off_src_a0', 0, 0, 'src', 1), ('off_src_a1', 1, 0, 'src', 1),
             ('off_sink_a0', 0, 0, 'sink', 0), ('off_sink_a1', 1, 0, 'sink', 0))
CASES = tuple((name, want) for name, _, _, _, want in TG_RUNS)   # (name, expected level)
CINV_CASES = tuple((name, want) for name, _, _, _, want in CINV_RUNS)


def level_problems(levels, vdd, cases=CASES):
    """Problems of measured Y levels {case: V} at supply vdd; cases: (name, expected level)."""
    problems = []
    for name, value in cases:
        if name not in levels:
            problems.append(f'{name}: no level measured')
            continue
        v = levels[name]
        if value == 1 and not v >= (1 - RAIL_FRACTION) * vdd:
            problems.append(f'{name}: Y = {v:.4f} V = {v / vdd:.3f} VDD, below '
                            f'{1 - RAIL_FRACTION:.2f} VDD = {(1 - RAIL_FRACTION) * vdd:.4f} V')
        if value == 0 and not v <= RAIL_FRACTION * vdd:
            problems.append(f'{name}: Y = {v:.4f} V = {v / vdd:.3f} VDD, above '
                            f'{RAIL_FRACTION:.2f} VDD = {RAIL_FRACTION * vdd:.4f} V')
    return problems


def deck_text(netlist, cell, corner_name, runs=TG_RUNS, title='TG DC pass levels'):
    c = corners.corner(corner_name)
    vdd = c['voltage']
    port_list = pex.ports(netlist, cell)
    if sorted(port_list) != sorted(PINS):
        raise ValueError(f'{netlist}: {cell} ports {port_list}, expected {sorted(PINS)}')
    lines = [bench.header(f'{cell} {corner_name}: {title}', c, Path(netlist).resolve()),
             f'Vvdd vdd 0 {vdd:g}\n', 'Vvss vss 0 0\n',
             f'Ven en 0 {vdd:g}\n', 'Venb enb 0 0\n', 'Va a 0 0\n',
             'Isink y vss 0\n', 'Isrc vdd y 0\n',
             'Xdut ' + ' '.join(p.lower() for p in port_list) + f' {cell}\n',
             '.control\n']
    for name, a, en, load, _ in runs:
        sink, src = (LOAD_A, 0) if load == 'sink' else (0, LOAD_A)
        lines += [f'alter va dc = {vdd * a:g}\n', f'alter ven dc = {vdd * en:g}\n',
                  f'alter venb dc = {vdd * (1 - en):g}\n', f'alter isink dc = {sink:g}\n',
                  f'alter isrc dc = {src:g}\n', 'op\n',
                  f'let {name} = v(y)\n', f'echo "{name} = $&{name}"\n']
    lines += ['.endc\n', '.end\n']
    return ''.join(lines)


def _dc(netlist, corner, run_dir, cell, runs, title):
    """Y levels of every case; (levels, problems). levels also hold 'vdd' and 'load_A'."""
    kit.root()
    c = corners.corner(corner)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f'netlist not found: {netlist}')
    names = [r[0] for r in runs]
    try:
        measured = spice.run(deck_text(netlist, cell, corner, runs, title), f'{cell}_{corner}_dc',
                             Path(run_dir), expect=names)
    except (spice.SpiceError, pex.PexError, ValueError) as e:
        return {'vdd': c['voltage'], 'load_A': LOAD_A}, [f'{cell} {corner}: DC run failed: {e}']
    levels = {n: measured[n] for n in names}
    levels.update({'vdd': c['voltage'], 'load_A': LOAD_A})
    cases = [(r[0], r[4]) for r in runs]
    problems = [f'{cell} {corner}: {p}' for p in level_problems(levels, c['voltage'], cases)]
    return levels, problems


def tg_dc(netlist, corner, run_dir, cell='blat_tg'):
    """Y levels of the turned-on TG passing 1 and 0 under the load; (levels, problems).

    levels: {'pass1': V, 'pass0': V, 'vdd': V, 'load_A': A}.
    """
    return _dc(netlist, corner, run_dir, cell, TG_RUNS, 'TG DC pass levels')


def cinv_dc(netlist, corner, run_dir, cell='blat_cinv'):
    """Y levels of the clocked inverter, enabled and disabled (CINV_RUNS); (levels, problems)."""
    return _dc(netlist, corner, run_dir, cell, CINV_RUNS, 'clocked inverter DC levels')


TESTS = {'tg': (tg_dc, TG_RUNS), 'cinv': (cinv_dc, CINV_RUNS)}


def main(argv=None):
    kit.require()
    ap = argparse.ArgumentParser(prog='python -m signoff.dc', description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('run_dir')
    ap.add_argument('--corners', nargs='+', default=['typ', 'slow'], choices=sorted(corners.CORNERS))
    ap.add_argument('--test', default='tg', choices=sorted(TESTS))
    ap.add_argument('--cell', help='subcircuit name (default blat_<test>)')
    args = ap.parse_args(argv)
    test, runs = TESTS[args.test]
    args.cell = args.cell or f'blat_{args.test}'
    bad = 0
    for corner in args.corners:
        try:
            levels, problems = test(args.netlist, corner, Path(args.run_dir) / corner, args.cell)
        except (kit.NoKit, FileNotFoundError, pex.PexError) as e:
            print(f'dc: {e}', file=sys.stderr)
            return 1
        vdd = levels['vdd']
        shown = ', '.join(f'{n} {levels[n]:.4f} V ({levels[n] / vdd:.4f} VDD)'
                          for n, *_ in runs if n in levels)
        print(f'{args.cell} {corner}: {"PASS" if not problems else "FAIL"}: {shown}')
        for p in problems:
            print(f'  {p}')
        bad += len(problems)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
