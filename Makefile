# Meetrix: make loop (the main job) and make test (what CI runs). Review runs are make targets too;
# their latest results are recorded in doc/review.md.
PYTHON ?= python3
CORNER ?= tt

.PHONY: loop settle test pytest signoff regulator startup window refloss dev-loop clean

# The main job: the loop bench at one corner (a transistor run started in lock and the settling run
# with the fitted behavioural ring and counter); writes the lock transient to doc/lock_transient.png.
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/lock_transient.png

# The settling run with every block on transistors, at tt (about an hour).
settle:
	$(PYTHON) benches/loop.py --corner tt --settle-transistor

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

# The development loop with behavioural stand-ins (benches/dev/); TRAN lists transistor blocks.
TRAN ?=
dev-loop:
	$(PYTHON) benches/dev/loop_dev.py --tran "$(TRAN)" --tag dev

clean:
	rm -rf build
