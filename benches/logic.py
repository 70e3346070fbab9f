"""The logic's command bench: the reset test in Icarus (tests/reset_tb.sv) on rtl/.

Prints logic.reset_unknowns, the output bits found X or Z after reset. Exits non-zero when the
test cannot be compiled or run, or prints no figure. An RTL simulation has no process corner.
"""
import os
import re
import subprocess
import sys

RTL = ["rtl/cal_logic.sv", "rtl/sar_cal.sv"]
TEST = "tests/reset_tb.sv"


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "reset_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb", TEST] + RTL,
                           capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit("logic: the reset test did not compile")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    sys.stdout.write(run.stdout + run.stderr)
    found = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not found:
        sys.exit("logic: the reset test did not finish")


if __name__ == "__main__":
    main()
