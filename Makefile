SIGNOFF ?= signoff
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff channel pending clean layout layout-plot crossings rtl datasheet plots

all: layout rtl
	$(SIGNOFF) validate signoff/sweptcharge.limits.toml
	@for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

# The core is redrawn on every call, so that a patched script is never taken
# as up to date. Magic exits quietly on a script error, hence the file test.
layout:
	rm -f build/gds/csa_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl < /dev/null
	test -s build/gds/csa_core.gds

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/test_sequencer.vvp rtl/test_sequencer.sv

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/csa_core.gds doc/csa_core_layout.png

test:
	$(TCLSH) tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

channel: layout
	$(SIGNOFF) sim signoff/sweptcharge.toml count --corner tt

# each block's shortest bench at the crossings of the specification's ranges;
# a record for the design notes, not part of the sign-off
CROSSINGS := ss_cold_hv,ss_hot_hv,ss_cold_low_passives,ff_hot_lv,ff_cold_lv,ff_hot_high_passives,fs_cold_lv,fs_hot_hv,sf_cold_lv,sf_hot_hv
crossings: layout
	$(SIGNOFF) sim signoff/crossings/sweptcharge_crossings.toml pulse recovery loop noise trip disc_delay inject_charge inject model \
		--corner $(CROSSINGS) --out build/crossings

# records for the datasheet, outside the sign-off; the plots are drawn from them
# Rows that miss at a leakage outside the specification's give signoff sim an
# error status, which belongs to the record, so make goes on past it.
DATASHEET := signoff/datasheet/sweptcharge_datasheet.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot
datasheet: all
	-$(SIGNOFF) sim $(DATASHEET) pulse noise settle dead_time --corner $(CORNERS) --out build/datasheet/corners -j 4
	-$(SIGNOFF) sim $(DATASHEET) count_range --corner $(CORNERS) --at ileak=0.1n,0.5n,2n,3n,5n,10n,20n --out build/datasheet/leakage -j 4
	-$(SIGNOFF) sim $(DATASHEET) startup settle --corner $(CORNERS) --at ileak=0.01n,3n --out build/datasheet/startup -j 4
	-$(SIGNOFF) sim $(DATASHEET) rate --corner tt,ss_cold --at rate=100k,300k,1meg --out build/datasheet/rate -j 4

plots:
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	gnuplot -e "runs='build/datasheet'" doc/plots.gp

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff pending

clean:
	rm -rf build
