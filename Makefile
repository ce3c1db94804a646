# amidband_nssar build and run targets

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := nssar_bootstrap nssar_dac nssar_integrator nssar_comparator nssar_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/amidband_nssar.toml

.PHONY: all netlist conversion model-test bench-test test signoff clean

all: conversion

netlist: $(NETLISTS)

include logic/logic.mk

# the typical conversion run; prints the codes it reads
conversion: netlist logic layout
	signoff sim $(CONFIG) conversion --corner tt
	@grep '^code ' build/signoff/amidband_nssar.sim.conversion/spec/conversion/tt/command.log

# what CI runs: the project's own tests, then signoff on every configuration
test: netlist logic logic-test model model-test bench-test layout logic-flow
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# spectrum code on synthetic sines
model-test:
	python3 tests/model/test_spectrum.py

# thin-oxide measure lines of the conversion bench on small netlists
bench-test:
	tclsh tests/benches/test_thin_oxide.tcl

# the core's netlist holds its two blocks
build/xschem/nssar_core.spice: xschem/nssar_comparator.sch xschem/nssar_integrator.sch \
  xschem/nssar_comparator.sym xschem/nssar_integrator.sym

# xschem wants a writable HOME with a .xschem folder, and parallel runs need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || (cat build/xschem/$*.log; exit 1)

clean:
	rm -rf build

# drawn core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/nssar_core.gds

build/layout/nssar_core.gds: layout/nssar_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/nssar_core.tcl > nssar_core.log 2>&1
	@grep -q '^nssar_core ' build/layout/nssar_core.log || (tail build/layout/nssar_core.log; exit 1)

# picture of the core for the documents
doc/nssar_core.png: build/layout/nssar_core.gds layout/plot_core.py
	klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@

# model spectrum and NTF, and the typical +-0.7 full-scale codes of the last signoff run beside the model's
# These need matplotlib, which make test does not.
PLOT_BUILD := build/plot
CONVERSION_LOG ?= build/signoff/amidband_nssar/spec/conversion/tt/command.log

doc/model_spectrum.png: build/model/nssar_model_sine.vvp model/plots.py model/spectrum.py
	@mkdir -p $(PLOT_BUILD)
	cd $(PLOT_BUILD) && vvp -n ../model/nssar_model_sine.vvp +codes=sine_codes.txt > sine.log
	python3 model/plots.py spectrum $(PLOT_BUILD)/sine_codes.txt rtl/nssar_model.sv $@

doc/conversion_codes.png: build/model/nssar_model_levels.vvp model/plots.py $(CONVERSION_LOG)
	@mkdir -p $(PLOT_BUILD)
	vvp -n build/model/nssar_model_levels.vvp > $(PLOT_BUILD)/levels.log
	python3 model/plots.py codes $(CONVERSION_LOG) $(PLOT_BUILD)/levels.log $@

.PHONY: plot
plot: doc/nssar_core.png doc/model_spectrum.png doc/conversion_codes.png

# crossed corners, once, outside CI
CROSSED := signoff/crossed/amidband_nssar_crossed.toml
CROSSED_RECORD := signoff/crossed/record.txt
CROSSED_FULL := ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSED_COMPARATOR := sf_cold_low sf_hot_low fs_cold_low fs_hot_low
CROSSED_MIDSCALE := tt ss_hot ss_cold ff_hot $(CROSSED_FULL)
CROSSED_JOBS ?= $(shell nproc)
# The converter decks go first, then the short benches fill the lanes that are left.
CROSSED_RUNS := $(CROSSED_FULL:%=conversion/%) $(CROSSED_MIDSCALE:%=midscale/%) \
  $(foreach corner,tt ss_hot ss_cold ff_hot,comparator_memory/$(corner)) \
  $(foreach corner,$(CROSSED_FULL) $(CROSSED_COMPARATOR),flop_delay/$(corner)) \
  $(foreach corner,$(CROSSED_FULL) $(CROSSED_COMPARATOR),comparator_speed/$(corner) comparator_gain/$(corner)) \
  $(CROSSED_FULL:%=dac/%)

.PHONY: crossed crossed-runs crossed-record FORCE

# One core a run. The record is written even when a run fails.
crossed: netlist logic layout
	@rm -rf build/crossed
	$(MAKE) -k -j$(CROSSED_JOBS) crossed-runs; status=$$?; $(MAKE) crossed-record; exit $$status

crossed-record:
	@{ echo "make crossed at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; echo; \
	for run in $(CROSSED_RUNS); do \
	  echo "== $$run"; cat build/crossed/$$run.log 2>/dev/null || echo "no run"; \
	  grep -h -E '^(code [0-9]+ |int_after_share [0-9]+ |[a-z_0-9]+ = )' build/crossed/$$run/spec/*/*/run.log build/crossed/$$run/spec/*/*/command.log 2>/dev/null; \
	  echo; \
	done; } > $(CROSSED_RECORD)

crossed-runs: $(CROSSED_RUNS:%=build/crossed/%.log)

# signoff wants an output folder of its own for each run, so two corners of one bench can run together
build/crossed/%.log: FORCE
	@mkdir -p $(@D)
	signoff sim -j 1 --out build/crossed/$* $(CROSSED) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) > $@.part 2>&1; \
	status=$$?; mv $@.part $@; cat $@; exit $$status
