# SORLI build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := sorli_clkcmp sorli_latch
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all link test check rtl patterns layout rules pictures signoff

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

# draw the receiver pair into build/gds
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	$(MAGIC) $<
	test -s $@

# measure LU.b and the wide-metal spacing on the drawn blocks
rules: layout
	$(PYTHON_EXE) scripts/measure_rules.py $(DRAWN:%=build/gds/%.gds)

# draw the layout pictures for the documents
pictures: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# run the project's own measurement tests
check: rtl patterns
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/run.tcl

# run every sign-off configuration whole
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: check signoff
