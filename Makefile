# SHRAM build: netlists from the xschem leaves, the controller's simulation image, tests and sign-off.
# `make demo` runs one 10-bit conversion at tt on transistors; `make test` is what .ci/run calls.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := shram_bias shram_vi shram_ramp shram_th shram_preamp shram_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all deps netlists rtl test demo edges plots clean layout mismatch crossings calibrate
all: netlists rtl

# xschem writes each leaf as a .subckt (top_is_subckt); an empty HOME needs ~/.xschem first.
netlists: $(NETLISTS)
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The few kit standard cells that the benches and shram_cmp use, cut out of the kit's SPICE.
KITCELLS := buf_2 buf_4 clkinv_1 inv_1 dfxtp_1 dfrtn_1
build/kitcells.spice: $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
	@mkdir -p build
	awk -v want="$(KITCELLS)" 'BEGIN{n=split(want,w," ");for(i=1;i<=n;i++)keep["sky130_fd_sc_hd__" w[i]]=1} \
	  /^\.subckt/{on=($$2 in keep)} on{print} /^\.ends/{on=0}' $< > $@
	@test $$(grep -c '^\.subckt' $@) -eq $(words $(KITCELLS)) || { echo "kit cells missing in $@"; rm -f $@; exit 1; }
netlists: build/kitcells.spice

# The controller's simulation image for d_cosim (benches), compiled by Icarus with the kit's Verilog
# models of the standard cells that the controller instantiates (the strobe's clock gates).
RTL  := rtl/shram_ctrl.sv rtl/shram_sclk.sv rtl/shram_cosim.sv
KITV := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rtl: build/shram_cosim.vvp
build/shram_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s shram_cosim -o $@ $(RTL) $(KITV)/primitives.v $(KITV)/sky130_fd_sc_hd.v

# The Python packages the benches and tests import (the EDA tools and the kit come with the machine).
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy

# Tests: the measurement code's own tests, then the sign-off of every configuration in signoff/.
# Only SIGNOFF PASS is signed off; OPEN means every failure is listed in signoff/pending.  The
# configurations run at once (each in its own build/signoff/NAME); their outputs are printed in turn,
# and the target fails when any run failed or left no exit status.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: deps netlists rtl layout
	$(PYTHON) -m pytest -q tests
	@rm -f build/*.signoff.txt build/*.signoff.rc
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  (signoff run $$c > build/$$n.signoff.txt 2>&1; echo $$? > build/$$n.signoff.rc) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/$$n.signoff.txt; test "$$(cat build/$$n.signoff.rc)" = 0 || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

# The main job at tt: the model's block decks and its calibration code, then 8-bit conversions of
# 0.15, 0.35 and 0.55 V on transistors at that code; prints the codes, their errors and the model's.
demo: deps netlists rtl layout
	signoff sim signoff/shram.toml conv8 --corner tt

# Review D6/D7: conversions at and beyond the range ends at tt, recorded in docs/edges.md (outside
# CI: whole-converter runs; each range at 0.09 V, just above 0.1 V, just below 0.6 V and at 0.62 V).
edges: deps netlists rtl layout
	SHRAM_VINS="0.09 0.1002 0.5998 0.62" signoff sim signoff/shram.toml conv10 --corner tt --out build/signoff/edges10 > build/edges10.txt 2>&1 & \
	SHRAM_VINS="0.09 0.1005 0.599 0.62" signoff sim signoff/shram.toml conv8 --corner tt --out build/signoff/edges8 > build/edges8.txt 2>&1 & \
	SHRAM_VINS="0.599 0.1005" signoff sim signoff/shram.toml conv8 --corner tt --out build/signoff/edges8t > build/edges8t.txt 2>&1 & \
	wait
	$(PYTHON) benches/record_edges.py build/edges10.txt build/edges8.txt build/edges8t.txt > docs/edges.md

# Plots for the docs from the last `signoff run` (needs matplotlib: ramp bow, the model's INL and DNL at
# each corner, conversion codes on transistors) and the layout (KLayout's Python module,
# $PYTHON_EXE): docs/plots/*.png.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) benches/plot_ramp.py build/signoff/shram/spec docs/plots/ramp_bow.png
	$(PYTHON) benches/plot_model.py build/signoff/shram/spec docs/plots
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/shram_ramp.gds docs/plots/shram_ramp_layout.png

# Ramp core layout (Magic, layout/shram_ramp.tcl) into build/layout/; Magic exits 0 even when the
# script fails, so the rule checks that a fresh GDS was written.
layout: build/xschem/shram_ramp.spice
	@mkdir -p build/layout
	rm -f build/layout/shram_ramp.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/shram_ramp.tcl < /dev/null
	@test -s build/layout/shram_ramp.gds || { echo "layout/shram_ramp.tcl wrote no GDS"; exit 1; }

# Fixed-seed mismatch records (outside CI; records/shram_records.toml, typical corner, ramp core extracted):
# the M0 K-of-4K ratio and the comparator offset over 40 seeds, and conv8 over 10 seeds with each die's
# trim code found by slope runs of the same netlist under the same seed (review F7, F8).  Written to docs/mismatch.md,
# failures too.
REC := $(PYTHON) benches/record_samples.py
mismatch: deps netlists rtl layout
	signoff sim records/shram_records.toml m0_ratio cmp_offset conv8_mc --out build/records/mismatch \
	  > build/records_mismatch.txt 2>&1; tail -n 12 build/records_mismatch.txt
	{ echo "# Mismatch records"; echo; \
	  echo "Made by \`make mismatch\` (records/shram_records.toml): \`signoff sim\` at tt with fixed-seed mismatch,"; \
	  echo "ramp core extracted from its layout, other blocks schematic. Limits are the budgets of architecture"; \
	  echo "section 4 and the conv8_codes row; they gate nothing in CI. Summary as signoff wrote it:"; echo; \
	  cat build/records/mismatch/spec/table.md; echo; \
	  echo "signoff sim words the rows \"on the schematic\"; the runs hold the ramp core as Magic extracted it."; echo; \
	  echo "## M0 K-of-4K ratio error (%), each seed"; echo; $(REC) build/records/mismatch/spec/m0_ratio ratio_err_pct; echo; \
	  echo "## Comparator offset at CM 0.35 V (mV), each seed"; echo; $(REC) build/records/mismatch/spec/cmp_offset offset_mv; echo; \
	  echo "## conv8 with each die's own trim code: code and error (LSB8) at 0.15, 0.35, 0.55 V"; echo; \
	  $(REC) build/records/mismatch/spec/conv8_mc trim_code vin_150mv_code vin_350mv_code vin_550mv_code; } > docs/mismatch.md

# Crossings (outside CI; records/shram_crossings.toml): each block's shortest bench at the corners beyond
# the CI three (ss -40 C res/cap low, ff 105 C 1.62 V, ff 105 C 1.98 V res/cap high, VCCD/VDDA 1.62/1.98 V
# both ways).  Written to docs/crossings.md, failures too.
crossings: deps netlists rtl layout
	signoff sim records/shram_crossings.toml startup vi_loop rc_loop slope ramp_bow th cm_loop cmp_offset \
	  --out build/records/crossings > build/records_crossings.txt 2>&1; tail -n 20 build/records_crossings.txt
	{ echo "# Crossings"; echo; \
	  echo "Made by \`make crossings\` (records/shram_crossings.toml): each block's shortest bench at the crossings"; \
	  echo "the specification's ranges allow beyond the CI corners; ramp core extracted from its layout, other"; \
	  echo "blocks schematic. Summary as signoff wrote it (limits of the locked and project rows):"; echo; \
	  cat build/records/crossings/spec/table.md; echo; \
	  echo "signoff sim words every row \"on the schematic\"; the runs hold the ramp core as Magic extracted it."; echo; \
	  echo "Corners: ss_cold_rclow = ss, 1.62 V, -40 C, res/cap low; ff_hot_162 = ff, 1.62 V, 105 C, res/cap low;"; \
	  echo "ff_hot_rchigh = ff, 1.98 V, 105 C, res/cap high; tt_vccd162_vdda198 and tt_vccd198_vdda162 = tt, 27 C"; \
	  echo "with the logic supply VCCD and the analog supply VDDA at the two ends (review F12)."; echo; \
	  echo "## Uncalibrated slope (%) at each crossing"; echo; $(REC) build/records/crossings/spec/slope err_pct; echo; \
	  echo "## V-to-I phase margin (deg)"; echo; $(REC) build/records/crossings/spec/vi_loop pm_deg; } > docs/crossings.md

# Calibration on transistors (outside CI; records/shram_calibrate.toml, over 2 h 20 min of one
# core a corner): the controller's search on the whole converter at tt, ss_cold and ff_hot, beside the model's
# calibration code at the same corner.  Written to docs/calibrate.md, failures too.
calibrate: deps netlists rtl layout
	signoff sim records/shram_calibrate.toml calibrate --out build/records/calibrate -j 3 \
	  > build/records_calibrate.txt 2>&1; tail -n 8 build/records_calibrate.txt
	{ echo "# Calibration on transistors"; echo; \
	  echo "Made by \`make calibrate\` (records/shram_calibrate.toml): the controller's calibration search on the"; \
	  echo "whole converter on transistors (ramp core extracted from its layout, other blocks schematic), and"; \
	  echo "the model's calibration code from its block decks at the same corner. Summary as signoff wrote it:"; echo; \
	  cat build/records/calibrate/spec/table.md; echo; \
	  echo "signoff sim words the rows \"on the schematic\"; the runs hold the ramp core as Magic extracted it."; echo; \
	  echo "## Codes at each corner"; echo; \
	  $(REC) build/records/calibrate/spec/calibrate model_cal_code model_cal_err cal_trim cal_err code_diff cal_done_us; } > docs/calibrate.md
