"""scripts/ci_minutes.py: run times from run folders, grouped per bench."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ci_minutes  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "ci_minutes.py")


def make_run(top, rel, seconds, log=True, name="run.log"):
    d = os.path.join(top, rel)
    os.makedirs(d, exist_ok=True)
    cmd = os.path.join(d, name + ".cmd")
    open(cmd, "w").write("ngspice -b run.sp\n")
    os.utime(cmd, (1000.0, 1000.0))
    if log:
        path = os.path.join(d, name)
        open(path, "w").write("done\n")
        os.utime(path, (1000.0 + seconds, 1000.0 + seconds))


def test_known_times_grouped_per_bench(tmp_path):
    top = str(tmp_path / "mitrimbuffer")
    make_run(top, "spec/startup/tt", 120)
    make_run(top, "spec/startup/slow", 600)
    make_run(top, "spec/loop/tt", 30)
    groups, total, longest = ci_minutes.table(ci_minutes.runs(top))
    assert groups["spec/startup"][0] == 2
    assert groups["spec/startup"][1] == pytest.approx(720)
    assert groups["spec/loop"][1] == pytest.approx(30)
    assert total == pytest.approx(750)
    assert longest == (pytest.approx(600), "spec/startup/slow")


@pytest.mark.parametrize("order", [(50, 400), (400, 50)])
def test_longest_in_either_order(tmp_path, order):
    top = str(tmp_path / "c")
    make_run(top, "spec/cal/a", order[0])
    make_run(top, "spec/cal/b", order[1])
    groups, total, longest = ci_minutes.table(ci_minutes.runs(top))
    assert groups["spec/cal"][2][0] == pytest.approx(400)
    assert longest[0] == pytest.approx(400)
    assert longest[1] == ("spec/cal/a" if order[0] == 400 else "spec/cal/b")


def test_missing_log_fails(tmp_path):
    top = str(tmp_path / "c")
    make_run(top, "spec/cal/a", 10)
    make_run(top, "spec/cal/b", 10, log=False)
    with pytest.raises(ci_minutes.RunError):
        ci_minutes.runs(top)
    r = subprocess.run([sys.executable, SCRIPT, top], capture_output=True, text=True)
    assert r.returncode == 1


def test_log_older_than_start_fails(tmp_path):
    top = str(tmp_path / "c")
    make_run(top, "spec/cal/a", -5)
    with pytest.raises(ci_minutes.RunError):
        ci_minutes.runs(top)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ci_minutes.RunError):
        ci_minutes.runs(str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert r.returncode == 1


def test_table_printed_in_minutes(tmp_path):
    top = str(tmp_path / "mitrimbuffer")
    make_run(top, "spec/step/tt", 90)
    make_run(top, "spec/step/slow", 30)
    r = subprocess.run([sys.executable, SCRIPT, top], capture_output=True, text=True)
    assert r.returncode == 0
    assert "| mitrimbuffer/spec/step | 2 | 2.0 | 1.5 (tt) |" in r.stdout
    assert "| all | 2 | 2.0 | 1.5 (mitrimbuffer/spec/step/tt) |" in r.stdout


def test_command_benches_counted_and_a_fault_run_not_twice(tmp_path):
    top = str(tmp_path / "mitrimbuffer")
    make_run(top, "spec/gain/tt", 60, name="command.log")
    make_run(top, "spec/gain/fast", 540, name="command.log")
    make_run(top, "faults/m14", 700)                                 # the fault's whole run
    make_run(top, "faults/m14/run/spec/gain/fast", 600, name="command.log")
    make_run(top, "faults/reset", 5, name="command.log")
    groups, total, longest = ci_minutes.table(ci_minutes.runs(top))
    assert groups["spec/gain"][:2] == (2, pytest.approx(600))
    assert groups["faults/m14/run/spec/gain"][1] == pytest.approx(600)
    assert groups["faults"][:2] == (1, pytest.approx(5))
    assert total == pytest.approx(1205)
    assert longest == (pytest.approx(600), "faults/m14/run/spec/gain/fast")


def test_command_bench_without_its_log_fails(tmp_path):
    top = str(tmp_path / "c")
    make_run(top, "spec/model/tt", 10, log=False, name="command.log")
    with pytest.raises(ci_minutes.RunError, match="command.log"):
        ci_minutes.runs(top)

