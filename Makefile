# atalaia-ppg: build the netlists from the schematics, the RTL for d_cosim, and run the tests.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc
NETDIR  := build/netlist
# Leaf blocks: each schematic's netlist holds its own subcircuit only.
LEAVES  := tia gm_cell cmfb_shaper trim_string xy_follower bias test_path
# Hierarchical blocks: the netlist keeps only the top subcircuit; its leaves come from their own files.
HIER    := shaper_core

NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice) $(HIER:%=$(NETDIR)/%.spice)

.PHONY: all netlists rtl loops run test blocks crossings trim-mismatch range-mismatch curves model-records clean logic flow
all: netlists rtl loops

# The test controller for d_cosim (Icarus).
rtl: build/rtl/test_ctrl.vvp
build/rtl/test_ctrl.vvp: rtl/test_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The test logic by hand: its Icarus bench and reset test (build/logic/), and the stock OpenROAD flow
# (sky130hd) with slack at the slow and fast Liberty (build/flow/). signoff runs the same as benches
# logic and flow.
logic:
	python3 benches/logic.py
flow:
	python3 flow/run_flow.py

netlists: $(NETLISTS)

# Loop-broken copies for the loop benches (bench-side only; the product netlists are untouched).
LOOPS := $(NETDIR)/tia_lb.spice $(NETDIR)/tia_cmlb.spice
LOOPS += $(NETDIR)/cmfb_shaper_lb.spice $(NETDIR)/shaper_core_lb1.spice $(NETDIR)/shaper_core_lb2.spice
LOOPS += $(NETDIR)/xy_follower_lbx.spice $(NETDIR)/xy_follower_lby.spice
LOOPS += $(NETDIR)/trim_string_lb.spice
loops: $(LOOPS)

# xy_follower: each flipped follower's loop broken at its shunt device's gate (DX at MSX, DY at MSY).
$(NETDIR)/xy_follower_lbx.spice: $(NETDIR)/xy_follower.spice tools/break_loop.py
	python3 tools/break_loop.py $< xy_follower DX XMSX xy_follower_lbx > $@
$(NETDIR)/xy_follower_lby.spice: $(NETDIR)/xy_follower.spice tools/break_loop.py
	python3 tools/break_loop.py $< xy_follower DY XMSY,XSWY xy_follower_lby > $@

# trim_string: the Vc limiter's loop broken at the divert device's gate (LC at MLD).
$(NETDIR)/trim_string_lb.spice: $(NETDIR)/trim_string.spice tools/break_loop.py
	python3 tools/break_loop.py $< trim_string LC XMLD trim_string_lb > $@

# shaper: one CMFB's input broken, VP at its sense device MA1 and VN at MB1 (the bench drives the two
# probes in phase: the common-mode loop), so that every CM path of cmfb_shaper is inside the loop: the
# loads through CMG, the booster through DK and J, the pull-downs through K. The core copy uses it for
# int1 or int2 only.
$(NETDIR)/cmfb_shaper_lb.spice: $(NETDIR)/cmfb_shaper.spice tools/break_loop.py
	python3 tools/break_loop.py $< cmfb_shaper VP XMA1 cmfb_shaper_lb VN XMB1 > $@
# The core's copies are made from the drawn core's extraction (build/extracted/shaper_core.spice, below),
# so loop_cm_shaper reads the extracted wiring, as the channel benches do: see the layout targets.

# tia: differential loop broken at the input pair's gates; common-mode loop at the CMFB's output.
$(NETDIR)/tia_lb.spice: $(NETDIR)/tia.spice tools/break_loop.py
	python3 tools/break_loop.py $< tia INN XM1 tia_lb INP XM2 > $@
$(NETDIR)/tia_cmlb.spice: $(NETDIR)/tia.spice tools/break_loop.py
	python3 tools/break_loop.py $< tia CMC XMN1,XMN2 tia_cmlb > $@

$(NETDIR)/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR)/full --netlist_filename $*.spice $< >/dev/null
	python3 tools/top_subckt.py $* $(NETDIR)/full/$*.spice $(filter-out $*,$(LEAVES) $(HIER)) > $@

# The main job: the whole channel at typical: prints Zt, fc and current, plots the output (build/output.png).
SIMDIR := build/signoff/atalaia.sim
run: all
	signoff sim signoff/atalaia.toml chain --corner tt | tee build/run.log
	signoff sim signoff/atalaia.toml ac --corner tt | tee -a build/run.log
	python3 tools/run_summary.py $(SIMDIR).chain/spec/chain/tt/run.log $(SIMDIR).ac/spec/ac/tt/run.log
	python3 tools/plot_output.py $(SIMDIR).chain/spec/chain/tt/chain_out.txt build/output.png

# The tests (what CI runs): unit tests of the measurement code, the drawn core's own sign-off (DRC, LVS,
# extraction, its block rows, the planted layout fault), then the whole sign-off.
test: all
	python3 -m pytest -q tests
	signoff run signoff/shaper_core.toml | tee build/signoff_shaper_core.log
	signoff run signoff/atalaia.toml | tee build/signoff.log
	python3 tools/fc_spread.py build/signoff/atalaia/spec/range build/fc_code.png

# The block benches that no row of the specification uses, at the four corners (outside CI): each bench's
# line of figures a corner in build/blocks/BENCH.log; a bench that fails to run makes the target fail.
BLOCKS := tia_block gm_cell shaper_block follower_block bias_block test_path_block
blocks: all
	@mkdir -p build/blocks
	failed=""; for b in $(BLOCKS); do \
	  signoff sim signoff/atalaia.toml $$b --corner tt,slow,fast,slow_hot -j 4 --out build/blocks/$$b \
	    > build/blocks/$$b.log 2>&1 || failed="$$failed $$b"; \
	  grep -E "^$$b " build/blocks/$$b.log || true; done; \
	if [ -n "$$failed" ]; then echo "blocks: signoff sim failed for:$$failed"; exit 1; fi

# The crossings (outside CI): each block's shortest bench, the shaper's CM loops (loop_cm_shaper), the
# channel's gain and cutoff (ac), its transient with the controller (chain) and the range bench at the seven
# corners that crossings/crossings.toml adds to the lock's (ff cold and ff at 1.62 V hot with low R and C,
# ss cold with low R and C, ff hot with high R and C, ff at 1.62 V hot with high R and C, ss and tt cold at
# 1.98 V). Each bench's log (a line of figures a corner) in build/crossings/; a bench that fails to run is
# named at the end and makes the target fail. Rows with mismatch samples are left out here (--samples 0):
# they have their own targets.
XCORNERS := ff_cold,ff_lowv_hot,ss_cold_lowrc,ff_hot_highrc,ff_lowv_hot_highrc,ss_cold_highv,tt_cold_highv
XBENCHES := $(BLOCKS) loop_cm_shaper ac chain range
XJOBS ?= 4
crossings: all
	@mkdir -p build/crossings
	failed=""; for b in $(XBENCHES); do \
	  signoff sim crossings/crossings.toml $$b --corner $(XCORNERS) --samples 0 -j $(XJOBS) --out build/crossings/$$b \
	    > build/crossings/$$b.log 2>&1 || failed="$$failed $$b"; \
	  grep -E "^$$b " build/crossings/$$b.log || true; done; \
	if [ -n "$$failed" ]; then echo "crossings: signoff sim failed for:$$failed"; exit 1; fi

# The production trim over 10 fixed-seed mismatch samples at tt (outside CI): cutoff and test-mode error
# of each sample (rows cutoff_mismatch and test_mode_mismatch of crossings/crossings.toml).
trim-mismatch: all
	signoff sim crossings/crossings.toml trim --corner tt --samples 10 -j $(XJOBS) \
	  --out build/trim_mismatch | tee build/trim_mismatch.log

# The trim range over 10 fixed-seed mismatch samples at fast and slow_hot (outside CI, about 20 range runs of
# 3 minutes), then the spread of Vc over 10 samples of string_block at tt: rows trim_low_mismatch,
# trim_high_mismatch, trim_step_mismatch and vc_mismatch of crossings/crossings.toml, the runs in
# build/range_mismatch/ and each bench's lines in build/range_mismatch/BENCH.log. string_block's own row
# pm_lim is read at fast only, so its run at tt always ends not measured and non-zero: that step is judged
# by the vc_mismatch line alone.
range-mismatch: all
	@mkdir -p build/range_mismatch
	failed=""; \
	signoff sim crossings/crossings.toml range --corner fast,slow_hot --samples 10 -j 2 \
	  --out build/range_mismatch/range > build/range_mismatch/range.log 2>&1 || failed="$$failed range"; \
	signoff sim crossings/crossings.toml string_block --corner tt --samples 10 -j 2 \
	  --out build/range_mismatch/string_block > build/range_mismatch/string_block.log 2>&1 || true; \
	grep -q "^row vc_mismatch, met" build/range_mismatch/string_block.log || failed="$$failed string_block"; \
	grep -h "^row " build/range_mismatch/range.log build/range_mismatch/string_block.log || true; \
	if [ -n "$$failed" ]; then echo "range-mismatch: signoff sim failed for:$$failed"; exit 1; fi

# The datasheet's curves (outside CI): each bench runs once into $(CURVES)/BENCH (its printed lines in
# $(CURVES)/BENCH.log, written when the run ends; remove that log to run it again), then tools/curves.py
# draws the PNGs in doc/: the response bench at tt (|Zt| at codes 0, 16, 32, 48, 63), the noise bench at
# the four corners (85 C, each corner's trimmed code), the trim bench at tt (its step records, 10-20
# minutes). At most two simulations at once. doc/fc_code.png comes from `make test` (tools/fc_spread.py).
# A missed row does not stop the target (the noise rows miss): a record that is missing does.
CURVES ?= build/curves
CURVE_PNGS := doc/response_codes.png doc/noise_density.png doc/step_tout.png
curves: $(CURVE_PNGS)
$(CURVES)/response.log $(CURVES)/trim.log: CURVE_CORNERS := tt
$(CURVES)/noise.log: CURVE_CORNERS := tt,slow,fast,slow_hot
$(CURVES)/%.log: | all
	@mkdir -p $(CURVES)
	signoff sim signoff/atalaia.toml $* --corner $(CURVE_CORNERS) -j 2 --out $(CURVES)/$* > $@.tmp 2>&1 \
	  || tail -3 $@.tmp
	mv $@.tmp $@
doc/response_codes.png: $(CURVES)/response.log tools/curves.py
	python3 tools/curves.py response $(CURVES)/response/spec/response/tt $@
doc/noise_density.png: $(CURVES)/noise.log tools/curves.py
	python3 tools/curves.py noise $(CURVES)/noise/spec/noise $@
doc/step_tout.png: $(CURVES)/trim.log tools/curves.py
	python3 tools/curves.py step $(CURVES)/trim/spec/trim/tt $@

# The model's long records (outside CI): the model bench at the four corners (its parameter files in
# build/model/spec/model/CORNER/), then THD against level and frequency, the noise spectra, fc against code
# and THD over 300 mismatch samples (tools/model_records.py): build/model/records.txt and doc/model_*.png.
model-records: all
	signoff sim signoff/atalaia.toml model --corner tt,slow,fast,slow_hot -j 2 --out build/model \
	  | tee build/model.log
	python3 tools/model_records.py

clean:
	rm -rf build

# The drawn shaper core (Magic in batch, the kit's device generators): build/layout/shaper_core.gds, and
# gm_cell.gds and cmfb_shaper.gds for checks of one block; the core's schematic for LVS without its
# estimated wire loads (Cw_*), since the drawn core carries its own wiring.
.PHONY: layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/shaper_core.gds build/layout/shaper_core.lvs.spice
build/layout/shaper_core.gds: layout/shaper_core.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/shaper_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error build/layout/magic.log; exit 1; }
build/layout/shaper_core.lvs.spice: $(NETDIR)/shaper_core.spice
	@mkdir -p build/layout
	sed '/^Cw_/d' $(NETDIR)/full/shaper_core.spice > $@
# The core's schematic renamed shaper_core_sch, wire estimates kept: the block bench's reference.
layout: build/layout/shaper_core_sch.spice
build/layout/shaper_core_sch.spice: $(NETDIR)/shaper_core.spice
	@mkdir -p build/layout
	sed 's/^\.subckt shaper_core /.subckt shaper_core_sch /' $< > $@
# The picture of the drawn core in the docs (committed; remade after a layout change).
.PHONY: layout-png
layout-png: build/layout/shaper_core.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/shaper_core.png

# The drawn core's C-only extraction (Magic, by signoff; flat, inner nets named as xcm1_cmg), and the
# same capacitors on the schematic's hierarchy (layout/annotate.py): the netlist that the channel's
# benches simulate (signoff/atalaia.toml, shaper_core's `extracted`), with the schematic's instance and
# device names, so benches that probe a device (chain's Vov1, the noise split) read the drawn core too.
build/extracted/shaper_core.spice: build/layout/shaper_core.gds build/layout/shaper_core.lvs.spice
	signoff extract signoff/shaper_core.toml shaper_core
	@test -s $@
build/layout/shaper_core.pex.spice: build/layout/shaper_core.lvs.spice build/extracted/shaper_core.spice layout/annotate.py
	python3 layout/annotate.py build/layout/shaper_core.lvs.spice build/extracted/shaper_core.spice > $@.tmp
	mv $@.tmp $@
# (`make layout` stops at the GDS, so that a planted layout fault builds; `make all` makes these too,
# and the rest of `make layout`, which signoff/shaper_core.toml's block bench reads.)
.PHONY: layout-pex
layout-pex: build/layout/shaper_core.pex.spice build/layout/shaper_core_ann.spice
all: layout layout-pex
# The same renamed shaper_core_ann: shaper_core_block compares it with signoff's own extraction.
build/layout/shaper_core_ann.spice: build/layout/shaper_core.pex.spice
	sed -E 's/^\.subckt shaper_core /.subckt shaper_core_ann /; s/^\.ends shaper_core$$/.ends shaper_core_ann/; s/shaper_core__/shaper_core_ann__/g' $< > $@
# loop_cm_shaper's copies of the drawn core: CMFB N's load gates broken at CMG (tools/break_loop.py on
# the annotated netlist's cmfb copy), that copy used for xcmN only; each file's subcircuits renamed
# shaper_core_lbN__* so that the two files can be included together. Fails unless one instance moved.
$(NETDIR)/shaper_core_lb1.spice: N := 1
$(NETDIR)/shaper_core_lb2.spice: N := 2
$(NETDIR)/shaper_core_lb1.spice $(NETDIR)/shaper_core_lb2.spice: build/layout/shaper_core.pex.spice tools/break_loop.py
	@mkdir -p $(NETDIR)
	python3 tools/break_loop.py $< shaper_core__cmfb_shaper VP XMA1 shaper_core__cmfb_shaper_lb VN XMB1 > $@.lb
	cat $< $@.lb | sed -E 's/^(xcm$(N) .*) shaper_core__cmfb_shaper /\1 shaper_core__cmfb_shaper_lb /; s/^\.subckt shaper_core /.subckt shaper_core_lb$(N) /; s/^\.ends shaper_core$$/.ends shaper_core_lb$(N)/; s/shaper_core__/shaper_core_lb$(N)__/g' > $@.tmp
	test "$$(grep -c '^xcm$(N) .* shaper_core_lb$(N)__cmfb_shaper_lb ' $@.tmp)" -eq 1
	rm $@.lb
	mv $@.tmp $@
