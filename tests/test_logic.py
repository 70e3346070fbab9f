"""benches/logic.py: the perfect search over the trim's own steps, the case file, the checks of a case,
the reading of the trim lines, of the decks' figures and of the reset test, and refusal of missing or
garbled inputs."""
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

S = 0.18                                   # a step of the binary trim, mV
BINARY = [S * 2 ** k for k in range(7)]
# Unequal weights, none a multiple of another, so that a swapped bit or index shows
ODD = [0.17, 0.35, 0.66, 1.41, 2.69, 5.52, 10.83]
# Bit 5 at half its weight: the trim DAC's planted fault
HALF5 = BINARY[:5] + [BINARY[5] / 2, BINARY[6]]


# ------------------------------------------------------------------ the trim's equation

def test_correction_binary_is_code_minus_64_steps():
    for code in (0, 1, 31, 63, 64, 65, 95, 96, 126, 127):
        assert logic.correction(code, BINARY) == pytest.approx((code - 64) * S)


def test_correction_each_bit_its_own_step():
    for k in range(6):
        assert logic.correction(64 + 2 ** k, ODD) == pytest.approx(ODD[k])
    assert logic.correction(0, ODD) == pytest.approx(-ODD[6])
    assert logic.correction(127, ODD) == pytest.approx(sum(ODD[:6]))
    assert logic.correction(63, ODD) == pytest.approx(sum(ODD[:6]) - ODD[6])


def test_offset_sign():
    # the trim takes the correction away: code 72 leaves 1.5 - 8 steps
    assert logic.offset(72, 1.5, BINARY) == pytest.approx(1.5 - 8 * S)
    assert logic.offset(56, -1.5, BINARY) == pytest.approx(-1.5 + 8 * S)


@pytest.mark.parametrize("bad", [-1, 128, 64.0, None])
def test_code_outside_refused(bad):
    with pytest.raises(ValueError):
        logic.correction(bad, BINARY)


# ------------------------------------------------------------------ the perfect search

@pytest.mark.parametrize("steps_off, code", [(8.4, 72), (8.6, 73), (-8.4, 56), (-8.6, 55),
                                             (0.4, 64), (-0.4, 64), (-0.6, 63), (0.6, 65)])
def test_perfect_code_nearest_on_both_sides(steps_off, code):
    assert logic.perfect_code(steps_off * S, BINARY) == code


def test_perfect_code_known_answers():
    assert logic.perfect_code(1.5, BINARY) == 72        # 8.33 steps up
    assert logic.perfect_code(-1.5, BINARY) == 56       # the other sign
    assert logic.perfect_code(1.5, [2 * x for x in BINARY]) == 68   # twice the step: half the codes


def test_perfect_code_ends_and_beyond():
    assert logic.perfect_code(-20.0, BINARY) == 0
    assert logic.perfect_code(20.0, BINARY) == 127
    assert logic.perfect_code(-64 * S, BINARY) == 0
    assert logic.perfect_code(63 * S, BINARY) == 127


def test_perfect_code_tie_takes_lower_code():
    assert logic.perfect_code(-0.5 * S, BINARY) == 63
    assert logic.perfect_code(0.5 * S, BINARY) == 64


def test_perfect_code_searches_every_code_of_a_faulty_dac():
    # bit 5 at half weight: 17 steps are made by codes 81 (16 + 1) and 97 (8 + 1); 20.4 steps
    # only by 64 + 36 = 100 (8 + 4 + 8 = 20) or 84 (20); the search finds the null wherever it is
    assert logic.perfect_code(17 * S, HALF5) == 81
    assert abs(logic.offset(logic.perfect_code(20.4 * S, HALF5), 20.4 * S, HALF5)) < 0.5 * S
    # and in the gap below 64 no code comes near: the best is 17 steps away at 63 or at 64
    best = logic.perfect_code(-8 * S, HALF5)
    assert best in (63, 64) and abs(logic.offset(best, -8 * S, HALF5)) > 7 * S


# ------------------------------------------------------------------ the case file

def test_resolve_offset():
    assert logic.resolve_offset("+1.5", BINARY) == 1.5
    assert logic.resolve_offset("-20", BINARY) == -20.0
    assert logic.resolve_offset("@63.5", BINARY) == pytest.approx(-0.5 * S)
    assert logic.resolve_offset("@64", BINARY) == pytest.approx(0.0)
    assert logic.resolve_offset("@0", BINARY) == pytest.approx(-64 * S)
    assert logic.resolve_offset("@0.3", BINARY) == pytest.approx(-63.7 * S)
    assert logic.resolve_offset("@127", BINARY) == pytest.approx(63 * S)
    assert logic.resolve_offset("@126.7", BINARY) == pytest.approx(62.7 * S)
    # with the trim's own steps: on the boundary between the nulls of 63 and 64
    assert logic.resolve_offset("@63.5", ODD) == pytest.approx((logic.correction(63, ODD)) / 2)


@pytest.mark.parametrize("bad", ["@128", "@-1", "@x", "x", "nan", "@"])
def test_resolve_offset_refuses(bad):
    with pytest.raises(logic.BenchError):
        logic.resolve_offset(bad, BINARY)


GOOD = """# header
a   +1.5   in    # why a
b   @63.5  in    # why b

c   -20    end   # why c
"""


def test_parse_cases():
    assert logic.parse_cases(GOOD) == [("a", "+1.5", "in", "why a"), ("b", "@63.5", "in", "why b"),
                                       ("c", "-20", "end", "why c")]


@pytest.mark.parametrize("bad", [
    "a +1.5 in\n",                     # no reason
    "a +1.5 in extra # why\n",         # four fields
    "a +1.5 # why\n",                  # two
    "a +1.5 inside # why\n",           # not in or end
    "a +1.5 in # x\na -1 in # y\n",    # twice
    "a one in # why\n",                # not an offset
    "# nothing\n\n",                   # no case
])
def test_parse_cases_refuses(bad):
    with pytest.raises(logic.BenchError):
        logic.parse_cases(bad)


def test_project_case_file_covers_what_it_must():
    cases = logic.parse_cases(open(os.path.join(ROOT, logic.CASES)).read())
    offs = {name: logic.resolve_offset(token, BINARY) for name, token, _, _ in cases}
    expect = {name: e for name, _, e, _ in cases}
    inside = [offs[n] for n in offs if expect[n] == "in"]
    assert min(inside) < 0 < max(inside)                                    # both signs
    tokens = [t for _, t, _, _ in cases]
    assert "@63.5" in tokens                                                # the 63-64 carry
    assert min(logic.perfect_code(v, BINARY) for v in inside) == 0          # the two ends
    assert max(logic.perfect_code(v, BINARY) for v in inside) == 127
    ends = [n for n in offs if expect[n] == "end"]
    assert len(ends) == 1 and not -64 * S <= offs[ends[0]] <= 63 * S         # one outside
    # some in-range offset falls in the gap that bit 5 at half weight opens below 64
    assert any(abs(logic.offset(logic.perfect_code(v, HALF5), v, HALF5)) > 0.5 for v in inside)


# ------------------------------------------------------------------ the trim lines

def lines(code, vcore=1.2):
    b = [(code >> k) & 1 for k in range(7)]
    b[6] = 1 - b[6]                        # the top bit leaves inverted
    return {"t%d_v" % k: vcore * b[k] for k in range(7)}


@pytest.mark.parametrize("code", [0, 1, 55, 63, 64, 72, 96, 127])
def test_decode_code(code):
    assert logic.decode_code(lines(code), 1.2) == code


def test_decode_code_inverted_top_bit():
    assert logic.decode_code({"t%d_v" % k: 0.0 for k in range(7)}, 1.2) == 64
    assert logic.decode_code({"t%d_v" % k: 1.2 for k in range(7)}, 1.2) == 63


def test_decode_code_mid_level_and_garbled():
    mid = lines(72)
    mid["t3_v"] = 0.6
    assert logic.decode_code(mid, 1.2) is None
    missing = lines(72)
    del missing["t0_v"]
    with pytest.raises(logic.BenchError):
        logic.decode_code(missing, 1.2)
    with pytest.raises(logic.BenchError):
        logic.decode_code(lines(72), float("nan"))


# ------------------------------------------------------------------ the checks of a case

def result(code=72, t_done=901.5, t_supply=75.76, err=0.06):
    return {"t_supply_us": t_supply, "t_done_us": t_done, "code": code, "vos_end_mv": err}


def test_check_case_passes():
    failed, say = logic.check_case("in", 1.5, BINARY, result())
    assert failed == [] and "code 72 (perfect 72" in say


def test_check_case_done_from_the_supply():
    # 1194 us after 2.5 V: in time, although 1270 us from zero
    assert logic.check_case("in", 1.5, BINARY, result(t_done=1270.0))[0] == []
    assert logic.check_case("in", 1.5, BINARY, result(t_done=1280.0))[0] == ["done"]
    assert logic.check_case("in", 1.5, BINARY, result(t_done=None))[0] == ["done"]


@pytest.mark.parametrize("code, ok", [(71, True), (73, True), (70, False), (74, False), (56, False), (None, False)])
def test_check_case_code_within_one(code, ok):
    assert (logic.check_case("in", 1.5, BINARY, result(code=code))[0] == []) == ok


@pytest.mark.parametrize("err, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_check_case_output_both_signs(err, ok):
    assert (logic.check_case("in", 1.5, BINARY, result(err=err))[0] == []) == ok


def test_check_case_outside_the_range():
    assert logic.check_case("end", -20.0, BINARY, result(code=0, err=-8.5))[0] == []
    assert logic.check_case("end", 20.0, BINARY, result(code=127, err=8.7))[0] == []
    # one code from the end: within one of the perfect code, but not the end
    assert logic.check_case("end", -20.0, BINARY, result(code=1, err=-8.5))[0] == ["end"]
    assert logic.check_case("end", 20.0, BINARY, result(code=0, err=8.7))[0] == ["code", "end"]
    # an "end" case that the trim reaches is a wrong case, and fails
    assert logic.check_case("end", -5.0, BINARY, result(code=0, err=-5.0))[0] == ["code", "end"]
    # and an "in" case left far off fails on its output
    assert logic.check_case("in", -20.0, BINARY, result(code=0, err=-8.5))[0] == ["output"]


# ------------------------------------------------------------------ figures, steps, reset test

def test_figures_and_garbled():
    assert logic.figures("x\nw0_mv = 0.163\nt_done_us = 9.015e2\n") == {"w0_mv": 0.163, "t_done_us": 901.5}
    with pytest.raises(logic.BenchError):
        logic.figures("vos_end_mv = \n")
    with pytest.raises(logic.BenchError):
        logic.figures("vos_end_mv = 0.0.1\n")


def test_steps():
    figs = {"w%d_mv" % k: ODD[k] for k in range(7)}
    assert logic.steps(figs) == ODD
    for bad in (dict(figs, w5_mv=-2.6), dict(figs, w3_mv=0.0), dict(figs, w0_mv=float("nan"))):
        with pytest.raises(logic.BenchError):
            logic.steps(bad)
    del figs["w6_mv"]
    with pytest.raises(logic.BenchError):
        logic.steps(figs)


CASE_FIGS = {"t_end_us": 1400.0, "t_stop_us": 1400.0, "t_supply_us": 75.76, "done_max_v": 1.2,
             "t_done_us": 901.5, "vos_end_mv": 0.052, "vcore_v": 1.2, **lines(72)}


def test_case_result():
    res = logic.case_result(CASE_FIGS)
    assert res == {"t_supply_us": 75.76, "t_done_us": 901.5, "code": 72, "vos_end_mv": 0.052}
    # DONE never above half the rail: not risen, whatever else was printed
    assert logic.case_result(dict(CASE_FIGS, done_max_v=0.3))["t_done_us"] is None


def test_case_result_refuses_short_or_missing():
    with pytest.raises(logic.BenchError):
        logic.case_result(dict(CASE_FIGS, t_end_us=1035.5))
    for name in ("vos_end_mv", "t_supply_us", "t3_v", "t_done_us"):
        figs = dict(CASE_FIGS)
        del figs[name]
        with pytest.raises(logic.BenchError):
            logic.case_result(figs)


def test_reset_result():
    assert logic.reset_result("48 checks\nreset_unknowns = 0\n") == (0, 0)
    text = ("UNKNOWN 4 at 2.0 us, a: ...\nNOTE at 3.0 us, b\nUNKNOWN 1 at 9.0 us, c: ...\n"
            "48 checks\nreset_unknowns = 5\n")
    assert logic.reset_result(text) == (5, 2)
    for bad in ("48 checks\n", "reset_unknowns = 0\nreset_unknowns = 0\n",
                "UNKNOWN 4 at 2.0 us, a\nreset_unknowns = 0\n", "reset_unknowns = 3\n"):
        with pytest.raises(logic.BenchError):
            logic.reset_result(bad)


def test_model_card():
    card = logic.model_card(-1.5, BINARY)
    assert card.startswith(".model mtb mitrimbuffer vos_raw=-0.0015 w0=0.00018 w1=0.00036 ")
    assert card.rstrip().endswith("w6=0.01152")


# ------------------------------------------------------------------ the runner

@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice not installed")
def test_run_deck_figures_and_failures(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    decks = {
        "good.sp": "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)*2\necho \"x_v = $&x\"\n.endc\n.end\n",
        "quiet.sp": "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
        "broken.sp": "broken\nv1 a 0 1\nr1 a 0 1k\nxnone a 0 nosuchcell\n.control\nop\n.endc\n.end\n",
    }
    for name, text in decks.items():
        (tmp_path / name).write_text(text)
    assert logic.run_deck(str(tmp_path), "good.sp", str(tmp_path / "g"), str(header), str(netlist)) == {"x_v": 2.0}
    for name in ("quiet.sp", "broken.sp"):
        with pytest.raises(logic.BenchError):
            logic.run_deck(str(tmp_path), name, str(tmp_path / name[:-3]), str(header), str(netlist))


def test_main_refuses_without_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert logic.main([]) == 1
    assert logic.main(["--what"]) == 1
