# doorpulse build

CELLS  := $(basename $(notdir $(wildcard xschem/*.sch)))
NETDIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist benches layout layout-png run test signoff clean driver-block block-oneshot block-mask_window block-latency mask-window dco-range dco-pushing dco-plates longest-burst supply-inductance crossings long-train tuning-curves edge-spacing

all: netlist benches layout

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Netlist one leaf cell
# xschem comments out the top-level .subckt lines, so they are restored here.
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(NETDIR) -N $*.raw.spice $*.sch >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(NETDIR)/$*.raw.spice > $@
	@rm -f $(NETDIR)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Paste the shared control scripts into the bench decks
benches:
	tclsh tools/benches.tcl

# Draw the driver with the PDK's MOS generator into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/driver.gds
build/layout/driver.gds: layout/driver.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/driver.tcl < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@grep '^driver:' build/layout/magic.log && grep -q 'wrote driver.mag and driver.gds' build/layout/magic.log || { tail -n 20 build/layout/magic.log; echo 'layout/driver.tcl did not finish'; exit 1; }
	@test -s build/layout/driver.mag

# Picture the drawn driver for the documentation
PYTHON_EXE ?= python3
layout-png: build/layout/driver.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) tools/layout_png.py $< doc/driver_layout.png 1200

# Extract the drawn driver as sign-off simulates it
EXTRACTED := build/extracted/driver.spice
$(EXTRACTED): build/layout/driver.gds $(NETDIR)/driver.spice
	signoff extract signoff/driver.toml driver
	@grep -q '^\.subckt driver ' $@

# Measurement tests beside sign-off on every configuration
# The tests take one core for about a minute and a half, so they run while sign-off starts.
test: all
	@python3 -c 'import numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	@echo "measurement tests: started, log in build/tests.log"; \
	tclsh tests/run.tcl > build/tests.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tests_status=$$?; \
	echo; echo "== measurement tests"; cat build/tests.log; \
	test $$status = 0 && test $$tests_status = 0

# The configurations run side by side, so that the drawn driver's benches fill the
# cores that the longest transmitter benches leave idle.
signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config: started, log in build/signoff-$$(basename $$config .toml).log"; \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    echo; echo "== signoff run $$config"; cat $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	echo; tclsh tools/bench_seconds.tcl; \
	exit $$status

# Block run of the predriver, driver, DC block and decap
driver-block: $(NETDIR)/predriver.spice $(EXTRACTED) $(NETDIR)/dcblock.spice $(NETDIR)/decap.spice
	@mkdir -p build/driver-$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/driver-$(CORNER)/
	tclsh tools/corner_header.tcl $(CORNER) > build/driver-$(CORNER)/hdr.spice
	echo 'source tools/paste.tcl; emit build/driver-$(CORNER)/driver.sp [expand [pwd] [slurp bench/blocks/driver.sp]]' | tclsh
	cd build/driver-$(CORNER) && PDK=ihp-sg13g2 ngspice -b driver.sp > driver.log 2>&1
	@grep -E '^(network|ring rate|idle|driver block)' build/driver-$(CORNER)/driver.log
	@! grep -q 'failed measures' build/driver-$(CORNER)/driver.log

# Block runs of the DCO, range and pushing
dco-range dco-pushing: dco-%: $(NETDIR)/dco_ring.spice $(NETDIR)/dco_caps.spice $(NETDIR)/dco_dac.spice $(NETDIR)/predriver.spice $(NETDIR)/decap.spice
	@mkdir -p build/dco-$*-$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/dco-$*-$(CORNER)/
	tclsh tools/corner_header.tcl $(CORNER) > build/dco-$*-$(CORNER)/hdr.spice
	cp bench/blocks/dco_$*.sp build/dco-$*-$(CORNER)/
	cd build/dco-$*-$(CORNER) && PDK=ihp-sg13g2 ngspice -b dco_$*.sp > dco_$*.log 2>&1
	@! grep '^Error' build/dco-$*-$(CORNER)/dco_$*.log
	@grep -E '^(carrier|failed_cases|idle_|burst_energy|code|pushing|fine_step)' build/dco-$*-$(CORNER)/dco_$*.log

# Block run of the DCO's off capacitor plates over a short and a long sleep
# The deck quits with status 1 on a failed measure, so the figures are printed before the status is checked.
dco-plates: $(NETDIR)/dco_ring.spice $(NETDIR)/dco_caps.spice $(NETDIR)/dco_dac.spice $(NETDIR)/predriver.spice $(NETDIR)/decap.spice
	@mkdir -p build/dco-plates-$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/dco-plates-$(CORNER)/
	tclsh tools/corner_header.tcl $(CORNER) > build/dco-plates-$(CORNER)/hdr.spice
	cp bench/blocks/dco_plates.sp build/dco-plates-$(CORNER)/
	cd build/dco-plates-$(CORNER) && { PDK=ihp-sg13g2 ngspice -b dco_plates.sp > dco_plates.log 2>&1; echo $$? > status; }
	@grep -E '^([a-z_0-9]+ = |[a-z_0-9 ]+ failed$$)' build/dco-plates-$(CORNER)/dco_plates.log || true
	@test "$$(cat build/dco-plates-$(CORNER)/status)" = 0 || { echo "dco_plates: ngspice exited with status $$(cat build/dco-plates-$(CORNER)/status)"; exit 1; }
	@grep -q '^failed_measures = 0$$' build/dco-plates-$(CORNER)/dco_plates.log || { echo 'dco_plates: run incomplete or a measure failed'; exit 1; }

# Run one block deck at CORNER in its own folder
BLOCKDIR := build/blocks
block-oneshot: $(NETDIR)/oneshot.spice
block-mask_window: $(NETDIR)/mask_generator.spice $(NETDIR)/predriver.spice
block-latency: $(CELLS:%=$(NETDIR)/%.spice) $(EXTRACTED)
block-oneshot block-mask_window block-latency: block-%: bench/blocks/%.sp
	@mkdir -p $(BLOCKDIR)/$(CORNER)
	tclsh tools/corner_header.tcl $(CORNER) > $(BLOCKDIR)/$(CORNER)/hdr.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $< $(BLOCKDIR)/$(CORNER)/
	cd $(BLOCKDIR)/$(CORNER) && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	@! grep -i '^error' $(BLOCKDIR)/$(CORNER)/$*.log
	@grep -E '^($*: |[a-z_0-9]+ = )' $(BLOCKDIR)/$(CORNER)/$*.log || { echo '$* printed no figures'; exit 1; }
	@grep '^mask_window:' $(BLOCKDIR)/$(CORNER)/$*.log || true

# Window and STOP at the corners of the review
mask-window:
	for c in slow slow_cold typical; do $(MAKE) block-mask_window CORNER=$$c || exit 1; done

# One whole-transmitter bench outside sign-off, at any corner of tools/corner_header.tcl
# The driver is its extraction. ALTER adds a control line after the thread setting,
# SUFFIX names the run folder, and SUPPLY_L puts an inductor in series with the supply's 0.5 ohm.
WHOLE = build/whole-$*-$(CORNER)$(SUFFIX)
SUPPLY_EDIT = $(if $(SUPPLY_L),-e 's/^Rsupply vsupply vdd 0.5$$/Rsupply vsupply vsupply_l 0.5\nLsupply vsupply_l vdd $(SUPPLY_L)/')
whole-%: all $(EXTRACTED)
	@mkdir -p $(WHOLE)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(WHOLE)/
	tclsh tools/corner_header.tcl $(CORNER) > $(WHOLE)/hdr.spice
	sed -e '' $(SUPPLY_EDIT) bench/fixture.sp > $(WHOLE)/fixture.sp
	$(if $(SUPPLY_L),grep -q '^Lsupply ' $(WHOLE)/fixture.sp)
	{ head -n 1 build/bench/$*.sp; echo '.include hdr.spice'; \
	  for netlist in $(filter-out driver,$(CELLS)); do echo ".include ../../$(NETDIR)/$$netlist.spice"; done; \
	  echo '.include ../../$(EXTRACTED)'; \
	  tail -n +2 build/bench/$*.sp | sed -e 's/^set num_threads=1$$/&\n$(ALTER)/' \
	      -e 's#^\.include \.\./\.\./bench/fixture\.sp$$#.include fixture.sp#'; } > $(WHOLE)/$*.sp
	grep -q '^\.include fixture\.sp$$' $(WHOLE)/$*.sp
	cd $(WHOLE) && { PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1 || { tail -n 5 $*.log; echo '$* at $(CORNER): ngspice failed, log in $(WHOLE)/$*.log'; exit 1; }; }
	@! grep '^Error' $(WHOLE)/$*.log
	@grep -E '^[a-z_0-9]+ = ' $(WHOLE)/$*.log

# Top level with a zero-volt meter on each block's vdd and on iref
METERED := build/metered/doorpulse.spice
$(METERED): spice/doorpulse.spice tools/meter_supplies.tcl tools/paste.tcl
	tclsh tools/meter_supplies.tcl $< $@
whole-sleep whole-energy: $(METERED)

# Supply power 130 ns and 10 us after one burst, at typical over temperature and at fast and hot
IDLE_CORNERS := typical_cold typical typical_hot fast_hot
.PHONY: idle-temperatures energy-by-block
idle-temperatures:
	for corner in $(IDLE_CORNERS); do \
	    echo "== sleep at $$corner"; \
	    $(MAKE) --no-print-directory whole-sleep CORNER=$$corner || exit 1; \
	done

# Supply energy of each block over one burst at CORNER
energy-by-block:
	$(MAKE) --no-print-directory whole-energy

# chan3494 with the longest burst (MW = 11)
longest-burst:
	$(MAKE) --no-print-directory whole-chan3494 ALTER='alterparam mwcode = 3' SUFFIX=-mw11

# chan3994 with 1 nH in series with the supply's 0.5 ohm
supply-inductance:
	for corner in typical slow; do \
	    $(MAKE) --no-print-directory whole-chan3994 CORNER=$$corner SUPPLY_L=1n SUFFIX=-1nH || exit 1; \
	done

# Two data edges 300 ps to 8 ns apart on the function bench's code
edge-spacing:
	$(MAKE) --no-print-directory whole-edge_spacing
	@grep '^edge_spacing: ' build/whole-edge_spacing-$(CORNER)/edge_spacing.log
	@grep -q '^cases = 8$$' build/whole-edge_spacing-$(CORNER)/edge_spacing.log && grep -q '^failed_measures = 0$$' build/whole-edge_spacing-$(CORNER)/edge_spacing.log || { echo 'edge_spacing: a case was not measured'; exit 1; }

# Whole transmitter on the 3994 MHz code that the search finds, with a plot of the burst
run:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	$(MAKE) --no-print-directory whole-show3994
	python3 tools/plot_burst.py build/whole-show3994-$(CORNER)/burst.txt build/doorpulse_burst.png

# Burst and spectrum on each channel's searched code, for the datasheet
.PHONY: bursts
bursts:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	$(MAKE) --no-print-directory -j3 whole-show3494 whole-show3994 whole-show4493
	python3 tools/plot_burst.py build/whole-show3494-$(CORNER)/burst.txt build/whole-show3994-$(CORNER)/burst.txt \
	    build/whole-show4493-$(CORNER)/burst.txt doc/bursts_$(CORNER).png

# Model parameters from the block runs at CORNER, outside sign-off
# The run folder gets the same header and cell netlist that sign-off hands the model bench.
MODELDIR = build/model-$(CORNER)
.PHONY: model-params
model-params: all $(EXTRACTED)
	@mkdir -p $(MODELDIR)
	tclsh tools/corner_header.tcl $(CORNER) > $(MODELDIR)/header.spice
	cat $(foreach cell,$(filter-out driver,$(CELLS)),$(NETDIR)/$(cell).spice) $(EXTRACTED) > $(MODELDIR)/cells.spice
	SIGNOFF_HEADER=$(abspath $(MODELDIR))/header.spice SIGNOFF_NETLIST=$(abspath $(MODELDIR))/cells.spice \
	SIGNOFF_DIR=$(abspath $(MODELDIR)) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(MODELDIR)/header.spice) \
	    tclsh tools/model_bench.tcl params

# Block-run results that the model targets reuse
# Each file is written only after its run has passed, so a failed or stale run is repeated.
build/model-%/model_parameters.txt: $(CELLS:%=$(NETDIR)/%.spice) $(EXTRACTED) tools/model_bench.tcl $(wildcard bench/model/*)
	$(MAKE) --no-print-directory model-params CORNER=$*
build/driver-%/driver_figures.txt: $(NETDIR)/predriver.spice $(EXTRACTED) $(NETDIR)/dcblock.spice $(NETDIR)/decap.spice bench/blocks/driver.sp bench/spectrum.ctl
	$(MAKE) --no-print-directory driver-block CORNER=$*
	grep -E '^(network|ring rate|idle|driver block)' build/driver-$*/driver.log > $@

# Model train of 1000 bursts on each channel against the FCC mask, at typical
long-train: build/model-typical/model_parameters.txt build/driver-typical/driver_figures.txt
	@python3 -c 'import numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	tclsh tools/long_train.tcl $^ build/long_train doc/long_train_psd.png

# Model carrier of every code at slow, typical and fast
TUNING_CORNERS := slow typical fast
tuning-curves: $(TUNING_CORNERS:%=build/model-%/model_parameters.txt)
	@python3 -c 'import numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	tclsh tools/tuning_curves.tcl build/tuning_curves doc/tuning_curves.png $(TUNING_CORNERS)

# Shortest benches at the crossed corners
CROSSINGS := ff_lv_hot ss_hv_cold tt_rwcs tt_rbcs
crossings:
	@for corner in $(CROSSINGS); do \
	    for target in whole-function block-oneshot block-mask_window driver-block dco-range; do \
	        echo "== $$target at $$corner"; \
	        $(MAKE) --no-print-directory $$target CORNER=$$corner || echo "$$target at $$corner FAILED"; \
	    done; \
	done

clean:
	rm -rf build spec

# Datasheet figure table from the last sign-off run in build/signoff, named by RUN
.PHONY: datasheet-figures
datasheet-figures:
	tclsh tools/datasheet_figures.tcl "$(RUN)" doc/datasheet_figures.rst doc/datasheet_spurs.rst
