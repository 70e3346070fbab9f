"""otaloop: the drawn OTA's phase margin as a follower, from benches/otaloop.sp in two ngspice runs.

Run by signoff as a command bench (cell ota), once a corner and load, in $SIGNOFF_DIR:
  1. the deck's circuit with its POWER-UP block: supplies ramped from 0 V, 1 ms to settle;
  2. the deck's circuit with the node voltages that run ended at as .nodeset, and its OPERATING
     POINT AND LOOP GAIN block: DC operating point, guard, Tian's two AC runs, phase margin.
Prints what the second run prints (pm_deg = ..., ugf_khz = ...). Exits non-zero when a run fails.
"""
import os
import re
import subprocess
import sys

DECK = 'benches/otaloop.sp'


def blocks(text):
    """The deck's circuit lines and its .control blocks, in order."""
    body = text.split('\n')[1:]
    circuit, ctrl, cur = [], [], None
    for line in body:
        low = line.strip().lower()
        if low == '.control':
            cur = []
        elif low == '.endc':
            ctrl.append(cur)
            cur = None
        elif cur is not None:
            cur.append(line)
        elif low != '.end':
            circuit.append(line)
    return circuit, ctrl


def last_voltages(raw):
    """Node voltages at the last point of an ASCII rawfile (branch currents and device-internal
    nodes left out)."""
    lines = open(raw).read().split('\n')
    nvar = int(next(l for l in lines if l.startswith('No. Variables')).split(':')[1])
    i0 = lines.index('Variables:') + 1
    names = [lines[i0 + k].split('\t')[2] for k in range(nvar)]
    data = lines[lines.index('Values:') + 1:]
    starts = [k for k, l in enumerate(data) if l.strip() and not l.startswith('\t')]
    last = data[starts[-1]:starts[-1] + nvar]
    vals = [float(last[0].split()[1])] + [float(v.strip()) for v in last[1:]]
    return {n: v for n, v in zip(names, vals) if n.startswith('v(') and '#' not in n}


def run(deck, log):
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', deck], stdout=f, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(deck) or '.')
    text = open(log).read()
    if r.returncode != 0 or re.search(r'^Error|simulation\(s\) aborted', text, re.M):
        sys.stderr.write('otaloop: ngspice failed in %s:\n%s\n' % (log, '\n'.join(
            l for l in text.split('\n') if 'rror' in l or 'trouble' in l)[:2000]))
        sys.exit(1)
    return text


def main():
    root = os.getcwd()
    out = os.environ['SIGNOFF_DIR']
    head = ['.include "%s"' % os.environ['SIGNOFF_HEADER'], '.include "%s"' % os.environ['SIGNOFF_NETLIST']]
    params = []
    if os.environ.get('SIGNOFF_CLOAD'):
        params.append('.param cload=%s' % os.environ['SIGNOFF_CLOAD'])
    text = open(os.path.join(root, DECK)).read().replace('$ROOT', root)
    title = text.split('\n')[0]
    circuit, (powerup, measure) = blocks(text)

    def deck(name, extra, ctrl):
        path = os.path.join(out, name)
        with open(path, 'w') as f:
            f.write('\n'.join([title] + head + circuit + params + extra +
                              ['.control'] + ctrl + ['.endc', '.end']) + '\n')
        return path

    raw = os.path.join(out, 'settle.raw')
    run(deck('powerup.sp', [], powerup + ['set filetype=ascii', 'write %s' % raw]),
        os.path.join(out, 'powerup.log'))
    v = last_voltages(raw)
    os.remove(raw)
    nodeset = ['.nodeset ' + ' '.join('%s=%.9g' % kv for kv in list(v.items())[k:k + 6])
               for k in range(0, len(v), 6)]
    text = run(deck('loop.sp', nodeset, measure), os.path.join(out, 'loop.log'))
    figures = [l for l in text.split('\n') if re.match(r'^(pm_deg|ugf_khz) = ', l)]
    if not figures:
        sys.stderr.write('otaloop: no figure in loop.log\n')
        sys.exit(1)
    print('\n'.join(figures))


if __name__ == '__main__':
    main()
