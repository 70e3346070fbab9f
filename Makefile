# mitrimbuffer: logic image for the benches, tests, sign-off and the longer recorded runs

SIGNOFF   ?= signoff
CONFIG    := signoff/mitrimbuffer.toml
SWEEPS    := sweeps/mitrimbuffer-sweeps.toml
IVERILOG  ?= iverilog
RTL       := rtl/cal_logic.sv rtl/sar_cal.sv

.PHONY: all rtl test startup signoff vcore-late vcore-dip half-wait clock-gated sweeps clean

all: rtl

rtl: build/rtl/cal_logic.vvp build/rtl/cal_logic_half.vvp

build/rtl/cal_logic.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s cal_logic $(RTL)

# R10 margin: the same logic with 16 clocks a decision
build/rtl/cal_logic_half.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s cal_logic -Pcal_logic.DECIDE_CLOCKS=16 $(RTL)

build/tests/sar_cal_tb.vvp: tests/sar_cal_tb.sv rtl/sar_cal.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s sar_cal_tb $^

build/venv/bin/pytest:
	python3 -m venv build/venv
	build/venv/bin/pip install -q pytest

test: build/tests/sar_cal_tb.vvp build/venv/bin/pytest
	vvp -n $< | tee build/tests/sar_cal_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tests/sar_cal_tb.log
	build/venv/bin/pytest -q tests

# The main job: the whole buffer powering up and calibrating at the typical corner
startup: rtl
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS, NOT IN CI
vcore-late: rtl
	$(SIGNOFF) sim $(SWEEPS) vcore_late --corner slow | tee sweeps/vcore-late.txt

vcore-dip: rtl
	$(SIGNOFF) sim $(SWEEPS) vcore_dip --corner tt | tee sweeps/vcore-dip.txt

clock-gated: rtl
	$(SIGNOFF) sim $(SWEEPS) clock_gated --corner tt | tee sweeps/clock-gated.txt

half-wait: rtl
	$(SIGNOFF) sim $(SWEEPS) half_wait --corner slow | tee sweeps/half-wait.txt

sweeps: vcore-late vcore-dip clock-gated half-wait

clean:
	rm -rf build
