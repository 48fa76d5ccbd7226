SHELL := bash
CONFIG := signoff/adaptrail.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= typ_1p20V_27C
BENCH ?= top_reg
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: run test unit layout signoff bench crossings flow sweep clean plots

# the whole circuit at typical, printing its figures
run: layout
	signoff sim $(CONFIG) top_reg --corner typ_1p20V_27C

# measurement tests, then the sign-off of every configuration over every corner
test: unit signoff

unit:
	python3 -m pytest -q tests

# the drawn pump core
layout: build/gds/ar_pump.gds

build/gds/ar_pump.gds: layout/ar_pump.py cells/ar_pump.spice
	klayout -zz -r layout/ar_pump.py

signoff: layout
	mkdir -p build
	configs="$(filter-out %.limits.toml,$(CONFIGS))"; pids=(); \
	for config in $$configs; do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $$configs; do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# one bench at one corner while designing: make bench BENCH=pump CORNER=slow_1p08V_m20C
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the trim logic through the stock OpenROAD flow, timed at slow and fast
flow:
	python3 scripts/trim_flow.py

# the model against ngspice over clock frequency and switch width, outside CI (doc/sweep.md)
sweep:
	python3 scripts/sweep.py

clean:
	rm -rf build

# the crossings study, outside CI (doc/crossings.md)
crossings: layout
	mkdir -p build
	signoff run study/crossings.toml -j 4 2>&1 | tee build/crossings.log

# the datasheet's plots, outside CI: draws the pump core (doc/ar_pump_layout.png), runs the benches
# of study/plots.toml and draws doc/plot_efficiency.png, plot_startup.png, plot_trim.png and
# doc/plots.md
plots:
	python3 scripts/plots.py
