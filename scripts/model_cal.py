"""The start-up calibration on the Verilog-A model over many raw offsets (make model-cal).

Usage: python3 scripts/model_cal.py PARAMS OUT [--n 301] [--sigma-mv 0.514] [--limit-mv 0.5]

PARAMS is the .model card that the model bench wrote at a corner (mitrimbuffer.params). The raw
offset vos_raw is set to N values evenly spread over +-5 sigma (sigma: the offset's spread before
trim, S mV; by default 0.514 mV, vos_raw's sigma that the mismatch bench measured over 30 seeds at
tt, schematic, in the CI run of 2cea1a1, so the span is +-2.57 mV); for each, ngspice runs the
search as rtl/sar_cal.sv makes it on the analog level's lines: parked and calibrating, code 64
first, then for each bit 6..0 the bit is set, the comparator's output read at the operating point,
and the bit cleared where cmp is low (the code is not too low). Then calibration and park end and
the residual offset VOUT - VIN is read at the operating point, 60 kOhm ADC load in place. OUT
records every offset, its code and residual, the residual's distribution, and each failure
(|residual| above the limit, or a code at either end).
Exits non-zero when ngspice fails or a figure is missing; failures of the calibration are recorded.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

DECK = """model-cal: the calibration on the model, one raw offset after another
vdd vdda 0 3.3
vcc vcore 0 1.2
vin vin 0 1.2
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal_n 0 0
vpark park_n 0 0
vck cmp_ck 0 0
ndut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mtb
radc vout 0 60k
{card}
.control
pre_osdi {osdi}
let offs = vector({n})
let i = 0
while i < {n}
  let offs[i] = {lo} + i*{step}
  let i = i + 1
end
let i = 0
while i < {n}
  let vr = offs[i]
  altermod mtb vos_raw = $&vr
* parked and calibrating, code 64: t6 is the top bit inverted
  alter vcal dc = 0
  alter vpark dc = 0
  alter vt6 dc = 0
  alter vt5 dc = 0
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  let code = 64
  let k = 6
  while k >= 0
    let w = 2^k
    if k < 6
      let code = code + w
      let lv = 1.2
      alter vt$&k dc = $&lv
    end
    op
    if v(cmp) < 0.6
      let code = code - w
      let lv = 0
      if k = 6
        let lv = 1.2
      end
      alter vt$&k dc = $&lv
    end
    let k = k - 1
  end
  alter vcal dc = 1.2
  alter vpark dc = 1.2
  op
  let res = (v(vout) - v(vin))*1e3
  let vrm = vr*1e3
  echo "cal: $&vrm $&code $&res"
  let i = i + 1
end
.endc
.end
"""
LINE = re.compile(r'^cal: (\S+) (\S+) (\S+)\s*$')
# vos_raw's sigma: mismatch bench, 30 seeds at tt, schematic, CI run of 2cea1a1
SIGMA_MV = 0.514


def offsets(n, sigma_mv):
    """N raw offsets (mV) evenly over +-5 sigma, both ends included."""
    if n < 2 or not sigma_mv > 0:
        raise ValueError('need n >= 2 and sigma > 0')
    lo = -5.0 * sigma_mv
    return lo, 10.0 * sigma_mv / (n - 1)


def read(text, n):
    """[(vos_raw_mv, code, residual_mv)] from ngspice's output; exactly n lines, or an error."""
    rows = []
    for line in text.split('\n'):
        m = LINE.match(line.strip())
        if m:
            rows.append((float(m.group(1)), int(round(float(m.group(2)))), float(m.group(3))))
    if len(rows) != n:
        raise ValueError('ngspice printed %d of %d calibrations' % (len(rows), n))
    return rows


def summary(rows, limit_mv):
    """Lines of the residual's distribution and the failures."""
    res = sorted(r[2] for r in rows)
    n = len(res)
    mean = sum(res) / n
    sd = (sum((x - mean) ** 2 for x in res) / (n - 1)) ** 0.5 if n > 1 else 0.0
    fails = [r for r in rows if abs(r[2]) > limit_mv or r[1] in (0, 127)]
    edges = [-limit_mv + k * limit_mv / 5 for k in range(11)]
    hist = []
    for a, b in zip(edges[:-1], edges[1:]):
        hist.append('#   %+.2f .. %+.2f mV: %d' % (a, b, sum(1 for x in res if a <= x < b)))
    out = ['# residual: min %.4f, mean %.4f, max %.4f, sigma %.4f mV over %d raw offsets'
           % (res[0], mean, res[-1], sd, n),
           '# failures (|residual| > %g mV, or the code at 0 or 127): %d' % (limit_mv, len(fails))]
    out += ['#   fail: vos_raw %.4f mV, code %d, residual %.4f mV' % f for f in fails]
    out += ['# histogram of the residual inside the limit:'] + hist
    out.append('# outside: %d' % sum(1 for x in res if not -limit_mv <= x < limit_mv))
    return out, fails


def calibrate(card, osdi, n, sigma_mv, where):
    """Run the search over n raw offsets with the .model card in folder where: the rows of read()."""
    lo, step = offsets(n, sigma_mv)
    deck = os.path.join(where, 'model_cal.sp')
    with open(deck, 'w') as f:
        f.write(DECK.format(card=card, osdi=os.path.abspath(osdi), n=n, lo='%.9g' % (lo * 1e-3),
                            step='%.9g' % (step * 1e-3)))
    r = subprocess.run(['ngspice', '-b', deck], capture_output=True, text=True, cwd=where)
    with open(os.path.join(where, 'model_cal.log'), 'w') as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r'^Error', r.stdout + r.stderr, re.M):
        raise ValueError('ngspice failed in %s:\n%s' % (deck, (r.stdout + r.stderr)[-2000:]))
    return read(r.stdout, n)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('params')
    ap.add_argument('out')
    ap.add_argument('--n', type=int, default=301)
    ap.add_argument('--sigma-mv', type=float, default=SIGMA_MV)
    ap.add_argument('--limit-mv', type=float, default=0.5)
    ap.add_argument('--osdi', default='build/model/mitrimbuffer.osdi')
    a = ap.parse_args(argv)
    card = '\n'.join(l for l in open(a.params).read().split('\n') if l.startswith('.model'))
    if not card.startswith('.model mtb '):
        sys.stderr.write('model_cal.py: no .model mtb card in %s\n' % a.params)
        return 1
    lo, _ = offsets(a.n, a.sigma_mv)
    try:
        with tempfile.TemporaryDirectory() as tmp:
            rows = calibrate(card, a.osdi, a.n, a.sigma_mv, tmp)
    except ValueError as e:
        sys.stderr.write('model_cal.py: %s\n' % e)
        return 1
    lines, fails = summary(rows, a.limit_mv)
    with open(a.out, 'a') as f:
        f.write('# parameters: %s\n' % card)
        f.write('# %d raw offsets from %.4f to %.4f mV: +-5 sigma of vos_raw, sigma %.4g mV%s\n'
                % (a.n, lo, -lo, a.sigma_mv, ' (the mismatch bench, 30 seeds at tt, schematic, CI run '
                   'of 2cea1a1)' if a.sigma_mv == SIGMA_MV else ''))
        f.write('\n'.join(lines) + '\n')
        f.write('# vos_raw_mv code residual_mv\n')
        f.write(''.join('%.4f %d %.4f\n' % row for row in rows))
    print('\n'.join(lines[:2]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
