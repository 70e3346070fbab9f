"""Run a plain deck as a command bench, with its probes of devices inside drawn blocks resolved.

Usage (signoff, command bench): python3 benches/devices.py benches/DECK.sp

A drawn block is simulated from its extraction, whose devices are numbered (x0, x1, ...) and split
into fingers, so a probe such as @n.xota.xm13.nsg13_hv_nmos[ids] names nothing there. This script
finds the schematic device (circuits/*.spice), takes its terminals, and replaces the probe with the
extracted devices on the same nets and model: a list in .save lines, their sum elsewhere, a finger
drawn with drain and source the other way round read alike (the kit's PSP gives such a finger the
same [ids], seen on the extracted OTA: M13's two fingers, one of them reversed). Their widths must
add up to the schematic's (within 1 %), and no other schematic device of that block may sit on the
same nets. On a schematic netlist the deck runs as written.

The deck runs once in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front of its circuit;
the figures it prints (name = number) are printed again. $ROOT is the project's root, in the deck
and, for ngspice, in the files it includes. Exits non-zero when ngspice fails, unless the bench's
operating-point guard (benches/op_guard.inc) said that it found no operating point and the deck
printed its failing values: the errors of that search are then the circuit's, not the run's.
"""
import glob
import os
import re
import subprocess
import sys

PROBE = re.compile(r'@n\.((?:[\w]+\.)*)(x\w+)\.n(sg13_\w+)\[(\w+)\]', re.I)
FIGURE = re.compile(r'^(\w+) = (\S+)\s*$')
GUARD = re.compile(r'^op_guard: no operating point held', re.M)
ERROR = re.compile(r'^Error|simulation\(s\) aborted|[Tt]imestep too small', re.M)


def subckts(text):
    """Subcircuit name -> (port list, device lines), from a SPICE text (continuations joined)."""
    text = re.sub(r'\n\+', ' ', text)
    out, cur = {}, None
    for line in text.split('\n'):
        f = line.split(';')[0].split()
        if not f:
            continue
        key = f[0].lower()
        if key == '.subckt':
            cur = f[1].lower()
            out[cur] = ([p.lower() for p in f[2:] if '=' not in p], [])
        elif key.startswith('.ends'):
            cur = None
        elif cur and key[0] == 'x':
            out[cur][1].append([x.lower() for x in f])
    return out


def mos(fields):
    """(name, d, g, s, b, model, w in um) of a kit MOS line, or None."""
    nets = [x for x in fields[1:] if '=' not in x]
    if len(nets) != 5 or not nets[4].startswith('sg13_'):
        return None
    prm = dict(p.split('=', 1) for p in fields if '=' in p)
    w = prm.get('w', '0').rstrip('u')
    return (fields[0], *nets[:4], nets[4], float(w) if w else 0.0)


def resolver(root, netlist, deck):
    """A function (instance, device name) -> list of extracted device names, or None where the
    netlist holds that block as a schematic."""
    have = subckts(open(netlist).read())
    schem = {}
    for path in sorted(glob.glob(os.path.join(root, 'circuits', '*.spice'))):
        schem.update(subckts(open(path).read()))
    cell_of = {}                       # instance name -> its cell, from the deck and the circuits
    for devs in [d for _, d in schem.values()] + [d for _, d in subckts('.subckt deck\n' + deck).values()]:
        for f in devs:
            nets = [x for x in f[1:] if '=' not in x]
            if nets and nets[-1] in schem:
                cell_of[f[0]] = nets[-1]
    cache = {}

    def resolve(inst, name):
        cell = cell_of.get(inst)
        if cell is None or cell not in have:
            raise SystemExit('devices.py: no block for the instance %s of %s' % (inst, name))
        if (cell, name) in cache:
            return cache[cell, name]
        if any(f[0] == name for f in have[cell][1]):
            cache[cell, name] = None
            return None
        lines = [mos(f) for f in schem[cell][1]]
        want = next((d for d in lines if d and d[0] == name), None)
        if want is None:
            raise SystemExit('devices.py: %s has no MOS %s' % (cell, name))
        _, d, g, s, b, model, w = want
        twins = [x[0] for x in lines if x and x[0] != name and x[5] == model and x[2] == g
                 and x[4] == b and {x[1], x[3]} == {d, s}]
        if twins:
            raise SystemExit('devices.py: %s shares its nets with %s in %s' % (name, ' '.join(twins), cell))
        found, width = [], 0.0
        for x in (mos(f) for f in have[cell][1]):
            if x and x[5] == model and x[2] == g and x[4] == b and {x[1], x[3]} == {d, s} and d != s:
                found.append(x[0])
                width += x[6]
        if not found or abs(width - w) > 0.01 * w:
            raise SystemExit('devices.py: %s of %s: %.3g um drawn on its nets, %.3g um in the schematic'
                             % (name, cell, width, w))
        cache[cell, name] = found
        return found
    return resolve


def rewrite(text, resolve):
    out = []
    for line in text.split('\n'):
        is_save = line.strip().lower().startswith('.save') or line.strip().lower().startswith('save')

        def sub(m):
            path, name, model, param = m.groups()
            found = resolve(path.rstrip('.').split('.')[-1].lower(), name.lower())
            if found is None:
                return m.group(0)
            if param.lower() != 'ids':
                raise SystemExit('devices.py: only [ids] is summed over fingers, not [%s]' % param)
            terms = ['@n.%s%s.n%s[%s]' % (path, x, model, param) for x in found]
            return ' '.join(terms) if is_save else '(' + '+'.join(terms) + ')'
        out.append(PROBE.sub(sub, line))
    return '\n'.join(out)


def main():
    root = os.getcwd()
    deck_path = sys.argv[1]
    work = os.environ['SIGNOFF_DIR']
    netlist = os.environ['SIGNOFF_NETLIST']
    text = open(os.path.join(root, deck_path)).read().replace('$ROOT', root)
    title, body = text.split('\n', 1)
    body = rewrite(body, resolver(root, netlist, body))
    deck = os.path.join(work, os.path.basename(deck_path))
    with open(deck, 'w') as f:
        f.write('\n'.join([title, '.include "%s"' % os.environ['SIGNOFF_HEADER'],
                           '.include "%s"' % netlist, body]))
    log = os.path.join(work, 'run.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', deck], stdout=f, stderr=subprocess.STDOUT, cwd=work,
                           env=dict(os.environ, ROOT=root))
    try:
        figures = judge(open(log).read(), r.returncode)
    except RunError as e:
        sys.stderr.write('devices.py: %s in %s\n' % (e, log))
        return 1
    print('\n'.join(figures))
    return 0


class RunError(Exception):
    pass


def judge(text, returncode):
    """The figure lines of a run's log. An ngspice error or a non-zero exit fails the run, except
    after the guard's line: what follows it are the failing values the bench printed."""
    guarded = GUARD.search(text)
    if returncode != 0 or (ERROR.search(text) and not guarded):
        raise RunError('ngspice failed:\n' + '\n'.join(
            l for l in text.split('\n') if 'rror' in l or 'trouble' in l or 'too small' in l)[:2000])
    figures = [l for l in text[guarded.end():].split('\n') if FIGURE.match(l)] if guarded else \
        [l for l in text.split('\n') if FIGURE.match(l)]
    if not figures:
        raise RunError('no figure')
    return figures


if __name__ == '__main__':
    sys.exit(main())
