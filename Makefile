SPEC ?= specs/vref.spec
DESIGN ?= $(basename $(notdir $(SPEC)))
PIREFSIZER = tclsh bin/pirefsizer
BUILD = build/$(DESIGN)

.PHONY: all characterise size emit check layout bench views test signoff rows laws loop smallsignal study-core study-startup study-mismatch clean

all: characterise size emit check layout bench

# Each step reads what the one before it wrote, so a bench or a study on a
# fresh clone makes its inputs first; characterisation is reused when current.
characterise:
	$(PIREFSIZER) characterise $(SPEC)

size: characterise
	$(PIREFSIZER) size $(SPEC)

emit: size
	$(PIREFSIZER) emit $(SPEC)

check: emit
	$(PIREFSIZER) check $(SPEC)

layout: emit
	$(PIREFSIZER) layout $(SPEC)

bench: emit
	$(PIREFSIZER) bench trim $(SPEC)

# Committed copies of the generated views; signoff's rebuilt check compares them with a fresh build.
views: all
	cp $(BUILD)/pnp_array.sch $(BUILD)/pnp_array.spice designs/$(DESIGN)/
	cp $(BUILD)/r_array.sch $(BUILD)/r_array.spice designs/$(DESIGN)/
	cp $(BUILD)/trim.sch $(BUILD)/trim.spice designs/$(DESIGN)/
	cp $(BUILD)/startup.sch $(BUILD)/startup.spice designs/$(DESIGN)/
	cp $(BUILD)/filter.sch $(BUILD)/filter.spice designs/$(DESIGN)/
	cp $(BUILD)/core.sch $(BUILD)/core.spice designs/$(DESIGN)/
	cp $(BUILD)/vref.sch $(BUILD)/vref.spice designs/$(DESIGN)/
	cp $(BUILD)/pnp_array.sym $(BUILD)/r_array.sym $(BUILD)/trim.sym designs/$(DESIGN)/
	cp $(BUILD)/startup.sym $(BUILD)/filter.sym $(BUILD)/core.sym designs/$(DESIGN)/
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
	cp $(BUILD)/rows/target_sim.tcl designs/$(DESIGN)/target_sim.tcl
	cp $(BUILD)/rows/psrr.md doc/vref_psrr_figures.md
	cp $(BUILD)/rows/loop.md doc/vref_loop_figures.md
	cp $(BUILD)/rows/smallsignal.md doc/vref_smallsignal_figures.md

# The TC, spread and line rows under both resistor laws over seeds 1 to 30,
# each part trimmed to its own law's target, and both crossed: about 1100
# short ngspice runs, 76 minutes on eight cores shared with make rows on
# 2026-12-23, not part of CI. The card-law target is what pirefsizer
# calibrate trims a part to.
laws: emit
	$(PIREFSIZER) bench rows $(SPEC) --law sim --seeds 1-30
	$(PIREFSIZER) bench rows $(SPEC) --law card --seeds 1-30
	$(PIREFSIZER) bench rows $(SPEC) --law card --target sim --seeds 1-30
	$(PIREFSIZER) bench rows $(SPEC) --law sim --target card --seeds 1-30
	cp $(BUILD)/rows_sim/report.md doc/vref_rows_sim_figures.md
	cp $(BUILD)/rows_card/report.md doc/vref_rows_card_figures.md
	cp $(BUILD)/rows_card_sim_target/report.md doc/vref_rows_card_sim_target_figures.md
	cp $(BUILD)/rows_sim_card_target/report.md doc/vref_rows_sim_card_target_figures.md
	cp $(BUILD)/rows_card/target_card.tcl designs/$(DESIGN)/target_card.tcl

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

# The weight of every device group's mismatch on the TC after trim: about
# 70 transient decks and one deck of single devices, not part of CI.
study-mismatch: emit
	$(PIREFSIZER) study mismatch $(SPEC)
	cp $(BUILD)/study_mismatch/report.md doc/mismatch_budget_figures.md

signoff: all
	signoff run signoff/$(DESIGN).toml

clean:
	rm -rf build
