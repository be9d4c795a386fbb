# aubpipe build: netlists, cosim library, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := aub_bsw aub_fsw aub_cmp aub_cmpf aub_amp1 aub_clkgen aub_bias aub_ladder
BUILT_CELLS := $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sch),build/xschem/$(cell).spice))

.PHONY: all netlist cosim clean

all: netlist cosim layout

netlist: $(BUILT_CELLS)

# xschem exits 1 without a netlist where HOME has no .xschem, and
# several runs in one second can clash unless undo stays in memory.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

clean:
	rm -rf build

# Correction logic for d_cosim. vlnggen names the library after the last .v file.
cosim: build/cosim/aub_cosim.so

build/cosim/aub_cosim.so: rtl/aub_correct.sv rtl/aub_cosim.v
	@mkdir -p build/cosim
	cd build/cosim && rm -rf aub_cosim_obj_dir && \
	  ngspice vlnggen -- -Wall $(abspath rtl/aub_correct.sv) $(abspath rtl/aub_cosim.v) >vlnggen.log 2>&1 || \
	  { cat vlnggen.log; exit 1; }
	@test -s $@

# The README's test command: measurement-script tests, then the sign-off of every configuration
.PHONY: test test-meas signoff
test: test-meas test-extract signoff

test-meas:
	tclsh tests/meas/all.tcl

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Inputs of the 64-level benches (committed, made by this rule)
.PHONY: levels
levels:
	tclsh scripts/dc64_input.tcl 50 6 > tests/cases/dc64_20_input.spice
	tclsh scripts/dc64_input.tcl 200 6 > tests/cases/dc64_5_input.spice
	tclsh scripts/dc64_input.tcl 40 6 > tests/cases/dc64_25_input.spice

# 64 levels at 20 MS/s with the input common mode 50 mV below and above VCM, every
# corner (recorded in the README, not part of CI)
.PHONY: dc64-cm
dc64-cm: all
	signoff sim signoff/aubpipe.toml dc64_20 --corner tt,ss_cold,ss_hot,ff_hot \
	  --at cm_shift=-0.05,0.05 -j 4 --out build/signoff/dc64-cm

# Sampler SFDR with the input common mode 50 mV below and above VCM and the peaks 2 LSB
# over the full scale, every corner (recorded in the README, not part of CI)
.PHONY: sh-range
sh-range: all
	signoff sim signoff/aubpipe.toml sh_sfdr --corner tt,ss_cold,ss_hot,ff_hot \
	  --at shift=-0.05,0.05 --at over=1 -j 4 --out build/signoff/sh-range

# Near-Nyquist sine at 20 MS/s at every corner (recorded in the README, not part of CI)
.PHONY: sine-corners
sine-corners: all
	signoff sim signoff/aubpipe.toml sine --corner tt,ss_cold,ss_hot,ff_hot \
	  -j 4 --out build/signoff/sine-corners

# Drawn aub_amp1 with its join switches and CMFB capacitors, and its picture in doc/
.PHONY: layout layout-plot
layout: build/layout/aub_amp1.gds build/layout/aub_amp1.pex.spice

build/layout/aub_fsw.gds: build/layout/aub_amp1.gds

build/layout/aub_amp1.gds: layout/aub_amp1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/aub_amp1.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; echo "no layout for aub_amp1"; exit 1; }

# The converter benches simulate this extraction: Magic's, with each transistor's fingers
# merged back into one device
build/layout/aub_amp1.pex.spice: build/layout/aub_amp1.gds layout/extract.tcl build/xschem/aub_amp1.spice
	CELL=aub_amp1 GDS=$< OUT=$@ PORTS="$$(sed -n 's/^\.subckt aub_amp1 //p' build/xschem/aub_amp1.spice)" \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/extract.tcl </dev/null >build/layout/extract.log 2>&1
	@test -s $@ || { cat build/layout/extract.log; echo "no extraction of aub_amp1"; exit 1; }

# A second extraction must give the same netlist, byte for byte, so that two builds of one
# commit simulate alike
.PHONY: test-extract
test-extract: build/layout/aub_amp1.pex.spice
	CELL=aub_amp1 GDS=build/layout/aub_amp1.gds OUT=build/layout/aub_amp1.repeat.spice \
	  PORTS="$$(sed -n 's/^\.subckt aub_amp1 //p' build/xschem/aub_amp1.spice)" \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/extract.tcl </dev/null >build/layout/repeat.log 2>&1
	cmp build/layout/aub_amp1.pex.spice build/layout/aub_amp1.repeat.spice

layout-plot: doc/aub_amp1_layout.png

doc/aub_amp1_layout.png: build/layout/aub_amp1.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# Correction logic through the kit's stock OpenROAD flow at 40 ns (build/flow)
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

# Power of each block at tt and both speeds, from a copy of the converter with a metered
# supply net for each block (recorded in the datasheet, not part of CI)
.PHONY: power-blocks
power-blocks: all
	tclsh scripts/power_blocks.tcl
	signoff sim build/power/aubpipe.toml power_20 power_5 --corner tt --samples 0 \
	  -j 2 --out build/signoff/power-blocks

# Long model records at every corner from the model bench's block runs: INL and DNL by the
# sine histogram, SNDR, SFDR and ENOB of a 16,384-sample spectrum, and their plots at the
# worst corner in build/model-records (recorded in the datasheet, not part of CI)
.PHONY: model-records
model-records: all
	rm -rf build/signoff/model-records build/model-records
	-signoff sim signoff/aubpipe.toml model --corner tt,ss_cold,ss_hot,ff_hot \
	  -j 4 --out build/signoff/model-records
	tclsh scripts/model_records.tcl build/signoff/model-records build/model-records
	tclsh scripts/plots.tcl - build/model-records build/model-records

# The datasheet's plots (doc/*.png) from the last `signoff run` of aubpipe and the model
# records; needs gnuplot
.PHONY: plots
plots:
	tclsh scripts/plots.tcl build/signoff/aubpipe doc build/model-records
