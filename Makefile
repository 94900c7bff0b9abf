SPEC ?= specs/vref.spec
BLOCK ?= vref
PIREFSIZER = tclsh bin/pirefsizer
BUILD = build/$(BLOCK)

.PHONY: all characterise size emit check layout bench views test signoff rows loop smallsignal study-core study-startup clean

all: characterise size emit check layout bench

characterise:
	$(PIREFSIZER) characterise $(SPEC)

size:
	$(PIREFSIZER) size $(SPEC)

emit:
	$(PIREFSIZER) emit $(SPEC)

check:
	$(PIREFSIZER) check $(SPEC)

layout:
	$(PIREFSIZER) layout $(SPEC)

bench:
	$(PIREFSIZER) bench trim $(SPEC)

# Committed copies of the generated views; signoff's rebuilt check compares them with a fresh build.
views: all
	cp $(BUILD)/pnp_array.sch $(BUILD)/pnp_array.spice designs/$(BLOCK)/
	cp $(BUILD)/r_array.sch $(BUILD)/r_array.spice designs/$(BLOCK)/
	cp $(BUILD)/trim.sch $(BUILD)/trim.spice designs/$(BLOCK)/
	cp $(BUILD)/vref.sch $(BUILD)/vref.spice designs/$(BLOCK)/
	cp $(BUILD)/pnp_array.sym $(BUILD)/r_array.sym $(BUILD)/trim.sym designs/$(BLOCK)/
	cp $(BUILD)/trim_bench.md doc/trim_bench_figures.md

test:
	tclsh tests/all.tcl

# The core study on the schematic: about 210 ngspice runs, not part of CI. Its
# generated figures are committed beside the decision record.
study-core:
	$(PIREFSIZER) study core $(SPEC)
	cp $(BUILD)/study_core/report.md doc/core_study_figures.md

# Every row of the table on the emitted schematic over 61 samples, with the
# PSRR, loop-gain and small-signal benches: about 340 ngspice runs, some 35
# minutes on eight cores, not part of CI. Its generated figures are committed
# beside the block description.
rows: emit
	$(PIREFSIZER) bench rows $(SPEC)
	$(PIREFSIZER) bench psrr $(SPEC)
	$(PIREFSIZER) bench loop $(SPEC)
	$(PIREFSIZER) bench smallsignal $(SPEC)
	cp $(BUILD)/rows/report.md doc/vref_rows_figures.md
	cp $(BUILD)/rows/psrr.md doc/vref_psrr_figures.md
	cp $(BUILD)/rows/loop.md doc/vref_loop_figures.md
	cp $(BUILD)/rows/smallsignal.md doc/vref_smallsignal_figures.md

# Loop gain at the five corners and both supplies: 20 ngspice runs, under a
# minute on eight cores, not part of CI.
loop: emit
	$(PIREFSIZER) bench loop $(SPEC)
	cp $(BUILD)/rows/loop.md doc/vref_loop_figures.md

# AC PSRR and output noise at the five corners, and a DC temperature sweep at
# tt against ten settled transients: about 45 ngspice runs, some ten minutes
# (the sweep runs on one core), not part of CI.
smallsignal: emit
	$(PIREFSIZER) bench smallsignal $(SPEC)
	cp $(BUILD)/rows/smallsignal.md doc/vref_smallsignal_figures.md

# The start-up and filter study on the core study's netlist: about 30 ngspice runs,
# not part of CI; its generated figures are committed beside its record.
study-startup:
	$(PIREFSIZER) study startup $(SPEC)
	cp $(BUILD)/study_startup/report.md doc/startup_study_figures.md

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf build
