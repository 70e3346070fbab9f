import cmath
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots as dp  # noqa: E402


def wrdata(columns, rows):
    """Text as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join("%-15s" % c for c in columns)]
    lines += [" " + " ".join("% .8e" % v for v in row) for row in rows]
    return "\n".join(lines) + "\n"


def loop_rows(a0=1e5, fp1=10.0, fp2=2e6):
    """Two-pole loop gain, 20 points a decade from 0.01 Hz to 100 MHz, as the loop bench sweeps."""
    rows = []
    for k in range(201):
        f = 10 ** (-2 + k / 20)
        t = a0 / ((1 + 1j * f / fp1) * (1 + 1j * f / fp2))
        rows.append((f, 20 * math.log10(abs(t)), math.degrees(cmath.phase(t))))
    return rows


def two_pole_crossover(a0, fp1, fp2):
    """|T| = 1 solved exactly: x = f^2 in (1 + x/fp1^2)(1 + x/fp2^2) = a0^2."""
    a, b, c = 1 / (fp1 * fp2) ** 2, 1 / fp1 ** 2 + 1 / fp2 ** 2, 1 - a0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / fp1) + math.atan(f / fp2))


def make_run(folder, bench, name, text=None, corner_line=None):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    if text is not None:
        (path / dp.DATA[bench][0]).write_text(text)
    if corner_line is not None:
        (path / "run.sp").write_text(corner_line + "\n.end\n")
    return str(path)


def good_folder(folder):
    """A sign-off output folder with every corner and sample beside the typical runs."""
    names = {"startup": ["tt", "tt_tramp_1m", "slow_tramp_1m", "tt_sample_1_tramp_1m", "fast_tramp_1m"],
             "loop": ["tt_cload_1n", "tt_cload_10n", "slow_cload_1n", "fast_cload_10n"],
             "trim": ["tt", "tt_sample_1", "slow", "fast"],
             "step": ["slow", "tt", "fast"]}
    texts = {"startup": wrdata(dp.DATA["startup"][1],
                               [(k * 5e-6, 3.3, 1.2, 1.2 + 1e-3 * math.exp(-k / 20), 1.2 * (k > 200))
                                for k in range(480)]),
             "loop": wrdata(dp.DATA["loop"][1], loop_rows()),
             "trim": wrdata(dp.DATA["trim"][1], [(c, 0.16 * (c - 64) - 0.3) for c in range(128)]),
             "step": wrdata(dp.DATA["step"][1], step_rows())}
    for bench, runs in names.items():
        for name in runs:
            corner = name.split("_")[0]
            make_run(folder, bench, name, texts[bench], "* run at %s, 3.3 V, 27 C" % corner)
    return str(folder)


def step_rows(tau_rise=15e-6, tau_fall=25e-6):
    """0.2 V steps with their middles at 100 us (up, 1.1 V to 1.3 V) and 1.1 ms (down), the output
    following with one time constant from there."""
    rows = []
    for k in range(1051):
        t = k * 2e-6
        vin = 1.2 if k in (50, 550) else 1.3 if 50 < k < 550 else 1.1      # 4 us edges
        if k < 50:
            vout = 1.1
        elif k < 550:
            vout = 1.3 - 0.2 * math.exp(-(t - 100e-6) / tau_rise)
        else:
            vout = 1.1 + 0.2 * math.exp(-(t - 1.1e-3) / tau_fall)
        rows.append((t, vout, vin))
    return rows


# ---------------------------------------------------------------- reading
def test_good_file_reads(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text(wrdata(dp.DATA["trim"][1], [(c, 0.1 * c) for c in range(128)]))
    d = dp.read_curve(str(path), *dp.DATA["trim"][1:])
    assert d["code"][127] == 127 and d["vos_mv"][10] == pytest.approx(1.0)


@pytest.mark.parametrize("garble", ["word", "short", "nan", "header", "empty", "falling", "few"])
def test_garbled_file_fails(tmp_path, garble):
    rows = [(c, 0.1 * c) for c in range(128)]
    text = wrdata(dp.DATA["trim"][1], rows)
    lines = text.splitlines()
    if garble == "word":
        lines[40] = " 3.9e+01 0.1e+0x"
    elif garble == "short":
        lines[40] = " 3.9e+01"
    elif garble == "nan":
        lines[40] = " 3.9e+01 nan"
    elif garble == "header":
        lines[0] = " code vos"
    elif garble == "empty":
        lines = []
    elif garble == "falling":
        lines[40], lines[41] = lines[41], lines[40]
    elif garble == "few":
        lines = lines[:100]
    path = tmp_path / "trim.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dp.DataError) as e:
        dp.read_curve(str(path), *dp.DATA["trim"][1:])
    assert str(path) in str(e.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dp.DataError, match="missing"):
        dp.read_curve(str(tmp_path / "loop.dat"), *dp.DATA["loop"][1:])


def test_garbled_run_stops_the_script_before_any_plot(tmp_path, capsys):
    folder = good_folder(tmp_path / "run")
    step = os.path.join(folder, "spec", "step", "tt", "step.dat")
    with open(step) as f:
        text = f.read()
    with open(step, "w") as f:
        f.write(text[:len(text) // 2] + "garbled\n")
    out = tmp_path / "plots"
    with pytest.raises(SystemExit) as e:
        dp.main(["--out", str(out), folder])
    assert "step.dat" in str(e.value.code)
    assert not out.exists()


# ---------------------------------------------------------------- picking
@pytest.mark.parametrize("order", [1, -1])
def test_typical_nominal_run_is_picked(order):
    runs = [("p/" + n, n) for n in ["fast", "tt_sample_1", "slow", "tt", "tt_sample_2", "ttx"]][::order]
    assert dp.select(runs, "trim", [{}]) == "p/tt"


@pytest.mark.parametrize("order", [1, -1])
def test_startup_prefers_the_1ms_ramp(order):
    names = ["slow_tramp_1m", "tt", "tt_sample_1_tramp_1m", "tt_tramp_1m", "fast_tramp_1m", "tt_tramp_100u"]
    runs = [("p/" + n, n) for n in names][::order]
    prefer = [{"tramp": "1m"}, {}, {"tramp": "100u"}]
    assert dp.select(runs, "startup", prefer) == "p/tt_tramp_1m"
    assert dp.select([r for r in runs if r[1] != "tt_tramp_1m"], "startup", prefer) == "p/tt"


@pytest.mark.parametrize("order", [1, -1])
def test_loop_loads_are_told_apart(order):
    names = ["fast_cload_1n", "tt_cload_10n", "slow_cload_10n", "tt_cload_1n", "tt_sample_1_cload_1n"]
    runs = [("p/" + n, n) for n in names][::order]
    assert dp.select(runs, "loop", [{"cload": "1n"}]) == "p/tt_cload_1n"
    assert dp.select(runs, "loop", [{"cload": "10n"}]) == "p/tt_cload_10n"


def test_no_typical_run_fails():
    runs = [("p/slow", "slow"), ("p/fast", "fast"), ("p/tt_sample_1", "tt_sample_1")]
    with pytest.raises(dp.DataError, match="no nominal tt run"):
        dp.select(runs, "step", [{}])


def test_two_folders_with_the_same_run_fail(tmp_path):
    a = good_folder(tmp_path / "a")
    b = good_folder(tmp_path / "b")
    with pytest.raises(dp.DataError, match="2 runs"):
        dp.pick([a, b], "trim", [{}])


def test_deck_of_another_corner_fails(tmp_path):
    make_run(tmp_path, "step", "tt", "", "* run at slow, 2.5 V, -20 C")
    with pytest.raises(dp.DataError, match="not the tt corner"):
        dp.pick([str(tmp_path)], "step", [{}])


def test_the_whole_folder_picks_typical_runs(tmp_path):
    folder = good_folder(tmp_path / "run")
    runs = dp.pick_all([folder])
    assert [os.path.basename(r) for r in runs["loop"]] == ["tt_cload_1n", "tt_cload_10n"]
    assert os.path.basename(runs["startup"][0]) == "tt_tramp_1m"
    assert os.path.basename(runs["trim"][0]) == "tt" and os.path.basename(runs["step"][0]) == "tt"


# ---------------------------------------------------------------- figures from known curves
@pytest.mark.parametrize("fp2", [2e6, 300e3])
def test_loop_crossover_and_margin(fp2):
    rows = loop_rows(fp2=fp2)
    f0, pm = dp.crossover(*zip(*rows))
    f_true, pm_true = two_pole_crossover(1e5, 10.0, fp2)
    assert f0 == pytest.approx(f_true, rel=0.03)
    assert pm == pytest.approx(pm_true, abs=1.5)


def test_loop_that_never_crosses_fails():
    rows = [(f, 10.0, -90.0) for f, _, _ in loop_rows()]
    with pytest.raises(dp.DataError, match="0 dB"):
        dp.crossover(*zip(*rows))


def test_trim_steps():
    vos = [0.16 * (c - 64) for c in range(128)]
    vos[64] += 0.05                   # the 63-64 carry, 0.21 mV then 0.11 mV
    steps = dp.trim_steps(vos)
    assert max(abs(s) for s in steps) == pytest.approx(0.21)
    assert min(abs(s) for s in steps) == pytest.approx(0.11)


def test_step_settling_of_one_time_constant():
    for tau_rise, tau_fall in ((15e-6, 25e-6), (25e-6, 15e-6)):
        time, vout, vin = zip(*step_rows(tau_rise, tau_fall))
        t_rise, t_fall = dp.step_edges(time, vin)
        assert t_rise == pytest.approx(100e-6) and t_fall == pytest.approx(1.1e-3)
        err = [o - i for o, i in zip(vout, vin)]
        rise = tau_rise * math.log(0.2 / 1e-3)             # 79.5 us at 15 us
        fall = tau_fall * math.log(0.2 / 1e-3)
        assert dp.settle_time(time, err, t_rise, t_fall) == pytest.approx(rise, abs=0.5e-6)
        assert dp.settle_time(time, err, t_fall, time[-1]) == pytest.approx(fall, abs=0.5e-6)


def test_step_that_only_falls_fails():
    time = [k * 2e-6 for k in range(100)]
    vin = [1.3 if k < 50 else 1.1 for k in range(100)]
    with pytest.raises(dp.DataError, match="rise"):
        dp.step_edges(time, vin)


def test_plots_are_drawn_small_and_named(tmp_path):
    pytest.importorskip("matplotlib")
    folder = good_folder(tmp_path / "run")
    out = tmp_path / "plots"
    dp.main(["--out", str(out), folder])
    for bench in dp.PLOTS:
        png = out / (bench + ".png")
        assert png.stat().st_size < 60 * 1024
