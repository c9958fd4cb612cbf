CONFIG := signoff/circlet.toml
CORNER ?= tt

.PHONY: rectify test pytest signoff tables frames bench crossings fieldon-mm clean layout layout-png model

# Main job: the rail and PCE at 0.7 V drive, typical corner
rectify:
	signoff sim $(CONFIG) rectify --corner $(CORNER)

# Test command: measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

# One bench at one corner: make bench BENCH=ask10 CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest benches at the corner crossings, outside CI: make crossings BLOCKS="reference clamp"
BLOCKS ?= reference clamp pump loadmod clock comparator envelope
crossings:
	python3 crossings/run.py --blocks "$(BLOCKS)"

# DEMOD's field-on state over 10 mismatch samples at tt, outside CI (about 4 min a sample)
fieldon-mm: layout
	signoff sim sweeps/fieldon_mm.toml fieldon --corner tt --samples 10 -j 8 --out build/sweeps/fieldon_mm

# The Verilog-A model, compiled by OpenVAF for ngspice
model: build/models/circlet.osdi

build/models/circlet.osdi: models/circlet.va
	mkdir -p build/models
	openvaf models/circlet.va -o $@

# Generated inputs
tables:
	python3 sizing/gmid.py

frames:
	python3 benches/frames.py

# Device sizes from the gm/ID tables and the budgets
.PHONY: sizing
sizing:
	python3 sizing/pump.py
	python3 sizing/comparator.py
	python3 sizing/reference.py
	python3 sizing/envelope.py

# The drawn rectifier core (gdstk): build/gds/rectifier.gds
layout:
	python3 layout/rectifier.py build/gds/rectifier.gds

# Picture of the drawn core for the documentation (KLayout's Python module)
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/rectifier.gds doc/rectifier_layout.png

clean:
	rm -rf build
