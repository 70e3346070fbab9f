"""benches/devices.py: a device probe is summed over the extracted fingers on its nets, left alone on a
schematic, and refused where the fingers do not add up or the nets name two devices."""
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
