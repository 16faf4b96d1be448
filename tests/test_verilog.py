"""signoff/verilog.py: the Verilog view written from the typ Liberty file, and its check.

Needs iverilog on PATH (the check compiles the view); no kit, no GDS.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from blat import catalog  # noqa: E402
from signoff import verilog  # noqa: E402

TYP_LIB = REPO / 'views' / 'lib' / 'blat_typ_1p20V_25C.lib'
COMMITTED = REPO / 'views' / 'verilog' / 'blat.v'
PYTHON = os.environ.get('PYTHON_EXE', sys.executable)


def _written(run_root):
    out = run_root / 'verilog' / 'blat.v'
    if not out.is_file():
        verilog.write(TYP_LIB, out)
    return out


def _damaged(run_root, name, old, new):
    """A copy of the written view with one text edit (which must apply exactly once)."""
    text = _written(run_root).read_text()
    assert text.count(old) == 1, f'{old!r} occurs {text.count(old)} times'
    out = run_root / 'verilog' / f'{name}.v'
    out.write_text(text.replace(old, new))
    return out


def _first_values_row(lib_text, cell, related, table):
    """values row 0 of `table` of the first timing group from `related` in `cell`,
    read with a plain regex (independent of signoff.liberty, which writes the view)."""
    body = lib_text[lib_text.index(f'cell ({cell})'):]
    body = body[body.index(f'related_pin : "{related}";'):]
    body = body[body.index(f'{table} ('):]
    row = re.search(r'values \( \\\s*"([^"]*)"', body).group(1)
    return [float(x) for x in row.split(',')]


def test_written_view_checks_clean(run_root):
    assert verilog.check(TYP_LIB, _written(run_root)) == []


def test_committed_view_is_the_written_one(run_root):
    assert COMMITTED.is_file(), f'{COMMITTED} missing: run python -m signoff.verilog write'
    assert COMMITTED.read_text() == _written(run_root).read_text()
    assert verilog.check(TYP_LIB, COMMITTED) == []


def test_modules_ports_and_function(run_root):
    mods = verilog.read_verilog(_written(run_root))
    assert sorted(mods) == sorted(catalog.ROW_CELLS)
    assert mods['blat_inv_1'].ports == ['Y', 'A']
    assert mods['blat_tgmux2_1'].ports == ['X', 'A', 'B', 'S']      # CDL: X A B S VDD VSS
    assert mods['blat_tgmux2_1'].assigns['X'] == '(A & S) | (B & ~S)'
    assert mods['blat_inv_1'].assigns['Y'] == '~A'


def test_delays_are_the_liberty_table_point(run_root):
    """Every path value is the Liberty cell_rise/cell_fall at index (0, 0): slew 0.0186 ns,
    load 0.001 pF (nearest the kit platform's 6 fF / ~24 ps net), to 1 ps."""
    lib_text = TYP_LIB.read_text()
    mods = verilog.read_verilog(_written(run_root))
    paths = {(p.source, p.cond): p for p in mods['blat_tgmux2_1'].paths}
    for pin in ('A', 'B'):
        rise = _first_values_row(lib_text, 'blat_tgmux2_1', pin, 'cell_rise')[0]
        fall = _first_values_row(lib_text, 'blat_tgmux2_1', pin, 'cell_fall')[0]
        assert (paths[(pin, None)].rise, paths[(pin, None)].fall) == (f'{rise:.3f}', f'{fall:.3f}')
    # S: the unconditional (worst) arc under ifnone, the two `when` arcs under their sdf_cond
    rise = _first_values_row(lib_text, 'blat_tgmux2_1', 'S', 'cell_rise')[0]
    assert paths[('S', '')].rise == f'{rise:.3f}'
    assert {p.cond for p in mods['blat_tgmux2_1'].paths if p.source == 'S'} == \
        {'', "A == 1'b1 && B == 1'b0", "A == 1'b0 && B == 1'b1"}
    inv = mods['blat_inv_1'].paths
    assert len(inv) == 1 and inv[0].rise == \
        f"{_first_values_row(lib_text, 'blat_inv_1', 'A', 'cell_rise')[0]:.3f}"
    assert '`timescale 1ns/1ps' in _written(run_root).read_text()


def test_delay_off_by_1ps_fails(run_root):
    bad = _damaged(run_root, 'delay_1ps', '(A => X) = (0.095, 0.109);', '(A => X) = (0.096, 0.109);')
    problems = verilog.check(TYP_LIB, bad)
    assert len(problems) == 1 and '(A => X)' in problems[0] and '0.095' in problems[0], problems


def test_conditional_delay_off_by_1ps_fails(run_root):
    text = _written(run_root).read_text()
    m = re.search(r"if \(A == 1'b1 && B == 1'b0\)\s*\(S => X\) = \((\d+\.\d+), ", text)
    old = m.group(0)
    new = old.replace(m.group(1), f'{float(m.group(1)) - 0.001:.3f}')
    problems = verilog.check(TYP_LIB, _damaged(run_root, 'cond_1ps', old, new))
    assert len(problems) == 1 and "if (A == 1'b1 && B == 1'b0) (S => X)" in problems[0], problems


def test_port_order_and_missing_path_fail(run_root):
    swapped = _damaged(run_root, 'ports', 'module blat_tgmux2_1 (X, A, B, S);',
                       'module blat_tgmux2_1 (A, X, B, S);')
    assert any('ports' in p for p in verilog.check(TYP_LIB, swapped))
    text = _written(run_root).read_text()
    ifnone = re.search(r'\t\tifnone\n\t\t\t\(S => X\)[^\n]*\n', text).group(0)
    no_path = _damaged(run_root, 'no_ifnone', ifnone, '')
    assert any('no specify path ifnone (S => X)' in p for p in verilog.check(TYP_LIB, no_path))


def test_wrong_function_and_missing_module_fail(run_root):
    wrong = _damaged(run_root, 'func', 'assign X = (A & S) | (B & ~S);',
                     'assign X = (B & S) | (A & ~S);')
    assert any('assign X' in p for p in verilog.check(TYP_LIB, wrong))
    text = _written(run_root).read_text()
    start = text.index('// blat_inv_1:')
    end = text.index('`endcelldefine', start) + len('`endcelldefine\n')
    gone = _damaged(run_root, 'no_inv', text[start:end], '')
    assert 'blat_inv_1: no module' in verilog.check(TYP_LIB, gone)


def test_iverilog_compiles_and_catches_a_syntax_error(run_root):
    assert verilog.compile_problems(_written(run_root)) == []
    broken = _damaged(run_root, 'syntax', 'assign Y = ~A;', 'assign Y = ~A')
    problems = verilog.compile_problems(broken)
    assert len(problems) == 1 and 'iverilog failed' in problems[0]


def test_cli_exit_codes(run_root):
    out = run_root / 'verilog' / 'cli.v'
    env = dict(os.environ, PYTHONPATH=str(REPO))
    w = subprocess.run([PYTHON, '-m', 'signoff.verilog', 'write', str(TYP_LIB), str(out)],
                       cwd=REPO, env=env, capture_output=True, text=True)
    assert w.returncode == 0, w.stderr
    ok = subprocess.run([PYTHON, '-m', 'signoff.verilog', 'check', str(TYP_LIB), str(out)],
                        cwd=REPO, env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and 'verilog: OK' in ok.stdout, ok.stdout + ok.stderr
    bad = _damaged(run_root, 'cli_bad', '(A => Y) = (0.021, 0.021);', '(A => Y) = (0.021, 0.022);')
    fail = subprocess.run([PYTHON, '-m', 'signoff.verilog', 'check', str(TYP_LIB), str(bad)],
                          cwd=REPO, env=env, capture_output=True, text=True)
    assert fail.returncode == 1 and '1 problem(s)' in fail.stdout, fail.stdout + fail.stderr
