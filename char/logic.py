"""Liberty boolean functions: parse, evaluate, and find what sensitizes each input.

Grammar (Liberty 'function' syntax): ! and postfix ' are NOT, & and * (or a blank
between two operands: 'A B') are AND, | and + are OR, ^ is XOR, parentheses, constants
0 and 1. Precedence, tightest first: NOT, AND, XOR, OR.
"""
import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    """A function string we cannot read."""


def _tokens(text):
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            break
        name, const, sym = m.groups()
        if name:
            out.append(('name', name))
        elif const:
            out.append(('const', int(const)))
        elif sym in '!\'&*|+^()':
            out.append(('op', sym))
        elif sym.strip():
            raise FunctionError(f'function {text!r}: unexpected {sym!r}')
        pos = m.end()
    return out


class _Parser:
    def __init__(self, text):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self, op=None):
        tok = self.peek()
        if op is not None and tok != ('op', op):
            raise FunctionError(f'function {self.text!r}: expected {op!r}')
        self.i += 1
        return tok

    def parse(self):
        node = self.or_()
        if self.i != len(self.toks):
            raise FunctionError(f'function {self.text!r}: trailing {self.peek()[1]!r}')
        return node

    # Liberty precedence, loosest first: OR (| +), AND (& * blank), XOR (^), NOT (! ').
    def or_(self):
        node = self.and_()
        while self.peek() in (('op', '|'), ('op', '+')):
            self.take()
            node = ('or', node, self.and_())
        return node

    def and_(self):
        node = self.xor()
        while self.peek() in (('op', '&'), ('op', '*')) or self._operand_next():
            if self.peek()[0] == 'op' and self.peek()[1] in '&*':
                self.take()
            node = ('and', node, self.xor())
        return node

    def xor(self):
        node = self.not_()
        while self.peek() == ('op', '^'):
            self.take()
            node = ('xor', node, self.not_())
        return node

    def _operand_next(self):
        """The next token starts an operand: two operands side by side are an AND."""
        kind, val = self.peek()
        return kind in ('name', 'const') or (kind, val) in (('op', '('), ('op', '!'))

    def not_(self):
        if self.peek() == ('op', '!'):
            self.take()
            return ('not', self.not_())
        node = self.atom()
        while self.peek() == ('op', "'"):
            self.take()
            node = ('not', node)
        return node

    def atom(self):
        kind, val = self.peek()
        if kind == 'name':
            self.take()
            return ('pin', val)
        if kind == 'const':
            self.take()
            return ('const', val)
        if (kind, val) == ('op', '('):
            self.take()
            node = self.or_()
            self.take(')')
            return node
        raise FunctionError(f'function {self.text!r}: expected a pin, a constant or ( '
                            f'but found {val!r}')


def parse(text):
    """AST of a Liberty function string."""
    return _Parser(text).parse()


def evaluate(node, values):
    """Value (0/1) of an AST for pin values {name: 0/1}."""
    kind = node[0]
    if kind == 'pin':
        try:
            return values[node[1]]
        except KeyError:
            raise FunctionError(f'function uses pin {node[1]!r} that has no value') from None
    if kind == 'const':
        return node[1]
    if kind == 'not':
        return 1 - evaluate(node[1], values)
    a, b = evaluate(node[1], values), evaluate(node[2], values)
    return {'and': a & b, 'or': a | b, 'xor': a ^ b}[kind]


def pins_used(node):
    """Names of the pins an AST reads."""
    if node[0] == 'pin':
        return {node[1]}
    if node[0] == 'const':
        return set()
    return set().union(*(pins_used(n) for n in node[1:]))


def states(inputs):
    """All assignments of the inputs, in binary counting order (first input = MSB)."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def sensitizations(function, inputs, pin):
    """Side-input states under which `pin` controls the output, by sense.

    Returns {'positive': [state, ...], 'negative': [state, ...]} where each state
    assigns every input except `pin` (binary counting order over the other inputs).
    A state is positive when output follows the pin there, negative when it inverts it.
    """
    ast = parse(function) if isinstance(function, str) else function
    unknown = pins_used(ast) - set(inputs)
    if unknown:
        raise FunctionError(f'function {function!r} reads {sorted(unknown)} which are not inputs '
                            f'{list(inputs)}')
    others = [p for p in inputs if p != pin]
    found = {'positive': [], 'negative': []}
    for side in states(others):
        low = evaluate(ast, {**side, pin: 0})
        high = evaluate(ast, {**side, pin: 1})
        if low != high:
            found['positive' if high else 'negative'].append(side)
    return found


def timing_sense(found):
    """Liberty timing_sense from sensitizations(); None when the pin never matters."""
    pos, neg = bool(found['positive']), bool(found['negative'])
    if pos and neg:
        return 'non_unate'
    if pos:
        return 'positive_unate'
    if neg:
        return 'negative_unate'
    return None


def when(state, order):
    """Liberty `when` string of a state, pins in `order`: e.g. 'A&!B'."""
    return '&'.join(('' if state[p] else '!') + p for p in order if p in state)


def sdf_cond(state, order):
    """SDF condition of a state, Verilog syntax: e.g. "A == 1'b1 && B == 1'b0"."""
    return ' && '.join(f"{p} == 1'b{state[p]}" for p in order if p in state)
