"""Bench cmpoff: the comparator's own offset referred to the OTA's input (row cmp_referred).

Usage (signoff, command bench): python3 benches/cmpoff.py

Two decks, each run once in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in front of it:
benches/cmpgain.sp holds the parked OTA with n2 at vref_cal and prints the gain from the OTA's input
to n2 - vref_cal (gain_n2_db) and vref_cal (vref_cal_v); benches/cmpvos.sp holds the comparator with
its clock driver and shifters alone, its inputs at vref_cal (vcm), and prints the ramp's values at
the last decision low and the first decision high (vos_lo_mv, vos_hi_mv). The offset lies between
them; the larger magnitude of the two, over the gain, is vos_in_uv. Exits non-zero when ngspice fails,
a figure is missing or not a number, the servo did not hold n2 at vref_cal, or q was high before
the ramp.
"""
import math
import os
import re
import resource
import subprocess
import sys

FIGURE = re.compile(r'^(\w+) = (\S+)\s*$')
FAILED = re.compile(r'^Error|simulation\(s\) aborted|[Tt]imestep too small|stepping failed|'
                    r'Transient op started', re.M)
RESET = 'Reset re-loads circuit'
HELD_UV = 1000.0      # n2 within 1 mV of vref_cal at the gain's operating point


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures (name = number) of an ngspice log, as floats; each must be there, finite."""
    found = {}
    for line in text.split('\n'):
        m = FIGURE.match(line.strip())
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError('%s is not a number: %r' % (m.group(1), m.group(2)))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError('no figure %s' % ', '.join(missing))
    bad = [n for n in names if not math.isfinite(found[n])]
    if bad:
        raise BenchError('figure %s is not finite' % ', '.join(bad))
    return found


def final_part(text):
    """The log after the last reset: in cmpgain.sp, the operating point and the .ac that give the
    figures. The power-up and the homotopy's DC sweep before it only lead to the nodesets; a step of
    theirs that fails leaves worse nodesets, and the operating point must then still converge by
    Newton's method from them (no gmin or source stepping, no transient fallback) and hold n2 at
    vref_cal, or the run fails."""
    if RESET not in text:
        raise BenchError('no reset in the log: the deck did not reach its operating point')
    return text[text.rindex(RESET):]


def refer(lo_mv, hi_mv, gain_db):
    """The comparator's offset bound (mV) and its value at the OTA's input (uV): the larger
    magnitude of the two decision values around the threshold, over the gain."""
    bound = max(abs(lo_mv), abs(hi_mv))
    return bound, bound * 1e3 / 10 ** (gain_db / 20)


def run(root, work, deck_path, params='', final_only=False):
    """Run one deck with the sign-off header and netlist; its log's text. With final_only, only the
    part after the deck's last reset must be free of errors (see final_part)."""
    text = open(os.path.join(root, deck_path)).read().replace('$ROOT', root)
    title, body = text.split('\n', 1)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    deck = os.path.join(work, name + '.sp')
    with open(deck, 'w') as f:
        f.write('\n'.join([title, '.include "%s"' % os.environ['SIGNOFF_HEADER'],
                           '.include "%s"' % os.environ['SIGNOFF_NETLIST'], params, body]))
    log = os.path.join(work, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', deck], stdout=f, stderr=subprocess.STDOUT, cwd=work,
                           env=dict(os.environ, ROOT=root))
    out = open(log).read()
    if r.returncode != 0 or FAILED.search(final_part(out) if final_only else out):
        raise BenchError('ngspice failed in %s:\n%s' % (log, '\n'.join(
            l for l in out.split('\n') if 'rror' in l or 'trouble' in l or 'too small' in l)[:2000]))
    return out


def main():
    root = os.getcwd()
    work = os.environ['SIGNOFF_DIR']
    try:
        g = figures(run(root, work, 'benches/cmpgain.sp', final_only=True),
                    ['gain_n2_db', 'vref_cal_v', 'held_uv'])
        if g['held_uv'] > HELD_UV:
            raise BenchError('n2 is %.1f uV from vref_cal at the gain\'s operating point' % g['held_uv'])
        c = figures(run(root, work, 'benches/cmpvos.sp', '.param vcm=%.6f' % g['vref_cal_v']),
                    ['q_before_v', 'vos_lo_mv', 'vos_hi_mv'])
        if c['q_before_v'] > 1.0:
            raise BenchError('q was high at -96 mV, before the ramp')
    except BenchError as e:
        sys.stderr.write('cmpoff.py: %s\n' % e)
        return 1
    bound, vin_uv = refer(c['vos_lo_mv'], c['vos_hi_mv'], g['gain_n2_db'])
    print('gain_n2_db = %.3f' % g['gain_n2_db'])
    print('vref_cal_v = %.4f' % g['vref_cal_v'])
    print('vos_cmp_mv = %.2f' % bound)
    print('vos_in_uv = %.6g' % vin_uv)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write('cmpoff.py: ngspice took %.1f CPU s\n' % (cpu.ru_utime + cpu.ru_stime))
    return 0


if __name__ == '__main__':
    sys.exit(main())
