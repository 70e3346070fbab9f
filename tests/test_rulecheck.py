"""scripts/rulecheck.py on small drawn cases: each rule passes and fails once, and a missing or an
empty GDS is refused. The cases are drawn here with klayout.db into pytest's temporary folder."""
import os
import subprocess
import sys

import klayout.db as db  # a hard import: without klayout the tests fail, they do not skip
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'scripts'))
import rulecheck  # noqa: E402

LAY = rulecheck.kit_layers()


def draw(path, shapes):
    """shapes: (layer name, x0, y0, x1, y1) in um, in one top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell('t')
    for name, *box in shapes:
        top.shapes(ly.layer(*LAY[name])).insert(db.DBox(*box))
    ly.write(str(path))
    return str(path)


def results(path):
    return {r['rule']: r for r in rulecheck.check(path)[1]}


def run(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, 'scripts', 'rulecheck.py'), path],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- LU.b
def nmos_and_tie(path, gap):
    """An N+ Activ strip 4 um long whose far end is 4 + gap um from a substrate tie."""
    return draw(path, [('Activ.drawing', 0, 0, 1, 1), ('pSD.drawing', -0.1, -0.1, 1.1, 1.1),
                       ('Activ.drawing', 1 + gap, 0, 5 + gap, 1)])


def test_latchup_passes_within_20um(tmp_path):
    r = results(nmos_and_tie(tmp_path / 'a.gds', 12.0))['LU.b']
    assert r['ok'] and 15.9 <= r['worst'] <= 16.05


def test_latchup_fails_beyond_20um(tmp_path):
    p = nmos_and_tie(tmp_path / 'b.gds', 17.0)
    r = results(p)['LU.b']
    assert not r['ok'] and 20.9 <= r['worst'] <= 21.05
    assert run(p).returncode == 1


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    p = draw(tmp_path / 'c.gds', [('Activ.drawing', 0, 0, 1, 1), ('pSD.drawing', -0.1, -0.1, 1.1, 1.1),
                                  ('Activ.drawing', 40, 0, 41, 1), ('NWell.drawing', 39, -1, 42, 2)])
    assert results(p)['LU.b']['ok']


# ---------------------------------------------------------------- wide-metal space
def two_lines(path, layer, width, space, length):
    return draw(path, [(layer, 0, 0, length, width), (layer, 0, width + space, length, 2 * width + space)])


@pytest.mark.parametrize('layer,rule,width,ok_space,bad_space', [
    ('Metal1.drawing', 'M1.e', 0.5, 0.22, 0.20),
    ('Metal2.drawing', 'M2.e (Mn.e)', 0.5, 0.24, 0.22),
    ('Metal5.drawing', 'M5.e (Mn.e)', 0.5, 0.25, 0.23),
    ('Metal1.drawing', 'M1.f', 11.0, 0.60, 0.50),
    ('Metal3.drawing', 'M3.f (Mn.f)', 11.0, 0.60, 0.55),
    ('TopMetal2.drawing', 'TM2.bR', 6.0, 5.0, 4.0),
])
def test_wide_space(tmp_path, layer, rule, width, ok_space, bad_space):
    length = 60 if layer.startswith('TopMetal2') else 12
    good = results(two_lines(tmp_path / 'good.gds', layer, width, ok_space, length))[rule]
    assert good['ok'] and abs(good['worst'] - ok_space) < 1e-6
    p = two_lines(tmp_path / 'bad.gds', layer, width, bad_space, length)
    bad = results(p)[rule]
    assert not bad['ok'] and abs(bad['worst'] - bad_space) < 1e-6 and bad['violations'] >= 1
    assert run(p).returncode == 1


def test_narrow_lines_or_short_runs_are_not_wide_space(tmp_path):
    # 0.3 um lines are not wider than 0.3 um; 0.5 um lines facing over 0.9 um are not a run above 1 um
    narrow = results(two_lines(tmp_path / 'n.gds', 'Metal1.drawing', 0.3, 0.19, 12))['M1.e']
    short = results(two_lines(tmp_path / 's.gds', 'Metal1.drawing', 0.5, 0.19, 0.9))['M1.e']
    assert narrow['ok'] and short['ok']


def test_notch_in_a_wide_line_counts(tmp_path):
    # a U: two 0.5 um arms 0.2 um apart over 5 um, joined at the bottom
    p = draw(tmp_path / 'u.gds', [('Metal2.drawing', 0, 0, 1.2, 0.5), ('Metal2.drawing', 0, 0, 0.5, 5),
                                  ('Metal2.drawing', 0.7, 0, 1.2, 5)])
    r = results(p)['M2.e (Mn.e)']
    assert not r['ok'] and abs(r['worst'] - 0.2) < 1e-6


# ---------------------------------------------------------------- bad input
def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(rulecheck.GdsError):
        rulecheck.check(str(tmp_path / 'none.gds'))
    assert run(str(tmp_path / 'none.gds')).returncode == 2


def test_empty_gds_is_refused(tmp_path):
    ly = db.Layout()
    ly.create_cell('t')
    p = str(tmp_path / 'empty.gds')
    ly.write(p)
    with pytest.raises(rulecheck.GdsError):
        rulecheck.check(p)
    assert run(p).returncode == 2
    open(tmp_path / 'zero.gds', 'wb').close()
    assert run(str(tmp_path / 'zero.gds')).returncode == 2
