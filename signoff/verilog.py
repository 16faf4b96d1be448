"""The Verilog view (views/verilog/blat.v) and its check against the typ Liberty file.

One behavioural module per row cell of blat/catalog.py, laid out like the kit's
sg13g2_stdcell.v: ports outputs first, then inputs (the CDL order, no supply pins),
the function as a continuous assignment of the catalog's Liberty function, and a
`specify` block of module path delays (rise, fall) READ from the typ Liberty file.

Which table point: the one nearest (absolute distance on each axis) to what the kit's
ORFS platform takes as a typical net: ABC_LOAD_IN_FF = 6 fF (= the kit Liberty's
default_input_pin_cap 0.006 pF) driven by ABC_DRIVER_CELL sg13g2_buf_4, whose typ
rise/fall_transition at 6 fF is about 0.024 ns. On Blat's index (0.0186, 0.0966, ...) x
(0.001, 0.0234, ...) that is slew 0.0186 ns, load 0.001 pF: a stated point of the
table, so every delay is a number of the Liberty file, not an interpolation.

Paths (kit style, iverilog-compatible):
  unate arc            (A => X) = (cell_rise, cell_fall);
  arcs with `when`     if (<the arc's sdf_cond>) (S => X) = (...);  one per conditional arc
                       ifnone (S => X) = (...);  the unconditional (worst) arc
The kit writes edge paths `(posedge A => (X : A))` with the same pair on both edges;
iverilog rejects `ifnone` on an edge path, so Blat writes level paths (same delays).
The condition text is the arc's sdf_cond, so an SDF IOPATH with that COND annotates it.
Delays in ns with DECIMALS places under `timescale 1ns/1ps.

CLI:
  $PYTHON_EXE -m signoff.verilog write LIB OUT      write the view from a typ Liberty file
  $PYTHON_EXE -m signoff.verilog check LIB V        list problems, exit 1 if any
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from blat import kit, catalog
from char import logic
from signoff import liberty

REPO = Path(__file__).resolve().parents[1]
CDL = REPO / 'views' / 'cdl' / 'blat.cdl'
TIMESCALE = '`timescale 1ns/1ps'
DECIMALS = 3                      # 1 ps at 1 ns units: the timescale's precision
# The kit platform's typical net (see the module text): where the specify point sits.
TYPICAL_SLEW_NS = 0.024
TYPICAL_LOAD_PF = 0.006
IVERILOG = 'iverilog'


class VerilogError(ValueError):
    """A Verilog file we cannot read."""


# ================================================================ the table point

def nearest(axis, x):
    """Index of the axis value nearest x (absolute distance; first on a tie)."""
    return min(range(len(axis)), key=lambda k: (abs(axis[k] - x), k))


def specify_point(table):
    """(i, j) of the stated table point the specify delays are read at."""
    return nearest(table.index_1, TYPICAL_SLEW_NS), nearest(table.index_2, TYPICAL_LOAD_PF)


# ================================================================ Verilog writing

def ports(cell):
    """Module ports: outputs, then inputs, each in catalog order (= the CDL order)."""
    return catalog.outputs(cell) + catalog.inputs(cell)


def verilog_expr(node):
    """Verilog expression of a char.logic AST."""
    kind = node[0]
    if kind == 'pin':
        return node[1]
    if kind == 'const':
        return f"1'b{node[1]}"
    if kind == 'not':
        return '~' + verilog_expr(node[1])
    op = {'and': '&', 'or': '|', 'xor': '^'}[kind]
    return f'({verilog_expr(node[1])} {op} {verilog_expr(node[2])})'


def function_expr(function):
    text = verilog_expr(logic.parse(function))
    return text[1:-1] if text.startswith('(') and text.endswith(')') and _balanced(text[1:-1]) else text


def _balanced(text):
    depth = 0
    for ch in text:
        depth += {'(': 1, ')': -1}.get(ch, 0)
        if depth < 0:
            return False
    return depth == 0


def condition(arc):
    """Verilog condition of a conditional arc: its sdf_cond, else its `when` translated."""
    if arc.sdf_cond:
        return arc.sdf_cond
    return function_expr(arc.when)


def fmt(ns):
    return f'{ns:.{DECIMALS}f}'


@dataclass
class Path_:
    """One specify path as written: condition None (plain), '' (ifnone) or text."""
    cond: object
    source: str
    dest: str
    rise: str
    fall: str


def expected_paths(lib, cell):
    """The specify paths the view must hold for a cell, values formatted as written."""
    cell_arcs = liberty.timing_arcs(lib, cell)
    out = []
    for arc in cell_arcs:
        i, j = specify_point(arc.tables['cell_rise'])
        rise, fall = (fmt(arc.tables[t].values[i][j]) for t in ('cell_rise', 'cell_fall'))
        if arc.when:
            cond = condition(arc)
        else:
            conditional = any(a.when and a.output == arc.output and a.related == arc.related
                              for a in cell_arcs)
            cond = '' if conditional else None
        out.append(Path_(cond, arc.related, arc.output, rise, fall))
    # ifnone after the conditional paths of the same pair, as the kit orders them
    out.sort(key=lambda p: (p.dest, p.source, p.cond == ''))
    return out


def _path_text(p):
    body = f'({p.source} => {p.dest}) = ({p.rise}, {p.fall});'
    if p.cond is None:
        return f'\t\t{body}\n'
    head = 'ifnone' if p.cond == '' else f'if ({p.cond})'
    return f'\t\t{head}\n\t\t\t{body}\n'


def module_text(lib, cell):
    entry = catalog.cell(cell)
    outs, ins = catalog.outputs(cell), catalog.inputs(cell)
    probe = liberty.timing_arcs(lib, cell)[0].tables['cell_rise']
    i, j = specify_point(probe)
    lines = [f'// {cell}: ' + ', '.join(f'{o} = {entry["function"][o]}' for o in outs) + '\n',
             '`celldefine\n',
             f'module {cell} ({", ".join(ports(cell))});\n\n',
             f'\toutput {", ".join(outs)};\n',
             f'\tinput {", ".join(ins)};\n\n',
             '\t// Function\n']
    for o in outs:
        lines.append(f'\tassign {o} = {function_expr(entry["function"][o])};\n')
    lines.append(f'\n\t// Timing: (rise, fall) ns = Liberty cell_rise, cell_fall at '
                 f'index_1[{i}] = {probe.index_1[i]:g} ns, index_2[{j}] = {probe.index_2[j]:g} pF\n')
    lines.append('\tspecify\n')
    lines.extend(_path_text(p) for p in expected_paths(lib, cell))
    lines.append('\tendspecify\n\nendmodule\n`endcelldefine\n')
    return ''.join(lines)


def verilog_text(typ_lib_path):
    lib = liberty.read(typ_lib_path)
    head = (f'// Blat standard cells: behavioural models, written by signoff/verilog.py from\n'
            f'// {Path(typ_lib_path).name} (library {lib.args[0]}). Do not edit by hand.\n'
            f'{TIMESCALE}\n\n')
    return head + '\n'.join(module_text(lib, c) for c in catalog.ROW_CELLS)


def write(typ_lib_path, out_path):
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog_text(typ_lib_path), encoding='utf-8')
    return out


# ================================================================ Verilog reading

@dataclass
class Module:
    name: str
    ports: list
    outputs: list
    inputs: list
    assigns: dict        # output -> expression text
    paths: list          # Path_ as read


_MODULE = re.compile(r'\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b', re.S)
_PATH = re.compile(r'^(?:(ifnone)|if\s*\((.*)\))?\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*'
                   r'\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)$', re.S)


def _names(text):
    return [n.strip() for n in text.split(',') if n.strip()]


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f'Verilog file not found: {path}')
    text = re.sub(r'//[^\n]*', '', path.read_text(encoding='utf-8', errors='replace'))
    text = re.sub(r'/\*.*?\*/', '', text, flags=re.S)
    modules = {}
    for m in _MODULE.finditer(text):
        body = m.group(3)
        outs, ins, assigns, paths = [], [], {}, []
        for kind, names in re.findall(r'\b(output|input)\b([^;]*);', body):
            (outs if kind == 'output' else ins).extend(_names(names))
        for lhs, rhs in re.findall(r'\bassign\s+(\w+)\s*=\s*([^;]*);', body):
            assigns[lhs] = ' '.join(rhs.split())
        spec = re.search(r'\bspecify\b(.*?)\bendspecify\b', body, re.S)
        for stmt in (spec.group(1).split(';') if spec else []):
            stmt = ' '.join(stmt.split())
            if not stmt:
                continue
            pm = _PATH.match(stmt)
            if not pm:
                paths.append(Path_('?', '?', '?', stmt, ''))   # reported by check()
                continue
            cond = '' if pm.group(1) else (pm.group(2).strip() if pm.group(2) is not None else None)
            paths.append(Path_(cond, pm.group(3), pm.group(4), pm.group(5), pm.group(6)))
        modules[m.group(1)] = Module(m.group(1), _names(m.group(2)), outs, ins, assigns, paths)
    return modules


# ================================================================ check

def compile_problems(verilog_path):
    """iverilog (with specify) must compile the file without a message."""
    exe = shutil.which(IVERILOG)
    if not exe:
        return [f'{IVERILOG} not found on PATH: cannot compile {verilog_path}']
    with tempfile.TemporaryDirectory(prefix='blat_iverilog_') as tmp:
        proc = subprocess.run([exe, '-gspecify', '-Wall', '-o', str(Path(tmp) / 'a.vvp'),
                               str(verilog_path)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    msg = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0:
        return [f'iverilog failed (exit {proc.returncode}) on {verilog_path}: {msg[:2000]}']
    if msg:
        return [f'iverilog warns on {verilog_path}: {msg[:2000]}']
    return []


def cdl_ports(cell, cdl=CDL):
    """Ports of the cell's CDL subckt, supply pins left out."""
    from char import netlist
    sub = netlist.read(cdl, cell)
    return [p for p in sub.ports if p.upper() not in catalog.SUPPLY_PINS]


def _key(p):
    cond = p.cond if p.cond is None else ' '.join(p.cond.split())
    return (p.source, p.dest, cond)


def check(typ_lib_path, verilog_path, cdl=CDL):
    """Problems of the Verilog view against the catalog, the CDL and the typ Liberty file."""
    problems = []
    try:
        lib = liberty.read(typ_lib_path)
        modules = read_verilog(verilog_path)
    except (VerilogError, liberty.LibertyError) as e:
        return [str(e)]
    if TIMESCALE not in Path(verilog_path).read_text(encoding='utf-8', errors='replace'):
        problems.append(f'{verilog_path}: no {TIMESCALE} (delays are written in ns at 1 ps)')
    for extra in sorted(set(modules) - set(catalog.ROW_CELLS)):
        problems.append(f'module {extra} is not a catalog row cell')
    for cell in catalog.ROW_CELLS:
        mod = modules.get(cell)
        if mod is None:
            problems.append(f'{cell}: no module')
            continue
        want = ports(cell)
        if mod.ports != want:
            problems.append(f'{cell}: ports {mod.ports}, expected {want} (outputs, then inputs)')
        try:
            in_cdl = cdl_ports(cell, cdl)
            if in_cdl != want:
                problems.append(f'{cell}: CDL port order {in_cdl} differs from {want}')
        except Exception as e:  # a missing/bad CDL is a problem of the view set, not a crash
            problems.append(f'{cell}: cannot read CDL {cdl}: {e}')
        if mod.outputs != catalog.outputs(cell) or mod.inputs != catalog.inputs(cell):
            problems.append(f'{cell}: outputs {mod.outputs} inputs {mod.inputs}, expected '
                            f'{catalog.outputs(cell)} / {catalog.inputs(cell)}')
        for o, f in catalog.cell(cell)['function'].items():
            if mod.assigns.get(o) != function_expr(f):
                problems.append(f'{cell}: assign {o} = {mod.assigns.get(o)!r}, expected '
                                f'{function_expr(f)!r} (Liberty {f!r})')
        try:
            expected = expected_paths(lib, cell)
        except liberty.LibertyError as e:
            problems.append(f'{cell}: {e}')
            continue
        have = {}
        for p in mod.paths:
            if p.source == '?':
                problems.append(f'{cell}: cannot read specify statement {p.rise!r}')
                continue
            if _key(p) in have:
                problems.append(f'{cell}: path {_describe(p)} written twice')
            have[_key(p)] = p
        for e in expected:
            got = have.pop(_key(e), None)
            if got is None:
                problems.append(f'{cell}: no specify path {_describe(e)} (Liberty arc)')
            elif (got.rise, got.fall) != (e.rise, e.fall):
                problems.append(f'{cell}: {_describe(e)} = ({got.rise}, {got.fall}), Liberty '
                                f'cell_rise/cell_fall give ({e.rise}, {e.fall})')
        for p in have.values():
            problems.append(f'{cell}: specify path {_describe(p)} has no Liberty arc')
    problems.extend(compile_problems(verilog_path))
    return problems


def _describe(p):
    cond = '' if p.cond is None else ('ifnone ' if p.cond == '' else f'if ({p.cond}) ')
    return f'{cond}({p.source} => {p.dest})'


# ================================================================ CLI

def main(argv=None):
    kit.require()
    ap = argparse.ArgumentParser(prog='python -m signoff.verilog', description=__doc__.split('\n')[0])
    sub = ap.add_subparsers(dest='cmd', required=True)
    w = sub.add_parser('write', help='write the Verilog view from a typ Liberty file')
    w.add_argument('lib')
    w.add_argument('out')
    c = sub.add_parser('check', help='check a Verilog view against a typ Liberty file')
    c.add_argument('lib')
    c.add_argument('verilog')
    args = ap.parse_args(argv)
    try:
        if args.cmd == 'write':
            print(write(args.lib, args.out))
            return 0
        problems = check(args.lib, args.verilog)
    except (VerilogError, liberty.LibertyError) as e:
        print(f'verilog: {e}', file=sys.stderr)
        return 1
    for p in problems:
        print(p)
    print(f'{len(problems)} problem(s)' if problems else 'verilog: OK')
    return 1 if problems else 0


if __name__ == '__main__':
    sys.exit(main())
