# SORLI build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all link test check rtl patterns signoff

# run the link bench at the typical corner
all: link

link:
	signoff sim signoff/sorli.toml link --corner typ

# compile the trim engine for both clock periods
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Psorli_trim.CLK_PERIOD_NS=500 -o build/rtl/sorli_trim_2m.vvp rtl/sorli_trim.sv
	iverilog -g2012 -Wall -Psorli_trim.CLK_PERIOD_NS=125 -o build/rtl/sorli_trim_8m.vvp rtl/sorli_trim.sv

# write the link stimulus again and hold it to the committed files
patterns:
	tclsh scripts/make_patterns.tcl build/patterns
	cmp build/patterns/link_pattern.inc benches/link_pattern.inc
	cmp build/patterns/link8_pattern.inc benches/link8_pattern.inc

# run the project's own measurement tests
check: rtl patterns
	tclsh tests/run.tcl

# run every sign-off configuration whole
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: check signoff
