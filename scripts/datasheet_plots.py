#!/usr/bin/env python3
"""The datasheet's plots: doc/plots/{startup,loop,trim,step}.png from the benches' own runs.

Each bench writes its main curve into its run folder after printing its figures (ngspice wrdata):
startup.dat, loop.dat, trim.dat and step.dat. This script reads them from a sign-off output folder
(signoff run or signoff sim --out: FOLDER/spec/BENCH/RUN/), takes the typical corner's nominal runs
(startup with the 1 ms ramp if there, loop at 1 nF and 10 nF, trim, step) and draws one small PNG
each, with a caption naming the runs. A missing or garbled file stops it with a message: no plot is
drawn from it.

Usage: build/venv/bin/python scripts/datasheet_plots.py [--out doc/plots] FOLDER [FOLDER ...]
       (make datasheet-plots RUN=build/signoff/mitrimbuffer)
"""
import argparse
import math
import os
import sys
import textwrap

CORNER = "tt"
SCRIPT = "scripts/datasheet_plots.py"

# bench: (data file, its columns, fewest rows); the first column is the scale and rises
DATA = {
    "startup": ("startup.dat", ["time", "vdda", "vin", "vout", "done"], 50),
    "loop": ("loop.dat", ["frequency", "gain_db", "phase_deg"], 20),
    "trim": ("trim.dat", ["code", "vos_mv"], 128),
    "step": ("step.dat", ["time", "vout", "vin"], 50),
}


class DataError(Exception):
    """A run or a curve that cannot make a plot."""


# ---------------------------------------------------------------- runs
def parse_run(name):
    """'tt_cload_1n' -> ('tt', {'cload': '1n'}); a sample's run holds 'sample'. None if not corner + pairs."""
    words = name.split("_")
    rest = words[1:]
    if not words[0] or len(rest) % 2:
        return None
    params = {}
    for key, value in zip(rest[0::2], rest[1::2]):
        if not key or not value or key in params:
            return None
        params[key] = value
    return words[0], params


def candidates(folders, bench):
    """[(path, name)] of every run of a bench, over the folders."""
    found = []
    for folder in folders:
        where = os.path.join(folder, "spec", bench)
        if os.path.isdir(where):
            found += [(os.path.join(where, n), n) for n in os.listdir(where)
                      if os.path.isdir(os.path.join(where, n))]
    return found


def select(runs, bench, prefer):
    """The path of the one nominal typical-corner run among runs [(path, name)] whose parameters are
    exactly the first of prefer (dictionaries, best first) that any run holds."""
    nominal = []
    for path, name in runs:
        run = parse_run(name)
        if run is not None and run[0] == CORNER and "sample" not in run[1]:
            nominal.append((path, name, run[1]))
    for wanted in prefer:
        hits = sorted(r[0] for r in nominal if r[2] == wanted)
        if len(hits) > 1:
            raise DataError("%s: %d runs at %s %s: %s; give one folder a bench"
                            % (bench, len(hits), CORNER, _at(wanted), ", ".join(hits)))
        if hits:
            return hits[0]
    seen = ", ".join(sorted(r[1] for r in nominal)) or "none"
    raise DataError("%s: no nominal %s run at %s (nominal %s runs found: %s)"
                    % (bench, CORNER, " or ".join(_at(w) for w in prefer), CORNER, seen))


def pick(folders, bench, prefer):
    runs = candidates(folders, bench)
    if not runs:
        raise DataError("%s: no runs under %s" % (bench, " ".join(os.path.join(f, "spec", bench)
                                                                 for f in folders)))
    path = select(runs, bench, prefer)
    check_corner(path)
    return path


def _at(params):
    return ",".join("%s=%s" % kv for kv in sorted(params.items())) or "the deck's own parameters"


def check_corner(path):
    """The run's deck, where signoff left it, must say it ran at the typical corner."""
    deck = os.path.join(path, "run.sp")
    if os.path.isfile(deck):
        with open(deck) as f:
            head = f.readline()
        if not head.startswith("* run at %s," % CORNER):
            raise DataError("%s: its deck says %r, not the %s corner" % (deck, head.strip(), CORNER))


def corner_words(path):
    """'tt, 3.3 V, 27 C' from the run's deck, or the corner's name alone."""
    deck = os.path.join(path, "run.sp")
    if os.path.isfile(deck):
        with open(deck) as f:
            head = f.readline().strip()
        if head.startswith("* run at "):
            return head[len("* run at "):]
    return CORNER


def netlist_words(path):
    """'ota extracted, the other blocks from schematics' from the cells that signoff gave the run
    ('* NAME, extracted by ...' heads a drawn block), 'schematics' if none was drawn, '' unknown."""
    cells = os.path.join(path, "cells.spice")
    if not os.path.isfile(cells):
        return ""
    with open(cells) as f:
        drawn = sorted({line[2:].split(",")[0] for line in f
                        if line.startswith("* ") and ", extracted" in line})
    if not drawn:
        return "schematics"
    return "%s extracted, the other blocks from schematics" % " and ".join(drawn)


def pick_all(folders):
    """{bench: [run folders]}: startup (1 ms ramp if there), loop at 1 nF and 10 nF, trim, step."""
    return {
        "startup": [pick(folders, "startup", [{"tramp": "1m"}, {}, {"tramp": "100u"}])],
        "loop": [pick(folders, "loop", [{"cload": "1n"}]), pick(folders, "loop", [{"cload": "10n"}])],
        "trim": [pick(folders, "trim", [{}])],
        "step": [pick(folders, "step", [{}])],
    }


# ---------------------------------------------------------------- curves
def read_curve(path, columns, min_rows):
    """{column: [values]} from an ngspice wrdata file with one scale and a header of names."""
    if not os.path.isfile(path):
        raise DataError("%s: missing (the bench writes it at the end of a finished run)" % path)
    with open(path) as f:
        lines = [line.split() for line in f if line.strip()]
    if not lines:
        raise DataError("%s: empty" % path)
    if lines[0] != columns:
        raise DataError("%s: header %s, expected %s" % (path, " ".join(lines[0]), " ".join(columns)))
    data = {c: [] for c in columns}
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise DataError("%s: line %d has %d values, expected %d" % (path, n, len(words), len(columns)))
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise DataError("%s: line %d is not numbers: %s" % (path, n, " ".join(words)))
        if not all(math.isfinite(v) for v in values):
            raise DataError("%s: line %d holds a value that is not finite" % (path, n))
        for c, v in zip(columns, values):
            data[c].append(v)
    rows = len(data[columns[0]])
    if rows < min_rows:
        raise DataError("%s: %d rows, at least %d expected" % (path, rows, min_rows))
    scale = data[columns[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise DataError("%s: its %s column does not rise" % (path, columns[0]))
    return data


def load(bench, run):
    name, columns, min_rows = DATA[bench]
    return read_curve(os.path.join(run, name), columns, min_rows)


# ---------------------------------------------------------------- figures read from the curves
def crossover(freq, gain_db, phase_deg):
    """(f, phase margin in deg) where the loop gain first falls through 0 dB, interpolated in log f."""
    for i in range(1, len(freq)):
        g0, g1 = gain_db[i - 1], gain_db[i]
        if g0 > 0 >= g1:
            a = g0 / (g0 - g1)
            f = math.exp(math.log(freq[i - 1]) + a * (math.log(freq[i]) - math.log(freq[i - 1])))
            ph = phase_deg[i - 1] + a * (phase_deg[i] - phase_deg[i - 1])
            return f, 180.0 + ph
    raise DataError("the loop gain never falls through 0 dB")


def trim_steps(vos_mv):
    """Changes of offset between adjacent codes, in mV."""
    return [b - a for a, b in zip(vos_mv, vos_mv[1:])]


def step_edges(time, vin):
    """(t_rise, t_fall): VIN's first rise through the middle of the 0.2 V step, then its fall,
    interpolated between samples."""
    mid = vin[0] + 0.1
    edges = []
    for k in range(1, len(time)):
        a, b = vin[k - 1] - mid, vin[k] - mid
        if (not edges and a <= 0 < b) or (edges and a >= 0 > b):
            edges.append(time[k - 1] + a / (a - b) * (time[k] - time[k - 1]))
            if len(edges) == 2:
                return tuple(edges)
    raise DataError("VIN does not rise by 0.2 V and fall back")


def settle_time(time, err, start, stop, band=1e-3):
    """Time from start until |err| comes inside band for good, in [start, stop), interpolated
    between the last sample outside and the next; None if it ends outside."""
    inside = [(t, abs(e)) for t, e in zip(time, err) if start <= t < stop]
    if not inside or inside[-1][1] > band:
        return None
    last = None
    for k, (t, e) in enumerate(inside):
        if e > band:
            last = k
    if last is None:
        return 0.0
    (t0, e0), (t1, e1) = inside[last], inside[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - start


# ---------------------------------------------------------------- plots
def caption(fig, runs):
    """The caption line: corner, source run folders, and the script that drew it."""
    where = [os.path.normpath(r) for r in runs]
    if len(where) > 1 and len({os.path.dirname(w) for w in where}) == 1:
        text = "%s/{%s}" % (os.path.dirname(where[0]), ",".join(os.path.basename(w) for w in where))
    else:
        text = ", ".join(where)
    netlist = netlist_words(runs[0])
    line = "%s%s; run %s. Generated by %s." % (corner_words(runs[0]), "; " + netlist if netlist else "",
                                               text, SCRIPT)
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(line, 125)), fontsize=6.5, color="0.3")


def plot_startup(plt, curves, runs, out):
    d = curves[0]
    t = [x * 1e3 for x in d["time"]]
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    top.plot(t, d["vdda"], color="0.6", lw=1, label="VDDA")
    top.plot(t, d["vin"], color="C0", lw=1, ls="--", label="VIN")
    top.plot(t, d["vout"], color="C1", lw=1.2, label="VOUT")
    top.plot(t, d["done"], color="C2", lw=1, label="DONE")
    top.set_ylabel("V")
    ramp = next(x for x, v in zip(t, d["vdda"]) if v >= 0.999 * max(d["vdda"]))
    top.set_title("Start-up and calibration, VDDA ramped in %.2g ms, 10 nF, typical corner" % ramp,
                  fontsize=10)
    top.legend(loc="center right", fontsize=7)
    err = [(o - i) * 1e3 for o, i in zip(d["vout"], d["vin"])]
    low.plot(t, err, color="C1", lw=1)
    low.axhspan(-1, 1, color="C2", alpha=0.12, lw=0)
    low.set_ylim(-3, 3)
    low.set_ylabel("VOUT - VIN (mV)")
    low.set_xlabel("time (ms)")
    done_at = next((x for x, v in zip(t, d["done"]) if v > 0.5 * max(d["done"])), None)
    if done_at is not None and max(d["done"]) > 0.6:
        for ax in (top, low):
            ax.axvline(done_at, color="C2", lw=0.8, ls=":")
        low.text(0.98, 0.85, "DONE at %.3f ms; |VOUT - VIN| at the end %.3f mV"
                 % (done_at, abs(err[-1])), transform=low.transAxes, ha="right", fontsize=7)
    for ax in (top, low):
        ax.grid(True, lw=0.3)
    return save(plt, fig, runs, out)


def plot_loop(plt, curves, runs, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for d, load_name, color in zip(curves, ["1 nF", "10 nF"], ["C0", "C1"]):
        f0, pm = crossover(d["frequency"], d["gain_db"], d["phase_deg"])
        label = "%s: crossover %.3g kHz, phase margin %.1f deg" % (load_name, f0 / 1e3, pm)
        gain.semilogx(d["frequency"], d["gain_db"], color=color, lw=1.2, label=label)
        phase.semilogx(d["frequency"], d["phase_deg"], color=color, lw=1.2)
        gain.plot([f0], [0], "o", color=color, ms=3)
        phase.plot([f0], [pm - 180], "o", color=color, ms=3)
    gain.axhline(0, color="0.4", lw=0.6)
    phase.axhline(-180, color="0.4", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain of the follower, ADC load, typical corner", fontsize=10)
    gain.legend(loc="lower left", fontsize=7)
    for ax in (gain, phase):
        ax.grid(True, which="both", lw=0.3)
    return save(plt, fig, runs, out)


def plot_trim(plt, curves, runs, out):
    d = curves[0]
    code, vos = d["code"], d["vos_mv"]
    steps = trim_steps(vos)
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    top.plot(code, vos, ".-", color="C0", lw=0.8, ms=2,
             label="largest step %.3f mV; %.2f mV at code 0, %.2f mV at 127"
             % (max(abs(s) for s in steps), vos[0], vos[-1]))
    top.legend(loc="best", fontsize=7)
    top.set_ylabel("VOUT - VIN (mV)")
    top.set_title("Input offset against trim code, typical corner", fontsize=10)
    low.plot([c + 0.5 for c in code[:-1]], [abs(s) for s in steps], ".", color="C1", ms=3)
    low.axhline(0.25, color="C3", lw=0.8, ls="--", label="limit 0.25 mV")
    low.set_ylim(0, max(0.3, 1.1 * max(abs(x) for x in steps)))
    low.set_ylabel("|step| (mV)")
    low.set_xlabel("trim code")
    low.legend(loc="lower right", fontsize=7)
    for ax in (top, low):
        ax.grid(True, lw=0.3)
    return save(plt, fig, runs, out)


def plot_step(plt, curves, runs, out):
    d = curves[0]
    time, vin, vout = d["time"], d["vin"], d["vout"]
    t_rise, t_fall = step_edges(time, vin)
    err = [o - i for o, i in zip(vout, vin)]
    fig, axes = plt.subplots(2, 2, figsize=(7, 4.6), sharey="row",
                             gridspec_kw={"height_ratios": [3, 2]})
    for col, (edge, end, name) in enumerate([(t_rise, t_fall, "rising"), (t_fall, time[-1], "falling")]):
        span = [(t, i, o, e) for t, i, o, e in zip(time, vin, vout, err) if edge - 20e-6 <= t <= edge + 300e-6]
        us = [(s[0] - edge) * 1e6 for s in span]
        top, low = axes[0][col], axes[1][col]
        top.plot(us, [s[1] for s in span], color="C0", lw=1, ls="--", label="VIN")
        top.plot(us, [s[2] for s in span], color="C1", lw=1.2, label="VOUT")
        low.plot(us, [s[3] * 1e3 for s in span], color="C1", lw=1)
        low.axhspan(-1, 1, color="C2", alpha=0.12, lw=0)
        low.set_ylim(-5, 5)
        ts = settle_time(time, err, edge, end)
        top.set_title("0.2 V %s step, 10 nF" % name, fontsize=10)
        low.text(0.98, 0.06, "within 1 mV after %s" % ("%.0f us" % (ts * 1e6) if ts is not None else "never"),
                 transform=low.transAxes, ha="right", fontsize=7)
        low.set_xlabel("time from VIN's edge (us)")
        for ax in (top, low):
            ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("VOUT - VIN (mV)")
    axes[0][0].legend(loc="upper right", fontsize=7)
    return save(plt, fig, runs, out)


def save(plt, fig, runs, out):
    caption(fig, runs)
    fig.tight_layout(rect=(0, 0.055, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out


PLOTS = {"startup": plot_startup, "loop": plot_loop, "trim": plot_trim, "step": plot_step}


def check(bench, d, run):
    """What a plot reads from a curve besides its columns, so that no plot stops half drawn."""
    name = os.path.join(run, DATA[bench][0])
    try:
        if bench == "loop":
            crossover(d["frequency"], d["gain_db"], d["phase_deg"])
        elif bench == "trim" and d["code"] != [float(c) for c in range(128)]:
            raise DataError("its codes are not 0 to 127")
        elif bench == "step":
            step_edges(d["time"], d["vin"])
    except DataError as e:
        raise DataError("%s: %s" % (name, e))


def read_all(folders):
    """({bench: [run folders]}, {bench: [curves]}), every curve read and checked."""
    for folder in folders:
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise DataError("%s: no spec/ folder (a signoff run or signoff sim --out folder)" % folder)
    runs = pick_all(folders)
    curves = {}
    for bench, paths in runs.items():
        curves[bench] = [load(bench, run) for run in paths]
        for d, run in zip(curves[bench], paths):
            check(bench, d, run)
    return runs, curves


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+", help="sign-off output folders (each holding spec/BENCH/RUN/)")
    ap.add_argument("--out", default="doc/plots", help="where the PNGs go (default doc/plots)")
    args = ap.parse_args(argv)
    folders = list(dict.fromkeys(os.path.normpath(f) for f in args.folders))
    try:
        runs, curves = read_all(folders)
    except DataError as e:
        sys.exit("datasheet_plots: %s" % e)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(args.out, exist_ok=True)
    for bench, draw in PLOTS.items():
        path = draw(plt, curves[bench], runs[bench], os.path.join(args.out, bench + ".png"))
        print("%s: %.0f kB, from %s" % (path, os.path.getsize(path) / 1024, ", ".join(runs[bench])))


if __name__ == "__main__":
    main()
