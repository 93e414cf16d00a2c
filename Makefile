# Meetrix: make loop (the main job) and make test (what CI runs). Review runs are make targets too;
# their latest results are recorded in doc/design_review.rst.
# The pinned Python packages (requirements.txt) live in a virtual environment of the checkout, as in
# CI; make loop, settle and test (and its parts) install them first (make packages).
VENV ?= .ci/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt
.DEFAULT_GOAL := loop

packages: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

.PHONY: packages loop presets settle test pytest signoff model regulator band supply supply-whole startup window refloss \
	pfdcp trim dev-loop logic rtl-lint clean margins crossings startup-ends

# The main job: the loop bench at one corner (a transistor run started in lock and the settling run
# with the fitted behavioural ring and counter); writes the lock transient to doc/lock_transient.png.
loop: packages
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/lock_transient.png

# The loop bench's preset rows (benches/presets.toml): band, trim and lock vctrl found on
# transistors at each corner, the corners side by side (PRESETS_JOBS ngspice runs each); logs in build/.
PRESETS_JOBS ?= 2
presets: packages
	mkdir -p build
	pids=""; for c in $(CORNERS); do \
		$(PYTHON) benches/presets.py --corner $$c --jobs $(PRESETS_JOBS) $(if $(WIRE),--wire $(WIRE)) \
			> build/presets_$$c.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for p in $$pids; do wait $$p || status=1; done; \
	for c in $(CORNERS); do echo "== $$c"; tail -n 5 build/presets_$$c.log; done; exit $$status

# The phase-domain model at one corner: block runs, the fit, bandwidth, peaking, lock time and the
# jitter estimate; at tt it writes the phase noise by source to doc/phase_noise.png.
model:
	$(PYTHON) benches/model.py --corner $(CORNER) $(if $(filter tt,$(CORNER)),--plot doc/phase_noise.png)

# The settling run with every block on transistors, at tt (about an hour).
settle: packages
	$(PYTHON) benches/loop.py --corner tt --settle-transistor

# The tests: the measurements' pytest cases, then the sign-off run, whole.
test: pytest signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

# The benches' python3 is the environment's, put first on PATH.
signoff: packages
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/meetrix.toml

# Regulator at the three corners (exit 2: a figure misses its budget); writes
# doc/regulator_rejection.png.
CORNERS ?= tt ss ff
regulator:
	for c in $(CORNERS); do $(PYTHON) benches/regulator.py --corner $$c || [ $$? -eq 2 ] || exit 1; done
	$(PYTHON) benches/regulator.py --plot doc/regulator_rejection.png \
		$(foreach c,$(CORNERS),build/regulator/$(c)/rejection.json)

# Band codes at both ends of the temperature range; writes doc/tuning_curves.png.
TEMPS ?= -40 105
band:
	for t in $(TEMPS); do $(PYTHON) benches/band.py --corner $(CORNER) --temp $$t || exit 1; done
	$(PYTHON) benches/band.py --plot doc/tuning_curves.png \
		$(foreach t,$(TEMPS),build/band/$(CORNER)_$(t)/table.json)

# Supply ripple: windows at the crest and trough, and the whole 1.2 us run (about two hours).
supply:
	$(PYTHON) benches/supply.py --corner $(CORNER)

supply-whole:
	$(PYTHON) benches/supply.py --corner $(CORNER) --whole

# Design-review runs (doc/design_review.rst)
startup:
	$(PYTHON) benches/startup.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(WIRE),--wire $(WIRE))

# The start-up deck at ss and ff at both ends of the temperature range, wire = 2 (review R9), the
# four runs side by side; CASES=a,b picks cases (benches/startup.py CASES); logs in build/.
startup-ends:
	mkdir -p build
	for c in ss ff; do for t in -40 105; do \
		( $(PYTHON) benches/startup.py --corner $$c --temp $$t --wire 2 --jobs 2 $(if $(CASES),--cases $(CASES)) \
			> build/startup_$${c}_$${t}_w2.log 2>&1; echo "startup $$c $$t C: exit $$?" ) & \
	done; done; wait

window:
	$(PYTHON) benches/window.py --corner $(CORNER)

refloss:
	$(PYTHON) benches/refloss.py --corner $(CORNER) $(if $(WIRE),--wire $(WIRE))

# Detector, pump and mux over 20 fixed mismatch seeds (the pfdcp rows)
pfdcp:
	$(PYTHON) benches/pfdcp.py --corner $(CORNER)

# The wire-load margins study: every signoff bench (and the regulator and trim benches) at tt, ss
# and ff at wire = 1 and 2, then doc/margins.md. MARGINS_W1=build/signoff/meetrix takes the x1
# figures of the signoff benches from that sign-off run (make test) instead of running them again.
MARGINS_W1 ?=
OWN_BENCHES := regulator,trim
margins:
	$(if $(MARGINS_W1),$(PYTHON) benches/margins.py run --wire 1 --benches $(OWN_BENCHES),$(PYTHON) benches/margins.py run --wire 1)
	$(PYTHON) benches/margins.py run --wire 2
	$(PYTHON) benches/margins.py report --out doc/margins.md $(if $(MARGINS_W1),--w1-signoff $(MARGINS_W1))
	$(PYTHON) benches/band.py --plot doc/tuning_curves_wire.png \
		$(foreach c,ss ff,$(call band_w1,$(c),105) build/band/$(c)_105_wire2/table.json)
	$(PYTHON) benches/regulator.py --plot doc/regulator_rejection_wire.png \
		$(foreach w,1 2,$(foreach c,tt ss ff,build/margins/w$(w)/regulator_$(c)/rejection.json))
# a band table at wire = 1: from the sign-off run's folder, or from the margins run at x1
band_w1 = $(if $(MARGINS_W1),$(MARGINS_W1)/spec/band/$(1)_temp_$(2)/table.json,build/band/$(1)_$(2)_wire1/table.json)

# The crossings (slow devices cold, fast devices hot at 0.665 V, passives against the devices),
# each block's shortest bench once, wire = 2; then doc/crossings.md.
crossings:
	$(PYTHON) benches/crossings.py run
	$(PYTHON) benches/crossings.py report --out doc/crossings.md

# pfd delay trim and arbiter windows: make trim CORNER=ss WIRE=2
WIRE ?=
trim:
	$(PYTHON) benches/trim.py --corner $(CORNER) $(if $(WIRE),--wire $(WIRE))

# The logic: its cocotb cases around the edge-level model and the Icarus reset test; and the RTL's
# lint (Verilator) and synthesis check (Yosys, read_slang: no latch, no warning).
RTL = rtl/reset_sync.sv rtl/fbdiv_counter.sv rtl/registers.sv rtl/sequencer.sv \
      rtl/lock_detector.sv rtl/offset_trim.sv rtl/meetrix_logic.sv

logic:
	$(PYTHON) benches/logic.py --rundir build/logic

rtl-lint:
	verilator --lint-only -Wall --top-module meetrix_logic $(RTL)
	mkdir -p build/rtl-lint
	TMPDIR=/tmp yosys -q -l build/rtl-lint/yosys.log -p "read_slang $(RTL) --top meetrix_logic; \
	  hierarchy -check -top meetrix_logic; proc; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr; \
	  synth -top meetrix_logic -flatten; \
	  select -assert-none t:\$$_DLATCH* t:\$$_SR_*; check -assert; stat"
	! grep -i "warning" build/rtl-lint/yosys.log | grep -v -e "0 errors, 0 warnings" \
	  -e "ABC: Warning: The network is combinational"

# The development loop with behavioural stand-ins (benches/dev/); TRAN lists transistor blocks.
TRAN ?=
dev-loop:
	$(PYTHON) benches/dev/loop_dev.py --tran "$(TRAN)" --tag dev

clean:
	rm -rf build
