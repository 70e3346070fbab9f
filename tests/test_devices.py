"""benches/devices.py: a device probe is summed over the extracted fingers on its nets, left alone on a
schematic, and refused where the fingers do not add up or the nets name two devices; a run's log
gives its figures only where ngspice did not fail, or where the operating-point guard said so
before the failing values."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import devices  # noqa: E402

SCHEMATIC = """\
.subckt amp vdd vss in out
xm1 out in vss vss sg13_hv_nmos w=4u l=1u ng=2   ; the probed device
xm2 out bias vdd vdd sg13_hv_pmos w=2u l=1u
xm3 bias bias vdd vdd sg13_hv_pmos w=1u l=1u
.ends
"""
EXTRACTED = """\
* amp, extracted
.subckt amp vdd vss in out
X0 vss in out vss sg13_hv_nmos w=2u l=1u
X1 bias bias vdd vdd sg13_hv_pmos w=1u l=1u
X2 out in vss vss sg13_hv_nmos w=2u l=1u
X3 out bias vdd vdd sg13_hv_pmos w=2u l=1u
X4 vss vss vss vss sg13_hv_nmos w=2u l=1u
.ends amp
"""
DECK = """\
xdut vdd 0 in out amp
.save @n.xdut.xm1.nsg13_hv_nmos[ids] v(out)
let i1 = abs(@n.xdut.xm1.nsg13_hv_nmos[ids])*1e6
"""


def setup(tmp_path, extracted, schematic=SCHEMATIC):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "amp.spice").write_text(schematic)
    (tmp_path / "cells.spice").write_text(extracted)
    return devices.resolver(str(tmp_path), str(tmp_path / "cells.spice"), DECK)


def test_probe_summed_over_fingers(tmp_path):
    out = devices.rewrite(DECK, setup(tmp_path, EXTRACTED)).split("\n")
    assert out[1] == ".save @n.xdut.x0.nsg13_hv_nmos[ids] @n.xdut.x2.nsg13_hv_nmos[ids] v(out)"
    assert out[2] == "let i1 = abs((@n.xdut.x0.nsg13_hv_nmos[ids]+@n.xdut.x2.nsg13_hv_nmos[ids]))*1e6"


def test_schematic_left_alone(tmp_path):
    assert devices.rewrite(DECK, setup(tmp_path, SCHEMATIC)) == DECK


def test_missing_finger_refused(tmp_path):
    with pytest.raises(SystemExit, match="2 um drawn"):
        devices.rewrite(DECK, setup(tmp_path, EXTRACTED.replace("X2 out in vss", "X2 out in mid")))


def test_twin_devices_refused(tmp_path):
    twin = SCHEMATIC.replace(".ends", "xm4 vss in out vss sg13_hv_nmos w=1u l=1u\n.ends")
    with pytest.raises(SystemExit, match="shares its nets"):
        devices.rewrite(DECK, setup(tmp_path, EXTRACTED, twin))


GUARD = "op_guard: no operating point held, failing values follow\n"
OP_ERROR = "Error: Transient op failed, timestep too small\n"


def test_clean_log_gives_its_figures():
    text = "Circuit: gain\ni_m13_ua = 15.5\nnoise = 3\nadc_db = 132.4\n"
    assert devices.judge(text, 0) == ["i_m13_ua = 15.5", "noise = 3", "adc_db = 132.4"]


def test_error_without_guard_fails():
    with pytest.raises(devices.RunError, match="ngspice failed"):
        devices.judge(OP_ERROR + "adc_db = 132.4\n", 0)
    with pytest.raises(devices.RunError, match="ngspice failed"):
        devices.judge("adc_db = 132.4\nac simulation(s) aborted\n", 0)


def test_guard_keeps_only_the_failing_values_after_it():
    text = "i_m13_ua = 15.5\n" + OP_ERROR + GUARD + "i_m13_ua = 0\nadc_db = -999\n"
    assert devices.judge(text, 0) == ["i_m13_ua = 0", "adc_db = -999"]


def test_guard_without_figures_or_with_a_crash_fails():
    with pytest.raises(devices.RunError, match="no figure"):
        devices.judge(OP_ERROR + GUARD, 0)
    with pytest.raises(devices.RunError, match="ngspice failed"):
        devices.judge(OP_ERROR + GUARD + "adc_db = -999\n", 1)


def test_empty_or_garbled_log_fails():
    for text in ("", "adc_db: 132.4\nadc_db=\n"):
        with pytest.raises(devices.RunError, match="no figure"):
            devices.judge(text, 0)

