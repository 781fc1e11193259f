# ovastep build, datasheet benches and sign-off

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export TMPDIR := /tmp

SECTIONS := atten_1db atten_2db atten_4db atten_8db
LEAVES := $(SECTIONS) gatedrv driver bias balun
BENCHES := sparam compress settle wake current stab start func headroom model diffsp dcompress dfunc
ATTEN_BENCHES := attsp attp1db
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := build/netlist/driver.spice build/netlist/bias.spice build/netlist/balun.spice build/netlist/atten.spice
ROUTED := build/seq/ovastep_seq_routed.spice

.PHONY: all views layout extracted datasheet plots test measure-test signoff crossings diff-corners clean
.DELETE_ON_ERROR:

all: views datasheet

views: $(NETLISTS) $(ROUTED)

# xschem leaves
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist/driver.spice build/netlist/bias.spice build/netlist/balun.spice: build/netlist/%.spice: build/xschem/%.spice scripts/leaf.tcl
	@mkdir -p build/netlist
	tclsh scripts/leaf.tcl $@ $<

build/netlist/atten.spice: $(SECTIONS:%=build/xschem/%.spice) build/xschem/gatedrv.spice spice/atten.spice scripts/leaf.tcl
	@mkdir -p build/netlist
	tclsh scripts/leaf.tcl $@ $(filter %.spice,$^)

# attenuator layout, and its schematic as LVS sees it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/atten.gds build/netlist/atten_lvs.spice build/layout/atten_sim.spice build/layout/atten_heads.spice \
  build/layout/bias.gds build/netlist/bias.spice build/layout/driver.gds build/netlist/driver.spice \
  build/layout/driver_sim.spice

build/layout/atten.gds: layout/atten.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/atten.tcl > build/layout/atten.log 2>&1 < /dev/null
	@test -s $@ || { tail -5 build/layout/atten.log; echo "magic wrote no $@"; exit 1; }

build/netlist/atten_lvs.spice: build/netlist/atten.spice scripts/lvs_netlist.tcl
	tclsh scripts/lvs_netlist.tcl $@ $<

# simulated netlists from signoff's capacitance extraction: with the pad heads (signoff/atten.toml),
# and with the heads and the well diodes (the whole macro in signoff/ovastep.toml)
extracted: build/layout/atten_sim.spice build/layout/atten_heads.spice

build/extracted/atten.spice: build/layout/atten.gds build/netlist/atten_lvs.spice signoff/atten.toml
	signoff extract signoff/atten.toml atten -D netlist= > build/layout/extract.log 2>&1 || { tail -3 build/layout/extract.log; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/layout/atten_sim.spice: build/extracted/atten.spice scripts/extracted.tcl
	tclsh scripts/extracted.tcl $@ build/extracted/atten.spice build/layout/atten.drawn build/netlist/atten.spice

build/layout/atten_heads.spice: build/extracted/atten.spice scripts/extracted.tcl
	tclsh scripts/extracted.tcl -nowells $@ build/extracted/atten.spice build/layout/atten.drawn build/netlist/atten.spice

# bias layout (signoff/bias.toml); its LVS reads build/netlist/bias.spice as it is, since the
# bias schematic holds no well diodes or wire estimates, and its bench loads it with the
# driver's schematic
build/layout/bias.gds: layout/bias.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl > build/layout/bias.log 2>&1 < /dev/null
	@test -s $@ || { tail -5 build/layout/bias.log; echo "magic wrote no $@"; exit 1; }

# driver layout (signoff/driver.toml); the schematic holds no wire estimates now that the
# extraction carries the wiring, so its LVS reads build/netlist/driver.spice as it is too
build/layout/driver.gds: layout/driver.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/driver.tcl > build/layout/driver.log 2>&1 < /dev/null
	@test -s $@ || { tail -5 build/layout/driver.log; echo "magic wrote no $@"; exit 1; }

# the whole macro simulates the driver's resistance and capacitance extraction (that of
# signoff/driver.toml) with its fingers merged and its wiring resistance reduced to the
# devices' terminals (signoff/ovastep.toml, doc/notes/driver-wiring-resistance.md)
build/layout/driver_sim.spice: build/layout/driver.gds build/netlist/driver.spice signoff/driver.toml scripts/driver_sim.tcl
	rm -f build/extracted/driver.spice
	signoff extract signoff/driver.toml driver > build/layout/driver_extract.log 2>&1 || { tail -3 build/layout/driver_extract.log; exit 1; }
	@test -s build/extracted/driver.spice || { echo "signoff extract wrote no build/extracted/driver.spice"; exit 1; }
	tclsh scripts/driver_sim.tcl $@ build/extracted/driver.spice

# sequencer: Yosys to sky130_fd_sc_hd, then the stock OpenROAD flow, whose checks the flow bench
# reads and whose routed netlist and wire capacitance make the SPICE view that the benches
# simulate (doc/notes/seq-flow.md)
FLOW_FILES := $(wildcard flow/*) scripts/flow.tcl scripts/flow_checks.tcl scripts/flow_spice.tcl measure/flow.tcl

build/seq/ovastep_seq.v: rtl/ovastep_seq.sv rtl/ovastep_clkgate.sv scripts/synth.tcl
	@mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c scripts/synth.tcl -- $@

$(ROUTED): build/seq/ovastep_seq.v $(FLOW_FILES)
	tclsh scripts/flow.tcl

# datasheet benches at typical, one thread each
datasheet: views layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/ovastep.toml $$bench --corner tt --samples 0 > build/datasheet.$$bench.log 2>&1 & \
	done; \
	for bench in $(ATTEN_BENCHES); do \
	  signoff sim signoff/atten.toml $$bench --corner tt --samples 0 > build/datasheet.$$bench.log 2>&1 & \
	done; wait
	tclsh scripts/results.tcl $(BENCHES:%=build/signoff/ovastep.sim.%/spec/values.csv) \
	  $(ATTEN_BENCHES:%=build/signoff/atten.sim.%/spec/values.csv)

# each block's shortest bench at the crossings of the ranges, outside CI, four runs at a time
# of two ngspice processes each (a current run holds about 1.8 GB);
# func also where VDDA and VDDD are apart
CROSS_CORNERS := ff_low_hot ff_high_cold ss_lowpass ff_highpass \
  ss_cold_vdda_low ss_cold_vdda_high ff_hot_vdda_low ff_hot_vdda_high
CROSS_SPLIT := ss_cold_vdda_low ss_cold_vdda_high ff_hot_vdda_low ff_hot_vdda_high
CROSS_BENCHES := sparam headroom start current
CROSS_RUNS := $(foreach c,$(CROSS_SPLIT),func.$(c)) \
  $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(b).$(c)))

crossings: views layout
	@rm -rf build/crossings
	@for run in $(CROSS_RUNS); do echo "$$run" | tr . ' '; done | xargs -P 4 -L 1 sh -c \
	  'signoff sim crossings/crossings.toml $$0 -j 2 --corner $$1 --samples 0 --out build/crossings/$$0.$$1 > build/crossings.$$0.$$1.log 2>&1; true'
	@{ echo "# Crossings"; echo; \
	  echo "Written by \`make crossings\` (scripts/results.tcl over signoff's values.csv) for the benches"; \
	  echo "$(CROSS_BENCHES) at every crossing corner and func where the supplies are apart, on the"; \
	  echo "netlists that signoff/ovastep.toml names: the attenuator is its extraction with the pad"; \
	  echo "heads, the well diodes and the wiring resistance (build/layout/atten_sim.spice), the driver"; \
	  echo "its resistance and capacitance extraction with the fingers merged and the wiring reduced to"; \
	  echo "the devices' terminals (build/layout/driver_sim.spice), both through the netlist key, so the"; \
	  echo "Netlist column says configured; the bias is its capacitance extraction, and the"; \
	  echo "sequencer is its routed netlist of kit cells with the flow's wire capacitance. Corners are in"; \
	  echo "crossings/crossings.toml. A bench that gave no figure is named"; \
	  echo "under the table."; echo; \
	  tclsh scripts/results.tcl $(foreach r,$(CROSS_RUNS),build/crossings/$(r)/spec/values.csv) 2>&1; } > doc/crossings.md

# the differential transient at every locked corner, outside CI, where it runs at tt and ff_hot;
# its figures are recorded whether they pass or fail
DIFF_CORNERS := tt ss_cold ss_hot ff_hot

diff-corners: views layout
	@rm -rf build/diff-corners
	@for corner in $(DIFF_CORNERS); do echo "$$corner"; done | xargs -P 4 -L 1 sh -c \
	  'signoff sim signoff/ovastep.toml dfunc --corner $$0 --samples 0 --out build/diff-corners/dfunc.$$0 > build/diff-corners.dfunc.$$0.log 2>&1; true'
	@{ echo "# Differential transient at every corner"; echo; \
	  echo "Written by \`make diff-corners\` (scripts/results.tcl over signoff's values.csv): the bench"; \
	  echo "dfunc of signoff/ovastep.toml, a single-ended wake with DIFF raised while awake, then a"; \
	  echo "differential wake with codes, at every locked corner on the netlists that the configuration"; \
	  echo "names (the balun on its schematic, the attenuator and driver extracted). CI runs it at tt"; \
	  echo "and ff_hot only. A bench that gave no figure is named under the table."; echo; \
	  tclsh scripts/results.tcl $(foreach c,$(DIFF_CORNERS),build/diff-corners/dfunc.$(c)/spec/values.csv) 2>&1; } > doc/diff-corners.md

# datasheet plots from tt and corner runs, outside CI; needs Debian's gnuplot and KLayout
PLOT_CORNERS := tt ss_cold ss_hot ff_hot

plots: views layout
	@rm -rf build/plots; mkdir -p build/plots doc/plots
	@{ for corner in $(PLOT_CORNERS); do echo "plots/plots.toml curves_sp $$corner"; done; \
	  echo "plots/plots.toml curves_diff tt"; \
	  for bench in compress settle wake; do echo "signoff/ovastep.toml $$bench tt"; done; } | xargs -P 4 -L 1 sh -c \
	  'signoff sim $$0 $$1 --corner $$2 --samples 0 --out build/plots/$$1.$$2 > build/plots/$$1.$$2.log 2>&1 || { tail -3 build/plots/$$1.$$2.log; exit 255; }'
	tclsh plots/curves.tcl build/plots build/plots/tables
	gnuplot -e "data='build/plots/tables'; out='doc/plots'" plots/curves.gp
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r plots/layout.py -rd gds=build/layout/atten.gds -rd png=doc/plots/layout.png
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r plots/layout.py -rd gds=build/layout/bias.gds -rd png=doc/plots/bias_layout.png
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r plots/layout.py -rd gds=build/layout/driver.gds -rd png=doc/plots/driver_layout.png

measure-test:
	tclsh tests/run_measure.tcl

# every configuration whole, side by side; each log is printed when all are done, then the
# open list whatever the verdict
signoff: views layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: measure-test signoff

clean:
	rm -rf build
