SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
HBM_BENCHES := hbm_rf_in hbm_rf_out hbm_test hbm_iref hbm_supply
TT_BENCHES := sparam noise detector detector_corner power function testmode esd soa $(HBM_BENCHES) powerup

# SIZING
SIZING_CORNERS := tt ss_hot ff_cold
SIZING_OPS := $(SIZING_CORNERS:%=build/sizing/m0_op_%.txt)

.PHONY: all sizing benches test bypass-iip3-attempts bypass-match-attempts

all: sizing layout rtl model benches

# M0 and M1 come out of the cell, and signoff supplies the locked corner's models
build/sizing/kagrel_lna_devices.spice: cells/kagrel_lna.spice sizing/cell_devices.awk
	mkdir -p build/sizing
	awk -f sizing/cell_devices.awk $< > $@.tmp
	mv $@.tmp $@

build/sizing/m0_op_%.txt: sizing/m0_op.sp signoff/kagrel.limits.toml build/sizing/kagrel_lna_devices.spice cells/kagrel_bias.spice cells/kagrel_esd_pad.spice cells/kagrel_detector.spice cells/kagrel_bypass.spice
	rm -f $@
	$(SIGNOFF) sim signoff/kagrel.toml m0_op --corner $* --schematic --samples 0 --out build/sizing/run_$* > build/sizing/m0_op_$*.log
	cp build/sizing/run_$*/spec/m0_op/$*/m0_op.txt $@

build/sizing/kagrel_sizing.txt: sizing/kagrel_sizing.tcl sizing/nodal.tcl sizing/params.txt $(SIZING_OPS)
	tclsh sizing/kagrel_sizing.tcl sizing/params.txt $(foreach c,$(SIZING_CORNERS),$(c)=build/sizing/m0_op_$(c).txt) > $@.tmp
	mv $@.tmp $@

sizing: build/sizing/kagrel_sizing.txt
	cat $<

# TYPICAL-CORNER BENCHES
# One parallel run without the mismatch samples, which make test runs. Its folder is
# build/benches, so that the run folders of make test in build/signoff stay as they were.
benches: rtl layout
	$(SIGNOFF) sim signoff/kagrel.toml $(TT_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/benches

# CONTROLLER
# the register logic as Icarus runs it in d_cosim, where the kit's buffers are transistors
RTL_COSIM := build/rtl/kagrel_testctl_logic.vvp
.PHONY: rtl

rtl: $(RTL_COSIM)

$(RTL_COSIM): rtl/kagrel_testctl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s kagrel_testctl_logic -o $@ $<

# the Icarus bench and reset test, and the stock OpenROAD flow, as signoff runs them
.PHONY: logic flow
logic:
	bash benches/logic/run_logic.sh

flow:
	bash flow/run_flow.sh

# MODEL
# the model bench compiles its own copy at every corner; this one is for other simulations
OPENVAF ?= openvaf
.PHONY: model

model: build/model/kagrel_lna.osdi

build/model/kagrel_lna.osdi: model/kagrel_lna.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# LAYOUT
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout-plot

layout: build/layout/kagrel_core.gds

build/layout/kagrel_core.gds: layout/kagrel_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/kagrel_core.log 2>&1 || { tail -n 20 build/layout/kagrel_core.log; exit 1; }
	test -s $@

layout-plot: doc/kagrel_core_layout.png

doc/kagrel_core_layout.png: build/layout/kagrel_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# CI
# make test stamps its start and end in build/ci_time for make ci-time. test-start comes
# first among the prerequisites, so that a serial make stamps before the build.
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
.PHONY: test-start ci-time

test: test-start sizing layout rtl model
	$(PYTHON) -m pytest tests
	set -e; for config in $(RUN_CONFIGS); do $(SIGNOFF) run $$config; done
	date +%s.%N > build/ci_time/test_end

test-start:
	mkdir -p build/ci_time
	rm -f build/ci_time/test_end
	date +%s.%N > build/ci_time/test_start

# CI TIME RECORD
# wall times of the last make test from its stamps and the run folders of signoff run
CI_STAMPS ?= build/ci_time
CI_RUNS ?= build/signoff
CI_CONFIGS ?= $(RUN_CONFIGS)
CI_RECORD ?= doc/runs/ci_time.txt
CI_FOLDERS = $(foreach config,$(CI_CONFIGS),$(CI_RUNS)/$(basename $(notdir $(config))))

ci-time:
	mkdir -p $(dir $(CI_RECORD))
	echo "# written by make ci-time: tclsh doc/ci_time.tcl $(CI_STAMPS) $(CI_FOLDERS)" > $(CI_RECORD).tmp
	tclsh doc/ci_time.tcl $(CI_STAMPS) $(CI_FOLDERS) >> $(CI_RECORD).tmp || { rm -f $(CI_RECORD).tmp; exit 1; }
	mv $(CI_RECORD).tmp $(CI_RECORD)
	cat $(CI_RECORD)

# RECORDED SWEEPS
# Each writes its figures to doc/runs, whatever they show, for the design review record.
.PHONY: gate-noise compression g3-phase supply-sweep mismatch crossings esd-diode hbm-pos-vss sweeps
sweeps: gate-noise compression g3-phase supply-sweep mismatch crossings esd-diode hbm-pos-vss

# record NAME BENCH CORNERS FILE NOTE: one line of figures for each corner
define record
	mkdir -p doc/runs build/runs
	{ echo "# written by make $(1): signoff sim signoff/kagrel.toml $(2) --corner C --schematic, C in $(3)"; \
	  echo "# $(5)"; } > doc/runs/$(4)
	status=0; for corner in $(3); do \
	  if $(SIGNOFF) sim signoff/kagrel.toml $(2) --corner $$corner --schematic > build/runs/$(2)_$$corner.txt; then \
	    head -n 1 build/runs/$(2)_$$corner.txt >> doc/runs/$(4); \
	  else \
	    echo "$(2) $$corner: FAILED, $$(head -n 1 build/runs/$(2)_$$corner.txt)" >> doc/runs/$(4); status=1; \
	  fi; \
	done; cat doc/runs/$(4); exit $$status
endef

gate-noise:
	$(call record,gate-noise,gate_noise,tt ss_hot ff_hot,gate_noise.txt,nf_large_db has Rb ten times larger and nf_no_rg_db has M0 gate resistance shorted)

compression:
	$(call record,compression,compression,ss_cold,compression_ss_cold.txt,gain_at_N is the transient power gain in dB at an available input of -35 + 2.5 N dBm)

g3-phase:
	$(call record,g3-phase,g3_phase,tt ss_cold ff_hot,g3_phase.txt,gain_mag_N and gain_deg_N are the output against the source emf at -35 dBm (N = 0) and -25 dBm (N = 1), and phase_change_mdeg is gain_deg_1 less gain_deg_0 in millidegrees)

supply-sweep:
	$(call record,supply-sweep,supply_sweep,tt,supply_sweep.txt,m0_id_ma_NvNN is M0's current in mA at a supply of N.NN V and m0_change_pct its change from 1.62 to 1.98 V over its value at 1.8 V. iref_headroom_v is the iref pin's distance below vdd at 1.62 V)

esd-diode:
	$(call record,esd-diode,esd_diode,tt,esd_diode.txt,one_v is the pad PMOS as one instance of 48 um at 1.3 A forward, six_v as six instances of 8 um, short_v one instance with the kit's body network shorted)

# the positive zaps of every pin to vss on the extracted core at tt, figures from the
# post script's log
hbm-pos-vss:
	mkdir -p doc/runs build/runs
	rm -rf build/runs/hbm_pos_vss
	status=0; $(SIGNOFF) sim signoff/kagrel.toml hbm_pos_vss --corner tt --samples 0 --out build/runs/hbm_pos_vss \
	  > build/runs/hbm_pos_vss.txt || status=1; \
	{ echo "# written by make hbm-pos-vss: signoff sim signoff/kagrel.toml hbm_pos_vss --corner tt --samples 0, figures from the post script's log"; \
	  if [ $$status -ne 0 ]; then echo "hbm_pos_vss tt: FAILED, $$(head -n 1 build/runs/hbm_pos_vss.txt)"; \
	  else cat build/runs/hbm_pos_vss/spec/hbm_pos_vss/tt/post.log; fi; } > doc/runs/hbm_pos_vss.txt; \
	cat doc/runs/hbm_pos_vss.txt; exit $$status

# Three attempts at the bypass IIP3 on the schematic at tt, each the model bench's bypass
# tone decks rerun on an edited copy of its netlist, beside the fit as designed
BYPASS_IIP3_ATTEMPTS := switch_wide path_lower bias_higher

bypass-iip3-attempts:
	mkdir -p doc/runs build/runs
	rm -rf build/runs/bypass_iip3
	# signoff sim exits 1 when a row misses, which the bypass IIP3 row does; the tone tables
	# must still be there
	-$(SIGNOFF) sim signoff/kagrel.toml model_bypass --corner tt --schematic --samples 0 --out build/runs/bypass_iip3 > build/runs/bypass_iip3.txt
	set -e; folder=build/runs/bypass_iip3/spec/model_bypass/tt; \
	for level in m15 m5 m10; do test -s $$folder/tone_$${level}_bypass.txt; done; \
	for name in $(BYPASS_IIP3_ATTEMPTS); do \
	  { echo "# written by make bypass-iip3-attempts: the bypass tone decks of signoff sim signoff/kagrel.toml model_bypass --corner tt --schematic --samples 0, rerun by benches/sweeps/bypass_iip3_attempt.sh on its netlist with one edit"; \
	    echo "as designed:"; tclsh benches/sweeps/bypass_refit.tcl $$folder; \
	    echo "attempt $$name:"; benches/sweeps/bypass_iip3_attempt.sh $$folder $$name; } > doc/runs/bypass_iip3_attempt_$$name.txt; \
	  cat doc/runs/bypass_iip3_attempt_$$name.txt; \
	done

# The bypass fit at tt on the extracted core with the tone decks at two tolerances, to show
# that the fitted IIP3 does not move with reltol
MODEL_RELTOLS := 1e-3 1e-4
.PHONY: model-reltol
model-reltol: layout model
	mkdir -p doc/runs build/runs
	echo "# written by make model-reltol: MODEL_TONE_RELTOL=R signoff sim signoff/kagrel.toml model_bypass --corner tt --samples 0, R in $(MODEL_RELTOLS), on the extracted core; the bypass fit's figures from the bench's log" \
	  > doc/runs/model_bypass_reltol.txt
	status=0; for reltol in $(MODEL_RELTOLS); do \
	  rm -rf build/runs/model_reltol_$$reltol; \
	  MODEL_TONE_RELTOL=$$reltol $(SIGNOFF) sim signoff/kagrel.toml model_bypass --corner tt --samples 0 \
	    --out build/runs/model_reltol_$$reltol > build/runs/model_reltol_$$reltol.txt 2>&1; \
	  log=build/runs/model_reltol_$$reltol/spec/model_bypass/tt/command.log; \
	  if figures=$$($(LOG_FIGURES) $$log | tr ',' '\n' | grep -E 'a1_bypass|a3_bypass|check_error_bypass|fitted_iip3_bypass' | paste -sd, - | sed 's/^ *//'); \
	     [ -n "$$figures" ]; then \
	    echo "model_bypass tt, reltol $$reltol: $$figures" >> doc/runs/model_bypass_reltol.txt; \
	  else echo "model_bypass tt, reltol $$reltol: FAILED, no bypass fit in $$log" >> doc/runs/model_bypass_reltol.txt; status=1; fi; \
	done; cat doc/runs/model_bypass_reltol.txt; exit $$status

# The bypass S21 and S11 rows at every corner, against one edit of the extracted netlist each.
# The bypass bench's own run at each corner is rerun on a copy with the attempt's device sizes.
BYPASS_MATCH_ATTEMPTS := as_drawn path_higher input_block_larger switch_narrower switch_wider
bypass-match-attempts: layout
	mkdir -p doc/runs build/runs
	rm -rf build/runs/bypass_match
	# signoff sim exits 1 when a row misses, which the bypass S21 and S11 rows do
	-$(SIGNOFF) sim signoff/kagrel.toml bypass --samples 0 -j $(JOBS) --out build/runs/bypass_match > build/runs/bypass_match.txt
	set -e; folder=build/runs/bypass_match/spec/bypass; \
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do test -s $$folder/$$corner/run.log; \
	  for name in $(BYPASS_MATCH_ATTEMPTS); do echo "$$folder/$$corner $$name"; done; done \
	  | xargs -P $(JOBS) -n 2 $(PYTHON) benches/sweeps/bypass_match_attempt.py > build/runs/bypass_match_attempts.txt
	{ echo "# written by make bypass-match-attempts: signoff sim signoff/kagrel.toml bypass --samples 0 on the extracted core, each corner rerun by benches/sweeps/bypass_match_attempt.py on its netlist with one edit"; \
	  sort build/runs/bypass_match_attempts.txt; } > doc/runs/bypass_match_attempts.txt
	cat doc/runs/bypass_match_attempts.txt

# figures of the 16 fixed-seed samples at tt, beside the locked mismatch rows
mismatch:
	mkdir -p doc/runs build/runs
	echo "# written by make mismatch: signoff sim signoff/kagrel.toml sparam noise detector --corner tt" > doc/runs/mismatch_tt.txt
	echo "# m0_id_ma is M0's drain current, read in its source bonds" >> doc/runs/mismatch_tt.txt
	status=0; $(SIGNOFF) sim signoff/kagrel.toml sparam noise detector --corner tt -j $(JOBS) > build/runs/mismatch_tt.txt || status=1; \
	grep -v '^Not a sign-off' build/runs/mismatch_tt.txt >> doc/runs/mismatch_tt.txt; \
	cat doc/runs/mismatch_tt.txt; exit $$status

# CROSSINGS
# each block's shortest bench once at the corners of signoff/crossings, where the
# supply and temperature ranges cross the process and passive corners
CROSSING_CORNERS := ss_cold,ff_hot_low_supply,ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_cold,ff_high_rc_hot
CROSSING_BENCHES := sparam noise esd power detector detector_corner

crossings:
	mkdir -p doc/runs build/runs
	echo "# written by make crossings: signoff sim signoff/crossings/kagrel_crossings.toml BENCH --corner $(CROSSING_CORNERS) --samples 0" > doc/runs/crossings.txt
	status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/crossings/kagrel_crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    > build/runs/crossings_$$bench.txt || { status=1; echo "$$bench: FAILED" >> doc/runs/crossings.txt; }; \
	  grep -v '^Not a sign-off' build/runs/crossings_$$bench.txt >> doc/runs/crossings.txt; \
	done; cat doc/runs/crossings.txt; exit $$status

# RUN-LOG FIGURES
# a log's "name = value" lines joined into one "name=value, ..." line; fails on none
LOG_FIGURES := awk 'NF == 3 && $$2 == "=" { line = line sep $$1 "=" $$3; sep = ", " } END { if (line == "") exit 1; print line }'

# DATASHEET CURVES
# Each corner's figures are read from its run log, because signoff sim prints only the
# first 30 figures of a bench. Corners run CURVES_JOBS at a time.
CURVES_CONFIG ?= signoff/kagrel.toml
CURVES_BUILD ?= build/curves
CURVES_JOBS ?= 3
CURVE_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
.PHONY: curves curves-sparam curves-noise curves-detector plots

# the three run one after another, and a failed one stops neither of the others
curves:
	status=0; for part in sparam noise detector; do $(MAKE) --no-print-directory curves-$$part || status=1; done; exit $$status

# curve BENCH CORNERS NOTE: one line of figures for each corner in doc/runs/BENCH.txt
define curve
	mkdir -p doc/runs $(CURVES_BUILD)
	rm -rf $(CURVES_BUILD)/$(1)_*
	printf '%s\n' $(2) | xargs -n 1 -P $(CURVES_JOBS) sh -c \
	  '$(SIGNOFF) sim $(CURVES_CONFIG) $(1) --corner $$1 --out $(CURVES_BUILD)/$(1)_$$1 > $(CURVES_BUILD)/$(1)_$$1.txt 2>&1 \
	   || touch $(CURVES_BUILD)/$(1)_$$1.failed' run
	{ echo "# written by make $@: signoff sim $(CURVES_CONFIG) $(1) --corner C, C in $(2), figures from each run's log"; \
	  echo "# $(3)"; } > doc/runs/$(1).txt
	status=0; for corner in $(2); do \
	  log=$(CURVES_BUILD)/$(1)_$$corner/spec/$(1)/$$corner/run.log; \
	  if [ ! -e $(CURVES_BUILD)/$(1)_$$corner.failed ] && \
	     figures=$$($(LOG_FIGURES) $$log); then \
	    echo "$(1) $$corner: $$figures" >> doc/runs/$(1).txt; \
	  else \
	    echo "$(1) $$corner: FAILED, $$(head -n 1 $(CURVES_BUILD)/$(1)_$$corner.txt)" >> doc/runs/$(1).txt; status=1; \
	  fi; \
	done; cut -c 1-150 doc/runs/$(1).txt; exit $$status
endef

curves-sparam:
	$(call curve,curves_sparam,$(CURVE_CORNERS),s21_db_F and s11_db_F are in dB at F MHz)

curves-noise:
	$(call curve,curves_noise,$(CURVE_CORNERS),nf_db_F is the noise figure in dB at F MHz)

curves-detector:
	$(call curve,curves_detector,$(CURVE_CORNERS),test_pin_mv_mP is the settled test-pin level in mV at an available input of -P dBm and settle_mv_mP its change over the last 10 ns)

plots:
	$(PYTHON) doc/plot_curves.py doc/runs doc

# DATASHEET FIGURES
# every row's bench at the five locked corners without mismatch, for the datasheet's tables
CHARACTERISTIC_BENCHES := sparam noise detector detector_corner power function testmode esd soa $(HBM_BENCHES) powerup bypass soa_bypass bypass_settle model model_bypass logic flow
.PHONY: characteristics

characteristics:
	mkdir -p doc/runs build/runs
	rm -rf build/runs/characteristics
	status=0; $(SIGNOFF) sim signoff/kagrel.toml $(CHARACTERISTIC_BENCHES) --samples 0 -j $(JOBS) \
	  --out build/runs/characteristics > build/runs/characteristics.txt || status=1; \
	{ echo "# written by make characteristics: signoff sim signoff/kagrel.toml $(CHARACTERISTIC_BENCHES) --samples 0"; \
	  if [ $$status -ne 0 ]; then echo "# FAILED: $$(grep -m 1 -E '^row [^,]*, missed|[Ee]rror:|FAIL' build/runs/characteristics.txt)"; fi; \
	  cat build/runs/characteristics/spec/values.csv; } > doc/runs/characteristics.csv; \
	echo "# written by make characteristics: the model benches' fitted figures at each corner, from their own logs" \
	  > doc/runs/characteristics_model.txt; \
	for bench in model model_bypass; do for corner in $(CURVE_CORNERS); do \
	  log=build/runs/characteristics/spec/$$bench/$$corner/command.log; \
	  if figures=$$($(LOG_FIGURES) $$log); then \
	    echo "$$bench $$corner: $$figures" >> doc/runs/characteristics_model.txt; \
	  else echo "$$bench $$corner: FAILED, no figures in $$log" >> doc/runs/characteristics_model.txt; status=1; fi; \
	done; done; \
	echo "# written by make characteristics: each hbm bench's figures at each corner, from its post script's log" \
	  > doc/runs/characteristics_hbm.txt; \
	for bench in $(HBM_BENCHES); do for corner in $(CURVE_CORNERS); do \
	  log=build/runs/characteristics/spec/$$bench/$$corner/post.log; \
	  if figures=$$($(LOG_FIGURES) $$log); then \
	    echo "$$bench $$corner: $$figures" >> doc/runs/characteristics_hbm.txt; \
	  else echo "$$bench $$corner: FAILED, no figures in $$log" >> doc/runs/characteristics_hbm.txt; status=1; fi; \
	done; done; \
	cat doc/runs/characteristics.csv doc/runs/characteristics_model.txt; cut -c 1-150 doc/runs/characteristics_hbm.txt; exit $$status
