"""Read a cell's subcircuit from a CDL or extracted SPICE file, ready for ngspice.

Hand-written CDL names the kit's transistors with M lines (`MN0 Y A VSS VSS sg13_lv_nmos ...`);
in ngspice those devices are subcircuits, so M lines that use a kit device become X lines.
Only the named subcircuit and the subcircuits it instantiates are kept.
Ports are read from the .subckt line, so a bench connects by port name, not by position.
"""
from pathlib import Path

# Kit devices that ngspice models as subcircuits (libs.tech/ngspice/models/sg13g2_moslv_mod.lib ...).
KIT_SUBCKT_DEVICES = {'sg13_lv_nmos', 'sg13_lv_pmos', 'sg13_hv_nmos', 'sg13_hv_pmos'}


class NetlistError(ValueError):
    """A netlist we cannot use for the cell."""


def _logical_lines(text):
    """Lines with '+' continuations joined; comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if not lines:
                raise NetlistError('netlist starts with a continuation line')
            lines[-1] += ' ' + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _blocks(lines):
    """{subckt name (lower): (ports, body lines)} and top-level .param/.global lines."""
    blocks, top = {}, []
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == '.subckt':
            if current is not None:
                raise NetlistError(f'nested .subckt {words[1]!r} inside {current[0]!r}')
            if len(words) < 2:
                raise NetlistError('.subckt line without a name')
            ports = [w for w in words[2:] if '=' not in w and w.lower() != 'params:']
            current = (words[1], ports, [])
        elif key == '.ends':
            if current is None:
                raise NetlistError('.ends without .subckt')
            blocks[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
        elif key in ('.param', '.global'):
            top.append(line)
    if current is not None:
        raise NetlistError(f'.subckt {current[0]!r} has no .ends')
    return blocks, top


def _device_line(line):
    """The ngspice form of one subcircuit body line."""
    words = line.split()
    head = words[0]
    if head[0] in 'mM' and len(words) > 5 and words[5].lower() in KIT_SUBCKT_DEVICES:
        return 'X' + line
    if head[0] in 'xX':
        # CDL may separate nodes and subcircuit name with '/'.
        return ' '.join(w for w in words if w != '/')
    return line


def _instantiated(body):
    """Names of subcircuits an X line refers to (last word that is not a parameter)."""
    names = []
    for line in body:
        words = [w for w in line.split() if w != '/']
        if words[0][0] in 'xX':
            plain = [w for w in words[1:] if '=' not in w]
            if plain:
                names.append(plain[-1].lower())
    return names


class Subckt:
    """One cell ready to instantiate: name, ports (as on its .subckt line), ngspice text."""

    def __init__(self, name, ports, text):
        self.name = name
        self.ports = ports
        self.text = text

    def instance(self, inst, nets):
        """An X line connecting each port to nets[port] (port names matched case-insensitively)."""
        lookup = {k.upper(): v for k, v in nets.items()}
        missing = [p for p in self.ports if p.upper() not in lookup]
        if missing:
            raise NetlistError(f'subckt {self.name}: ports {missing} have no net; '
                               f'known pins {sorted(nets)}')
        return f'X{inst} ' + ' '.join(lookup[p.upper()] for p in self.ports) + f' {self.name}'


def read(path, subckt):
    """The subcircuit `subckt` of the file at `path`, with what it instantiates."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f'netlist file {path} does not exist')
    blocks, top = _blocks(_logical_lines(path.read_text(errors='replace')))
    key = subckt.lower()
    if key not in blocks:
        raise NetlistError(f'no .subckt {subckt} in {path} '
                           f'({len(blocks)} subcircuits there)')
    order, todo = [], [key]
    while todo:
        name = todo.pop()
        if name in order or name not in blocks:
            continue  # not in this file: a kit device or a model the deck loads
        order.append(name)
        todo.extend(_instantiated(blocks[name][2]))
    out = [f'* {subckt} from {path}'] + top
    for name in reversed(order):
        real, ports, body = blocks[name]
        out.append(f'.subckt {real} ' + ' '.join(ports))
        out.extend(_device_line(line) for line in body)
        out.append('.ends')
    real, ports, _ = blocks[key]
    return Subckt(real, ports, '\n'.join(out) + '\n')
