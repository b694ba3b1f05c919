SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
TT_BENCHES := sparam noise detector power function esd

# SIZING
SIZING_CORNERS := tt ss_hot ff_cold
SIZING_OPS := $(SIZING_CORNERS:%=build/sizing/m0_op_%.txt)

.PHONY: all sizing benches test

all: sizing benches

build/sizing/.spiceinit:
	mkdir -p build/sizing
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $@

build/sizing/m0_op_tt.txt: sizing/m0_op.sp sizing/m0_op.inc cells/kagrel_esd_pad.spice cells/kagrel_bias.spice build/sizing/.spiceinit
	rm -f $@
	cd build/sizing && ngspice -b ../../$< > m0_op_tt.log 2>&1

build/sizing/m0_op_%.txt: sizing/m0_op_%.sp sizing/m0_op.inc cells/kagrel_esd_pad.spice cells/kagrel_bias.spice build/sizing/.spiceinit
	rm -f $@
	cd build/sizing && ngspice -b ../../$< > m0_op_$*.log 2>&1

build/sizing/kagrel_sizing.txt: sizing/kagrel_sizing.tcl sizing/params.txt $(SIZING_OPS)
	tclsh sizing/kagrel_sizing.tcl sizing/params.txt $(foreach c,$(SIZING_CORNERS),$(c)=build/sizing/m0_op_$(c).txt) > $@.tmp
	mv $@.tmp $@

sizing: build/sizing/kagrel_sizing.txt
	cat $<

# TYPICAL-CORNER BENCHES
benches:
	set -e; for bench in $(TT_BENCHES); do \
	  $(SIGNOFF) sim signoff/kagrel.toml $$bench --corner tt | head -n 1; \
	done

# CI
test: sizing
	$(PYTHON) -m pytest tests
	set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

# RECORDED SWEEPS
# Each writes its figures to doc/runs, whatever they show, for the design review record.
.PHONY: gate-noise compression g3-phase sweeps
sweeps: gate-noise compression g3-phase

gate-noise:
	mkdir -p doc/runs
	{ echo "# written by make gate-noise: signoff sim signoff/kagrel.toml gate_noise --corner C --schematic"; \
	  for corner in tt ss_hot ff_hot; do \
	    $(SIGNOFF) sim signoff/kagrel.toml gate_noise --corner $$corner --schematic | head -n 1; \
	  done; } > doc/runs/gate_noise.txt
	cat doc/runs/gate_noise.txt

compression:
	mkdir -p doc/runs
	{ echo "# written by make compression: signoff sim signoff/kagrel.toml compression --corner ss_cold --schematic"; \
	  echo "# gain_at_N is the transient power gain in dB at an available input of -35 + 2.5 N dBm"; \
	  $(SIGNOFF) sim signoff/kagrel.toml compression --corner ss_cold --schematic | head -n 1; } > doc/runs/compression_ss_cold.txt
	cat doc/runs/compression_ss_cold.txt

g3-phase:
	mkdir -p doc/runs
	{ echo "# written by make g3-phase: signoff sim signoff/kagrel.toml g3_phase --corner C --schematic"; \
	  echo "# gain_mag_0 and gain_deg_0 at -35 dBm, gain_mag_1 and gain_deg_1 at -25 dBm, output against source emf"; \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/kagrel.toml g3_phase --corner $$corner --schematic | head -n 1; \
	  done; } > doc/runs/g3_phase.txt
	cat doc/runs/g3_phase.txt
