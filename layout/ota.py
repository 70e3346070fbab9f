"""OTA core layout: the kit's PCells placed in rows, joined by straight wires.

Usage: build/venv/bin/python layout/ota.py build/layout/ota.gds   (make layout: klayout from PyPI)

Floorplan, bottom to top: bands of devices, NMOS below, then PMOS on vdda, then the input pair in
its own n-well; the compensation capacitors lie over the devices (see cap_site). A band is one row of devices with, from the bottom: a tie bar (ptap1 under NMOS, ntap1 in
the band's n-well), a channel of Metal2 tracks for the sources and drains, the devices (fingers
vertical, bottoms aligned), a poly strap with one contact a gate group, a channel of Metal2 tracks
for the gates. Sources and drains drop on Metal1 to their track, gates rise on Metal1 to theirs;
one Metal3 spine a net joins its tracks across bands, its tie bars and its capacitor plate. Each
stub ends at its own track and each spine has its own column, so no wire crosses another of the
same layer. Ports are labelled on their spines, at the cell's upper edge, in the top cell.
"""
import os
import re
import sys

PDK = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2'
KL = PDK + '/libs.tech/klayout'
sys.path += [KL + '/python', KL + '/python/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402

# ---------------------------------------------------------------- devices (from circuits/ota.spice)
# name, type, w (um, all fingers), l (um), ng, d g s b
DEVICES = """
mp0    p  12   8    1   ibias ibias vdda vdda
mt     p  72   8    6   cs ibf vdda vdda
mpd    p  12   8    1   nr ibf vdda vdda
mpc    p  6    8    1   vcn ibf vdda vdda
mrf1   p  0.3  10   1   ibias vss rf1 vdda
mrf2   p  0.3  10   1   rf1 vss rf2 vdda
mrf3   p  0.3  10   1   rf2 vss rf3 vdda
mrf4   p  0.3  10   1   rf3 vss ibf vdda
mcfa   p  100  10   10  vdda ibf vdda vdda
mcfb   p  100  10   10  vdda ibf vdda vdda
mrfs   p  1    0.5  1   ibias parkb ibf vdda
mn0c   n  8    1    1   nr vcn nr2 vss
mn0a   n  4    10   2   nr2 nr nr3 vss
mn0b   n  4    10   2   nr3 nr vss vss
mcn    n  1    10   1   vcn vcn cn1 vss
mcn2   n  1    10   1   cn1 vcn vss vss
m11r   p  2.5  1    1   rs rs vdda vdda
m8r    p  1.8  1    1   vbp vbp rs vdda
msb1   n  1    10   1   vbp nr sb1 vss
msb2   n  1    10   1   sb1 nr vss vss
m1     p  100  2    10  trimp inp cs cs
m2     p  100  2    10  trimn inn cs cs
m3a    n  14   10   7   trimp nr s3 vss
m3b    n  14   10   7   s3 nr vss vss
m4a    n  14   10   7   trimn nr s4 vss
m4b    n  14   10   7   s4 nr vss vss
m5     n  4    1    1   ng vcn trimp vss
m6     n  4    1    1   n1 vcn trimn vss
m7     p  4    1    1   ng vbp x7 vdda
m8     p  4    1    1   n1 vbp x8 vdda
m9     p  1    2    1   x7 ng vdda vdda
m10    p  1    2    1   x8 ng vdda vdda
m11    p  20   1    2   n2 x8 vdda vdda
m12    n  2    2    1   n2 n1 vss vss
swm    n  2    0.5  1   cm parkb trimn vss
m13    n  2    4    2   out g13 vss vss
m14    p  70   2    70  out g14 vdda vdda
sw13n  n  2    0.5  1   n2 parkb g13 vss
sw13p  p  2    0.5  1   n2 park g13 vdda
pd13   n  1    0.5  1   g13 park vss vss
sw14   p  2    0.5  1   ng park g14 vdda
pu14   p  1    0.5  1   g14 parkb vdda vdda
m14r   p  1    2    1   vref_cal ng vdda vdda
mld1   n  1.7  10   1   vref_cal nr ld1 vss
mld2   n  1.7  10   1   ld1 nr ld2 vss
mld3   n  1.7  10   1   ld2 nr vss vss
m13r1   n  1    10   1   vref_cal vref_cal q1 vss
m13r2   n  1    10   1   q1 vref_cal q2 vss
m13r3   n  1    10   1   q2 vref_cal q3 vss
m13r4   n  1    10   1   q3 vref_cal q4 vss
m13r5   n  1    10   1   q4 vref_cal q5 vss
m13r6   n  1    10   1   q5 vref_cal q6 vss
m13r7   n  1    10   1   q6 vref_cal q7 vss
m13r8   n  1    10   1   q7 vref_cal q8 vss
m13r9   n  1    10   1   q8 vref_cal q9 vss
m13r10  n  1    10   1   q9 vref_cal q10 vss
m13r11  n  1    10   1   q10 vref_cal q11 vss
m13r12  n  1    10   1   q11 vref_cal q12 vss
m13r13  n  1    10   1   q12 vref_cal q13 vss
m13r14  n  1    10   1   q13 vref_cal vss vss
"""
# name, w, l (um), top plate, bottom plate. Cm is two halves: the kit allows 5625 um^2 a MIM (MIM.g).
CAPS = """
cc   26  26   out trimp
cm1  43.1  116  n2  cm
cm2  43.1  116  n2  cm
"""
PORTS = 'vdda vss inp inn out trimp trimn park parkb n2 vref_cal ibias'.split()

# ---------------------------------------------------------------- floorplan
# Bands from the bottom. A band item is a device name, ('chain', names) for devices in series
# that share their diffusion, or ('row', finger width, l, fingers, strips) for one diffusion whose
# fingers are (device, gate) and whose strips are nets, left to right.
K14 = 'm14'                      # the mirror's output device, in units of m9
MIRROR_ROWS = 4                  # the matched array of m9, m10, m14's units and m14r
PAIR_ROWS = 2                    # m1-m2, cross-coupled rows of two-finger units


def pair_rows():
    """m1 (A) and m2 (B) in two-finger units (source, gate, drain, gate, source), A B A B A over
    B A B A B: both centroids at the middle of the array. A dummy finger, shorted to cs, ends
    each row."""
    a, b = dev('m1'), dev('m2')
    units = a['ng'] // 2
    assert a['ng'] == b['ng'] and a['ng'] % 2 == 0 and (2 * units) % PAIR_ROWS == 0
    per_row = 2 * units // PAIR_ROWS
    rows = []
    for r in range(PAIR_ROWS):
        fingers, strips = [('dummy', 'cs')], ['cs', 'cs']
        for u in range(per_row):
            d = a if (u + r) % 2 == 0 else b
            fingers += [(d['name'], d['g'])] * 2
            strips += [d['d'], 'cs']
        fingers.append(('dummy', 'cs'))
        strips.append('cs')
        rows.append(('row', a['w'] / a['ng'], a['l'], fingers, strips))
    return rows


def chain_strips(names):
    """The strips of fingers in one diffusion, left to right: each finger joins the strip it shares
    with the finger before to its other terminal. Raises if the order cannot share its strips."""
    def walk(first):
        strips = [first]
        for n in names:
            d = dev(n)
            if strips[-1] == d['d']:
                strips.append(d['s'])
            elif strips[-1] == d['s']:
                strips.append(d['d'])
            else:
                return None
        return strips
    d0 = dev(names[0])
    for first in (d0['d'], d0['s']):
        strips = walk(first)
        if strips:
            return strips
    raise ValueError('fingers in this order share no strips: %s' % ' '.join(names))


def dummy(kind, wf, l, net):
    """One finger on its own diffusion at a row end, gate, source and drain on net (LVS drops it)."""
    return ('dummy', kind, wf, l, net)


def sink_rows():
    """The sinks m3 (a3 over b3, trimp to vss) and m4 (a4 over b4, trimn to vss) and their reference
    mn0 (ra over rb), all 2u/10u fingers on nr. Rows P and Q, one diffusion each, hold two fingers
    of each sink device: a3 b3 b4 a4 a4 b4 b3 a3, and the same with 3 and 4 swapped. The seventh
    finger of each lies in the reference row, in two diffusions that meet in the middle,
    ra rb b3 a3 | a4 b4 rb ra, so that the odd fingers of a3 and a4 sit side by side at the
    array's centre and the reference's four about it. The reference row lies inside the array;
    a dummy finger on vss ends each row."""
    a3, b3, a4, b4, ra, rb = (dev(n) for n in ('m3a', 'm3b', 'm4a', 'm4b', 'mn0a', 'mn0b'))
    wf, l = a3['w'] / a3['ng'], a3['l']
    for d in (b3, a4, b4, ra, rb):
        assert (d['w'] / d['ng'], d['l']) == (wf, l), d['name']
    assert a3['ng'] == b3['ng'] == a4['ng'] == b4['ng'] and a3['ng'] % 2 == 1, 'sinks: odd, equal ng'
    assert ra['ng'] == rb['ng'] == 2, 'reference: two fingers a device'
    P = ['m3a', 'm3b', 'm4b', 'm4a', 'm4a', 'm4b', 'm3b', 'm3a']
    Q = [{'m3a': 'm4a', 'm3b': 'm4b', 'm4a': 'm3a', 'm4b': 'm3b'}[n] for n in P]
    R = [['mn0a', 'mn0b', 'm3b', 'm3a'], ['m4a', 'm4b', 'mn0b', 'mn0a']]
    full = [[P] if k % 2 == 0 else [Q] for k in range(a3['ng'] // 2)]
    rows = []
    for parts in full[:1] + [R] + full[1:]:
        items = [('row', wf, l, [(n, dev(n)['g']) for n in names], chain_strips(names)) for names in parts]
        rows.append([dummy('n', wf, l, 'vss')] + items + [dummy('n', wf, l, 'vss')])
    return rows


def tail_row():
    """The tail mt (six 12u/8u units) between the bias diode mp0 and the sink reference mpd (one
    unit each), in one diffusion with shared vdda strips; a dummy unit on vdda ends it."""
    names = ['mp0'] + ['mt'] * dev('mt')['ng'] + ['mpd']
    wf, l = dev('mp0')['w'], dev('mp0')['l']
    for n in set(names):
        assert (dev(n)['w'] / dev(n)['ng'], dev(n)['l']) == (wf, l), n
    fingers = [(n, dev(n)['g']) for n in names]
    return [dummy('p', wf, l, 'vdda'), ('row', wf, l, fingers, chain_strips(names)),
            dummy('p', wf, l, 'vdda')]


def mirror_rows():
    """m9, m10, m14r and the units of m14 as single-finger islands of one size, in MIRROR_ROWS
    rows; m9, m10 and m14r in the middle, a dummy island (shorted to vdda) at each row end."""
    m14 = dev(K14)
    unit_w, unit_l = m14['w'] / m14['ng'], m14['l']
    singles = ['m9', 'm10', 'm14r']
    for s in singles:
        d = dev(s)
        assert (d['w'], d['l'], d['ng']) == (unit_w, unit_l, 1), s
    sites = m14['ng'] + len(singles)
    cols = -(-sites // MIRROR_ROWS)
    grid = [[None] * cols for _ in range(MIRROR_ROWS)]
    centre = [(MIRROR_ROWS // 2 - 1, cols // 2 - 1), (MIRROR_ROWS // 2, cols // 2),
              (MIRROR_ROWS // 2 - 1, cols // 2), (MIRROR_ROWS // 2, cols // 2 - 1)]
    for (r, c), s in zip(centre, singles):
        grid[r][c] = s
    left = m14['ng']
    for r in range(MIRROR_ROWS):
        for c in range(cols):
            if grid[r][c] is None and left > 0:
                grid[r][c], left = K14, left - 1
    rows = []
    for r in range(MIRROR_ROWS):
        items = [('island', 'dummy')] + [('island', s or 'dummy') for s in grid[r]] + [('island', 'dummy')]
        rows.append(items)
    return rows


def floorplan():
    half = len([n for n in DEV if n.startswith('m13r')]) // 2
    return [
        dict(kind='n', items=[('chain', ['m13r%d' % i for i in range(1, half + 1)]),
                              ('chain', ['mld1', 'mld2', 'mld3'])]),
        dict(kind='n', items=[('chain', ['m13r%d' % i for i in range(half + 1, 2 * half + 1)]),
                              ('chain', ['mcn', 'mcn2'])]),
    ] + [dict(kind='n', items=r) for r in sink_rows()] + [
        dict(kind='n', items=['mn0c', 'm5', 'm6', 'm12', 'swm', 'sw13n', 'pd13', 'm13',
                              ('chain', ['msb1', 'msb2'])]),
        dict(kind='p', well='vdda', items=tail_row() + ['mpc']),
        dict(kind='p', well='vdda', items=['mcfa']),
        dict(kind='p', well='vdda', items=['mcfb']),
        dict(kind='p', well='vdda', items=['mrf1', 'mrf2', 'm11r', 'm8r', 'm7', 'm8', 'm11',
                                           'sw13p', 'sw14', 'pu14', 'mrfs', 'mrf3', 'mrf4']),
    ] + [dict(kind='p', well='vdda', items=r) for r in mirror_rows()] + [
        dict(kind='p', well='cs', items=[r]) for r in pair_rows()]


# ---------------------------------------------------------------- drawing rules used (um)
DEV_GAP = 1.0         # diffusion to diffusion between devices of a band
ISLAND_GAP = 0.6      # between islands of the mirror array
TRK_W, SUP_W = 0.26, 0.5      # Metal2 track width; vdda and vss tracks
TRK_SP = 0.30         # track to track (Mn.b 0.21, Mn.e 0.24 beside a wide track)
SPINE_W, SUP_SPINE_W = 0.26, 0.6
SPINE_SP = 0.40
STRAP_LO, STRAP_HI = 0.25, 0.61   # poly strap above the diffusion (Cnt.e: contact 0.14 from Activ)
CH_MARGIN = 0.45      # channel edge to the nearest track edge
TAP_L = 1.0           # tie bar height (NBL.a for ntap1's nBuLay)
WELL_ENC = 0.70       # n-well beyond ties and devices (NW.c1, NW.e1: 0.62 inside ThickGateOx)
WELL_SPACE = 2.2      # between n-wells of different nets (NW.b1 1.8)
TYPE_GAP = 1.6        # extra space where the band type changes (NW.d1 0.62 to N+ Activ)


def um(x):
    return '%gu' % round(x, 4)


def snap(x, g=0.005):
    return round(round(x / g) * g, 4)


# ---------------------------------------------------------------- tables
def parse_devices():
    out = {}
    for line in DEVICES.strip().splitlines():
        f = line.split()
        out[f[0]] = dict(name=f[0], type=f[1], w=float(f[2]), l=float(f[3]), ng=int(f[4]),
                         d=f[5], g=f[6], s=f[7], b=f[8])
    return out


def parse_caps():
    out = []
    for line in CAPS.strip().splitlines():
        f = line.split()
        out.append(dict(name=f[0], w=float(f[1]), l=float(f[2]), top=f[3], bot=f[4]))
    return out


DEV = parse_devices()
CAP = parse_caps()


def dev(name):
    return DEV[name]


def check_against_netlist(path):
    """The table above must say what circuits/ota.spice says (parallel halves of a capacitor
    are summed). Returns a list of differences."""
    text = open(path).read()
    body = re.search(r'^\.subckt ota\b.*?^\.ends', text, re.S | re.M).group(0)
    diffs, seen, caps = [], set(), {}
    for line in body.splitlines():
        line = line.split(';')[0].strip()
        if not line or line[0] != 'x':
            if line and line[0] in 'crlvie' and not line.startswith('.'):
                diffs.append('ideal element in the schematic: ' + line)
            continue
        f = line.split()
        name, prm = f[0][1:], dict(p.split('=') for p in f if '=' in p)
        nets = [x for x in f[1:] if '=' not in x]
        val = lambda k: float(prm[k].rstrip('u'))  # noqa: E731
        if nets[-1] == 'cap_cmim':
            caps.setdefault(tuple(nets[:2]), []).append(val('w') * val('l'))
            continue
        d = DEV.get(name)
        want = (nets[-1].split('_')[-1][0], val('w'), val('l'), int(prm.get('ng', 1)), *nets[:4])
        have = d and ('p' if d['type'] == 'p' else 'n', d['w'], d['l'], d['ng'],
                      d['d'], d['g'], d['s'], d['b'])
        if have != want:
            diffs.append('%s: netlist %s, table %s' % (name, want, have))
        seen.add(name)
    for name in set(DEV) - seen:
        diffs.append('%s: in the table, not in the netlist' % name)
    drawn = {}
    for c in CAP:
        drawn.setdefault((c['top'], c['bot']), []).append(c['w'] * c['l'])
    for k in set(caps) | set(drawn):
        if abs(sum(caps.get(k, [0])) - sum(drawn.get(k, [0]))) > 0.01:
            diffs.append('capacitor %s: netlist %s um^2, table %s um^2' % (k, caps.get(k), drawn.get(k)))
    return diffs


# ---------------------------------------------------------------- layers, from the kit's layer table
def kit_layers():
    text = open(KL + '/tech/sg13g2.lyp').read()
    out = {}
    for name, src in re.findall(r'<name>([^<]*)</name>\s*<source>(\d+/\d+)[^<]*</source>', text):
        out[name] = tuple(int(v) for v in src.split('/'))
    return out


class Layout:
    def __init__(self):
        import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev PCell library)
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = 'sg13g2'
        self.top = self.ly.create_cell('ota')
        self.lay = kit_layers()
        self.cache = {}

    def li(self, name):
        return self.ly.layer(*self.lay[name])

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.li(layer)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.li(layer)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        """One PCell variant, made static with its texts removed (their net names would otherwise
        name every well 'well' and every tie 'sub!' in the extraction). Returns (cell, geometry)."""
        key = (name, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        lib_cell = self.ly.create_cell(name, 'SG13_dev', {k: v for k, v in params.items()})
        ci = self.ly.convert_cell_to_static(lib_cell.cell_index())
        self.ly.delete_cell(lib_cell.cell_index())
        cell = self.ly.cell(ci)
        cell.name = '%s_%d' % (name, len(self.cache))
        for li in self.ly.layer_indexes():
            texts = [s for s in cell.shapes(li).each() if s.is_text()]
            for s in texts:
                cell.shapes(li).erase(s)

        def region(layer):
            return db.Region(cell.begin_shapes_rec(self.li(layer)))

        geo = dict(activ=region('Activ.drawing').bbox().to_dtype(self.ly.dbu),
                   m1=sorted((b.to_dtype(self.ly.dbu) for b in
                              (p.bbox() for p in region('Metal1.drawing').merged().each())),
                             key=lambda b: b.left),
                   poly=sorted((p.bbox().to_dtype(self.ly.dbu) for p in region('GatPoly.drawing').each()),
                               key=lambda b: b.left),
                   tm1=region('TopMetal1.drawing').bbox().to_dtype(self.ly.dbu))
        self.cache[key] = (cell, geo)
        return cell, geo

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


# ---------------------------------------------------------------- bands: devices in x
def segments_of(item):
    """Turn a band item into segments: one PCell each, with per-finger (device, gate) and
    per-strip nets, and whether it shares its first strip with the segment before it."""
    if isinstance(item, str):
        d = dev(item)
        strips = [d['s'] if i % 2 == 0 else d['d'] for i in range(d['ng'] + 1)]
        return [dict(type=d['type'], wf=d['w'] / d['ng'], l=d['l'],
                     fingers=[(item, d['g'])] * d['ng'], strips=strips, abut=False)]
    if item[0] == 'island':
        m = dev(K14)
        wf, l = m['w'] / m['ng'], m['l']
        if item[1] == 'dummy':
            return [dict(type='p', wf=wf, l=l, fingers=[('dummy', 'vdda')], strips=['vdda', 'vdda'],
                         abut=False, gap=ISLAND_GAP)]
        d = dev(item[1])
        return [dict(type='p', wf=wf, l=l, fingers=[(d['name'], d['g'])], strips=[d['s'], d['d']],
                     abut=False, gap=ISLAND_GAP)]
    if item[0] == 'dummy':
        _, kind, wf, l, net = item
        return [dict(type=kind, wf=wf, l=l, fingers=[('dummy', net)], strips=[net, net],
                     abut=False, gap=ISLAND_GAP)]
    if item[0] == 'chain':
        names = item[1]
        segs = []
        for i, n in enumerate(names):
            d = dev(n)
            assert d['ng'] == 1
            nxt = dev(names[i + 1]) if i + 1 < len(names) else None
            prv = segs[-1]['strips'][-1] if segs else None
            if prv is not None:
                a = prv
                b = d['s'] if d['d'] == a else d['d']
                assert a in (d['s'], d['d']), (n, a)
            elif nxt is not None:
                b = d['s'] if d['s'] in (nxt['s'], nxt['d']) else d['d']
                a = d['d'] if b == d['s'] else d['s']
            else:
                a, b = d['s'], d['d']
            segs.append(dict(type=d['type'], wf=d['w'], l=d['l'], fingers=[(n, d['g'])],
                             strips=[a, b], abut=bool(segs)))
        return segs
    if item[0] == 'row':
        _, wf, l, fingers, strips = item
        t = dev(next(f[0] for f in fingers if f[0] != 'dummy'))['type']
        return [dict(type=t, wf=wf, l=l, fingers=fingers, strips=strips, abut=False, gap=ISLAND_GAP)]
    raise ValueError(item)


def cap_site(bottom, bands, width, gw, l):
    """Where a capacitor group lies: x of its first MIM, y of the MIMs' lower edge, and the side of
    its top plate's island. Cm (bottom plate cm) covers the NMOS bands, the vdda bands and so the
    whole mirror array, centred; Cc (bottom plate trimp) sits right of the pair. No plate is over
    the pair."""
    if bottom == 'cm':
        under = [b for b in bands if b['kind'] == 'n' or b.get('well') == 'vdda']
        ylo, yhi = under[0]['y_tap'] - 0.4, under[-1]['y_end']
        return snap(width / 2 - gw / 2), snap((ylo + yhi) / 2 - l / 2), 'below'
    if bottom == 'trimp':
        pair = [b for b in bands if b.get('well') == 'cs']
        return snap(max(b['x1'] for b in pair) + 3.0), snap(pair[0]['y_tap']), 'above'
    raise ValueError('no site for the capacitor on ' + bottom)


def build(out_path):
    L = Layout()
    bands = floorplan()

    # x placement: every band from x = 0, then centred on the widest
    for band in bands:
        x = 0.0
        band['segs'] = []
        for item in band['items']:
            for seg in segments_of(item):
                mos = 'pmosHV' if seg['type'] == 'p' else 'nmosHV'
                ng = len(seg['fingers'])
                cell, geo = L.pcell(mos, w=um(seg['wf'] * ng), l=um(seg['l']), ng=str(ng))
                seg['cell'], seg['geo'] = cell, geo
                assert len(geo['m1']) == ng + 1 and len(geo['poly']) == ng, (mos, geo)
                if seg['abut']:
                    prev = band['segs'][-1]
                    x = prev['x'] + prev['geo']['m1'][-1].center().x - geo['m1'][0].center().x
                elif band['segs']:
                    prev = band['segs'][-1]
                    x = prev['x'] + prev['geo']['activ'].right + seg.get('gap', DEV_GAP) - geo['activ'].left
                seg['x'] = x
                band['segs'].append(seg)
        band['x0'] = band['segs'][0]['x'] + band['segs'][0]['geo']['activ'].left
        band['x1'] = band['segs'][-1]['x'] + band['segs'][-1]['geo']['activ'].right
    width = max(b['x1'] - b['x0'] for b in bands)
    for band in bands:
        shift = (width - (band['x1'] - band['x0'])) / 2 - band['x0']
        shift = snap(shift)
        for seg in band['segs']:
            seg['x'] = snap(seg['x'] + shift)
        band['x0'] += shift
        band['x1'] += shift

    # pins: source/drain strips and gate groups
    for band in bands:
        sd, gates = {}, []
        for seg in band['segs']:
            geo = seg['geo']
            for i, net in enumerate(seg['strips']):
                b = geo['m1'][i]
                xc = snap(seg['x'] + b.center().x)
                sd[(xc, net)] = dict(net=net, x=xc, w=b.width())
            i = 0
            while i < len(seg['fingers']):
                j = i
                while j + 1 < len(seg['fingers']) and seg['fingers'][j + 1][1] == seg['fingers'][i][1]:
                    j += 1
                x0 = seg['x'] + geo['poly'][i].left
                x1 = seg['x'] + geo['poly'][j].right
                gates.append(dict(net=seg['fingers'][i][1], x0=x0, x1=x1, seg=seg,
                                  fingers=range(i, j + 1), x=snap((x0 + x1) / 2)))
                i = j + 1
        band['sd'] = list(sd.values())
        band['gates'] = gates

    # a net needs a track in a channel unless that channel holds its only pin in the whole cell
    count = {}
    for band in bands:
        for p in band['sd'] + band['gates']:
            count[p['net']] = count.get(p['net'], 0) + 1
    for c in CAP:
        for n in (c['top'], c['bot']):
            count[n] = count.get(n, 0) + 1
    for band in bands:
        count[band.get('well') or 'vss'] = count.get(band.get('well') or 'vss', 0) + 1

    def order(pins):
        nets = {}
        for p in pins:
            if count[p['net']] > 1 or p['net'] in PORTS:
                nets[p['net']] = nets.get(p['net'], 0) + 1
        # the net with most pins nearest the devices
        return sorted(nets, key=lambda n: (-nets[n], n))

    def tw(net):
        return SUP_W if net in ('vdda', 'vss') else TRK_W

    # y placement
    y = 0.0
    prev = None
    for band in bands:
        kind_key = (band['kind'], band.get('well'))
        if prev is not None and prev != kind_key:
            y += WELL_SPACE if (prev[0] == 'p' and band['kind'] == 'p') else TYPE_GAP
        prev = kind_key
        band['y_tap'] = y + 0.4
        y = band['y_tap'] + TAP_L + 0.4
        sd_nets = order(band['sd'])        # nearest the devices last in y
        tracks = {}
        y += CH_MARGIN
        for n in reversed(sd_nets):
            tracks[n] = y + tw(n) / 2
            y += tw(n) + TRK_SP
        y += CH_MARGIN - TRK_SP + 0.3
        band['sd_tracks'] = tracks
        band['y_dev'] = snap(y)
        top = max(seg['geo']['activ'].top for seg in band['segs'])
        band['y_top'] = band['y_dev'] + top
        y = band['y_top'] + STRAP_HI + 0.45
        g_nets = order(band['gates'])
        gtracks = {}
        y += CH_MARGIN - 0.2
        for n in g_nets:
            gtracks[n] = y + tw(n) / 2
            y += tw(n) + TRK_SP
        y += CH_MARGIN - TRK_SP
        band['g_tracks'] = gtracks
        band['y_end'] = y
    block_top = y
    if os.environ.get('OTA_BANDS'):
        for i, b in enumerate(bands):
            print('band %d %s: x %.1f..%.1f, y %.1f..%.1f' % (i, b['kind'] + (b.get('well') or ''),
                  b['x0'], b['x1'], b['y_tap'] - 0.4, b['y_end']))

    # devices, ties, wells
    for band in bands:
        for seg in band['segs']:
            L.place(seg['cell'], seg['x'], band['y_dev'])
        tap = 'ntap1' if band['kind'] == 'p' else 'ptap1'
        tcell, tgeo = L.pcell(tap, w=um(band['x1'] - band['x0']), l=um(TAP_L))
        L.place(tcell, band['x0'] - tgeo['activ'].left, band['y_tap'])
        m1 = tgeo['m1'][0]
        band['tap'] = dict(net=band.get('well') or 'vss', x0=band['x0'] + m1.left, x1=band['x0'] + m1.right,
                           y=band['y_tap'] + m1.center().y)
    runs = []
    for band in bands:
        if band['kind'] != 'p':
            continue
        if runs and runs[-1][-1] is bands[bands.index(band) - 1] and runs[-1][-1]['well'] == band['well']:
            runs[-1].append(band)
        else:
            runs.append([band])
    for run in runs:
        x0 = min(b['x0'] for b in run) - WELL_ENC - 0.3
        x1 = max(b['x1'] for b in run) + WELL_ENC + 0.3
        L.box('NWell.drawing', x0, run[0]['y_tap'] - WELL_ENC, x1, run[-1]['y_top'] + WELL_ENC)
    for band in bands:                 # one pSD over a PMOS row: no notches between islands (pSD.b)
        if band['kind'] == 'p':
            L.box('pSD.drawing', band['x0'] - 0.18, band['y_dev'] - 0.4, band['x1'] + 0.18, band['y_top'] + 0.4)
    bx0 = min(b['x0'] for b in bands) - 1.5
    bx1 = max(b['x1'] for b in bands) + 1.5
    L.box('ThickGateOx.drawing', bx0, 0, bx1, block_top)

    # wires: gate straps and their stubs, source/drain stubs, tracks
    tracks = {}     # net -> list of (y, x0, x1, width)
    for band in bands:
        for g in band['gates']:
            seg = g['seg']
            top = band['y_dev'] + seg['geo']['activ'].top
            L.box('GatPoly.drawing', g['x0'], top + 0.18, g['x1'], top + STRAP_HI)
            cy = top + (STRAP_LO + STRAP_HI) / 2
            L.box('Cont.drawing', g['x'] - 0.08, cy - 0.08, g['x'] + 0.08, cy + 0.08)
            L.box('Metal1.drawing', g['x'] - 0.13, cy - 0.13, g['x'] + 0.13, cy + 0.13)
            if g['net'] in band['g_tracks']:
                ty = band['g_tracks'][g['net']]
                L.box('Metal1.drawing', g['x'] - 0.105, cy, g['x'] + 0.105, ty + 0.145)
                L.box('Via1.drawing', g['x'] - 0.095, ty - 0.095, g['x'] + 0.095, ty + 0.095)
                tracks.setdefault(g['net'], []).append([ty, g['x'], g['x'], tw(g['net'])])
        for p in band['sd']:
            if p['net'] not in band['sd_tracks']:
                continue
            ty = band['sd_tracks'][p['net']]
            L.box('Metal1.drawing', p['x'] - p['w'] / 2, ty, p['x'] + p['w'] / 2, band['y_dev'] + 0.1)
            L.box('Metal1.drawing', p['x'] - 0.105, ty - 0.145, p['x'] + 0.105, ty + 0.145)
            L.box('Via1.drawing', p['x'] - 0.095, ty - 0.095, p['x'] + 0.095, ty + 0.095)
            tracks.setdefault(p['net'], []).append([ty, p['x'], p['x'], tw(p['net'])])
    # merge the pins of a net on one track into one wire
    merged = {}
    for net, lst in tracks.items():
        by_y = {}
        for ty, x0, x1, w in lst:
            t = by_y.setdefault(ty, [ty, x0, x1, w])
            t[1], t[2] = min(t[1], x0), max(t[2], x1)
        merged[net] = list(by_y.values())

    # spines: nets in more than one channel, on a tie, on a capacitor, or ports
    need = {}
    for net, lst in merged.items():
        need[net] = [t[0] for t in lst]
    for band in bands:
        need.setdefault(band['tap']['net'], []).append(band['tap']['y'])
    spines = {}

    def free(x, w, ylo, yhi):
        for s in spines.values():
            if s['ylo'] - 1 < yhi and ylo < s['yhi'] + 1 and abs(s['x'] - x) < (s['w'] + w) / 2 + SPINE_SP:
                return False
        return True

    # capacitors over the block (Metal5 and TopMetal1 above its Metal1-3 wiring): the capacitors of
    # the same two nets form a group, side by side with their Metal5 plates touching
    groups = []
    for c in CAP:
        cell, _ = L.pcell('cmim', w=um(c['w']), l=um(c['l']))
        if groups and (groups[-1][0][0]['top'], groups[-1][0][0]['bot']) == (c['top'], c['bot']):
            groups[-1].append((c, cell))
        else:
            groups.append([(c, cell)])
    for grp in groups:
        c0 = grp[0][0]
        gw = sum(c['w'] for c, _ in grp) + 1.2 * (len(grp) - 1)   # MIM.b 0.6: plates touch
        x0, y0, side = cap_site(c0['bot'], bands, width, gw, c0['l'])
        xs = []
        for c, _ in grp:
            xs.append(x0)
            x0 += c['w'] + 1.2
        grp.append(dict(xs=xs, y0=y0, l=c0['l'], side=side, gx0=xs[0], gx1=xs[-1] + grp[-1][0]['w']))
    cap_range, cap_y = {}, {}
    for grp in groups:
        c0, g = grp[0][0], grp[-1]
        cap_range[c0['bot']] = (g['gx0'] + 1.5, g['gx1'] - 1.5)
        cap_range[c0['top']] = (g['xs'][0] + 3.0, g['xs'][0] + c0['w'] - 3.0)
        ys = need.get(c0['bot'], [g['y0'] + g['l'] / 2])
        cap_y[c0['bot']] = min(max(sorted(ys)[len(ys) // 2], g['y0'] + 1.5), g['y0'] + g['l'] - 1.5)
        need.setdefault(c0['bot'], []).append(cap_y[c0['bot']])
        # top plate: a Metal5 island 1.5 um beyond the bottom plate, on the side away from the block
        yi = g['y0'] - 0.6 - 1.5 - 2.1 if g['side'] == 'below' else g['y0'] + g['l'] + 0.6 + 1.5
        g['yi'] = yi
        cap_y[c0['top']] = yi + 1.05
        need.setdefault(c0['top'], []).append(yi + 1.05)
    nets = sorted(need, key=lambda n: (n not in cap_range, -len(need[n]), n))
    for net in nets:
        ys = need[net]
        if len(set(ys)) < 2 and net not in PORTS and net not in cap_range:
            continue
        ylo, yhi = min(ys), max(ys)
        if net in PORTS:
            yhi = block_top + 1.0
        w = SUP_SPINE_W if net in ('vdda', 'vss') else SPINE_W
        if net in cap_range:
            w = 1.0                      # the via stacks' pads at the capacitors
        xs = [t[1] for t in merged.get(net, [])] + [t[2] for t in merged.get(net, [])]
        want = sorted(xs)[len(xs) // 2] if xs else (bx0 + bx1) / 2
        lo, hi = cap_range.get(net, (bx0 + 1, bx1 - 1))
        want = min(max(want, lo), hi)
        for k in range(0, 4000):
            for x in (want + 0.1 * k, want - 0.1 * k):
                x = snap(x)
                if lo <= x <= hi and free(x, w, ylo, yhi):
                    break
            else:
                continue
            break
        else:
            raise RuntimeError('no column for ' + net)
        spines[net] = dict(x=x, w=w, ylo=ylo, yhi=yhi)

    for net, s in spines.items():
        L.box('Metal3.drawing', s['x'] - s['w'] / 2, s['ylo'] - 0.3, s['x'] + s['w'] / 2, s['yhi'] + 0.3)
        for t in merged.get(net, []):
            t[1], t[2] = min(t[1], s['x']), max(t[2], s['x'])
            L.box('Via2.drawing', s['x'] - 0.095, t[0] - 0.095, s['x'] + 0.095, t[0] + 0.095)
    for net, lst in merged.items():
        for ty, x0, x1, w in lst:
            grow = max(0.25, (0.8 - (x1 - x0)) / 2)     # M2.d: 0.144 um^2 at least
            L.box('Metal2.drawing', x0 - grow, ty - w / 2, x1 + grow, ty + w / 2)
    for band in bands:
        t = band['tap']
        s = spines[t['net']]
        xv = min(max(s['x'], t['x0'] + 0.3), t['x1'] - 0.3)
        L.box('Via1.drawing', xv - 0.095, t['y'] - 0.095, xv + 0.095, t['y'] + 0.095)
        L.box('Metal2.drawing', min(xv, s['x']) - 0.3, t['y'] - 0.25, max(xv, s['x']) + 0.3, t['y'] + 0.25)
        L.box('Via2.drawing', s['x'] - 0.095, t['y'] - 0.095, s['x'] + 0.095, t['y'] + 0.095)

    # capacitors: the bottom plate meets its net's spine by a via stack under the plate; the top
    # plate rises (or drops) on TopMetal1 past the plate's edge to a Metal5 island on its net's spine
    for grp in groups:
        g, members = grp[-1], grp[:-1]
        c0 = members[0][0]
        sb, st = spines[c0['bot']], spines[c0['top']]
        for (c, cell), x in zip(members, g['xs']):
            L.place(cell, x, g['y0'])
        for (c, _), x, x2 in zip(members, g['xs'], g['xs'][1:]):
            # one top plate over both (TM1.b 1.64 between the PCells' plates)
            tm1 = L.pcell('cmim', w=um(c['w']), l=um(c['l']))[1]['tm1']
            L.box('TopMetal1.drawing', x + tm1.right - 1.0, g['y0'] + tm1.bottom, x2 + tm1.left + 1.0, g['y0'] + tm1.top)
            L.box('Metal5.drawing', x + c['w'] - 1.0, g['y0'] - 0.6, x2 + 1.0, g['y0'] + c['l'] + 0.6)
        stack(L, sb['x'], cap_y[c0['bot']], 'Metal3', 'Metal5')
        yi = g['yi']
        if g['side'] == 'below':
            L.box('TopMetal1.drawing', st['x'] - 1.0, yi, st['x'] + 1.0, g['y0'] + 3.0)
        else:
            L.box('TopMetal1.drawing', st['x'] - 1.0, g['y0'] + g['l'] - 3.0, st['x'] + 1.0, yi + 2.1)
        L.box('TopMetal1.drawing', st['x'] - 1.3, yi, st['x'] + 1.3, yi + 2.1)
        L.box('Metal5.drawing', st['x'] - 1.05, yi, st['x'] + 1.05, yi + 2.1)
        for dx in (-0.42, 0.42):
            L.box('TopVia1.drawing', st['x'] + dx - 0.21, yi + 1.05 - 0.21, st['x'] + dx + 0.21, yi + 1.05 + 0.21)
        stack(L, st['x'], yi + 1.05, 'Metal3', 'Metal5')

    # ports: pin and label on the spine's upper end
    for net in PORTS:
        s = spines[net]
        L.box('Metal3.pin', s['x'] - s['w'] / 2, s['yhi'] - 0.7, s['x'] + s['w'] / 2, s['yhi'] + 0.3)
        L.label('Metal3.pin', net, s['x'], s['yhi'] - 0.2)

    os.makedirs(os.path.dirname(out_path) or '.', exist_ok=True)
    L.ly.write(out_path)
    bb = L.top.dbbox()
    print('ota: %d devices, %d capacitors, %.1f x %.1f um = %.0f um^2 -> %s'
          % (len(DEV), len(CAP), bb.width(), bb.height(), bb.width() * bb.height(), out_path))


def stack(L, x, y, lo, hi):
    """Via stack from Metal3 up to Metal5 at (x, y): 2 x 2 vias each level."""
    order = ['Metal3', 'Metal4', 'Metal5']
    vias = {'Metal3': 'Via3', 'Metal4': 'Via4'}
    i0, i1 = order.index(lo), order.index(hi)
    for m in order[i0:i1 + 1]:
        L.box(m + '.drawing', x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for m in order[i0:i1]:
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                L.box(vias[m] + '.drawing', x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/ota.gds'
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    diffs = check_against_netlist(os.path.join(root, 'circuits', 'ota.spice'))
    if diffs:
        print('layout/ota.py: the device table differs from circuits/ota.spice:', *diffs, sep='\n  ')
        sys.exit(1)
    build(out)
