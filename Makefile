# desfuse build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/desfuse.toml
SEQ_SRC := rtl/desfuse_seq_cosim.sv rtl/desfuse_seq.sv

.PHONY: all seq tables read deadzone model thresholds crossings flow test unit logic cosim signoff layout tile plots clean

CORNER ?= tt
PYTHON_EXE ?= python3
TILE_CONFIG := signoff/desfuse_tile.toml

# block benches at the crossings of the supply and temperature ranges, outside CI
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow
BLOCK ?= header bias tiltdac cell row
JOBS ?= 3
SAMPLES ?= 0
CROSSING_RUN = $${bench}$(if $(filter-out 0,$(SAMPLES)),_mismatch)
bench_header := blk_header
bench_bias := blk_bias
bench_tiltdac := blk_tiltdac
bench_cell := deadzone
bench_row := row
CROSSING_BENCHES = $(foreach block,$(BLOCK),$(or $(bench_$(block)),$(error unknown block $(block), use header bias tiltdac cell or row)))

all: seq

# co-simulated sequencer for the row bench, compiled by Verilator through ngspice's vlnggen
seq: build/seq/desfuse_seq_cosim.so build/benches/row_minus_first.sp

build/seq/desfuse_seq_cosim.so: $(SEQ_SRC)
	rm -rf build/seq/vl && mkdir -p build/seq/vl
	cp rtl/desfuse_seq_cosim.sv build/seq/vl/desfuse_seq_cosim.v
	cp rtl/desfuse_seq.sv build/seq/vl/desfuse_seq.v
	cd build/seq/vl && ngspice -- vlnggen -sv desfuse_seq_cosim.v desfuse_seq.v > ../vlnggen.log 2>&1
	test -f build/seq/vl/desfuse_seq_cosim.so
	cp build/seq/vl/desfuse_seq_cosim.so $@

# the same sequencer reading minus before plus, and a copy of the row bench that loads it
build/seq/desfuse_seq_cosim_mf.so: $(SEQ_SRC)
	rm -rf build/seq/vlmf && mkdir -p build/seq/vlmf
	cp rtl/desfuse_seq_cosim.sv build/seq/vlmf/desfuse_seq_cosim.v
	cp rtl/desfuse_seq.sv build/seq/vlmf/desfuse_seq.v
	cd build/seq/vlmf && ngspice -- vlnggen -sv -GMINUS_FIRST=1 desfuse_seq_cosim.v desfuse_seq.v > ../vlnggen_mf.log 2>&1
	test -f build/seq/vlmf/desfuse_seq_cosim.so
	cp build/seq/vlmf/desfuse_seq_cosim.so $@

build/benches/row_minus_first.sp: benches/row.sp benches/seq_cosim.inc build/seq/desfuse_seq_cosim_mf.so
	mkdir -p build/benches
	sed 's|desfuse_seq_cosim.so|desfuse_seq_cosim_mf.so|' benches/seq_cosim.inc > build/benches/seq_cosim_mf.inc
	sed -e '1s|.*|desfuse row 0 read path, sequencer reading minus before plus (generated from benches/row.sp)|' \
	    -e 's|\$$ROOT/benches/seq_cosim.inc|$$ROOT/build/benches/seq_cosim_mf.inc|' benches/row.sp > $@

# drawn two-cell tile: PCells through KLayout, placement and routing with gdstk
layout: build/gds/desfuse_tile.gds

build/gds/desfuse_tile.gds: layout/desfuse_tile.py layout/pcell.py spice/desfuse_tile.spice spice/desfuse_cell.spice spice/desfuse_restore.spice
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/desfuse_tile.py

doc/desfuse_tile_layout.png: build/gds/desfuse_tile.gds layout/plot_tile.py
	$(PYTHON_EXE) layout/plot_tile.py $< $@

# the tile's own sign-off: DRC, LVS, extraction and the offset row on the extracted tile
tile: layout
	$(SIGNOFF) run $(TILE_CONFIG)

tables:
	$(PYTHON) tools/gmid_sweep.py
	$(PYTHON) tools/inverter_delay.py
	$(PYTHON) tools/sizing_summary.py

read: seq
	$(SIGNOFF) sim $(CONFIG) row --corner tt --samples 2 -j 3
	$(PYTHON) benches/row_post.py --show build/signoff/desfuse.sim.row/spec/row

# read dead zone of one isolated cell at one corner
deadzone:
	$(SIGNOFF) sim $(CONFIG) deadzone --corner $(CORNER)

# model terms and key figures at one corner, two mismatch samples
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 2 -j 2 --out build/model_$(CORNER)

# datasheet plots and key metrics from one sample of the model bench, with matplotlib
MODEL_RUN ?= build/model_tt/spec/model/tt_sample_1
plots:
	$(PYTHON) tools/datasheet_plots.py $(MODEL_RUN) doc

# transient thresholds of a tile cell at every read position, one corner
thresholds:
	$(SIGNOFF) sim $(CONFIG) thresholds --corner $(CORNER)

# Run each bench at the four crossings, at most JOBS ngspice runs at a time, and summarise
crossings: $(if $(filter row,$(BLOCK)),seq)
	mkdir -p build/crossings
	@status=0; names=; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $(CROSSING_CORNERS)"; \
	  run=$(CROSSING_RUN); rm -f build/crossings/$$run.failed; \
	  { $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) --samples $(SAMPLES) \
	      --out build/crossings/$$run 2>&1 || touch build/crossings/$$run.failed; } \
	    | tee build/crossings/$$run.log; \
	  test ! -f build/crossings/$$run.failed || status=1; \
	  names="$$names $$run"; \
	done; \
	$(PYTHON) tools/crossings_summary.py $$names || status=1; \
	exit $$status

# sequencer through the stock OpenROAD flow at the slow and fast corners, stopping before lvs
flow:
	$(PYTHON) benches/flow.py

unit:
	$(PYTHON) -m pytest -q tests

logic:
	sh tests/seq/run.sh

cosim: seq
	sh tests/seq/cosim_smoke.sh

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)

test: unit logic cosim signoff tile

clean:
	rm -rf build spec
