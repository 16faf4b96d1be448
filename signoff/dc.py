"""TG DC test: the extracted blat_tg, turned on (EN = VDD, ENB = 0), must pass a full 1
and a full 0: Y within RAIL_FRACTION (5 %) of the rail it is passing.

Why a load: with Y left open, `.op` lets the subthreshold current of an NMOS-only gate
creep Y up to ~0.93 VDD at ss, which hides a missing PMOS behind an almost-pass. So Y is
loaded with a DC current of LOAD_A (100 nA, >= the 1 nA the spec asks), which a real
downstream gate's leakage or a keeper can draw:
  passing 1: A = VDD, a sink from Y to VSS;  passing 0: A = 0, a source from VDD into Y.
A complementary TG holds Y within mV of the rail under it (R_on ~ 10 kOhm); an NMOS
alone cannot pass a 1 past VDD - Vth, and a PMOS alone not a 0 below Vth.
One ngspice run per corner (`.op` twice in a .control block), one thread.

API: tg_dc(netlist, corner, run_dir, cell='blat_tg') -> (levels dict, problems)
     level_problems(levels, vdd) -> problems   (the threshold test, RAIL_FRACTION only here)
CLI: $PYTHON_EXE -m signoff.dc NETLIST RUN_DIR [--corners typ slow] [--cell blat_tg]
"""
import argparse
import sys
from pathlib import Path

from blat import kit
from char import bench, corners, spice
from signoff import pex

RAIL_FRACTION = 0.05        # Y within 5 % of the rail it passes
LOAD_A = 100e-9             # DC load on Y, A
TG_PINS = ('A', 'Y', 'EN', 'ENB', 'VDD', 'VSS')
CASES = (('pass1', 1), ('pass0', 0))   # (name, logic value on A)


def level_problems(levels, vdd):
    """Problems of measured Y levels {'pass1': V, 'pass0': V} at supply vdd."""
    problems = []
    for name, value in CASES:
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


def deck_text(netlist, cell, corner_name):
    c = corners.corner(corner_name)
    vdd = c['voltage']
    port_list = pex.ports(netlist, cell)
    if sorted(port_list) != sorted(TG_PINS):
        raise ValueError(f'{netlist}: {cell} ports {port_list}, expected {sorted(TG_PINS)}')
    lines = [bench.header(f'{cell} {corner_name}: TG DC pass levels', c, Path(netlist).resolve()),
             f'Vvdd vdd 0 {vdd:g}\n', 'Vvss vss 0 0\n',
             f'Ven en 0 {vdd:g}\n', 'Venb enb 0 0\n', 'Va a 0 0\n',
             'Isink y vss 0\n', 'Isrc vdd y 0\n',
             'Xdut ' + ' '.join(p.lower() for p in port_list) + f' {cell}\n',
             '.control\n']
    for name, value in CASES:
        # sink to VSS while passing 1, source from VDD while passing 0
        sink, src = (LOAD_A, 0) if value == 1 else (0, LOAD_A)
        lines += [f'alter va dc = {vdd * value:g}\n', f'alter isink dc = {sink:g}\n',
                  f'alter isrc dc = {src:g}\n', 'op\n',
                  f'let {name} = v(y)\n', f'echo "{name} = $&{name}"\n']
    lines += ['.endc\n', '.end\n']
    return ''.join(lines)


def tg_dc(netlist, corner, run_dir, cell='blat_tg'):
    """Y levels of the turned-on TG passing 1 and 0 under the load; (levels, problems).

    levels: {'pass1': V, 'pass0': V, 'vdd': V, 'load_A': A}.
    """
    kit.root()
    c = corners.corner(corner)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f'netlist not found: {netlist}')
    names = [n for n, _ in CASES]
    try:
        measured = spice.run(deck_text(netlist, cell, corner), f'{cell}_{corner}_dc',
                             Path(run_dir), expect=names)
    except (spice.SpiceError, pex.PexError, ValueError) as e:
        return {'vdd': c['voltage'], 'load_A': LOAD_A}, [f'{cell} {corner}: DC run failed: {e}']
    levels = {n: measured[n] for n in names}
    levels.update({'vdd': c['voltage'], 'load_A': LOAD_A})
    problems = [f'{cell} {corner}: {p}' for p in level_problems(levels, c['voltage'])]
    return levels, problems


def main(argv=None):
    kit.require()
    ap = argparse.ArgumentParser(prog='python -m signoff.dc', description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('run_dir')
    ap.add_argument('--corners', nargs='+', default=['typ', 'slow'], choices=sorted(corners.CORNERS))
    ap.add_argument('--cell', default='blat_tg')
    args = ap.parse_args(argv)
    bad = 0
    for corner in args.corners:
        try:
            levels, problems = tg_dc(args.netlist, corner, Path(args.run_dir) / corner, args.cell)
        except (kit.NoKit, FileNotFoundError, pex.PexError) as e:
            print(f'dc: {e}', file=sys.stderr)
            return 1
        vdd = levels['vdd']
        shown = ', '.join(f'{n} {levels[n]:.4f} V ({levels[n] / vdd:.4f} VDD)'
                          for n, _ in CASES if n in levels)
        print(f'{args.cell} {corner}: {"PASS" if not problems else "FAIL"}: {shown}')
        for p in problems:
            print(f'  {p}')
        bad += len(problems)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
