# ishcan: the receiver on transistors, its trim procedure and its sign-off
CONFIG := signoff/ishcan.toml
BENCHES := cancel rx nf loops lo_gen tia_startup port
CORNER ?= typical
PYTHON ?= python3

.PHONY: deps typical corners trim test check gmid layout datasheet

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# every bench at the typical corner, schematic blocks, 27 C
typical: deps
	signoff sim $(CONFIG) $(BENCHES) --corner typical

# every corner and the canceller's mismatch samples: the whole sign-off
corners: deps
	signoff run $(CONFIG)

# the production search on the transistors at one corner
trim: deps
	signoff sim $(CONFIG) trim --corner $(CORNER)
	@cat build/signoff/ishcan.sim.trim/spec/trim/$(CORNER)/command.log

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# what CI runs: the procedure's tests, the whole sign-off, then the open items
check: test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

gmid:
	$(PYTHON) gmid/build.py

layout datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
