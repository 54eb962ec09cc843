# scripts/pex_merge.py on a netlist with known answers (tests/cases/pex)
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'scripts', 'pex_merge.py')
CASE = os.path.join(ROOT, 'tests', 'cases', 'pex', 'fingers.spice')


def merge(src, tmp_path):
    out = tmp_path / 'out.spice'
    r = subprocess.run([sys.executable, SCRIPT, str(src), str(out)], capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else '')


def devices(text):
    out = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) > 5 and t[5].startswith('sg13_lv_'):
            out[tuple(t[1:6])] = dict(x.split('=') for x in t[6:])
    return out


def test_fingers_merged_with_their_own_drain_areas(tmp_path):
    r, text = merge(CASE, tmp_path)
    assert r.returncode == 0, r.stderr
    dev = devices(text)
    n = dev[('d', 'g', 's', 'vss', 'sg13_lv_nmos')]
    assert n['ng'] == '3' and float(n['w'].rstrip('u')) == pytest.approx(3.0)
    # d side: 0.2 + 0.2 (X0, X2) + 0.2 (X1's source, which is d) = 0.6 pF; s side 0.9 pF
    assert float(n['ad']) == pytest.approx(0.6e-12) and float(n['as']) == pytest.approx(0.9e-12)
    assert float(n['pd']) == pytest.approx(6e-6) and float(n['ps']) == pytest.approx(9e-6)
    assert n['pre_layout'] == '0'
    p = dev[('d', 'g', 'vdd', 'vdd', 'sg13_lv_pmos')]
    assert p['ng'] == '1' and float(p['w'].rstrip('u')) == pytest.approx(2.0)


def test_dummy_dropped_and_other_lines_kept(tmp_path):
    r, text = merge(CASE, tmp_path)
    assert r.returncode == 0
    assert len(devices(text)) == 2
    assert 'X5 g vss cap_cmim l=5u w=5u' in text and 'Cw0 d vss 1.5e-15' in text
    assert '.subckt t d g s vdd vss' in text and '.ends t' in text


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / 'bad.spice'
    bad.write_text(CASE_TEXT().replace('ad=0.5p', 'ad=0.5qq'))
    r, _ = merge(bad, tmp_path)
    assert r.returncode != 0 and 'cannot read' in r.stderr


def test_no_subcircuit_fails(tmp_path):
    bad = tmp_path / 'empty.spice'
    bad.write_text('* nothing\n')
    r, _ = merge(bad, tmp_path)
    assert r.returncode != 0


def test_missing_input_fails(tmp_path):
    r, _ = merge(tmp_path / 'none.spice', tmp_path)
    assert r.returncode != 0


def CASE_TEXT():
    with open(CASE) as f:
        return f.read()
