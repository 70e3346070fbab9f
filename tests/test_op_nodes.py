import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import op_nodes  # noqa: E402

NETLIST = """\
.subckt mitrimbuffer_analog vdda vss vin vout
xa vdda vss mid vout inner
xr mid vss vss rppd w=1u l=1u   ; kit device, no hierarchy below it
cw_top top vss 5f
.ends
.subckt inner vdda vss a y
* a comment naming ghost nets
xm1 y a deep vss sg13_hv_nmos w=1u
+ l=1u
xm2 deep a 0 vss sg13_hv_nmos w=1u l=1u
.ends inner
"""


def write(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    return str(tmp_path)


def test_local_nets_with_hierarchy(tmp_path):
    nodes = op_nodes.node_list(write(tmp_path, NETLIST))
    assert nodes == ["vin", "vout", "xdut.mid", "xdut.top", "xdut.xa.deep"]


def test_render_sets_every_node_from_the_transient(tmp_path):
    text = op_nodes.render(["vout", "xdut.xa.deep"])
    assert "v(xdut.xa.deep)={ns_xdut_xa_deep}" in text
    assert "alterparam ns_xdut_xa_deep = $&x" in text
    assert text.count("alterparam") == 2


def test_missing_top_fails(tmp_path):
    with pytest.raises(SystemExit):
        op_nodes.node_list(write(tmp_path, NETLIST.replace("mitrimbuffer_analog", "other")))


def test_committed_list_is_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "op_nodes.py"), "--check",
                             "--circuits", os.path.join(ROOT, "circuits"),
                             "--out", os.path.join(ROOT, "benches", "op_nodes.inc")])
    assert result.returncode == 0
