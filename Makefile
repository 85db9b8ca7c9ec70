PYTHON ?= python3
CONFIG := signoff/kouretainram.toml
CORNERS := tt,ss,ff,sf,fs
ONLY ?= snm

.PHONY: all build typ corners test clean column column_layout

all: build

build: netlist/sequencer.spice bench/pattern.sp

netlist/sequencer.spice: rtl/sequencer.sv scripts/gen_sequencer.py
	$(PYTHON) scripts/gen_sequencer.py

bench/pattern.sp bench/access.sp bench/sleep.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

typ: build column_layout
	signoff sim $(CONFIG) pattern --corner tt

corners: build column_layout
ifeq ($(ONLY),snm)
	signoff sim $(CONFIG) snm --corner $(CORNERS) --at vdd=1.08 --at temp=100 --samples 200
else ifeq ($(ONLY),wm)
	signoff sim $(CONFIG) write_margin --corner $(CORNERS) --at vdd=1.08,1.32 --at temp=-20 --samples 200
else ifeq ($(ONLY),offset)
	signoff sim $(CONFIG) sa_offset --corner tt --samples 200
else
	$(error ONLY must be snm, wm or offset)
endif

test: build column_layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml -j $(shell nproc)
	signoff run $(CONFIG) -j $(shell nproc)

column_layout:
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/draw_column.tcl < /dev/null

column: column_layout
	signoff extract signoff/column.toml column bitcell precharge_write sense_amp
	signoff sim signoff/column.toml column_rw --corner $(CORNERS) -j 2
	signoff sim signoff/column.toml sa_offset --corner tt
	$${PYTHON_EXE:-python3} scripts/plot_column.py build/column/column.gds column doc/column_layout.png 2000

clean:
	rm -rf build spec
