SPEC ?= specs/vref.spec
BLOCK ?= vref
PIREFSIZER = tclsh bin/pirefsizer
BUILD = build/$(BLOCK)

.PHONY: all characterise emit layout views test signoff study-core clean

all: characterise emit layout

characterise:
	$(PIREFSIZER) characterise $(SPEC)

emit:
	$(PIREFSIZER) emit $(SPEC)

layout:
	$(PIREFSIZER) layout $(SPEC)

# Committed copies of the generated views; signoff's rebuilt check compares them with a fresh build.
views: emit
	cp $(BUILD)/pnp_array.sch $(BUILD)/pnp_array.spice designs/$(BLOCK)/

test:
	tclsh tests/all.tcl

# The core study on the schematic: about 150 ngspice runs, not part of CI. Its
# generated figures are committed beside the decision record.
study-core:
	$(PIREFSIZER) study core $(SPEC)
	cp $(BUILD)/study_core/report.md doc/core_study_figures.md

signoff: all
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf build
