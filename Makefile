PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bogvco.toml
CORNER ?= tt

# a recipe that fails must not leave its target behind as up to date
.DELETE_ON_ERROR:

.PHONY: layout widespace merged layout-plots all netlists deps test lock osc model signoff pending clean logic logic-sims logic-bench logic-sta detector detector-crossings pump crossings phase-noise-plot lock-whole

all: netlists

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit and for errors
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/xschem/$*.sch > build/xschem/$*.log 2>&1
	@if grep -qi 'error\|not found' build/xschem/$*.log || grep -q 'IS MISSING' $@; then cat build/xschem/$*.log; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

test: deps netlists
	$(PYTHON) -m pytest -q tests

lock: deps netlists merged
	signoff sim $(CONFIG) lock --corner $(CORNER)

# the lock bench's settling run with every block on transistors, outside CI, one corner at a
# time; WHOLE=lock_whole_short stops it at 0.3 us
WHOLE ?= lock_whole
lock-whole: deps netlists merged
	signoff sim $(CONFIG) $(WHOLE) --corner $(CORNER) --out build/signoff/$(WHOLE)-$(CORNER)

osc: deps netlists merged
	signoff sim $(CONFIG) osc --corner $(CORNER)

detector: deps netlists merged
	signoff sim $(CONFIG) detector --corner $(CORNER)

# 12 mismatch samples, two runs at a time
pump: deps netlists merged
	signoff sim -j 2 $(CONFIG) pump --corner $(CORNER)

# N = 20 and 28 at three corners and the two crossings at N = 24, outside CI, two runs at a time
detector-crossings: deps netlists merged
	signoff sim -j 2 $(CONFIG) detector_n20 detector_n28 --corner tt,ss,ff --out build/signoff/detector-ratios
	signoff sim -j 2 $(CONFIG) detector --corner ss --at temp=-40 --out build/signoff/detector-ss-cold
	signoff sim -j 2 $(CONFIG) detector --corner ff --at temp=125 --at vdd=2.375 --at vddl=1.14 --out build/signoff/detector-ff-hot

# every block bench at tt and at the four crossings of benches/crossings.toml, outside CI, six
# runs at a time; signoff sim judges every row at each corner that it runs and exits non-zero on a
# failed run or a missed row
CROSSING_BENCHES := blk_vco blk_vtoc blk_dac blk_divider blk_swallow blk_pfdcp blk_bias blk_outbuf detector

crossings: deps netlists merged
	signoff sim -j 6 benches/crossings.toml $(CROSSING_BENCHES) --corner tt,ss_cold,ff_hot,ss_bcs,ff_wcs \
	  --out build/signoff/crossings

# vlnggen names its library after the first .v argument, so with SystemVerilog sources it
# writes a bare ".so", which is renamed here
LOGIC_SOURCES := $(wildcard rtl/*.sv)

model: build/model/oscillator.osdi build/model/logic_cosim.so

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

build/model/logic_cosim.so: model/logic_cosim.sv $(LOGIC_SOURCES)
	@test -f rtl/bogvco_logic.sv || { echo "rtl/bogvco_logic.sv missing"; exit 1; }
	rm -rf build/model/logic
	mkdir -p build/model/logic
	cd build/model/logic && ngspice vlnggen -- --top-module logic_cosim \
	  $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f build/model/logic/.so || { cat build/model/logic/vlnggen.log; exit 1; }
	mv build/model/logic/.so $@

signoff: deps netlists merged
	signoff run $(CONFIG)

LOGIC_RTL := $(addprefix rtl/,bogvco_sync.sv bogvco_reset.sv bogvco_edges.sv bogvco_spi.sv \
  bogvco_startup.sv bogvco_lockdet.sv bogvco_watchdog.sv bogvco_logic.sv)
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic: build/logic/lint.stamp build/logic/bogvco_logic_cells.v

build/logic/lint.stamp: $(LOGIC_RTL)
	mkdir -p build/logic
	verilator --lint-only -Wall --top-module bogvco_logic $(LOGIC_RTL)
	touch $@

build/logic/bogvco_logic_cells.v: $(LOGIC_RTL) rtl/synth.tcl
	mkdir -p build/logic
	RTL="$(LOGIC_RTL)" LIBERTY=$(LIBERTY) OUT=build/logic yosys -q -l build/logic/yosys.log -c rtl/synth.tcl > build/logic/yosys.out 2>&1 || { tail -5 build/logic/yosys.out; exit 1; }

# the bench's own C++ is built at -O2 and for the generic target
build/logic/bench/bench: $(LOGIC_RTL) tb/loop_model.sv tb/bogvco_tb.sv
	mkdir -p build/logic
	verilator --binary --timing -O2 -CFLAGS -O2 -j 2 -Wno-fatal -Wno-ZERODLY --top-module bogvco_tb \
	  -Mdir build/logic/bench -o bench tb/loop_model.sv tb/bogvco_tb.sv $(LOGIC_RTL) \
	  > build/logic/bench_build.log 2>&1 || { tail -20 build/logic/bench_build.log; exit 1; }

build/logic/reset_test.vvp: $(LOGIC_RTL) tb/reset_test.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ tb/reset_test.sv $(LOGIC_RTL)

logic-sims: build/logic/bench/bench build/logic/reset_test.vvp

logic-bench:
	$(PYTHON) -m bogvco.logic

# OpenSTA on the mapped netlist at the typical and slow Liberty; a missing or negative slack fails
STA_CORNERS := typ_1p20V_25C slow_1p08V_125C

logic-sta: build/logic/bogvco_logic_cells.v rtl/sta.tcl
	@for corner in $(STA_CORNERS); do \
	  LIBERTY=$(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$$corner.lib \
	    NETLIST=$< sta -no_splash -exit rtl/sta.tcl > build/logic/sta_$$corner.txt 2>&1 \
	    || { tail -5 build/logic/sta_$$corner.txt; exit 1; }; \
	  setup=$$(sed -n 's/^worst slack max //p' build/logic/sta_$$corner.txt); \
	  hold=$$(sed -n 's/^worst slack min //p' build/logic/sta_$$corner.txt); \
	  echo "$$corner setup_slack_ns = $$setup hold_slack_ns = $$hold"; \
	  case "$$setup$$hold" in ""|*-*) echo "$$corner: slack missing or negative"; exit 1;; esac; \
	  test -n "$$setup" -a -n "$$hold" || { echo "$$corner: slack missing"; exit 1; }; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build

# every plot of the documents from the build folder of a CI run, RUN=folder COMMIT=hash, with the
# run's own build/layout and build/flow beside that folder; a plot that can't be drawn is removed
# and fails the target. The phase-noise plot takes the worst point of the jitter row's corners, or
# of PLOT_CORNERS for a run of fewer corners.
RUN ?= build/signoff
.PHONY: plots datasheet
plots: deps
	@test -n "$(COMMIT)" || { echo "plots: give COMMIT, the commit that the run in $(RUN) built"; exit 1; }
	$(PYTHON) -m bogvco.plots --run $(RUN) --commit $(COMMIT) $(if $(PLOTS),--plots $(PLOTS)) \
	  $(if $(PLOT_CORNERS),--corners $(PLOT_CORNERS))

# datasheet tables and every plot from the build folder of a CI run, RUN=folder COMMIT=hash
datasheet: plots
	$(PYTHON) -m bogvco.datasheet $(RUN) $(COMMIT)

# single plots of the same run
phase-noise-plot:
	$(MAKE) plots PLOTS=phase_noise


# bring-up bench: the C driver by DPI-C against the logic and the loop model; the driver is
# compiled alone first so that a warning fails the build
build/bringup/bogvco.o: sw/bogvco.c sw/bogvco.h
	mkdir -p build/bringup
	g++ -O2 -Wall -Wextra -Werror -c sw/bogvco.c -o $@

# the user objects are removed first, because Verilator's own make follows neither the header nor
# a changed object into them
build/bringup/bench/bench: build/bringup/bogvco.o tb/bringup_main.cpp tb/bringup_tb.sv tb/loop_model.sv $(LOGIC_RTL)
	rm -f $@ build/bringup/bench/bogvco.o build/bringup/bench/bringup_main.o
	verilator --cc --exe --build --timing -O2 -CFLAGS "-O2 -I../../../sw" -j 1 -Wno-fatal -Wno-ZERODLY \
	  --top-module bringup_tb -Mdir build/bringup/bench -o bench tb/loop_model.sv tb/bringup_tb.sv \
	  $(LOGIC_RTL) tb/bringup_main.cpp sw/bogvco.c \
	  > build/bringup/bench_build.log 2>&1 || { tail -20 build/bringup/bench_build.log; exit 1; }
	@test -x $@ || { echo "$@ not built"; tail -20 build/bringup/bench_build.log; exit 1; }

.PHONY: bringup-bench
bringup-bench: build/bringup/bench/bench

# stock OpenROAD flow of the logic in build/flow, run through its bench
.PHONY: flow flow-plot
flow: deps
	signoff sim $(CONFIG) flow --out build/signoff/flow

# routed view of the logic, from the flow that the run in RUN made, RUN=folder COMMIT=hash
flow-plot:
	$(MAKE) plots PLOTS=flow_routed

# ring cells drawn from their scripts
LAYOUT_CELLS := ecl_inv combiner
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic exits 0 after a failed command, so its log is read for errors and for the written cell
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/devices.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/devices.py $* build/layout/$*_devices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@if grep -qi '^error\|unknown command\|not found\|invalid' build/layout/$*.log \
	  || ! grep -q 'Generating output for cell $*$$' build/layout/$*.log; then \
	  tail -20 build/layout/$*.log; rm -f $@; exit 1; fi

# wide-line spacing of the drawn cells (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck passes unseen
widespace: layout
	$(KLAYOUT_PYTHON) layout/widespace.py $(LAYOUT_CELLS:%=build/layout/%.gds)

# the ring cells' extracted netlists with each MOS device's fingers joined and every device named
# as in the schematic, which the benches simulate in place of one device per finger
merged: layout netlists
	signoff extract -D extracted_netlist= --to build/magic signoff/ring.toml $(LAYOUT_CELLS)
	mkdir -p build/merged
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/merge.py build/magic/$$cell.spice build/xschem/$$cell.spice build/merged/$$cell.spice \
	    || exit 1; \
	done

# PNG of each drawn cell, from the GDS that the run in RUN was built from, RUN=folder COMMIT=hash
layout-plots:
	$(MAKE) plots PLOTS="$(LAYOUT_CELLS:%=layout_%)"
