"""The README's own example, run as it says: its python block (taken from README.md itself, not
a copy) under the command on its first line (`KLAYOUT_PYTHONPATH=/path/to/blat klayout -zz -r
user.py`, the repo for /path/to/blat), then the written GDS read back: every Blat PCell the
block creates is there, drawn (Activ, GatPoly and Metal1 shapes), under the written top cell.

klayout -zz exits 0 whatever the script wrote, and a PCell variant left as a top cell is not
written at all (an empty GDS): so the test reads the GDS, never the exit code alone.
"""
import os
import re
import shlex
import subprocess

import klayout.db as db

from blat import tech

SECTION = '## Using the PCells'


def readme_example(readme):
    """(run command, code) of the first python block after SECTION in the README text."""
    after = readme.split(SECTION, 1)[1]
    code = re.search(r'^```python\n(.*?)^```', after, re.M | re.S).group(1)
    command = re.search(r'run as: (.+)$', code.splitlines()[0]).group(1)
    return command, code


def run_example(command, code, repo, folder):
    """Run the block in folder as the command says; (process, {name of written file: path})."""
    words = shlex.split(command.replace('/path/to/blat', str(repo)))
    env = dict(os.environ, HOME=str(folder))
    while '=' in words[0]:
        key, value = words.pop(0).split('=', 1)
        env[key] = value
    script = next(w for w in words if w.endswith('.py'))
    (folder / script).write_text(code)
    proc = subprocess.run(words, cwd=folder, env=env, capture_output=True, text=True)
    written = re.findall(r"layout\.write\('([^']+)'\)", code)
    return proc, {name: folder / name for name in written}


def drawn_cells(path):
    """Names of the cells below the top cell(s) of a GDS that hold Activ, GatPoly and Metal1."""
    layout = db.Layout()
    layout.read(str(path))
    layers = [layout.find_layer(*lp) for lp in (tech.Activ, tech.GatPoly, tech.Metal1)]
    found = set()
    for top in layout.top_cells():
        for index in top.called_cells():
            cell = layout.cell(index)
            if all(li is not None and not cell.bbox_per_layer(li).empty() for li in layers):
                found.add(cell.name)
    return found


def test_readme_example_writes_the_drawn_cells(repo, tmp_path):
    command, code = readme_example((repo / 'README.md').read_text())
    assert 'klayout -zz -r' in command and 'KLAYOUT_PYTHONPATH=' in command, command
    proc, written = run_example(command, code, repo, tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert 'ERROR' not in proc.stderr, proc.stderr
    assert len(written) == 1, f'the example writes {sorted(written)}'
    gds = next(iter(written.values()))
    assert gds.is_file(), f'the example wrote no {gds.name}'
    created = re.findall(r"create_cell\('(\w+)', 'Blat'", code)
    assert created, 'the README example creates no Blat PCell'
    drawn = drawn_cells(gds)
    for pcell in created:
        assert any(name.split('$')[0] == pcell for name in drawn), \
            f'{gds.name} holds no drawn {pcell} below its top cell (drawn: {sorted(drawn)})'


def test_a_pcell_left_as_top_cell_is_caught(repo, tmp_path):
    """The README's first version (PCell variants left as top cells) wrote an empty GDS with
    exit 0; the same reading must find nothing there."""
    code = ("import klayout.db as db\nimport blat\nlayout = db.Layout()\n"
            "layout.technology_name = 'sg13g2'\n"
            "inv = layout.create_cell('inv', 'Blat', {'drive': '1'})\nlayout.write('mine.gds')\n")
    command = 'KLAYOUT_PYTHONPATH=/path/to/blat klayout -zz -r user.py'
    proc, written = run_example(command, code, repo, tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert drawn_cells(written['mine.gds']) == set()
