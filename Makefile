# Meetrix: make loop (the main job) and make test (what CI runs). Review runs are make targets too;
# their latest results are recorded in doc/review.md.
PYTHON ?= python3
CORNER ?= tt

.PHONY: loop test pytest signoff regulator startup window refloss pfdcp dev-loop clean

# The main job: the whole loop on transistors at the typical corner, locked at N = 20; writes the
# lock transient to doc/lock_transient.png.
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/lock_transient.png

# The tests: the measurements' pytest cases, then the sign-off run, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/meetrix.toml

# Design-review runs (doc/review.md)
regulator:
	$(PYTHON) benches/regulator.py --corner $(CORNER)

startup:
	$(PYTHON) benches/startup.py --corner $(CORNER)

window:
	$(PYTHON) benches/window.py --corner $(CORNER)

refloss:
	$(PYTHON) benches/refloss.py --corner $(CORNER)

# Detector, pump and mux over 20 fixed mismatch seeds (the pfdcp rows)
pfdcp:
	$(PYTHON) benches/pfdcp.py --corner $(CORNER)

# The development loop with behavioural stand-ins (benches/dev/); TRAN lists transistor blocks.
TRAN ?=
dev-loop:
	$(PYTHON) benches/dev/loop_dev.py --tran "$(TRAN)" --tag dev

clean:
	rm -rf build
