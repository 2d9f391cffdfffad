PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota_ab gain_core bias_gen ctrl_port trim_dac
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORES ?= 2
TYPICAL := function gainlaw thd trim noise bandwidth headroom power loop_vtoi loop_tia loop_bias loop_ctrl startup feedthrough quiet

.PHONY: all netlists layout test typical signoff cost crossings slope density oppoint clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so each run gets one inside build/
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# gain_core and bias_gen drawn by the kit's Magic device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := gain_core bias_gen

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

$(DRAWN:%=build/layout/%.gds) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(DRAWN:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || { tail -20 build/layout/core.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "no $$cell.gds, see build/layout/core.log"; exit 1; }; done

# Magic's extraction with wiring capacitance, each transistor's fingers folded
# back into one instance for simulation speed
build/layout/%.spice: build/layout/%.gds scripts/layout/extract.tcl scripts/layout/fold.tcl scripts/lib/netlist.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cp $< build/layout/$*/
	cd build/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/layout/extract.tcl < /dev/null > extract.log 2>&1
	@grep -q '^\.subckt $* ' build/layout/$*/$*.spice || { echo "no extracted $*, see build/layout/$*/extract.log"; exit 1; }
	tclsh scripts/layout/fold.tcl build/layout/$*/$*.spice $@

test:
	tclsh tests/run.tcl

# every bench of the whole VCA at the typical corner, spread over the machine's
# cores by one call of signoff, which fails when any bench fails
JOBS ?= $(shell nproc)

typical: netlists layout
	signoff sim -j $(JOBS) signoff/caplog.toml $(TYPICAL) --corner tt

signoff: netlists
	signoff run signoff/caplog.toml

# simulation time of each bench in the last whole run of both configurations
cost:
	tclsh scripts/doc/cost.tcl

# each block's shortest bench at the crossings of the ranges; only the spec check
# runs, because this configuration includes no locked limits for the lock check.
# The corners that are not defined by the low supply are then run again at 1.98 V.
CROSSINGS_HIGH := ss_cold_nominal_rc,ss_cold_low_rc,ff_hot_high_rc
CROSSINGS_BENCHES := function gainlaw loop_vtoi loop_tia startup loop_ctrl trim

crossings: netlists layout
	signoff run -j $(CORES) --only spec crossings/caplog_crossings.toml
	signoff sim -j $(CORES) --out build/signoff/caplog_crossings_1v98 \
	  --corner $(CROSSINGS_HIGH) --at vdd=1.98 \
	  crossings/caplog_crossings.toml $(CROSSINGS_BENCHES) \
	  > build/signoff/caplog_crossings_1v98.log 2>&1; status=$$?; \
	  cat build/signoff/caplog_crossings_1v98.log; test $$status -eq 0
	@grep -q '^row ' build/signoff/caplog_crossings_1v98.log || { echo "no row was judged at 1.98 V"; exit 1; }
	@! grep '^row ' build/signoff/caplog_crossings_1v98.log | grep -v -e ', met on the schematic' -e ', measured on the schematic: .*(no limit)' || { echo "not every row is met at 1.98 V"; exit 1; }

# slope factor of one core nfet and pfet against current at -40, 27 and 85 C
slope: build/xschem/gain_core.spice
	@mkdir -p build/slope
	@printf "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( \$$sourcepath '$(CURDIR)' )\n" > build/slope/.spiceinit
	cd build/slope && ngspice -b $(CURDIR)/benches/slope_factor.sp > slope.log 2>&1
	@grep -q '^-40 C' build/slope/slope.log || { echo "slope sweep failed, see build/slope/slope.log"; exit 1; }
	@grep '|' build/slope/slope.log

# current ratio of core-type pairs for a 0.1 V gate step against current, geometry and temperature
density:
	@mkdir -p build/density
	@printf "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( \$$sourcepath '$(PDK_ROOT)' )\n" > build/density/.spiceinit
	cd build/density && ngspice -b $(CURDIR)/benches/density.sp > density.log 2>&1
	@! grep -q -i -e 'failed' -e 'error' build/density/density.log || { echo "density sweep failed, see build/density/density.log"; exit 1; }
	@test `grep -c '^[np][0-9].* | .* | .* | .* | ' build/density/density.log` -eq 48 || { echo "density sweep incomplete, see build/density/density.log"; exit 1; }
	@grep '|' build/density/density.log

oppoint: netlists
	tclsh scripts/doc/oppoint.tcl

clean:
	rm -rf build
