# kousa read path: netlists, logic, benches and checks

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export TMPDIR ?= /tmp

SCHEMATICS := $(wildcard xschem/*.sch)
LEAF_NETLISTS := $(patsubst xschem/%.sch,build/sch/%.spice,$(SCHEMATICS))
CELLS := rom_ctrl row_decoder rom_array replica_timing sense_amp sa_row out_row rt_column
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
WALKING := build/walking
WALKING_FILES := build/cells/rom_array_walking.spice $(WALKING)/row_map.csv $(WALKING)/kousa_walking.spice \
  $(WALKING)/read.spice $(WALKING)/read_short.spice

leaves = $(patsubst xschem/%.sch,build/sch/%.spice,$(wildcard $(patsubst %,xschem/%.sch,$(1))))

.PHONY: all netlists layout read read-images check test clean fault-predecode rules min-period records \
  slew-ratio latch-restore reset-release offset-passgate crossings long-decisions standby-blocks plots \
  model-run logic-build logic fault-latch-model wlen-margin balance offset-states suppression crossed-lines \
  lean-offset energy-split
all: netlists layout

netlists: $(CELL_NETLISTS) $(WALKING_FILES)

# xschem leaves, with the top .subckt lines restored
build/sch/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< > $@.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }

# The same leaf without the instances marked lvs_ignore (estimated wire loads), for a drawn cell's LVS
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o $(@D) $< > $@.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }
	@! grep -q cparasitic $@ || { echo "$@ still holds estimated wire loads"; exit 1; }

# ROM image to array netlist and row map
spice/rom_array.spice rom/row_map.csv &: rom/image.hex scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py rom/image.hex --netlist spice/rom_array.spice --map rom/row_map.csv

# The walking-bit image is read in CI beside the specification's, from an array and a map of its own.
# Its top and read deck are made from the hand-written ones, so a change to either reaches this read too.
$(WALKING)/rom_array_walking.spice $(WALKING)/row_map.csv &: tests/cases/image_walking.hex scripts/gen_array.py
	@mkdir -p $(WALKING)
	$(PYTHON) scripts/gen_array.py $< --subckt rom_array_walking --netlist $(WALKING)/rom_array_walking.spice \
	  --map $(WALKING)/row_map.csv

$(WALKING)/kousa_walking.spice: spice/kousa.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt kousa /.subckt kousa_walking /' -e 's/^\.ends kousa$$/.ends kousa_walking/' \
	  -e 's/ rom_array$$/ rom_array_walking/' $< > $@
	@test "$$(grep -c ' rom_array_walking$$' $@) $$(grep -c '^\.subckt kousa_walking ' $@)" = "1 1" || \
	  { echo "$@: spice/kousa.spice no longer has one kousa subcircuit with one rom_array"; rm -f $@; exit 1; }

$(WALKING)/read.spice: bench/read.spice
	@mkdir -p $(@D)
	sed -e '1s/^\* kousa read/* kousa read of the walking-bit image/' -e 's|^\.include \.\./spice/kousa\.spice$$|.include kousa_walking.spice|' \
	  -e 's/ kousa$$/ kousa_walking/' $< > $@
	@test "$$(grep -c '^\.include kousa_walking\.spice$$' $@) $$(grep -c ' kousa_walking$$' $@)" = "1 1" || \
	  { echo "$@: bench/read.spice no longer includes kousa.spice and instantiates kousa once"; rm -f $@; exit 1; }

# the same read cut to two words, for the data-line fault
$(WALKING)/read_short.spice: bench/read.spice bench/read_walking_short.sed
	@mkdir -p $(@D)
	sed -f bench/read_walking_short.sed $< > $@
	@test "$$(grep -c '^\.include kousa_walking\.spice$$' $@) $$(grep -c ' kousa_walking$$' $@) $$(grep -c '^Va[0-3] ' $@)" = "1 1 4" \
	  && grep -q '^\.param tstop = {4\.5\*T}$$' $@ || \
	  { echo "$@: bench/read_walking_short.sed no longer matches bench/read.spice"; rm -f $@; exit 1; }

# rom_ctrl, routed by the ORFS flow, with the extracted wire capacitance of each net
ROUTED := build/flow/results/ihp-sg13g2/rom_ctrl/base
$(ROUTED)/6_final.v $(ROUTED)/6_final.spef &: rtl/rom_ctrl.sv $(wildcard flow/*) scripts/flow.sh scripts/flow_report.py
	scripts/flow.sh build/flow

build/rom_ctrl/routed.json: $(ROUTED)/6_final.v
	@mkdir -p $(@D)
	yosys -q -l build/rom_ctrl/yosys.log \
	  -p 'read_liberty -lib $(STDCELL_LIB); read_verilog $<; hierarchy -check -top rom_ctrl; write_json $@'

build/cells/rom_ctrl.spice: build/rom_ctrl/routed.json $(ROUTED)/6_final.spef scripts/netlist_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/netlist_spice.py $< --spef $(ROUTED)/6_final.spef --top rom_ctrl --kit-spice $(STDCELL_SPICE) \
	  --ports "CLK RST_N A0 A1 A2 A3 SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 FAST RESET_N" -o $@

# one self-contained netlist per listed cell: its leaves, then its upper level
build/cells/row_decoder.spice: $(call leaves,dec_*) spice/row_decoder.spice
build/cells/rom_array.spice: $(call leaves,rom_cell arr_*) spice/rom_array.spice
build/cells/replica_timing.spice: $(call leaves,rt_* dec_pre3 dec_row out_latch ol_*) spice/replica_timing.spice
build/cells/sense_amp.spice: $(call leaves,sense_amp sa_*)
# sa_row is drawn: its netlist carries its own sense_amp without the estimated wire loads,
# for LVS against the layout. The sense_amp cell keeps them for the benches that use it.
build/cells/sa_row.spice: build/lvs/sense_amp.spice spice/sa_row.spice
build/cells/out_row.spice: $(call leaves,out_latch ol_*) spice/out_row.spice
build/cells/rom_array_walking.spice: $(call leaves,rom_cell arr_*) $(WALKING)/rom_array_walking.spice
build/cells/rt_column.spice: $(call leaves,rom_cell) spice/rt_column.spice
build/cells/row_decoder.spice build/cells/rom_array.spice build/cells/replica_timing.spice \
build/cells/sense_amp.spice build/cells/sa_row.spice build/cells/out_row.spice build/cells/rom_array_walking.spice \
build/cells/rt_column.spice:
	@mkdir -p $(@D)
	cat $^ | grep -v '^\.end$$' > $@

# rom_ctrl and the real-number model in Icarus
# Icarus stops at the ifnone paths of most kit cells, so only the flop that rom_ctrl uses is taken
# from the kit's Verilog, with the timescale line ahead of it.
KIT_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
IVERILOG := iverilog -g2012
build/kit/sg13g2_dfrbp_1.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk '/^`timescale/ { scale = $$0 } /^module sg13g2_dfrbp_1 / { print scale; keep = 1 } \
	  keep { print } keep && /^endmodule/ { exit }' $< > $@
	@grep -q '^endmodule' $@ || { echo "no sg13g2_dfrbp_1 in $<"; rm -f $@; exit 1; }

LOGIC_SOURCES := rtl/rom_ctrl.sv build/kit/sg13g2_dfrbp_1.v $(KIT_VERILOG)/sg13g2_udp.v
build/model/model_run.vvp: model/model_run.sv model/kousa_model.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s model_run -o $@ $^
build/logic/logic_tb.vvp: bench/logic/logic_tb.sv model/kousa_model.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s logic_tb -o $@ $^
build/logic/reset_tb.vvp: bench/logic/reset_tb.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s reset_tb -o $@ $^

model-run: build/model/model_run.vvp
logic-build: build/logic/logic_tb.vvp build/logic/reset_tb.vvp

# the logic bench and the reset test, as signoff runs them
logic:
	$(PYTHON) scripts/logic_bench.py

# Layouts drawn by Magic: sa_row with the kit's device generators, the arrays and the replica column
# painted by hand. The array script takes its image and cell name from ROM_IMAGE and ROM_CELL.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := sa_row rom_array rom_array_walking rt_column
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

define magic_run
	@mkdir -p $(@D)
	rm -f $@
	$(1) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@:.gds=.log) 2>&1 || { tail -20 $(@:.gds=.log); exit 1; }
	@! grep -q -i -E '^error|error parsing' $(@:.gds=.log) || { grep -i error $(@:.gds=.log); exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
endef

build/layout/sa_row.gds: layout/sa_row.tcl layout/paint.tcl
	$(call magic_run)
build/layout/rom_array.gds: layout/rom_array.tcl layout/rom_cells.tcl layout/paint.tcl rom/image.hex
	$(call magic_run,ROM_IMAGE=rom/image.hex ROM_CELL=rom_array)
build/layout/rom_array_walking.gds: layout/rom_array.tcl layout/rom_cells.tcl layout/paint.tcl tests/cases/image_walking.hex
	$(call magic_run,ROM_IMAGE=tests/cases/image_walking.hex ROM_CELL=rom_array_walking)
build/layout/rt_column.gds: layout/rt_column.tcl layout/rom_cells.tcl layout/paint.tcl
	$(call magic_run)

# Python packages the scripts import, installed once per change of requirements.txt
build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the transistor read at typical, both modes
# The temperature is given, at typical's own 27 C, because the own rows at 125 C would add two runs.
read: build/requirements.stamp netlists layout
	signoff sim signoff/kousa.toml read --corner tt --at speed=0,1 --at temp=27 -j 2
	@for mode in 0.0 1.0; do echo "== tt, speed=$$mode"; \
	  cat build/signoff/kousa.sim.read/spec/read/tt_speed_$${mode}_temp_27.0/post.log || exit 1; done

# recorded run: the read at tt in fast mode on a copy whose ADDR[3:2] predecode lines are swapped
# The fault counts as caught only when the read finished and its post counted wrong bits. A read that
# could not run fails the target, because it has judged nothing.
PREDECODE := build/faults/predecode
fault-predecode:
	rm -rf $(PREDECODE) && mkdir -p $(PREDECODE)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(PREDECODE)
	cd $(PREDECODE) && patch -p1 < tests/faults/swap_predecode_hi.patch && $(MAKE) -s netlists layout > build.log 2>&1 || \
	  { tail -20 build.log; exit 1; }
	cd $(PREDECODE) && { /usr/bin/time -f "%U %S" -o cpu.txt signoff sim signoff/kousa.toml read --corner tt --at speed=1 \
	  --at temp=27 -j 1 --out read > read.log 2>&1; echo $$? > read.status; }
	@grep -E '^(read tt|row |Not a sign-off)' $(PREDECODE)/read.log | cut -c1-240
	@tail -n 1 $(PREDECODE)/cpu.txt | awk '{ printf "CPU of the read: %.0f s\n", $$1 + $$2 }'
	@status=$$(cat $(PREDECODE)/read.status); \
	  errors=$$(sed -n 's/^bit_errors = \([0-9][0-9]*\)$$/\1/p' $(PREDECODE)/read/spec/read/tt_speed_1.0_temp_27.0/post.log 2>/dev/null); \
	  if [ -z "$$errors" ] || [ "$$status" -gt 1 ]; then \
	    echo "the read did not finish (signoff exit $$status), so the swapped predecode lines were not judged"; exit 1; \
	  elif [ "$$errors" -gt 0 ] && [ "$$status" = 1 ]; then echo "swapped predecode lines caught: $$errors wrong bits"; \
	  else echo "swapped predecode lines NOT caught: $$errors wrong bits, signoff exit $$status"; exit 1; fi

# recorded run, outside CI: the specification's read and the walking-bit read at tt in both modes on a copy
# whose data lines of bits 1 and 3 are crossed (the planted fault's patch). The checkerboard cannot see
# the swap, so its read must stay right, while the walking read must count wrong bits in each mode.
CROSSED := build/faults/crossed
crossed-lines:
	rm -rf $(CROSSED) && mkdir -p $(CROSSED)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(CROSSED)
	cd $(CROSSED) && patch -p1 < tests/faults/data_lines_crossed.patch && $(MAKE) -s netlists layout > build.log 2>&1 || \
	  { tail -20 build.log; exit 1; }
	cd $(CROSSED) && { signoff sim signoff/kousa.toml read read_walking --corner tt --at speed=0,1 --at temp=27 -j 4 \
	  --out reads > reads.log 2>&1; true; }
	@grep -E '^read(_walking)? tt' $(CROSSED)/reads.log | cut -c1-200
	@status=0; for bench in read read_walking; do for mode in 0.0 1.0; do \
	  log=$(CROSSED)/reads/spec/$$bench/tt_speed_$${mode}_temp_27.0/post.log; \
	  errors=$$(sed -n 's/^bit_errors = \([0-9][0-9]*\)$$/\1/p' $$log 2>/dev/null); \
	  if [ -z "$$errors" ]; then echo "$$bench, speed=$$mode: the read did not finish"; status=1; \
	  elif [ $$bench = read ] && [ "$$errors" != 0 ]; then echo "$$bench, speed=$$mode: $$errors wrong bits, none expected"; status=1; \
	  elif [ $$bench = read_walking ] && [ "$$errors" = 0 ]; then echo "$$bench, speed=$$mode: crossed lines NOT caught"; status=1; \
	  else echo "$$bench, speed=$$mode: $$errors wrong bits"; fi; done; done; exit $$status

# recorded run, outside CI: the model bench at tt, 0.9 V, low-voltage mode, on this clone and on a copy
# with the latch pair at minimum size. The model makes 800 seeded decisions at 25 mV of alternating
# sign with offsets drawn from each run's mean and sigma; none may decide wrong on the clone and at
# least 50 must on the copy. A run that fails prints no count, and the target fails on that.
# The temperature is given although it is the corner's own, because a row of the project's own at
# 125 C would otherwise add a second point to each run.
LATCH_MODEL := build/faults/latch_model
LATCH_POINT := --corner tt --at vdd=0.9 --at temp=27 --at speed=0 -j 1
fault-latch-model: netlists layout model-run
	rm -rf $(LATCH_MODEL) && mkdir -p $(LATCH_MODEL)/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(LATCH_MODEL)/copy
	cd $(LATCH_MODEL)/copy && patch -p1 < tests/faults/latch_minimum_size.patch && $(MAKE) -s netlists layout model-run
	signoff sim signoff/kousa.toml model $(LATCH_POINT) --out $(LATCH_MODEL)/clean > $(LATCH_MODEL)/clean.log 2>&1 || true
	cd $(LATCH_MODEL)/copy && { signoff sim signoff/kousa.toml model $(LATCH_POINT) --out ../patched > ../patched.log 2>&1 || true; }
	@for run in clean patched; do echo "== $$run"; \
	  [ $$(ls $(LATCH_MODEL)/$$run/spec/model/*/command.log | wc -l) = 1 ] || { echo "$$run: not exactly one run"; exit 1; }; \
	  grep -E '^(offset_sigma_mv|offset_mean_mv|offset_clipped|p_wrong|wrong_expected|wrong_decisions|access_error_pct|tau_ns) = ' \
	    $(LATCH_MODEL)/$$run/spec/model/*/command.log || { echo "$$run: no model figures"; exit 1; }; done
	@clean=$$(sed -n 's/^wrong_decisions = //p' $(LATCH_MODEL)/clean/spec/model/*/command.log); \
	  patched=$$(sed -n 's/^wrong_decisions = //p' $(LATCH_MODEL)/patched/spec/model/*/command.log); \
	  if ! [[ "$$clean" =~ ^[0-9]+$$ && "$$patched" =~ ^[0-9]+$$ ]]; then \
	    echo "minimum-size latch NOT judged: wrong_decisions reads '$$clean' on the clone" \
	      "and '$$patched' on the copy"; exit 1; \
	  elif [ "$$clean" -eq 0 ] && [ "$$patched" -ge 50 ]; then \
	    echo "minimum-size latch caught: $$clean wrong decisions in 800 on the clone, $$patched with the patch"; \
	  else echo "minimum-size latch NOT caught: $$clean wrong decisions in 800 on the clone (0 allowed)," \
	    "$$patched with the patch (at least 50 needed)"; exit 1; fi

# reads of the project's other ROM images at the cold corners in both modes, outside CI
# The --at speed override also moves the rows' speed, so signoff's row verdicts mean nothing here:
# each image is judged by its four read lines, which must all show zero wrong bits. The images run one
# after another, each on IMAGE_JOBS processes.
IMAGES := $(wildcard tests/cases/image_*.hex)
IMAGE_JOBS ?= 2
read-images:
	@for image in $(IMAGES); do \
	  name=$$(basename $$image .hex); copy=build/images/$$name; \
	  rm -rf $$copy && mkdir -p $$copy; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$copy; \
	  cp $$image $$copy/rom/image.hex; \
	  echo "== $$name"; \
	  ( cd $$copy && $(MAKE) -s netlists layout > netlists.log 2>&1 && \
	    /usr/bin/time -f "%U %S" -o cpu.txt signoff sim signoff/kousa.toml read --corner ss_cold,sf_cold \
	      --at speed=0,1 --at temp=-40 -j $(IMAGE_JOBS) > read.log 2>&1 ) || true; \
	done
	@status=0; for image in $(IMAGES); do name=$$(basename $$image .hex); echo "== $$name"; \
	  grep -E '^read (ss_cold|sf_cold)' build/images/$$name/read.log | cut -c1-240; \
	  tail -n 1 build/images/$$name/cpu.txt | awk '{ printf "CPU of the four runs: %.0f s\n", $$1 + $$2 }'; \
	  [ "$$(grep -cE '^read (ss_cold|sf_cold).*bit_errors=0,' build/images/$$name/read.log)" = 4 ] || \
	    { echo "$$name: MISS, not every run read every word"; status=1; }; \
	done; exit $$status

# recorded run, outside CI: least clock period at ss_cold and sf_cold in both modes and at ss 125 C in fast
# mode, 30 reads of 1 to 3 CPU minutes; MIN_PERIOD_CASES="--case ss_cold,1,125" runs one case alone
min-period: netlists layout
	@mkdir -p build/min_period
	set -o pipefail; $(PYTHON) scripts/min_period.py --steps 6 -j 3 --out build/min_period $(MIN_PERIOD_CASES) | \
	  tee build/min_period/summary.txt

# copies of the read and offset benches for the recorded runs, from bench/records/*.sed
RECORDS := build/records/read_reset.spice build/records/read_latch.spice build/records/offset_copy.spice \
  build/records/offset_passgate.spice build/records/offset_hold.spice build/records/offset_lean.spice \
  build/records/read_energy.spice build/records/kousa_blocks.spice
records: $(RECORDS)

# a line each copy must hold, so a read bench that no longer matches its script fails here
sign_reset := T-ahead
sign_latch := latch_least_mv
sign_energy := kousa_blocks
build/records/read_%.spice: bench/read.spice bench/records/read_%.sed
	@mkdir -p $(@D)
	sed -f bench/records/read_$*.sed $< > $@
	@grep -q '^\.include \.\./\.\./spice/kousa.spice' $@ && grep -q '$(sign_$*)' $@ || \
	  { echo "$@: bench/records/read_$*.sed no longer matches bench/read.spice"; rm -f $@; exit 1; }

build/records/kousa_blocks.spice: spice/kousa.spice bench/records/kousa_blocks.sed
	@mkdir -p $(@D)
	sed -f bench/records/kousa_blocks.sed $< > $@
	@test "$$(grep -c 'VDD_[A-Z]* VSS [a-z_]*$$' $@)" = 7 || \
	  { echo "$@: bench/records/kousa_blocks.sed no longer gives every block of spice/kousa.spice its own supply"; rm -f $@; exit 1; }

# The offset copies run on the schematic of sense_amp with its wire loads, under names of their own,
# once with mismatch everywhere and once on the pass-gates only.
build/records/offset_cells.spice: build/cells/sense_amp.spice spice/sa_row.spice build/cells/out_row.spice \
  bench/records/cells_copy.sed
	@mkdir -p $(@D)
	{ cat $(filter-out %.sed,$^); sed -n '/^\.subckt sg13g2_buf_[12] /,/^\.ends/p' $(STDCELL_SPICE); } | \
	  sed -f bench/records/cells_copy.sed > $@
	@test "$$(grep -c '^\.subckt .*_copy ' $@)" = 6 || { echo "$@: not every subcircuit renamed"; rm -f $@; exit 1; }
build/records/passgate_cells.spice: build/records/offset_cells.spice bench/records/passgate_only.sed
	sed -f bench/records/passgate_only.sed $< > $@
	@test "$$(grep ' sg13_lv_[np]mos ' $@ | grep -vc 'mm_ok=0')" = 2 || \
	  { echo "$@: mismatch left on other devices than MP1 and MP2"; rm -f $@; exit 1; }
build/records/offset_copy.spice: bench/offset.spice bench/records/offset_copy.sed build/records/offset_cells.spice
	sed -f bench/records/offset_copy.sed -e '1a .include offset_cells.spice' $< > $@
	@! grep -qE ' (sa_row|out_row|sg13g2_buf_[12])$$' $@ || { echo "$@: not every block moved to its copy"; rm -f $@; exit 1; }
build/records/offset_passgate.spice: bench/offset.spice bench/records/offset_copy.sed bench/records/passgate_only.sed \
  build/records/passgate_cells.spice
	sed -f bench/records/offset_copy.sed -f bench/records/passgate_only.sed -e '1a .include passgate_cells.spice' $< > $@
	@! grep -qE ' (sa_row|out_row|sg13g2_buf_[12])$$' $@ || { echo "$@: not every block moved to its copy"; rm -f $@; exit 1; }

build/records/offset_hold.spice: bench/offset.spice bench/records/offset_hold.sed
	@mkdir -p $(@D)
	sed -f bench/records/offset_hold.sed $< > $@
	@grep -q '^\.ic v(xout\.xol0\.q)' $@ && grep -q '^echo "held_v' $@ || \
	  { echo "$@: bench/records/offset_hold.sed no longer matches bench/offset.spice"; rm -f $@; exit 1; }

# recorded run, outside CI: offset of amplifier 0 with out_row holding 0 and holding 1 instead of reset,
# tt, 0.9 V, -40 and 125 C, 50 samples each; held_v is bit 0's stored level just before SAE_N
offset-states: build/requirements.stamp netlists layout build/records/offset_hold.spice
	signoff sim bench/records.toml offset_hold --corner tt --at vdd=0.9 --at temp=-40,125 --at hold=0,1 \
	  --samples 50 -j 3 --out build/records/offset_hold > build/records/offset_hold.log 2>&1 || \
	  { tail -5 build/records/offset_hold.log; exit 1; }
	$(PYTHON) scripts/sample_stats.py build/records/offset_hold --bench offset_hold \
	  --figure offset_mv --figure held_v | tee build/records/offset_hold.txt

build/records/offset_lean.spice: bench/offset.spice bench/records/offset_lean.sed
	@mkdir -p $(@D)
	sed -f bench/records/offset_lean.sed $< > $@
	@grep -q '^repeat 14$$' $@ && grep -q ' sa_row_lean$$' $@ || \
	  { echo "$@: bench/records/offset_lean.sed no longer matches bench/offset.spice"; rm -f $@; exit 1; }
build/records/sa_row_lean.spice: build/extracted/sa_row.spice bench/records/sa_row_lean.sed
	@mkdir -p $(@D)
	sed -f bench/records/sa_row_lean.sed $< > $@
	@test "$$(grep -c '^Clean_' $@)" = 8 && grep -q '^\.ends sa_row_lean$$' $@ || \
	  { echo "$@: bench/records/sa_row_lean.sed no longer matches the extracted row"; rm -f $@; exit 1; }

# recorded run, outside CI: what wiring from DL to each net that make balance weighs is worth in offset.
# Amplifier 0 of the extracted row gets 0.1 fF more from DL to one net at a time, without mismatch, at
# tt, 0.9 V and -40 C. A run that printed no offset fails the target.
LEAN_NETS := ensaii ensai vs sae_n bl blb vdd vss
LEAN_OFFSET := build/records/lean_offset
lean-offset: build/requirements.stamp netlists layout build/records/sa_row_lean.spice build/records/offset_lean.spice
	rm -rf $(LEAN_OFFSET) && mkdir -p $(LEAN_OFFSET)
	for net in none $(LEAN_NETS); do \
	  signoff sim bench/records.toml offset_lean --corner tt --at vdd=0.9 --at temp=-40 --samples 0 \
	    $$([ $$net = none ] || echo --at lean_$$net=1e-16) --out $(LEAN_OFFSET)/$$net > $(LEAN_OFFSET)/$$net.log 2>&1; \
	done; true
	@for net in none $(LEAN_NETS); do \
	  $(PYTHON) scripts/sample_stats.py $(LEAN_OFFSET)/$$net --bench offset_lean --figure offset_mv --label "$$net " \
	  || exit 1; done | tee $(LEAN_OFFSET).txt; exit $${PIPESTATUS[0]}

# recorded run, outside CI: what the delayed pass-gate turn-off buys, on the extracted row and on a copy
# with the pass-gates on ENSAI (the planted fault's patch), tt and ss_cold at 0.9 V: the order bench at
# the corners' own temperatures, and 50 offset samples at -40 and 125 C, the offset row's temperatures.
# The copy fails the order row by design, so each run is judged by the figures it printed, and a run
# that printed none fails the target.
SUPPRESSION := build/records/suppression
SUPPRESSION_POINTS := --corner tt,ss_cold --at vdd=0.9
ORDER_FIGURES := --figure vs_lead_ps --figure latch_at_vs_mv --figure bitline_kick_mv --figure latch_kick_mv \
  --figure latch_at_off_mv
suppression: build/requirements.stamp netlists layout
	rm -rf $(SUPPRESSION) && mkdir -p $(SUPPRESSION)/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(SUPPRESSION)/copy
	cd $(SUPPRESSION)/copy && patch -p1 < tests/faults/pass_gates_on_ensai.patch && $(MAKE) -s netlists layout
	for run in clean copy; do \
	  root=$$([ $$run = clean ] && echo . || echo $(SUPPRESSION)/copy); out=$$PWD/$(SUPPRESSION)/$$run; \
	  ( cd $$root && signoff sim signoff/kousa.toml order $(SUPPRESSION_POINTS) --at speed=0 --samples 0 -j 2 \
	      --out $$out/order > $$out.order.log 2>&1; \
	    signoff sim signoff/kousa.toml offset $(SUPPRESSION_POINTS) --samples 50 -j 3 \
	      --out $$out/offset > $$out.offset.log 2>&1 ); \
	done; true
	@for run in clean copy; do \
	  $(PYTHON) scripts/sample_stats.py $(SUPPRESSION)/$$run/order --bench order $(ORDER_FIGURES) --label "$$run " && \
	  $(PYTHON) scripts/sample_stats.py $(SUPPRESSION)/$$run/offset --bench offset --figure offset_mv --label "$$run " \
	  || exit 1; done | tee $(SUPPRESSION).txt; exit $${PIPESTATUS[0]}

# recorded runs outside CI (DR-3, DR-4, DR-7, DR-10 of the design review)
slew-ratio: netlists layout
	signoff sim bench/records.toml slew_ratio --corner tt,ss_cold,sf_cold --at speed=0,1 -j 3 --out build/records/slew_ratio
# The output latch's trip points at every corner in both modes and at ff, 1.32 V, -40 C, then the latch
# nodes of the read at sf_cold.
latch-restore: netlists layout build/records/read_latch.spice
	signoff sim bench/records.toml latch_threshold --at speed=0,1 -j 2 --out build/records/latch_threshold
	signoff sim bench/records.toml latch_threshold --corner ff_hot --at temp=-40 --at speed=1 \
	  --out build/records/latch_threshold_ff_cold
	signoff sim bench/records.toml read_latch --corner sf_cold --at speed=0,1 -j 2 --out build/records/read_latch
reset-release: netlists layout build/records/read_reset.spice
	signoff sim bench/records.toml read_reset --corner ss_cold --at speed=0 --at ahead=0,50p,100p,300p,1n -j 3 --out build/records/read_reset
	@for run in build/records/read_reset/spec/read_reset/*/; do echo "== $$run"; head -3 $$run/post.log; done
offset-passgate: netlists layout build/records/offset_copy.spice build/records/offset_passgate.spice
	signoff sim signoff/kousa.toml offset --corner tt --at temp=-40 -j 3 --out build/records/offset_all
	signoff sim bench/records.toml offset_copy --corner tt -j 3 --out build/records/offset_copy
	signoff sim bench/records.toml offset_passgate --corner tt -j 3 --out build/records/offset_passgate

# recorded runs outside CI (R2-1): the replica bench and its copy with the routed rom_ctrl ahead of it,
# ss in fast mode at -40 and 125 C
wlen-margin: netlists layout
	signoff sim bench/records.toml replica replica_ctrl --corner ss_cold --at speed=1 --at temp=-40,125 -j 3 \
	  --out build/wlen_margin

# each block's shortest bench once at the crossings of the corners, outside CI; a run that fails is
# listed at the end and fails the target
CROSSINGS := ss_hot ff_cold sf_high_cold ff_low_hot tt_rc_wcs tt_rc_bcs
crossing_ss_hot := --corner ss_cold --at temp=125
crossing_ff_cold := --corner ff_hot --at temp=-40
crossing_sf_high_cold := --corner sf_cold --at vdd=1.32
crossing_ff_low_hot := --corner ff_hot --at vdd=0.9 --at temp=125
# the fast mode's own supply, for the benches that have a mode
fast_ff_low_hot := --at vdd_fast=1.08
fast_sf_high_cold := --at vdd_fast=1.32
crossing_tt_rc_wcs := --corner tt_rc_wcs
crossing_tt_rc_bcs := --corner tt_rc_bcs

define crossing
	signoff sim bench/records.toml decoder replica replica_column --at speed=0,1 $(crossing_$(1)) $(fast_$(1)) -j 3 \
	  --out build/crossings/$(1)/blocks > build/crossings/$(1)_blocks.log 2>&1 || echo "$(1) blocks" >> build/crossings/failed
	signoff sim bench/records.toml column $(crossing_$(1)) -j 3 \
	  --out build/crossings/$(1)/column > build/crossings/$(1)_column.log 2>&1 || echo "$(1) column" >> build/crossings/failed
	signoff sim bench/records.toml sense_path coupling $(crossing_$(1)) -j 3 \
	  --out build/crossings/$(1)/amplifier > build/crossings/$(1)_amplifier.log 2>&1 || echo "$(1) amplifier" >> build/crossings/failed
	signoff sim bench/records.toml offset --samples 10 $(crossing_$(1)) -j 3 \
	  --out build/crossings/$(1)/offset > build/crossings/$(1)_offset.log 2>&1 || echo "$(1) offset" >> build/crossings/failed
	signoff sim bench/records.toml order --samples 0 --at speed=0,1 $(crossing_$(1)) $(fast_$(1)) -j 3 \
	  --out build/crossings/$(1)/order > build/crossings/$(1)_order.log 2>&1 || echo "$(1) order" >> build/crossings/failed

endef

crossings: netlists layout
	@mkdir -p build/crossings && rm -f build/crossings/failed
	$(foreach name,$(CROSSINGS),$(call crossing,$(name)))
	signoff sim bench/records.toml read --at speed=1 $(crossing_ss_hot) -j 1 \
	  --out build/crossings/ss_hot/read > build/crossings/ss_hot_read.log 2>&1 || echo "ss_hot read" >> build/crossings/failed
	@grep -h "^[a-z_]* [a-z_]*.*:\|^row " build/crossings/*.log
	@test ! -e build/crossings/failed || { echo "runs that failed:"; cat build/crossings/failed; exit 1; }

test: build/requirements.stamp layout
	$(PYTHON) -m pytest -q tests

# recorded run, outside CI: the energy of a read by block supply, 16 reads in fast mode at tt (1.2 V, 27 C)
# and at ff, 1.32 V, -40 C
ENERGY := build/records/energy
energy-split: netlists layout build/records/read_energy.spice build/records/kousa_blocks.spice
	rm -rf $(ENERGY) && mkdir -p $(ENERGY)
	signoff sim bench/records.toml read_energy --corner tt --at speed=1 --at temp=27 --out $(ENERGY)/tt \
	  > $(ENERGY)/tt.log 2>&1 & \
	signoff sim bench/records.toml read_energy --corner ff_hot --at speed=1 --at temp=-40 --out $(ENERGY)/ff_cold \
	  > $(ENERGY)/ff_cold.log 2>&1 & wait
	@for point in tt ff_cold; do echo "== $$point"; \
	  grep -h -E '^(rom_ctrl|row_decoder|rom_array|replica_timing|sa_row|out_row|blocks)_pj = |^(energy_pj|bit_errors) = ' \
	    $(ENERGY)/$$point/spec/read_energy/*/run.log $(ENERGY)/$$point/spec/read_energy/*/post.log || \
	    { echo "$$point: no energy printed"; exit 1; }; done

# recorded run, outside CI: standby leakage of each block at ff_hot, at the operating point with RST_N low
standby-blocks: netlists layout
	signoff sim bench/records.toml standby_blocks --corner ff_hot --out build/records/standby_blocks
	@grep -h '_ua = ' build/records/standby_blocks/spec/standby_blocks/*/run.log

# recorded run, outside CI: wrong decisions at 25 mV over 1250 mismatch samples of the decisions bench
# (10,000 decisions) at tt, 0.9 V, at each end of the temperature range, seeds 1 to 1250, beside the
# count that the model predicts from the model bench's offset at the same point
LONG_JOBS ?= $(shell nproc)
long-decisions: build/requirements.stamp netlists layout model-run
	@mkdir -p build/long
	for temp in -40 125; do \
	  signoff sim signoff/kousa.toml decisions --corner tt --at vdd=0.9 --at temp=$$temp --samples 1250 \
	    -j $(LONG_JOBS) --out build/long/temp_$$temp > build/long/temp_$$temp.log || exit 1; \
	  signoff sim signoff/kousa.toml model --corner tt --at vdd=0.9 --at temp=$$temp --at speed=0 \
	    --out build/long/model_$$temp > build/long/model_$$temp.log || exit 1; \
	done
	$(PYTHON) scripts/long_decisions.py build/long/temp_-40 build/long/temp_125 \
	  --model build/long/model_-40 build/long/model_125 | tee build/long/summary.txt

# datasheet plots from the run folders of a whole sign-off run (make check leaves them in build/signoff/kousa),
# and the layout of sa_row and of the column stack from the built GDS
PLOT_RUN ?= build/signoff/kousa
plots: build/requirements.stamp layout
	$(PYTHON) scripts/plots.py --run $(PLOT_RUN) --gds build/layout/sa_row.gds --layouts build/layout --work build/plots \
	  --out doc

# LU.b and wide-metal spacing by our own script on each drawn cell; the layout target's rules write the GDS
rules: $(patsubst %,build/layout/%.gds,$(DRAWN)) scripts/layout_rules.py
	@status=0; for cell in $(DRAWN); do echo "== $$cell"; \
	  $(PYTHON) scripts/layout_rules.py build/layout/$$cell.gds --top $$cell || status=1; done; exit $$status

build/extracted/sa_row.spice: build/layout/sa_row.gds build/cells/sa_row.spice
	signoff extract signoff/sense_row.toml sa_row

# DL against DLB, and each net's coupling to DL against its mirror's coupling to DLB, in every
# amplifier of the extracted row, by our own script
balance: build/extracted/sa_row.spice scripts/row_balance.py
	$(PYTHON) scripts/row_balance.py $<

# tests, then every configuration, then the list of what is still open
# The drawn blocks' configurations are short, so they run beside kousa.toml and their logs follow its own.
SIDE_CONFIGS := $(filter-out %.limits.toml signoff/kousa.toml,$(wildcard signoff/*.toml))
check: build/requirements.stamp netlists layout model-run test rules balance
	@mkdir -p build/check && rm -f build/check/*
	@for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & done; \
	  echo "== signoff run signoff/kousa.toml"; status=0; signoff run signoff/kousa.toml || status=1; wait; \
	  for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	    cat build/check/$$name.log; [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; done; \
	  exit $$status
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
