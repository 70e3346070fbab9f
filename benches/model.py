"""Command bench model: the Verilog-A model's parameters from block simulations, and its 0.2 V steps
beside the transistors' steps.

Usage (signoff, command bench): python3 benches/model.py

At the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, with the drawn OTA extracted), in
$SIGNOFF_DIR, one after the other:
  benches/model_trim.sp   raw offset at code 64 and the step of each trim bit (1 nF, signal path)
  benches/loop.sp         crossover and phase margin at 10 nF (whole analog level, run mode)
  benches/model_out.sp    the output stage's currents and the high-gain node n2's rates and law
  benches/iqrun.sp        VDDA current, M14's and M13's quiescent currents (probes summed over fingers)
then writes the model's parameters (mitrimbuffer.params, a .model card) and runs
benches/model_step.sp, the 0.2 V steps at 10 nF with the model beside the transistors. It prints
settle_err_pct, the larger over the falling and the rising step of
|t_model - t_transistors| / t_transistors (settling to 1 mV), each edge's error and settling times,
and the parameters. Exits non-zero when any simulation fails or prints no figure.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

FIGURE = re.compile(r'^(\w+) = (\S+)\s*$')
CLOAD = 10e-9          # the load of loop.sp (its default cload) and of the step benches
OSDI = 'build/model/mitrimbuffer.osdi'


class BenchError(Exception):
    pass


def figures(text):
    """name -> float of every 'name = number' line; a line whose number does not read is an error."""
    out = {}
    for line in text.split('\n'):
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError('figure %s is not a number: %r' % (m.group(1), m.group(2)))
    return out


def need(figs, names, deck):
    """The named figures of a deck, each a finite number; a missing one is an error."""
    miss = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if miss:
        raise BenchError('%s printed no %s' % (deck, ', '.join(miss)))
    return [figs[n] for n in names]


IA, IB = 10e-6, 50e-6   # the two currents of M13's square law in model_out (n2_10ua_v, n2_50ua_v)
OUT_FIGS = ['isrc_ua', 'isnk_ua', 'isrc2_ua', 'ibst_ua', 'qbst_pc', 'a1_per_us', 'n2lo_v', 'n2hi_v',
            'srdn_vus', 'srup_vus', 'srb_vus', 'vbst_v', 'n2_10ua_v', 'n2_50ua_v']


def parameters(trim, loop, out, iq):
    """The model's parameters (SI units) from the block figures (units as the decks print them).

    trim: vos_raw_mv, w0_mv..w6_mv; loop: ugf_khz, pm_deg at CLOAD; out (model_out): the sustained
    source and sink currents, the source current with VOUT 0.1 V lower still, the boost (ibst_ua;
    qbst_pc is printed, not a parameter), n2's rate per volt of residual (a1 = gm1 / Cm), n2's rails
    and largest rates, trimn's rate and range in the boost, n2 at 10 and 50 uA of M13; iq (iqrun):
    iq_ua, i_m14_ua, i_m13_ua.
    M13: square law through the two points, kn13 (n2 - vt13)^2; gm13 = 2 sqrt(kn13 i13q) at rest.
    Loop: the model's loop gain is (gmo + gm13 a1 / s) / (s CL) = gmo (1 + wx/s) / (s CL), with
    wx = 2 pi fx = a1 gm13 / gmo; its crossover is the loop bench's fu where
    gmo^2 + (a1 gm13 / wu)^2 = (wu CL)^2, wu = 2 pi fu; its phase margin, 90 deg - atan(fx/fu), is
    the model's own (pm_model_deg beside the loop bench's pm_deg).
    Pair: M1 off gives M14 its largest current, isrc + ibst = i14q + gmo ve.
    """
    vos_raw, *w = need(trim, ['vos_raw_mv'] + ['w%d_mv' % k for k in range(7)], 'model_trim')
    fu_khz, pm = need(loop, ['ugf_khz', 'pm_deg'], 'loop')
    (isrc, isnk, isrc2, ibst, qbst, a1, n2lo, n2hi, srdn, srup, srb, vbst, n2a,
     n2b) = need(out, OUT_FIGS, 'model_out')
    iq_ua, i14, i13 = need(iq, ['iq_ua', 'i_m14_ua', 'i_m13_ua'], 'iqrun')
    if not 0 < pm < 90:
        raise BenchError('loop: phase margin %g deg is outside the model (0-90)' % pm)
    if ibst <= 0 or qbst <= 0:
        raise BenchError('model_out: no boost above the sustained source current (%g uA, %g pC)'
                         % (ibst, qbst))
    if fu_khz <= 0 or isrc <= 0 or isnk <= 0 or iq_ua <= 0 or i14 <= 0 or i13 <= 0:
        raise BenchError('a loop or current figure is not positive: ugf %g kHz, isrc %g, isnk %g, '
                         'iq %g, i14 %g, i13 %g uA' % (fu_khz, isrc, isnk, iq_ua, i14, i13))
    if not (n2hi > n2lo and n2b > n2a and a1 > 0 and srdn > 0 and srup > 0 and srb > 0 and vbst > 0):
        raise BenchError('model_out: n2 or trimn figures out of order: rails %g, %g V, n2 at 10 and '
                         '50 uA %g, %g V, rates %g /us, %g, %g, %g V/us, range %g V'
                         % (n2lo, n2hi, n2a, n2b, a1, srdn, srup, srb, vbst))
    sk = (math.sqrt(IB) - math.sqrt(IA)) / (n2b - n2a)
    gm13 = 2 * sk * math.sqrt(i13 * 1e-6)
    wu = 2 * math.pi * fu_khz * 1e3
    hg = a1 * 1e6 * gm13 / wu
    if not hg < wu * CLOAD:
        raise BenchError('loop: the high-gain path alone (%g S) crosses above the loop bench\'s %g kHz'
                         % (hg, fu_khz))
    gmo = math.sqrt((wu * CLOAD) ** 2 - hg ** 2)
    fx = a1 * 1e6 * gm13 / gmo / (2 * math.pi)
    # output resistance: the sustained source current grows as VOUT falls further (0.1 V)
    ro = 0.1 / max((isrc2 - isrc) * 1e-6, 1e-12)
    p = {'vos_raw': vos_raw * 1e-3, 'gmo': gmo, 'fx': fx, 'isrc': isrc * 1e-6, 'isnk': isnk * 1e-6,
         'ibst': ibst * 1e-6, 've': (isrc + ibst - i14) * 1e-6 / gmo,
         'i14q': i14 * 1e-6, 'i13q': i13 * 1e-6, 'ro': ro, 'iq': iq_ua * 1e-6,
         'kn13': sk * sk, 'vt13': n2a - math.sqrt(IA) / sk, 'n2lo': n2lo, 'n2hi': n2hi,
         'srdn': srdn * 1e6, 'srup': srup * 1e6, 'srb': srb * 1e6, 'vbst': vbst}
    if p['ve'] <= 0:
        raise BenchError('model_out: the boost peak %g uA is not above M14 at rest (%g uA)'
                         % (isrc + ibst, i14))
    for k, wk in enumerate(w):
        p['w%d' % k] = wk * 1e-3
    return p


def model_card(p, name='mtb'):
    return '.model %s mitrimbuffer %s\n' % (name, ' '.join('%s=%.6g' % kv for kv in sorted(p.items())))


def settle_err_pct(t_model, t_tr):
    if not (t_tr > 0 and t_model > 0) or t_tr >= 1000 or t_model >= 1000:
        raise BenchError('a step did not settle: model %g us, transistors %g us' % (t_model, t_tr))
    return 100.0 * abs(t_model - t_tr) / t_tr


def run_deck(root, deck_path, work, header, netlist, pre=''):
    """Run one deck in its own folder under work, with the header, netlist and pre in front of its
    circuit (probes of drawn devices resolved as in benches/devices.py); its figures."""
    name = os.path.splitext(os.path.basename(deck_path))[0]
    where = os.path.join(work, name)
    os.makedirs(where, exist_ok=True)
    text = open(os.path.join(root, deck_path)).read().replace('$ROOT', root)
    title, body = text.split('\n', 1)
    body = devices.rewrite(body, devices.resolver(root, netlist, body))
    deck = os.path.join(where, name + '.sp')
    with open(deck, 'w') as f:
        f.write('\n'.join([title, '.include "%s"' % header, '.include "%s"' % netlist, pre, body]))
    log = os.path.join(where, 'run.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', deck], stdout=f, stderr=subprocess.STDOUT, cwd=where,
                           env=dict(os.environ, ROOT=root))
    out = open(log).read()
    if r.returncode != 0 or re.search(r'^Error|simulation\(s\) aborted|[Tt]imestep too small', out, re.M):
        raise BenchError('ngspice failed in %s:\n%s' % (log, '\n'.join(
            l for l in out.split('\n') if 'rror' in l or 'trouble' in l or 'too small' in l)[:2000]))
    figs = figures(out)
    if not figs:
        raise BenchError('no figure in %s' % log)
    return figs


def main():
    root = os.getcwd()
    work = os.environ['SIGNOFF_DIR']
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    try:
        r = subprocess.run(['make', '-s', OSDI], cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
        if r.returncode != 0:
            raise BenchError('make %s failed:\n%s' % (OSDI, r.stdout[-2000:]))
        trim = run_deck(root, 'benches/model_trim.sp', work, header, netlist)
        loop = run_deck(root, 'benches/loop.sp', work, header, netlist)
        out = run_deck(root, 'benches/model_out.sp', work, header, netlist)
        iq = run_deck(root, 'benches/iqrun.sp', work, header, netlist)
        p = parameters(trim, loop, out, iq)
        card = model_card(p)
        with open(os.path.join(work, 'mitrimbuffer.params'), 'w') as f:
            f.write('* model parameters at corner %s, from benches/model.py\n' % os.environ.get('SIGNOFF_CORNER', '?'))
            f.write(card)
        pre = '.control\npre_osdi %s\n.endc\n%s' % (os.path.join(root, OSDI), card)
        step = run_deck(root, 'benches/model_step.sp', work, header, netlist, pre=pre)
        t = need(step, ['t_settle_fall_us', 't_settle_rise_us', 't_settle_fall_model_us',
                        't_settle_rise_model_us'], 'model_step')
        err_fall = settle_err_pct(t[2], t[0])
        err_rise = settle_err_pct(t[3], t[1])
    except BenchError as e:
        sys.stderr.write('model.py: %s\n' % e)
        return 1
    fx_fu = p['fx'] / (loop['ugf_khz'] * 1e3)
    show = [('settle_err_pct', max(err_fall, err_rise)), ('settle_err_fall_pct', err_fall),
            ('settle_err_rise_pct', err_rise), ('t_settle_fall_us', t[0]), ('t_settle_fall_model_us', t[2]),
            ('t_settle_rise_us', t[1]), ('t_settle_rise_model_us', t[3])]
    show += [('vos_raw_mv', p['vos_raw'] * 1e3)] + [('w%d_mv' % k, p['w%d' % k] * 1e3) for k in range(7)]
    show += [('ugf_khz', loop['ugf_khz']), ('pm_deg', loop['pm_deg']),
             ('pm_model_deg', 90.0 - math.degrees(math.atan(fx_fu))), ('fx_khz', p['fx'] * 1e-3),
             ('gmo_ms', p['gmo'] * 1e3), ('ve_mv', p['ve'] * 1e3), ('a1_per_us', out['a1_per_us']),
             ('isrc_ua', p['isrc'] * 1e6), ('ibst_ua', p['ibst'] * 1e6), ('qbst_pc', out['qbst_pc']),
             ('isnk_ua', p['isnk'] * 1e6), ('ro_mohm', p['ro'] * 1e-6), ('iq_ua', p['iq'] * 1e6),
             ('i14q_ua', p['i14q'] * 1e6), ('i13q_ua', p['i13q'] * 1e6), ('vt13_v', p['vt13']),
             ('kn13_uav2', p['kn13'] * 1e6), ('n2lo_v', p['n2lo']), ('n2hi_v', p['n2hi']),
             ('srdn_vus', p['srdn'] * 1e-6), ('srup_vus', p['srup'] * 1e-6), ('srb_vus', p['srb'] * 1e-6),
             ('vbst_v', p['vbst'])]
    for k, v in show:
        print('%s = %.6g' % (k, v))
    return 0


if __name__ == '__main__':
    sys.exit(main())
