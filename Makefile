# dabtap: logic checks, project tests, sign-off and the main loop run
PYTHON ?= python3
CORNER ?= tt_1v20_27C
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: setup tools rtl unit logic signoff test loop loop-step loop-full clean

setup: tools
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp yosys verilator klayout openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "ngspice has no Icarus bridge (ivlng.so)"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME does not hold the OpenROAD flow scripts"; exit 1; }

# Yosys (read_slang, synth), Icarus and Verilator lint on the logic
rtl:
	bash tests/logic/check_rtl.sh

# tests of the project's own measurement and model code
unit:
	$(PYTHON) -m pytest -q tests

# closed-loop cases around the model and the reset test
logic:
	$(PYTHON) tests/logic/run_logic.py
	$(PYTHON) tests/logic/run_reset.py

signoff: extract
	bash scripts/signoff_all.sh

# the project's tests beside sign-off, to keep CI's wall time down; sign-off's logic bench runs the
# logic's cases and reset test, so `make logic` is not run again here
test: setup rtl
	$(MAKE) --no-print-directory -j2 unit signoff

# the loop in CI's two-run form at one corner: settling run, then the step run on transistors
loop: setup rtl extract
	signoff sim signoff/dabtap.toml loop --corner $(CORNER) --out build/loop/$(CORNER)

# the step run with a period step while locked, so the replica's re-check is timed against the model (about
# 70 minutes at tt, not in CI)
loop-step: setup rtl extract
	signoff sim signoff/dabtap.toml loop_step --corner $(CORNER) --out build/loop-step/$(CORNER)

# the whole loop on transistors at one corner (35 to 70 minutes), with its lock-transient plot
loop-full: setup rtl extract
	signoff sim signoff/dabtap.toml loop_full --corner $(CORNER) --out build/loop-full/$(CORNER)
	$(PYTHON) scripts/plot_lock.py build/loop-full/$(CORNER)/spec/loop_full/$(CORNER) build/loop-full/lock_transient_$(CORNER).png \
	  --label "make loop-full at $(CORNER)"

clean:
	rm -rf build

# Runs kept out of sign-off, each at the three corners and the corner's own temperature
SWEEP_CORNERS = tt_1v20_27C ss_1v14_125C ff_1v26_m40C
TEMP_tt_1v20_27C = 27
TEMP_ss_1v14_125C = 125
TEMP_ff_1v26_m40C = -40
LINE_SWEEPS = $(addprefix line-sweep-,$(SWEEP_CORNERS))
RETIME_LONGS = $(addprefix retime-long-,$(SWEEP_CORNERS))

.PHONY: line-sweep retime-long $(LINE_SWEEPS) $(RETIME_LONGS)

# every band over its 64 codes: each band's DNL with the code below its worst step, and band 1's LSB;
# also ff hot and ss cold
# The ss cold run exits 1 and comes last. signoff sim judges the typical-only LSB row (3.5 ps) at whatever
# corner it is given, and the slow corner's LSB at -40 C is about 4.1 ps, within its own 5 ps.
LINE_SWEEPS_CROSSED = line-sweep-ff_1v26_m40C-125C line-sweep-ss_1v14_125C-m40C
.PHONY: $(LINE_SWEEPS_CROSSED)

line-sweep: $(LINE_SWEEPS) $(LINE_SWEEPS_CROSSED)

$(LINE_SWEEPS): line-sweep-%: extract
	LINE_SWEEP=1 signoff sim signoff/dabtap.toml line --corner $* --at temp=$(TEMP_$*) --out build/sweeps/line/$*

line-sweep-ss_1v14_125C-m40C: extract
	LINE_SWEEP=1 signoff sim signoff/dabtap.toml line --corner ss_1v14_125C --at temp=-40 --out build/sweeps/line/ss_1v14_125C-m40C

line-sweep-ff_1v26_m40C-125C: extract
	LINE_SWEEP=1 signoff sim signoff/dabtap.toml line --corner ff_1v26_m40C --at temp=125 --out build/sweeps/line/ff_1v26_m40C-125C

# the retime bench from reset at the logic's own cadence, warm start included
retime-long: $(RETIME_LONGS)

$(RETIME_LONGS): retime-long-%: extract
	RETIME_SEQUENCE=long signoff sim signoff/dabtap.toml retime --corner $* --out build/sweeps/retime-long/$*

# the pd bench over 30 mismatch samples at the slow corner
.PHONY: pd-mismatch
pd-mismatch: extract
	signoff sim benches/pd_mismatch.toml pd --corner ss_1v14_125C --out build/sweeps/pd-mismatch

# each block's shortest bench once at the range crossings, CROSSINGS_JOBS runs at a time, and doc/crossings.md
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: tools extract
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

# the replica line's tap spacing (30 mismatch samples and one run without) and supply ripple, each corner,
# as CI runs them
TAPS_RUNS = $(addprefix taps-,$(SWEEP_CORNERS))
RIPPLE_RUNS = $(addprefix ripple-,$(SWEEP_CORNERS))

.PHONY: taps ripple $(TAPS_RUNS) $(RIPPLE_RUNS)
taps: $(TAPS_RUNS)
ripple: $(RIPPLE_RUNS)

$(TAPS_RUNS): taps-%: extract
	signoff sim signoff/dabtap.toml taps --corner $* --samples 0 --out build/sweeps/taps/$*-nominal
	signoff sim signoff/dabtap.toml taps --corner $* --samples 30 --out build/sweeps/taps/$*

$(RIPPLE_RUNS): ripple-%: extract
	signoff sim signoff/dabtap.toml ripple --corner $* --out build/sweeps/ripple/$*

# the replica line's delay less the master's, both on the IP's bias, over 30 mismatch samples (benches/spread.toml);
# SPREAD_CORNERS narrows the corners, and each corner's table lands in build/sweeps/spread/CORNER.md
SPREAD_CORNERS ?= $(SWEEP_CORNERS)
SPREAD_SAMPLES ?= 30
SPREAD_RUNS = $(addprefix spread-,$(SPREAD_CORNERS))

.PHONY: spread $(SPREAD_RUNS)
spread: $(SPREAD_RUNS)

$(SPREAD_RUNS): spread-%: extract
	signoff sim benches/spread.toml spread --corner $* --samples 0 --out build/sweeps/spread/$*-nominal
	signoff sim benches/spread.toml spread --corner $* --samples $(SPREAD_SAMPLES) --out build/sweeps/spread/$*
	$(PYTHON) benches/spread.py summary build/sweeps/spread/$*-nominal build/sweeps/spread/$* $* $(SPREAD_SAMPLES) \
	  > build/sweeps/spread/$*.md
	cat build/sweeps/spread/$*.md

# the drawn element and the replica line in build/layout, and their pictures in doc/img
KLAYOUT = KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png extract
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/dly_elem.py

# Magic's extraction of the element, its fingers folded into m for the simulations
extract: layout
	signoff extract layout/extract.toml dly_elem
	$(PYTHON) layout/fold_fingers.py build/extracted/dly_elem.spice build/layout/dly_elem.folded.spice

layout-png: layout
	$(KLAYOUT) -r scripts/plot_layout.py

# the logic through the kit's stock ORFS flow, its timing, power and reset test, in build/flow
.PHONY: flow
flow: setup
	$(PYTHON) flow/run_flow.py --out build/flow

# the datasheet's plots from a signoff run of dabtap.toml (CI's build/signoff/dabtap by default)
SIGNOFF_RUN ?= build/signoff/dabtap
RUN_LABEL ?= signoff run in $(SIGNOFF_RUN)

.PHONY: plots
plots:
	$(PYTHON) scripts/plot_tuning.py $(SIGNOFF_RUN) doc/img/tuning_curves.png --label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_lock.py $(SIGNOFF_RUN)/spec/loop/tt_1v20_27C doc/img/lock_transient.png \
	  --label "loop bench at tt_1v20_27C, $(RUN_LABEL)"
	$(PYTHON) scripts/plot_jitter.py $(SIGNOFF_RUN)/spec/jitter/ss_1v14_125C/jitter/jitter_sources.json \
	  doc/img/jitter_sources.png --label "jitter bench at ss_1v14_125C, $(RUN_LABEL)"

# the analog top from a supply ramp at the slow, cold crossing, codes at band 0 code 0 (about 30 CPU-minutes)
POWER_UP_RAMP_NS ?= 100
.PHONY: power-up
power-up: extract
	POWER_UP_RAMP_NS=$(POWER_UP_RAMP_NS) signoff sim benches/power_up.toml power_up --corner ss_1v14_m40C_wcs \
	  --out build/power-up/ramp-$(POWER_UP_RAMP_NS)ns
