"""Read the SDC subset the Blat block uses, in both spellings it appears in:
block/constraint.sdc as written by hand (variables, [all_inputs -no_clocks]) and the SDC
that OpenSTA's write_sdc puts into each ORFS stage (one command per port, braces).

Every command not understood lands in 'unknown', so a constraint the spec does not
cover is seen rather than skipped.
"""
import re

# Commands that carry no value the spec states (ORFS adds set_propagated_clock after CTS).
NEUTRAL = {'current_design', 'set_propagated_clock'}


class SdcError(ValueError):
    """An SDC command this reader cannot make sense of."""


def _words(command):
    """Split one Tcl command into words; [..] and {..} stay one word."""
    words, cur, depth, quote = [], '', 0, False
    for ch in command:
        if ch in '[{':
            depth += 1
        elif ch in ']}':
            depth -= 1
        elif ch == '"' and depth == 0:
            quote = not quote
            continue
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                words.append(cur)
            cur = ''
        else:
            cur += ch
    if depth or quote:
        raise SdcError(f'unbalanced brackets or quotes in: {command}')
    if cur:
        words.append(cur)
    return words


def _commands(text):
    text = text.replace('\\\n', ' ')
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith('#'):
            continue
        # a trailing comment after ';#'
        line = line.split(';#', 1)[0].strip()
        yield line


def _unbrace(word):
    return word[1:-1].strip() if word.startswith('{') and word.endswith('}') else word


class _Design:
    """Port lists that [all_inputs] / [all_outputs] stand for."""

    def __init__(self, inputs, outputs, clock_ports):
        self.inputs, self.outputs, self.clock_ports = list(inputs), list(outputs), set(clock_ports)


def _objects(word, design, variables):
    """Names a [get_ports ..] / [all_inputs ..] / [get_clocks ..] / [current_design] word stands for."""
    word = _subst(word, variables)
    if word.startswith('[') and word.endswith(']'):
        inner = _words(word[1:-1])
        cmd, args = inner[0], inner[1:]
        if cmd == 'all_inputs':
            if args == ['-no_clocks']:
                return [p for p in design.inputs if p not in design.clock_ports]
            if not args:
                return list(design.inputs)
        elif cmd == 'all_outputs' and not args:
            return list(design.outputs)
        elif cmd in ('get_ports', 'get_clocks') and len(args) == 1:
            return _unbrace(args[0]).split()
        elif cmd == 'current_design' and not args:
            return ['<design>']
        raise SdcError(f'object list not understood: {word}')
    return _unbrace(word).split()


def _subst(word, variables):
    return re.sub(r'\$(\w+)', lambda m: variables[m.group(1)], word)


def _number(word, variables):
    word = _subst(word, variables)
    m = re.fullmatch(r'\[expr\s+(.+)\]', word)
    if m:  # simple arithmetic on numbers only
        expr = m.group(1)
        if not re.fullmatch(r'[\d.eE+\-*/() ]+', expr):
            raise SdcError(f'expression not understood: {word}')
        return float(eval(expr, {'__builtins__': {}}))  # noqa: S307 - digits and operators only
    return float(word)


def _options(words, flags=(), valued=()):
    """Split words into {option: value or True} and positional words."""
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if w in valued:
            opts[w] = words[i + 1]
            i += 2
        elif w in flags:
            opts[w] = True
            i += 1
        elif w.startswith('-') and not re.fullmatch(r'-[\d.]+(e-?\d+)?', w):
            raise SdcError(f'option {w} not understood in: {" ".join(words)}')
        else:
            pos.append(w)
            i += 1
    return opts, pos


def read(text, inputs, outputs):
    """Constraints of an SDC text, per port, for a design with these input/output ports."""
    variables = {}
    out = {'clocks': {}, 'input_delay': {}, 'output_delay': {}, 'load': {},
           'driving_cell': {}, 'derates': {}, 'limits': {}, 'unknown': []}
    design = _Design(inputs, outputs, ())
    for command in _commands(text):
        words = _words(command)
        cmd, args = words[0], words[1:]
        if cmd == 'set' and len(args) == 2:
            variables[args[0]] = _subst(args[1], variables)
        elif cmd in NEUTRAL:
            continue
        elif cmd == 'create_clock':
            opts, pos = _options(args, (), ('-name', '-period', '-waveform'))
            ports = _objects(pos[0], design, variables)
            name = opts.get('-name', ports[0])
            out['clocks'][name] = {'period': _number(opts['-period'], variables), 'ports': ports}
            design.clock_ports |= set(ports)
        elif cmd == 'set_clock_uncertainty':
            opts, pos = _options(args, ('-setup', '-hold'))
            if opts:
                out['unknown'].append(command)
                continue
            for clk in _objects(pos[1], design, variables):
                out['clocks'].setdefault(clk, {})['uncertainty'] = _number(pos[0], variables)
        elif cmd in ('set_input_delay', 'set_output_delay'):
            opts, pos = _options(args, ('-add_delay',), ('-clock',))
            clk = _objects(opts['-clock'], design, variables)[0] if '-clock' in opts else None
            key = 'input_delay' if cmd == 'set_input_delay' else 'output_delay'
            for port in _objects(pos[1], design, variables):
                out[key][port] = (_number(pos[0], variables), clk)
        elif cmd == 'set_load':
            opts, pos = _options(args, ('-pin_load',))
            for port in _objects(pos[1], design, variables):
                out['load'][port] = _number(pos[0], variables)
        elif cmd == 'set_driving_cell':
            opts, pos = _options(args, (), ('-lib_cell', '-pin', '-input_transition_rise',
                                             '-input_transition_fall'))
            slews = [_number(opts[k], variables) for k in ('-input_transition_rise',
                                                            '-input_transition_fall') if k in opts]
            if any(slews):  # write_sdc spells the default (0) out; anything else is a new value
                out['unknown'].append(command)
            for port in _objects(pos[0], design, variables):
                out['driving_cell'][port] = (_unbrace(opts['-lib_cell']), _unbrace(opts['-pin']))
        elif cmd == 'set_timing_derate':
            opts, pos = _options(args, ('-early', '-late'))
            if len(opts) != 1 or len(pos) != 1:
                out['unknown'].append(command)
                continue
            out['derates']['early' if '-early' in opts else 'late'] = _number(pos[0], variables)
        elif cmd in ('set_max_transition', 'set_max_capacitance', 'set_max_fanout'):
            opts, pos = _options(args)
            if _objects(pos[1], design, variables) != ['<design>']:
                out['unknown'].append(command)
                continue
            out['limits'][cmd[len('set_'):]] = _number(pos[0], variables)
        else:
            out['unknown'].append(command)
    return out


def compare(spec, sdc, inputs, outputs):
    """Differences between spec.yaml's clock/io/derates/limits and one read SDC ([] = same)."""
    diffs = []
    clk = spec['clock']
    clocks = sdc['clocks']
    if set(clocks) != {clk['name']}:
        diffs.append(f'clocks {sorted(clocks)} != spec [{clk["name"]}]')
    got = clocks.get(clk['name'], {})
    for key, want in (('period', clk['period']), ('uncertainty', clk['uncertainty']),
                      ('ports', [clk['port']])):
        if got.get(key) != want:
            diffs.append(f'clock {key} {got.get(key)} != spec {want}')
    data_inputs = [p for p in inputs if p != clk['port']]
    io = spec['io']
    expect = {
        'input_delay': {p: (float(io['input_delay']), clk['name']) for p in data_inputs},
        'output_delay': {p: (float(io['output_delay']), clk['name']) for p in outputs},
        'load': {p: float(io['output_load']) for p in outputs},
        'driving_cell': {p: (io['driving_cell']['lib_cell'], io['driving_cell']['pin'])
                         for p in data_inputs},
        'derates': {k: float(v) for k, v in spec['derates'].items()},
        'limits': {k: float(v) for k, v in spec['limits'].items()},
    }
    for key, want in expect.items():
        have = sdc[key]
        for item in sorted(set(want) | set(have)):
            if have.get(item) != want.get(item):
                diffs.append(f'{key} {item}: {have.get(item)} != spec {want.get(item)}')
    diffs += [f'command not in spec: {c}' for c in sdc['unknown']]
    return diffs
