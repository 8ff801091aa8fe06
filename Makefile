# dabtap: logic checks, project tests, sign-off and the main loop run
PYTHON ?= python3
CORNER ?= tt_1v20_27C
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: setup tools rtl unit logic signoff test loop clean

setup: tools
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp yosys verilator signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "ngspice has no Icarus bridge (ivlng.so)"; exit 1; }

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

signoff:
	bash scripts/signoff_all.sh

test: setup rtl unit logic signoff

# the main job: the whole loop on transistors at one corner, with its lock-transient plot
loop: setup rtl
	signoff sim signoff/dabtap.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/signoff/dabtap.sim.loop/spec/loop/$(CORNER) doc/img/lock_transient.png

clean:
	rm -rf build
