"""Read a flat structural Verilog netlist (one module of cell instances, named connections).

Enough for the block gate's own netlist (block/netlist.v) and for ORFS's 6_final.v:
ports with their bus bits, and instances as (name, master, {pin: net}).
"""
import re
from collections import Counter
from pathlib import Path

_COMMENT = re.compile(r'//[^\n]*|/\*.*?\*/', re.S)
_MODULE = re.compile(r'\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b', re.S)
_DECL = re.compile(r'\b(input|output|inout)\s+(?:wire\s+)?(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]+);')
_INST = re.compile(r'\b([A-Za-z_]\w*)\s+(\\\S+\s|[A-Za-z_][\w$]*)\s*\((\s*\..*?)\)\s*;', re.S)
_CONN = re.compile(r'\.(\w+)\s*\(\s*([^()]*?)\s*\)')
_KEYWORDS = {'module', 'input', 'output', 'inout', 'wire', 'assign', 'reg'}


class NetlistError(ValueError):
    """The text is not a flat structural netlist this reader understands."""


def _bits(msb, lsb, name):
    if msb is None:
        return [name]
    lo, hi = sorted((int(msb), int(lsb)))
    return [f'{name}[{i}]' for i in range(lo, hi + 1)]


def read(text, top=None):
    """Parse netlist text; returns dict(name, inputs, outputs, inouts, instances)."""
    text = _COMMENT.sub(' ', text)
    modules = {m.group(1): m for m in _MODULE.finditer(text)}
    if not modules:
        raise NetlistError('no module found')
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f'several modules ({", ".join(modules)}); name the top one')
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f'no module {top!r}; found {", ".join(modules)}')
    body = modules[top].group(3)
    ports = {'input': [], 'output': [], 'inout': []}
    for d in _DECL.finditer(body):
        for name in d.group(5).split(','):
            ports[d.group(1)] += _bits(d.group(3), d.group(4), name.strip())
    instances = []
    for m in _INST.finditer(body):
        master, name = m.group(1), m.group(2).strip()
        if master in _KEYWORDS:
            continue
        pins = {p: n for p, n in _CONN.findall(m.group(3))}
        instances.append((name, master, pins))
    return {'name': top, 'inputs': ports['input'], 'outputs': ports['output'],
            'inouts': ports['inout'], 'instances': instances}


def read_file(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'no netlist {path}')
    return read(path.read_text(), top)


def master_counts(netlist):
    """Counter master -> number of instances."""
    return Counter(master for _, master, _ in netlist['instances'])
