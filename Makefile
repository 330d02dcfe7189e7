# SORLI build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := sorli_clkcmp sorli_latch
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MODEL_PARAMS := sorli_link_model_typ.plusargs
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all link test check rtl patterns layout rules pictures plots noise sleep_corners sleep_devices flow records model_params signoff crossings fused_codes ibias_range ground_offset FORCE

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

# draw the datasheet plots from the records and a rail run at typical
plots: build/venv-plots/bin/python
	signoff sim signoff/sorli.toml rail --corner typ --out build/plots/rail
	build/venv-plots/bin/python scripts/plot_figures.py --rail build/plots/rail/spec/rail/typ \
	    --model build/records/model/spec/model_records/typ --link build/records/link/spec/values.csv --out doc

build/venv-plots/bin/python:
	python3 -m venv build/venv-plots
	build/venv-plots/bin/pip install -q matplotlib

# estimate the receiver's input-referred noise at the three corners
noise: layout
	signoff sim signoff/sorli.toml noise --corner typ,slow_cold,fast_hot -j 3 --out build/noise

# run the sleep bench at every corner, though its row holds at typical alone
sleep_corners: layout
	signoff sim signoff/sorli.toml sleep --corner typ,slow_cold,fast_hot -j 3 --out build/sleep_corners

# list every MOS device's drain current in sleep at fast_hot, largest first
sleep_devices: layout
	tclsh scripts/sleep_devices.tcl fast_hot

# run the trim engine through the stock OpenROAD flow into build/flow
flow:
	tclsh flow/run_flow.tcl build/flow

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

# Crossings of the specification's ranges, outside CI. Each crossing is a corner and a supply.
# The two passive crossings use corners that only the configurations in crossings/ define.
CROSSINGS ?= slow_cold_low slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
CROSS_BENCHES ?= rail clkcmp_delay offset_clk latch_delay offset_dat sleep link
CROSS_JOBS ?= 3
CROSS_LOGS := $(foreach bench,$(CROSS_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

corner_slow_cold_low := slow_cold
corner_slow_cold_high := slow_cold
corner_fast_hot_low := fast_hot
corner_slow_cold_bcs := slow_cold_bcs
corner_fast_hot_wcs := fast_hot_wcs
vdd_slow_cold_low := 1.08
vdd_slow_cold_high := 1.32
vdd_fast_hot_low := 1.08
vdd_slow_cold_bcs := 1.08
vdd_fast_hot_wcs := 1.32

config_clkcmp_delay := crossings/sorli_clkcmp.toml
config_latch_delay := crossings/sorli_latch.toml
options_offset_clk := --samples 0
options_offset_dat := --samples 0

# run each bench once at each crossing, three ngspice runs at a time
crossings: layout
	@$(MAKE) --no-print-directory -k -j$(CROSS_JOBS) $(CROSS_LOGS); status=$$?; \
	    failed=$$(grep -L '^exit 0$$' $(CROSS_LOGS) | xargs); \
	    echo "crossings: $(words $(CROSS_LOGS)) runs, failed: $${failed:-none}"; \
	    grep -H '^row ' $(CROSS_LOGS) | grep -v -E ', met( on the schematic)?:' | sed 's/^/crossings: /'; \
	    awk '/^cpu/ {total += $$2 + $$5} END {printf "crossings: %.0f s of CPU\n", total}' $(CROSS_LOGS); \
	    exit $$status

# run one bench at one crossing and keep its output, its CPU time and its exit status
build/crossings/%.log: bench = $(basename $*)
build/crossings/%.log: crossing = $(subst .,,$(suffix $*))
build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	@echo "crossings: $(bench) at $(crossing)"; \
	    /usr/bin/time -o $@.time -f 'cpu %U s user %S s system' \
	        signoff sim $(or $(config_$(bench)),crossings/sorli.toml) $(bench) -j 1 \
	        --corner $(corner_$(crossing)) --at vdd=$(vdd_$(crossing)) \
	        $(options_$(bench)) --out build/crossings/runs/$* > $@ 2>&1; \
	    status=$$?; grep '^cpu' $@.time >> $@; rm -f $@.time; echo "exit $$status" >> $@; \
	    echo "crossings: $(bench) at $(crossing), exit $$status"; exit $$status

# Records outside CI: the link model at typical (energy and wake per code, VSW records, trim
# over drawn receiver offsets), then the link on transistors at every code, three at a time.
# The model's typical parameters are copied to model/ for the logic bench on the way.
records: layout
	signoff sim records/sorli.toml model_records --corner typ --out build/records/model
	cp build/records/model/spec/model_records/typ/$(MODEL_PARAMS) model/
	signoff sim signoff/sorli.toml link --corner typ --at code=0,1,2,3,4,5,6,7 -j 3 --out build/records/link

# write the link model's typical parameters for the logic bench from the block runs alone
model_params: layout
	signoff sim records/sorli.toml model_params --corner typ --out build/model_params
	cp build/model_params/spec/model_params/typ/$(MODEL_PARAMS) model/

# Records outside CI: the trim at typical, then the link at each sample's fused code with the
# same draw, at slow_cold and at fast_hot, both with 1.08 V, on the extracted receiver
RECORD_JOBS ?= 6

fused_codes: layout
	@status=0; \
	signoff sim signoff/sorli.toml trim --corner typ -j $(RECORD_JOBS) --out build/fused/trim || status=1; \
	signoff sim records/fused.toml fused --corner slow_cold,fast_hot --at vdd=1.08 --samples 10 \
	    -j $(RECORD_JOBS) --out build/fused/link || status=1; \
	exit $$status

# Records outside CI: the rail at bench bias currents of 0.45, 0.5 and 0.55 uA, at fast_hot
# with 1.08 V and at slow_cold, then both gate margins over ten mismatch samples at fast_hot with
# 1.08 V. The bench mirror's output runs 15.6 % above its reference at fast_hot and 6.8 % at
# slow_cold, so each corner takes its own references; the bench prints the current as ibias_ua.
ibias_range: layout
	@status=0; \
	signoff sim signoff/sorli.toml rail --corner fast_hot --at vdd=1.08 \
	    --at ibias_ref=3.893e-7,4.325e-7,4.758e-7 -j 3 --out build/ibias/fast_hot || status=1; \
	signoff sim signoff/sorli.toml rail --corner slow_cold --at vdd=1.08 \
	    --at ibias_ref=4.213e-7,4.682e-7,5.15e-7 -j 3 --out build/ibias/slow_cold || status=1; \
	signoff sim records/ibias.toml rail --corner fast_hot --at vdd=1.08 --samples 10 -j 3 \
	    --out build/ibias/samples || status=1; \
	exit $$status

# Records outside CI: short bursts at codes 1, 2 and 5 with the receiver's ground above and
# below the transmitter's, at typical
ground_offset: layout
	signoff sim records/ground.toml ground --corner typ --out build/ground
