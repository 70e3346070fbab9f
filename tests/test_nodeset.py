import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import nodeset  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_dump():
    lines = (CASES / "op_dump.txt").read_text().splitlines()
    assert nodeset.nodesets(lines) == [
        ".nodeset v(xdut.bias_ok)=3.3000",
        ".nodeset v(xdut.n2)=0.8912",
        ".nodeset v(xdut.out)=1.2003",
    ]


def test_sign_and_scale_kept():
    assert nodeset.nodesets(["xdut.a = -2.5e-01"]) == [".nodeset v(xdut.a)=-0.2500"]
    assert nodeset.nodesets(["xdut.a = 2.5e+00"]) == [".nodeset v(xdut.a)=2.5000"]


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        nodeset.nodesets(["xdut.a = 1.0", "xdut.b 1.0"])


def test_bad_number_fails():
    with pytest.raises(ValueError):
        nodeset.nodesets(["xdut.a = 1.0x"])
    with pytest.raises(ValueError, match="not a number"):
        nodeset.nodesets(["xdut.a = nan"])


def test_empty_dump_fails():
    with pytest.raises(ValueError, match="no node"):
        nodeset.nodesets([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        nodeset.main(["nodeset.py", str(tmp_path / "absent.txt"), str(tmp_path / "out.spice")])
