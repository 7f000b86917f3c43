# ishcan: the receiver on transistors, its drawn canceller, LNTA and mixer, its trim procedure and its sign-off
CONFIG := signoff/ishcan.toml
BENCHES := cancel rx nf loops lo_gen tia_startup port model logic flow
CORNER ?= typical
PYTHON ?= python3
DRAWN := canceller lnta mixer

.PHONY: deps typical corners trim test check gmid layout gds datasheet convergence

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the drawn blocks (gdstk, the kit's PCells through klayout); every bench simulates them extracted
gds: deps
	for b in $(DRAWN); do $(PYTHON) layout/$$b.py || exit 1; done

# every bench at the typical corner, the canceller, LNTA and mixer extracted, the other blocks schematics, 27 C
typical: gds
	signoff sim $(CONFIG) $(BENCHES) --corner typical

# every corner and the canceller's mismatch samples: the whole sign-off
corners: gds
	signoff run $(CONFIG)

# the rx transients' tenfold step-control test at typical and slow (hours; design notes, gain-drop convergence)
convergence: gds
	signoff sim $(CONFIG) rx_convergence --corner typical,slow

# the production search at one corner, on the transistors or (TARGET=model) on the real-number model
TARGET ?= transistors
TRIM_BENCH = $(if $(filter model,$(TARGET)),trim_model,$(if $(filter transistors,$(TARGET)),trim,$(error TARGET is transistors or model, not $(TARGET))))
trim: gds
	signoff sim $(CONFIG) $(TRIM_BENCH) --corner $(CORNER)
	@cat build/signoff/ishcan.sim.$(TRIM_BENCH)/spec/$(TRIM_BENCH)/$(CORNER)/command.log

test: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# each drawn block's picture (doc/BLOCK_layout.png, by layout/picture.py), then its sign-off: DRC,
# LVS, C-only extraction and its own row on the extracted netlist at every corner
layout: gds
	$(PYTHON) layout/picture.py
	status=0; for b in $(DRAWN); do signoff run signoff/$$b.toml || status=1; done; exit $$status

# what CI runs: the procedure's tests, every configuration in signoff/, then the open items
check: test layout
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

gmid:
	$(PYTHON) gmid/build.py

# doc/datasheet.md and its plots, from the last whole sign-off run under build/signoff (make check)
datasheet: deps
	$(PYTHON) doc/datasheet.py
