PYTHON ?= python3
CONFIG := signoff/kouretainram.toml
CORNERS := tt,ss,ff,sf,fs
ONLY ?= snm
YEARS ?= 2
TEMP ?= 100
SNM_RUNS ?= build/signoff/kouretainram/spec/snm

.PHONY: all build typ corners test clean column column_layout aging datasheet pins

all: build

build: netlist/sequencer.spice bench/pattern.sp bench/pin_timing.sp

netlist/sequencer.spice: rtl/sequencer.sv scripts/gen_sequencer.py
	$(PYTHON) scripts/gen_sequencer.py

bench/pattern.sp bench/access.sp bench/sleep.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

bench/pin_timing.sp: scripts/gen_pin_timing.py
	$(PYTHON) scripts/gen_pin_timing.py

typ: build column_layout
	signoff sim $(CONFIG) pattern --corner tt

corners: build column_layout
ifeq ($(ONLY),snm)
	signoff sim $(CONFIG) snm --corner $(CORNERS) --at vdd=1.08 --at temp=100 --samples 200
else ifeq ($(ONLY),wm)
	signoff sim $(CONFIG) write_margin --corner $(CORNERS) --at vdd=1.08,1.32 --at temp=-20 --samples 200
else ifeq ($(ONLY),offset)
	signoff sim $(CONFIG) sa_offset --corner tt --samples 200
else ifeq ($(ONLY),wt)
	signoff sim $(CONFIG) write_time --corner ss,sf --samples 200
else
	$(error ONLY must be snm, wm, offset or wt)
endif

test: build column_layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml -j $(shell nproc)
	signoff run $(CONFIG) -j $(shell nproc)

column_layout:
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/draw_column.tcl < /dev/null

column: column_layout
	signoff extract signoff/column.toml column precharge_write sense_amp
	signoff sim signoff/column.toml column_rw --corner $(CORNERS) -j 2
	signoff sim signoff/column.toml sa_offset --corner tt
	$${PYTHON_EXE:-python3} scripts/plot_column.py build/column/column.gds column doc/column_layout.png 2000
	$${PYTHON_EXE:-python3} scripts/plot_column.py build/column/column.gds bitcell doc/bitcell_layout.png 500

# a full sign-off run leaves the 200-sample snm runs in build/signoff; without one,
# the corners are run here first
aging:
	@runs='$(SNM_RUNS)'; \
	if [ '$(origin SNM_RUNS)' = file ] && [ ! -d "$$runs" ]; then \
	  runs=build/signoff/kouretainram.sim.snm/spec/snm; \
	  [ -d "$$runs" ] || $(MAKE) --no-print-directory corners ONLY=snm || exit 1; \
	fi; \
	$(PYTHON) scripts/aging.py "$$runs" --years $(YEARS) --temp $(TEMP)

# setup at the slow corner and hold at the fast one, each at both ends of the temperature range
pins: build column_layout
	signoff sim $(CONFIG) pin_timing --corner ss,ff --at temp=-20,100 -j 4
	$(PYTHON) scripts/pin_table.py build/signoff/kouretainram.sim.pin_timing/spec/pin_timing

datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build spec
