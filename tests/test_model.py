"""benches/model.py and model/mitrimbuffer.va: the model's parameters from known block figures, the
settling error, refusal of garbled or missing figures, and the model's own trim equation and
comparator sign at an operating point."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

TRIM = {"vos_raw_mv": 1.5, "w0_mv": 0.17, "w1_mv": 0.34, "w2_mv": 0.68, "w3_mv": 1.36,
        "w4_mv": 2.72, "w5_mv": 5.44, "w6_mv": 10.9}
LOOP = {"ugf_khz": 34.0, "pm_deg": 68.0}
# M13's law through n2 = 1.25 V at 10 uA and 1.25 + (sqrt(50u) - sqrt(10u)) / 5e-3 V at 50 uA:
# sqrt(kn13) = 5e-3, kn13 = 25 uA/V^2, vt13 = 1.25 - sqrt(10u) / 5e-3
N2B = 1.25 + (math.sqrt(50e-6) - math.sqrt(10e-6)) / 5e-3
OUT = {"isrc_ua": 73.0, "isnk_ua": 140.0, "isrc2_ua": 73.1, "ibst_ua": 165.0, "qbst_pc": 2300.0,
       "a1_per_us": 3.6, "n2lo_v": 0.0, "n2hi_v": 3.3, "srdn_vus": 0.38, "srup_vus": 0.072,
       "srb_vus": 0.15, "vbst_v": 1.48, "n2_10ua_v": 1.25, "n2_50ua_v": N2B}
IQ = {"iq_ua": 51.3, "i_m14_ua": 35.0, "i_m13_ua": 16.0}


def test_parameters_known_answer():
    p = model.parameters(TRIM, LOOP, OUT, IQ)
    assert p["kn13"] == pytest.approx(25e-6, rel=1e-6)
    assert p["vt13"] == pytest.approx(1.25 - math.sqrt(10e-6) / 5e-3, rel=1e-6)
    # gm13 = 2 sqrt(kn13 i13q) = 2 x 5e-3 x 4e-3 = 40 uS at rest; the high-gain path a1 gm13 / wu
    # and gmo add in quadrature to the loop bench's wu CL at its crossover
    wu = 2 * math.pi * 34e3
    hg = 3.6e6 * 40e-6 / wu
    assert p["gmo"] == pytest.approx(math.sqrt((wu * 10e-9) ** 2 - hg ** 2), rel=1e-6)
    assert p["fx"] == pytest.approx(3.6e6 * 40e-6 / p["gmo"] / (2 * math.pi), rel=1e-6)
    assert p["ve"] == pytest.approx((73e-6 + 165e-6 - 35e-6) / p["gmo"], rel=1e-6)
    assert p["vos_raw"] == pytest.approx(1.5e-3)
    assert p["w3"] == pytest.approx(1.36e-3) and p["w6"] == pytest.approx(10.9e-3)
    assert p["isrc"] == pytest.approx(73e-6) and p["isnk"] == pytest.approx(140e-6)
    assert p["ibst"] == pytest.approx(165e-6)
    assert p["ro"] == pytest.approx(0.1 / 0.1e-6, rel=1e-6)
    assert p["iq"] == pytest.approx(51.3e-6) and p["i14q"] == pytest.approx(35e-6)
    assert p["i13q"] == pytest.approx(16e-6)
    assert p["srdn"] == pytest.approx(0.38e6) and p["srup"] == pytest.approx(0.072e6)
    assert p["srb"] == pytest.approx(0.15e6) and p["vbst"] == pytest.approx(1.48)
    assert p["n2lo"] == 0.0 and p["n2hi"] == pytest.approx(3.3)


def test_parameters_keep_the_crossover():
    # the model's loop gain (gmo + gm13 a1 / s) / (s CL) is 1 at the loop bench's crossover
    p = model.parameters(TRIM, LOOP, OUT, IQ)
    wu = 2 * math.pi * 34e3
    gm13 = 2 * math.sqrt(p["kn13"] * p["i13q"])
    s = 1j * wu
    assert abs((p["gmo"] + gm13 * 3.6e6 / s) / (s * 10e-9)) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("bad", [{"pm_deg": 95.0}, {"pm_deg": -10.0}, {"ugf_khz": 0.0}])
def test_parameters_refuse_bad_loop(bad):
    with pytest.raises(model.BenchError):
        model.parameters(TRIM, dict(LOOP, **bad), OUT, IQ)


@pytest.mark.parametrize("bad", [{"n2_50ua_v": 1.2}, {"a1_per_us": -3.6}, {"a1_per_us": 40.0},
                                 {"n2hi_v": -0.1}, {"srup_vus": 0.0}, {"vbst_v": -1.0},
                                 {"ibst_ua": -5.0}])
def test_parameters_refuse_bad_stage(bad):
    with pytest.raises(model.BenchError):
        model.parameters(TRIM, LOOP, dict(OUT, **bad), IQ)


def test_parameters_refuse_missing_figure():
    trim = dict(TRIM)
    del trim["w4_mv"]
    with pytest.raises(model.BenchError):
        model.parameters(trim, LOOP, OUT, IQ)
    with pytest.raises(model.BenchError):
        model.parameters(TRIM, LOOP, dict(OUT, isnk_ua=float("nan")), IQ)
    with pytest.raises(model.BenchError):
        model.parameters(TRIM, LOOP, dict(OUT, qbst_pc=-5.0), IQ)
    iq = dict(IQ)
    del iq["i_m13_ua"]
    with pytest.raises(model.BenchError):
        model.parameters(TRIM, LOOP, OUT, iq)


def test_figures_read_and_refuse_garbled():
    assert model.figures("x\nt_settle_us = 52.5\nnoise\nugf_khz = 3.4e1\n") == {
        "t_settle_us": 52.5, "ugf_khz": 34.0}
    with pytest.raises(model.BenchError):
        model.figures("t_settle_us = 5x2\n")


def test_settle_err():
    assert model.settle_err_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.settle_err_pct(50.0, 100.0) == pytest.approx(50.0)
    assert model.settle_err_pct(100.0, 50.0) == pytest.approx(100.0)
    for bad in [(1000.0, 100.0), (100.0, 1000.0), (0.0, 100.0), (float("nan"), 100.0)]:
        with pytest.raises(model.BenchError):
            model.settle_err_pct(*bad)


def test_model_card():
    card = model.model_card({"gmo": 2.1e-3, "vos_raw": -1e-3})
    assert card == ".model mtb mitrimbuffer gmo=0.0021 vos_raw=-0.001\n"


OP_DECK = """model op
vdd vdda 0 3.3
vcc vcore 0 1.2
vin vin 0 1.2
vt6 t6 0 {t6}
vt5 t5 0 {t5}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 {t0}
vcal cal_n 0 {cal_n}
vpark park_n 0 {park_n}
vck cmp_ck 0 0
ndut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mtb
.model mtb mitrimbuffer vos_raw=1m w0=0.2m w5=6m w6=12m
radc vout 0 60k
.control
pre_osdi {osdi}
op
let vos = (v(vout) - v(vin))*1e3
echo "vos_mv = $&vos"
let c = v(cmp)
echo "cmp_v = $&c"
.endc
.end
"""


def compile_model(tmp_path):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.skip("openvaf or ngspice not on PATH")
    osdi = tmp_path / "m.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "mitrimbuffer.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    return osdi


def run_op(tmp_path, **lines):
    osdi = compile_model(tmp_path)
    deck = tmp_path / "op.sp"
    deck.write_text(OP_DECK.format(osdi=osdi, **lines))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return model.figures(r.stdout)


def test_model_trim_equation(tmp_path):
    # code 64 (t6 low: the top bit arrives inverted): the raw offset
    f = run_op(tmp_path, t6=0, t5=0, t0=0, cal_n=1.2, park_n=1.2)
    assert f["vos_mv"] == pytest.approx(1.0, abs=1e-3)
    # code 97 = 64 + 32 + 1: vos_raw - w5 - w0
    f = run_op(tmp_path, t6=0, t5=1.2, t0=1.2, cal_n=1.2, park_n=1.2)
    assert f["vos_mv"] == pytest.approx(1.0 - 6.0 - 0.2, abs=1e-3)
    # code 0: vos_raw + w6
    f = run_op(tmp_path, t6=1.2, t5=0, t0=0, cal_n=1.2, park_n=1.2)
    assert f["vos_mv"] == pytest.approx(13.0, abs=1e-3)


def test_model_comparator_sign(tmp_path):
    # parked and calibrating: a code below the balance (offset > 0) reads cmp high, above it low
    f = run_op(tmp_path, t6=0, t5=0, t0=0, cal_n=0, park_n=0)
    assert f["cmp_v"] == pytest.approx(1.2, abs=1e-3)
    f = run_op(tmp_path, t6=0, t5=0, t0=1.2, cal_n=0, park_n=0)
    assert f["cmp_v"] == pytest.approx(1.2, abs=1e-3)
    f = run_op(tmp_path, t6=0, t5=1.2, t0=0, cal_n=0, park_n=0)
    assert f["cmp_v"] == pytest.approx(0.0, abs=1e-3)


HOLD_DECK = """model output held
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
vcal cal_n 0 1.2
vpark park_n 0 1.2
vck cmp_ck 0 0
ndut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mtb
.model mtb mitrimbuffer isrc=70u ibst=160u isnk=140u i14q=35u i13q=15u gmo=1.95m ve=0.1
vf vf 0 pwl(0 1.2 10u 1.2 11u 1.0 150u 1.0 151u 1.4)
rf vf vout 100
.control
pre_osdi {osdi}
tran 0.2u 300u
meas tran ipk max i(vf) from=11u to=40u
meas tran isrc avg i(vf) from=130u to=150u
meas tran isnk avg i(vf) from=280u to=300u
let a = ipk*1e6
let b = isrc*1e6
let c = -isnk*1e6
echo "ipk_ua = $&a"
echo "isrc_ua = $&b"
echo "isnk_ua = $&c"
.endc
.end
"""


def test_model_output_currents(tmp_path):
    # VOUT held 0.2 V below VIN: M14's boost peak isrc + ibst, then its sustained isrc once trimn is
    # at its top; held 0.2 V above: M13's sustained isnk at n2's high rail
    osdi = compile_model(tmp_path)
    deck = tmp_path / "hold.sp"
    deck.write_text(HOLD_DECK.format(osdi=osdi))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    f = model.figures(r.stdout)
    # i14q + gmo ve = isrc + ibst = 230 uA with M1 fully off; through 100 Ohm the residual stays
    # near 0.18 V, where the pair gives tanh(1.8) = 0.95 of it
    assert 0.9 * 230.0 < f["ipk_ua"] < 230.0
    assert f["isrc_ua"] == pytest.approx(70.0, rel=0.01)
    assert f["isnk_ua"] == pytest.approx(140.0, rel=0.01)


sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_cal  # noqa: E402


def test_cal_offsets_span_five_sigma():
    lo, step = model_cal.offsets(101, 1.5)
    assert lo == pytest.approx(-7.5) and lo + 100 * step == pytest.approx(7.5)
    with pytest.raises(ValueError):
        model_cal.offsets(1, 1.5)
    # the default: vos_raw's measured sigma, 0.514 mV, so +-2.57 mV
    lo, step = model_cal.offsets(301, model_cal.SIGMA_MV)
    assert lo == pytest.approx(-2.57) and lo + 300 * step == pytest.approx(2.57)


def test_cal_read_and_summary():
    text = "x\ncal: -1.0 70 0.1\ncal: 0.5 61 -0.05\ncal: 9.9 0 0.2\ncal: 2.0 52 0.7\n"
    rows = model_cal.read(text, 4)
    assert rows[1] == (0.5, 61, -0.05)
    lines, fails = model_cal.summary(rows, 0.5)
    # one residual above the limit, one at code 0 (range exhausted)
    assert [f[0] for f in fails] == [9.9, 2.0]
    assert "min -0.0500" in lines[0] and "max 0.7000" in lines[0]
    with pytest.raises(ValueError):
        model_cal.read(text, 5)
    with pytest.raises(ValueError):
        model_cal.read("cal: 1.0 seventy 0.1\n", 1)


def test_cal_on_model_catches_half_bit(tmp_path):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.skip("openvaf or ngspice not on PATH")
    osdi = tmp_path / "m.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "mitrimbuffer.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    w = " ".join("w%d=%.6g" % (k, 0.163e-3 * 2 ** k) for k in range(7))
    good = model_cal.calibrate(".model mtb mitrimbuffer " + w, str(osdi), 21, 1.5, str(tmp_path))
    assert max(abs(r[2]) for r in good) < 0.17
    # a perfect search: code nearest below the balance, residual in [0, one step)
    assert all(-1e-3 < r[2] < 0.164 for r in good)
    half = w.replace("w5=0.005216", "w5=0.002608")
    assert half != w
    bad = model_cal.calibrate(".model mtb mitrimbuffer " + half, str(osdi), 21, 1.5, str(tmp_path))
    assert max(abs(r[2]) for r in bad) > 2.0
