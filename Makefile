CONFIG := signoff/circlet.toml
CORNER ?= tt

.PHONY: rectify test pytest signoff tables frames bench crossings fieldon-mm ask10-mm envelope-block clean layout layout-png model pce-sweep plot-runs plots depth-trim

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

# Type B frame over 10 mismatch samples at tt, 0.7 V drive, outside CI (about 5 min a sample,
# MM_JOBS at a time)
MM_JOBS ?= 2
# signoff sim exits 1 when a sample misses a row; the record keeps it.
ask10-mm: layout
	signoff sim sweeps/ask10_mm.toml ask10 --corner tt --samples 10 -j $(MM_JOBS) --out build/sweeps/ask10_mm || [ $$? -eq 1 ]
	python3 sweeps/ask10_mm.py build/sweeps/ask10_mm doc/figures/ask10_mm.csv

# The envelope, comparator and reference alone on the antenna at every corner and drive, outside
# CI: the Type B frame and the REQA (18 runs, about 3 min each on one core). signoff sim exits 1
# when a run misses a row; the record keeps it.
envelope-block:
	signoff sim sweeps/envelope_block.toml envelope_block --corner tt,slow,fast --at vpk=0.7,1.4,3.0 -j 3 --out build/sweeps/envelope_block || [ $$? -eq 1 ]
	signoff sim sweeps/envelope_block.toml envelope_pause --corner tt,slow,fast --at vpk=0.7,1.4,3.0 -j 3 --out build/sweeps/envelope_pause || [ $$? -eq 1 ]

# The Verilog-A model, compiled by OpenVAF for ngspice
model: build/models/circlet.osdi

build/models/circlet.osdi: models/circlet.va
	mkdir -p build/models
	openvaf models/circlet.va -o $@

# PCE against input power from the model fitted at each corner, outside CI: the model bench
# at tt, slow and fast, then a sweep of the compiled model, marked with the settled rectify runs of
# make plot-runs; a failed corner is recorded in the CSV
pce-sweep: layout model
	-signoff sim $(CONFIG) model -j 3 --out build/sweeps/pce
	python3 sweeps/pce_sweep.py build/sweeps/pce doc/figures/pce_input_power.csv doc/figures/pce_input_power.png --rectify doc/figures/rectify.csv

# Depth, rail and sideband of every trim code at 0.7 and 1.4 V drive, outside CI (24 backscatter runs,
# TRIM_JOBS at a time). signoff sim exits 1 when depth_step misses its limit, so that status is let
# through; a failed run is recorded in the CSV. One corner: make depth-trim TRIM_CORNERS=tt TRIM_CSV=...
TRIM_CORNERS ?= tt,slow,fast
TRIM_CSV ?= doc/figures/depth_trim.csv
TRIM_JOBS ?= 2
depth-trim: layout
	DEPTH_TRIM_JOBS=$(TRIM_JOBS) signoff sim $(CONFIG) depth_trim --corner $(TRIM_CORNERS) --at vpk=0.7,1.4 -j 1 --out build/sweeps/depth_trim || [ $$? -eq 1 ]
	python3 sweeps/depth_trim.py build/sweeps/depth_trim $(TRIM_CSV)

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

# The drawn blocks (gdstk): build/gds/CELL.gds
layout:
	python3 layout/rectifier.py build/gds/rectifier.gds
	python3 layout/clock.py build/gds/clock.gds
	python3 layout/reference.py build/gds/reference.gds
	python3 layout/envelope.py build/gds/envelope.gds
	python3 layout/comparator.py build/gds/comparator.gds

# Pictures of the drawn blocks for the documentation (KLayout's Python module)
DRAWN := rectifier clock reference envelope comparator
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Datasheet plots, runs into build/plots (about 35 min on 3 cores)
# signoff sim exits 1 when a drive misses a row's limit, as 0.5 and 3.0 V do, so that status is let
# through. make plots fails on any run folder without figures.
PLOT_DRIVES := 0.5,0.6,0.7,0.85,1.0,1.4,2.0,3.0
plot-runs: layout
	for corner in tt slow fast; do \
		signoff sim $(CONFIG) rectify --corner $$corner --at vpk=$(PLOT_DRIVES) -j 3 --out build/plots/rectify_$$corner || [ $$? -eq 1 ] || exit 1; \
	done
	for bench in ask10 ask100; do \
		signoff sim $(CONFIG) $$bench --corner tt --at vpk=0.7 -j 1 --out build/plots/$${bench}_tt || [ $$? -eq 1 ] || exit 1; \
	done

plots:
	python3 -m plots --runs build/plots --out doc/figures

clean:
	rm -rf build
