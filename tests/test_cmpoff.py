"""benches/cmpoff.py: the offset bound is referred through the gain (known answer, either order of
the two decision values); a missing, garbled or infinite figure and a failed ngspice run are refused."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cmpoff  # noqa: E402


def test_refer_known_answer():
    bound, uv = cmpoff.refer(-2.0, 3.0, 100.0)
    assert bound == 3.0
    assert uv == pytest.approx(0.03)


def test_refer_either_order():
    assert cmpoff.refer(3.0, -2.0, 100.0) == cmpoff.refer(-2.0, 3.0, 100.0)
    assert cmpoff.refer(-12.0, 0.8, 60.0)[1] == pytest.approx(12.0)


LOG = "Circuit: cmpgain\nheld_uv = 0.05\nvref_cal_v = 1.39\ngain_n2_db = 135\n"


def test_figures_read():
    f = cmpoff.figures(LOG, ["gain_n2_db", "vref_cal_v", "held_uv"])
    assert f == {"gain_n2_db": 135.0, "vref_cal_v": 1.39, "held_uv": 0.05}


def test_missing_figure_fails():
    with pytest.raises(cmpoff.BenchError, match="no figure gain_n2_db"):
        cmpoff.figures(LOG.replace("gain_n2_db = 135\n", ""), ["gain_n2_db"])


def test_empty_echo_fails():
    # ngspice echoes "name = " when the vector was never made
    with pytest.raises(cmpoff.BenchError):
        cmpoff.figures("gain_n2_db = \n", ["gain_n2_db"])


def test_garbled_figure_fails():
    with pytest.raises(cmpoff.BenchError, match="not a number"):
        cmpoff.figures("gain_n2_db = 13x5\n", ["gain_n2_db"])
    with pytest.raises(cmpoff.BenchError, match="not finite"):
        cmpoff.figures("gain_n2_db = nan\n", ["gain_n2_db"])


def test_failed_run_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bad.sp").write_text("bad deck\nthis is not spice\n.end\n")
    (tmp_path / "header.inc").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.inc"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(cmpoff.BenchError, match="ngspice failed"):
        cmpoff.run(str(tmp_path), str(tmp_path), "benches/bad.sp")


GAINLOG = ("Error: Transient op failed, timestep too small\nd_tran = -1.4\n"
           "Reset re-loads circuit cmpgain\nd_dc = -1.39\n"
           "Reset re-loads circuit cmpgain\nheld_uv = 0.1\n")


def test_final_part_after_last_reset():
    part = cmpoff.final_part(GAINLOG)
    assert not cmpoff.FAILED.search(part)
    assert cmpoff.FAILED.search(GAINLOG)


def test_fallback_in_final_part_fails():
    log = GAINLOG + "Note: Transient op started\n"
    assert cmpoff.FAILED.search(cmpoff.final_part(log))


def test_no_reset_fails():
    with pytest.raises(cmpoff.BenchError, match="no reset"):
        cmpoff.final_part("held_uv = 0.1\n")
