"""The logic's command bench: the calibration logic around the buffer's model, and the reset test.

Usage (signoff, command bench at the corner it gives): python3 benches/logic.py
       python3 benches/logic.py --reset-only   (the reset test alone, no corner: make logic)

1. The reset test in Icarus (tests/reset_tb.sv) on rtl/: output bits X or Z after reset.
2. The self-checking bench around the model. benches/model_trim.sp runs at the corner
   ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and gives the step of each trim bit, w0..w6. Then, for each
   raw offset of tests/cases/logic_offsets.txt, benches/logic_model.sp runs rtl/ in d_cosim
   (build/rtl/cal_logic.vvp) with the Verilog-A model (build/model/mitrimbuffer.osdi, vos_raw the
   case's, w0..w6 the measured ones) from power-up to 1.3 ms after the supply's ramp, 10 nF. Each case
   is checked three ways:
     done    DONE rises within 1.2 ms of the supply reaching 2.5 V;
     code    the final code is within one code of the one that a perfect search over w0..w6 finds
             (the code whose offset vos_raw - sum_k (b_k - b_k(64)) w_k is nearest zero);
     output  |vout - vin| at the end is 0.5 mV or less;
     end     in its place, for a case marked "end" (outside the trim range): the code is the end of
             the range on the offset's side, and the offset lies beyond that code's null.
Prints a line per case, then failures = N (failed checks of the bench and of the reset test: the
reset test's checks that found an output unknown) and reset_unknowns = N. Exits non-zero when a
simulation cannot run, stops short or prints no figure; a failed check is counted, not an error.
"""
import math
import os
import re
import subprocess
import sys

RTL = ["rtl/cal_logic.sv", "rtl/sar_cal.sv"]
TEST = "tests/reset_tb.sv"
CASES = "tests/cases/logic_offsets.txt"
TRIM_DECK = "benches/model_trim.sp"
DECK = "benches/logic_model.sp"
VVP = "build/rtl/cal_logic.vvp"
OSDI = "build/model/mitrimbuffer.osdi"

T_DONE_MAX_US = 1200.0   # DONE after the supply reaches 2.5 V (architecture: timing budget)
ERR_MAX_MV = 0.5         # |vout - vin| after calibration (specification)
CODE_TOL = 1             # the search may end one code from the perfect one
LEVEL_MARGIN = 0.2       # a trim line is a logic level within 20 % of the core rail of a rail
STEPS = ["w%d_mv" % k for k in range(7)]
CASE_FIGURES = ["t_end_us", "t_stop_us", "t_supply_us", "done_max_v", "vos_end_mv", "vcore_v"] + \
    ["t%d_v" % k for k in range(7)]

FIGURE = re.compile(r"^(\w+) =(?: (\S*))?\s*$")
LOG_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|[Tt]imestep too small|"
                       r"time reversal|interrupted due to error", re.M)


class BenchError(Exception):
    """A simulation that cannot run, stops short or prints no figure, or an input that does not read."""


# ------------------------------------------------------------------ reading

def figures(text):
    """name -> float of every 'name = number' line; a name whose number does not read is an error."""
    out = {}
    for line in text.split("\n"):
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2) or "")
            except ValueError:
                raise BenchError("figure %s is not a number: %r" % (m.group(1), m.group(2)))
    return out


def need(figs, names, what):
    """The named figures, each a finite number; a missing one is an error."""
    miss = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if miss:
        raise BenchError("%s printed no %s" % (what, ", ".join(miss)))
    return [figs[n] for n in names]


def steps(trim_figs):
    """w0..w6 in mV from the trim deck's figures. Each must be positive: a step of the wrong sign is
    a trim deck or DAC the wrong way round, and no search can be judged against it."""
    w = need(trim_figs, STEPS, "model_trim")
    bad = [STEPS[k] for k, wk in enumerate(w) if not wk > 0]
    if bad:
        raise BenchError("model_trim: steps not positive: %s" % ", ".join(
            "%s = %g" % (n, trim_figs[n]) for n in bad))
    return w


def reset_result(text):
    """(reset_unknowns, failed checks) of the reset test's output: the figure it prints, and the
    checks that found an output unknown (one UNKNOWN line each)."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed %d reset_unknowns lines, not one" % len(found))
    unknowns = int(found[0])
    failed = len(re.findall(r"^UNKNOWN \d+ at ", text, re.M))
    if (unknowns == 0) != (failed == 0):
        raise BenchError("the reset test's count (%d) and its UNKNOWN lines (%d) disagree" % (unknowns, failed))
    return unknowns, failed


# ------------------------------------------------------------------ the trim and the perfect search

def bits(code):
    if not (isinstance(code, int) and 0 <= code <= 127):
        raise ValueError("code %r is not 0..127" % (code,))
    return [(code >> k) & 1 for k in range(7)]


def correction(code, w):
    """Offset (mV) that the trim takes away at a code, against code 64:
    sum_k (b_k - b_k(64)) w_k, the model's equation."""
    b = bits(code)
    return sum((b[k] - (1 if k == 6 else 0)) * w[k] for k in range(7))


def offset(code, vos_raw, w):
    """The follower's offset (mV) at a code: vos_raw - correction."""
    return vos_raw - correction(code, w)


def perfect_code(vos_raw, w):
    """The code whose offset is nearest zero, over all 128 codes (the lower code on an exact tie)."""
    return min(range(128), key=lambda c: (abs(offset(c, vos_raw, w)), c))


def resolve_offset(token, w):
    """A case's raw offset in mV: a number of mV, or '@p' for the offset that code p nulls, p from 0
    to 127, a fraction between two codes (n + f) taken as the straight line between their nulls, so
    '@63.5' lies on the 63-64 boundary of this trim's own steps."""
    if token.startswith("@"):
        try:
            p = float(token[1:])
        except ValueError:
            raise BenchError("offset %r: '@' is not followed by a code" % token)
        if not 0 <= p <= 127:
            raise BenchError("offset %r: the code is outside 0..127" % token)
        n = min(int(math.floor(p)), 126)
        f = p - n
        return correction(n, w) + f * (correction(n + 1, w) - correction(n, w))
    try:
        v = float(token)
    except ValueError:
        raise BenchError("offset %r is neither mV nor @code" % token)
    if not math.isfinite(v):
        raise BenchError("offset %r is not finite" % token)
    return v


def parse_cases(text):
    """[(name, offset token, expect, why)] of a case file: a line per case,
    'name  offset  expect  # why', expect 'in' (inside the trim range) or 'end' (outside it)."""
    cases, names = [], set()
    for n, line in enumerate(text.split("\n"), 1):
        body, _, why = line.partition("#")
        fields = body.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BenchError("case line %d: %d fields, not 'name offset expect'" % (n, len(fields)))
        name, token, expect = fields
        if expect not in ("in", "end"):
            raise BenchError("case line %d: expect is %r, not 'in' or 'end'" % (n, expect))
        if not why.strip():
            raise BenchError("case line %d (%s) says not why it is there" % (n, name))
        if name in names:
            raise BenchError("case line %d: %s twice" % (n, name))
        if not (token.startswith("@") or re.match(r"^[-+]?[0-9.]", token)):
            raise BenchError("case line %d: offset %r is neither mV nor @code" % (n, token))
        names.add(name)
        cases.append((name, token, expect, why.strip()))
    if not cases:
        raise BenchError("no case in the case file")
    return cases


def decode_code(levels, vcore):
    """The code on the trim lines (t6 inverted) from their voltages, or None where a line is not at
    a logic level."""
    if not vcore > 0:
        raise BenchError("core rail %r V at the end" % (vcore,))
    volts = need(levels, ["t%d_v" % k for k in range(7)], "the trim lines")
    code = 0
    for k, v in enumerate(volts):
        if v > (1 - LEVEL_MARGIN) * vcore:
            b = 1
        elif v < LEVEL_MARGIN * vcore:
            b = 0
        else:
            return None
        code |= (1 - b if k == 6 else b) << k
    return code


def check_case(expect, vos_raw, w, res):
    """The failed checks of a case (a list of names among done, code, output, end) and the words for
    its line. res: t_supply_us, t_done_us (None if DONE never rose), code (None if not at logic
    levels), vos_end_mv."""
    failed, say = [], []
    best = perfect_code(vos_raw, w)
    # DONE
    if res["t_done_us"] is None:
        failed.append("done")
        say.append("DONE never rose")
    else:
        dt = res["t_done_us"] - res["t_supply_us"]
        say.append("DONE %.1f us after 2.5 V" % dt)
        if not dt <= T_DONE_MAX_US:
            failed.append("done")
    # CODE
    code = res["code"]
    if code is None:
        failed.append("code")
        say.append("code not at logic levels (perfect %d)" % best)
    else:
        say.append("code %d (perfect %d, offset there %+.3f mV)" % (code, best, offset(best, vos_raw, w)))
        if abs(code - best) > CODE_TOL:
            failed.append("code")
    # OUTPUT
    err = res["vos_end_mv"]
    if expect == "in":
        say.append("vout - vin %+.4f mV" % err)
        if not abs(err) <= ERR_MAX_MV:
            failed.append("output")
    else:
        end = 0 if vos_raw < 0 else 127
        beyond = vos_raw < correction(0, w) if end == 0 else vos_raw > correction(127, w)
        say.append("outside the range: end code %d, vout - vin %+.4f mV (not judged)" % (end, err))
        if code != end or not beyond:
            failed.append("end")
            if not beyond:
                say.append("the offset is not beyond code %d's %+.3f mV" % (end, correction(end, w)))
    return failed, "; ".join(say)


def case_result(figs):
    """The measured part of a case's run, from its figures; a run that stopped short is an error."""
    t_end, t_stop, t25, dmax, err, vc = need(figs, CASE_FIGURES[:6], "logic_model")
    if not t_end >= 0.999 * t_stop:
        raise BenchError("logic_model stopped at %g us of %g" % (t_end, t_stop))
    levels = dict(zip(CASE_FIGURES[6:], need(figs, CASE_FIGURES[6:], "logic_model")))
    t_done = None
    if dmax > vc / 2:
        t_done, = need(figs, ["t_done_us"], "logic_model")
    return {"t_supply_us": t25, "t_done_us": t_done, "code": decode_code(levels, vc), "vos_end_mv": err}


# ------------------------------------------------------------------ running

def run_deck(root, deck_path, where, header, netlist, pre=""):
    """Run a deck in its own folder with the corner's header and netlist (and pre) in front of its
    circuit; $ROOT is the project's root; the logic image is linked into the folder (ngspice lowers
    the case of a path in sim_args). Its figures; an ngspice error or no figure is an error."""
    os.makedirs(where, exist_ok=True)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    text = open(os.path.join(root, deck_path)).read()
    if VVP in text:
        link = os.path.join(where, os.path.basename(VVP))
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.join(root, VVP), link)
        text = text.replace("$ROOT/" + VVP, "./" + os.path.basename(VVP))
    title, body = text.replace("$ROOT", root).split("\n", 1)
    deck = os.path.join(where, name + ".sp")
    with open(deck, "w") as f:
        f.write("\n".join([title, '.include "%s"' % header, '.include "%s"' % netlist, pre, body]))
    log = os.path.join(where, "run.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=where,
                           env=dict(os.environ, ROOT=root))
    out = open(log).read()
    bad = [l.strip() for l in out.split("\n") if LOG_ERROR.search(l)]
    if r.returncode != 0 or bad:
        raise BenchError("ngspice failed in %s (exit %d): %s" % (log, r.returncode, "; ".join(bad[:3])))
    figs = figures(out)
    if not figs:
        raise BenchError("no figure in %s" % log)
    return figs


def reset_test(work):
    image = os.path.join(work, "reset_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb", TEST] + RTL,
                           capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError("the reset test did not compile")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    # its own figure line is left out here: main prints reset_unknowns once
    sys.stdout.write("".join(l + "\n" for l in run.stdout.split("\n") if l and not l.startswith("reset_unknowns")))
    sys.stdout.write(run.stderr)
    if run.returncode != 0:
        raise BenchError("the reset test did not finish")
    return reset_result(run.stdout)


def model_card(vos_raw_mv, w):
    """The model's card: the case's raw offset and the measured steps (V); the rest the model's own."""
    p = ["vos_raw=%.9g" % (vos_raw_mv * 1e-3)] + ["w%d=%.9g" % (k, wk * 1e-3) for k, wk in enumerate(w)]
    return ".model mtb mitrimbuffer " + " ".join(p) + "\n"


def main(argv):
    root = os.getcwd()
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if argv == ["--reset-only"]:
            unknowns, _ = reset_test(work)
            print("reset_unknowns = %d" % unknowns)
            return 0
        if argv:
            raise BenchError("unknown arguments: %s" % " ".join(argv))
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set (run it through signoff sim)")
        unknowns, reset_failed = reset_test(work)
        cases = parse_cases(open(os.path.join(root, CASES)).read())
        r = subprocess.run(["make", "-s", VVP, OSDI], cwd=root, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        if r.returncode != 0:
            raise BenchError("make %s %s failed:\n%s" % (VVP, OSDI, r.stdout[-2000:]))
        w = steps(run_deck(root, TRIM_DECK, os.path.join(work, "model_trim"), header, netlist))
        print("trim steps at %s (benches/model_trim.sp), mV: %s" % (
            os.environ.get("SIGNOFF_CORNER", "?"), " ".join("w%d %.4f" % (k, wk) for k, wk in enumerate(w))))
        pre = ".control\npre_osdi %s\n.endc\n" % os.path.join(root, OSDI)
        failed, broken = reset_failed, []
        for name, token, expect, why in cases:
            vos_raw = resolve_offset(token, w)
            try:
                figs = run_deck(root, DECK, os.path.join(work, "case_" + name), header, netlist,
                                pre=pre + model_card(vos_raw, w))
                res = case_result(figs)
            except BenchError as e:
                broken.append(name)
                print("case %s: vos_raw %s = %+.4f mV: did not run: %s" % (name, token, vos_raw, e))
                continue
            bad, say = check_case(expect, vos_raw, w, res)
            failed += len(bad)
            print("case %s: vos_raw %s = %+.4f mV (%s): %s: %s" % (
                name, token, vos_raw, expect, say, "ok" if not bad else "FAILED " + ", ".join(bad)))
        if broken:
            raise BenchError("%d of %d cases did not run: %s" % (len(broken), len(cases), ", ".join(broken)))
    except BenchError as e:
        sys.stderr.write("logic.py: %s\n" % e)
        return 1
    print("failures = %d" % failed)
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
