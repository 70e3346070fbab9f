"""Two of the kit's rules measured on a drawn GDS, with the worst case printed as figures.

Usage: python scripts/rulecheck.py build/layout/ota.gds [--top CELL]

LU.b   every part of an N+ Activ area outside an n-well lies within 20 um of a substrate tie
       (P+ Activ outside an n-well). Figure: the largest distance from N+ Activ to its nearest tie,
       found by growing the ties with an inscribed 64-gon (so the figure never reads low) and
       halving the step until it is within 0.01 um.
M1.e/f, Mn.e/f, TM2.bR
       the space beside a wide line: 0.22 um on Metal1 wider than 0.3 um, 0.24 um on Metal2-5 wider
       than 0.39 um, over a parallel run above 1 um; 0.6 um where both width and run pass 10 um;
       5 um on TopMetal2 wider than 5 um over a run above 50 um. Figure: the smallest space beside
       a wide line over such a run, a rule each layer.

Layer numbers come from the kit's layer table (sg13g2.lyp) and the rule values from the kit's
DRC rule table (sg13g2_tech_default.json), both under $PDK_ROOT. Exit status 1 on a violation,
2 when the GDS is missing, unreadable or empty.
"""
import argparse
import json
import math
import os
import re
import sys

import klayout.db as db

TECH = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech')
LYP = os.path.join(TECH, 'sg13g2.lyp')
RULES = os.path.join(TECH, 'drc', 'rule_decks', 'sg13g2_tech_default.json')


class GdsError(Exception):
    pass


def kit_layers(path=LYP):
    text = open(path).read()
    out = {}
    for name, layer, dt in re.findall(r'<name>([^<]*)</name>\s*<source>(\d+)/(\d+)', text):
        out[name] = (int(layer), int(dt))
    for need in ('Activ.drawing', 'pSD.drawing', 'nSD.block', 'NWell.drawing', 'PWell.block',
                 'Metal1.drawing', 'Metal2.drawing', 'Metal5.drawing', 'TopMetal2.drawing'):
        if need not in out:
            raise GdsError('the kit layer table %s has no %s' % (path, need))
    return out


def kit_rules(path=RULES):
    return json.load(open(path))['drc_rules']


def load(gds, top=None):
    if not os.path.isfile(gds):
        raise GdsError('%s: no such file' % gds)
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise GdsError('%s: unreadable (%s)' % (gds, e))
    if top:
        cell = ly.cell(top)
        if cell is None:
            raise GdsError('%s: no cell %s' % (gds, top))
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            raise GdsError('%s: %d top cells; name one with --top' % (gds, len(tops)))
        cell = tops[0]
    if cell.bbox().empty():
        raise GdsError('%s: cell %s is empty' % (gds, cell.name))
    return ly, cell


def region(ly, cell, lay, name):
    layer, dt = lay[name]
    li = ly.find_layer(layer, dt)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merged_semantics = True
    return r.merged()


def disc(r, n=64):
    """A polygon inscribed in the circle of radius r (dbu): growing by it never over-covers."""
    pts = [db.Point(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
           for k in range(n)]
    return db.Polygon(pts)


def latchup(ly, cell, lay, rules):
    """LU.b: worst distance from N+ Activ outside n-wells to the nearest substrate tie."""
    limit = rules['LU_b']
    activ = region(ly, cell, lay, 'Activ.drawing')
    psd = region(ly, cell, lay, 'pSD.drawing')
    nsdb = region(ly, cell, lay, 'nSD.block')
    nwell = region(ly, cell, lay, 'NWell.drawing')
    pwb = region(ly, cell, lay, 'PWell.block')
    outside = activ - nwell - pwb
    nplus = outside - psd - nsdb
    ties = outside & psd
    res = dict(rule='LU.b', limit=limit, unit='um', n_nplus=nplus.count(), n_ties=ties.count())
    if nplus.is_empty():
        res.update(worst=0.0, where=None, ok=True, note='no N+ Activ outside an n-well')
        return res
    if ties.is_empty():
        c = nplus.bbox().center()
        res.update(worst=math.inf, where=(c.x * ly.dbu, c.y * ly.dbu), ok=False, note='no substrate tie')
        return res
    dbu = ly.dbu

    def uncovered(d_um):
        grown = ties.minkowski_sum(disc(d_um / dbu)) if d_um > 0 else ties
        return nplus - grown

    lo, hi = 0.0, limit
    if not uncovered(hi).is_empty():
        hi = limit
        while not uncovered(hi).is_empty():
            lo, hi = hi, hi * 2
            if hi > 1e4:
                break
    while hi - lo > 0.01:
        mid = (lo + hi) / 2
        if uncovered(mid).is_empty():
            hi = mid
        else:
            lo = mid
    left = uncovered(lo)
    c = left.bbox().center() if not left.is_empty() else nplus.bbox().center()
    res.update(worst=round(hi, 3), where=(round(c.x * dbu, 2), round(c.y * dbu, 2)), ok=hi <= limit)
    return res


def _inward_point(edge, other, d):
    """A point just inside the metal behind `edge`, on the side away from `other`."""
    mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    ln = math.hypot(dx, dy) or 1.0
    nx, ny = -dy / ln, dx / ln
    ox, oy = (other.p1.x + other.p2.x) / 2 - mx, (other.p1.y + other.p2.y) / 2 - my
    if nx * ox + ny * oy > 0:
        nx, ny = -nx, -ny
    return db.Point(round(mx + nx * d), round(my + ny * d))


def _run(e1, e2):
    """Length over which two parallel edges face each other."""
    d = e1.d()
    ln = math.hypot(d.x, d.y)
    if ln == 0:
        return 0.0
    ux, uy = d.x / ln, d.y / ln
    a = sorted([e1.p1.x * ux + e1.p1.y * uy, e1.p2.x * ux + e1.p2.y * uy])
    b = sorted([e2.p1.x * ux + e2.p1.y * uy, e2.p2.x * ux + e2.p2.y * uy])
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def wide_space(ly, cell, lay, rules):
    """The space beside wide lines, a result per rule and layer."""
    dbu = ly.dbu
    r = rules
    plan = [('Metal1.drawing', 'M1.e', r['M1_e'], r['M1_e_w'], r['M1_e_cr']),
            ('Metal1.drawing', 'M1.f', r['M1_f'], r['M1_f_w'], r['M1_f_cr'])]
    for n in range(2, 6):
        plan += [('Metal%d.drawing' % n, 'M%d.e (Mn.e)' % n, r['Mn_e'], r['Mn_e_w'], r['Mn_e_cr']),
                 ('Metal%d.drawing' % n, 'M%d.f (Mn.f)' % n, r['Mn_f'], r['Mn_f_w'], r['Mn_f_cr'])]
    plan.append(('TopMetal2.drawing', 'TM2.bR', r['TM2_bR'], r['TM2_bR_w'], r['TM2_bR_cr']))
    out = []
    for name, rule, space, width, run in plan:
        metal = region(ly, cell, lay, name)
        res = dict(rule=rule, layer=name.split('.')[0], limit=space, width=width, run=run, unit='um')
        if metal.is_empty():
            res.update(worst=None, ok=True, note='no %s' % name.split('.')[0])
            out.append(res)
            continue
        h = round(width / 2 / dbu)
        wide = metal.sized(-h).sized(h) & metal     # the parts wider than `width`
        if wide.is_empty():
            res.update(worst=None, ok=True, note='no line wider than %g um' % width)
            out.append(res)
            continue
        look = round(2 * space / dbu)                # every space below twice the rule is examined
        pairs = metal.space_check(look, False, db.Metrics.Projection, None,
                                  round(run / dbu) + 1, None)
        worst, where, bad = None, None, 0
        probe = max(1, round(0.005 / dbu))
        for ep in pairs.each():
            e1, e2 = ep.first, ep.second
            if _run(e1, e2) * dbu <= run:
                continue
            is_wide = False
            for a, b in ((e1, e2), (e2, e1)):
                p = _inward_point(a, b, probe)
                if not wide.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty():
                    is_wide = True
            if not is_wide:
                continue
            dist = ep.distance() * dbu
            if worst is None or dist < worst:
                c = ep.bbox().center()
                worst, where = dist, (round(c.x * dbu, 3), round(c.y * dbu, 3))
            if dist < space - 1e-9:
                bad += 1
        res.update(worst=None if worst is None else round(worst, 3), where=where, violations=bad,
                   ok=bad == 0)
        if worst is None:
            res['note'] = 'no space under %g um beside a wide line' % (2 * space)
        out.append(res)
    return out


def check(gds, top=None):
    lay, rules = kit_layers(), kit_rules()
    ly, cell = load(gds, top)
    return cell.name, [latchup(ly, cell, lay, rules)] + wide_space(ly, cell, lay, rules)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('gds')
    ap.add_argument('--top')
    a = ap.parse_args(argv)
    try:
        name, results = check(a.gds, a.top)
    except GdsError as e:
        print('rulecheck: ' + str(e), file=sys.stderr)
        return 2
    failed = 0
    print('rulecheck %s (cell %s)' % (a.gds, name))
    for r in results:
        state = 'pass' if r['ok'] else 'FAIL'
        failed += not r['ok']
        if r['rule'] == 'LU.b':
            if r.get('note') and r['worst'] == 0.0:
                print('  %-14s %s: %s' % (r['rule'], state, r['note']))
            else:
                print('  %-14s %s: worst N+ Activ to substrate tie %.2f um at %s (limit %g um; %d N+ areas, %d ties)'
                      % (r['rule'], state, r['worst'], r['where'], r['limit'], r['n_nplus'], r['n_ties']))
        elif r['worst'] is None:
            print('  %-14s %s: %s' % (r['rule'], state, r['note']))
        else:
            print('  %-14s %s: smallest space beside a line wider than %g um over a run above %g um: %.3f um at %s '
                  '(limit %g um, %d below)' % (r['rule'], state, r['width'], r['run'], r['worst'], r['where'],
                                               r['limit'], r['violations']))
    print('rulecheck: %s' % ('%d rule(s) violated' % failed if failed else 'both rules hold'))
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
