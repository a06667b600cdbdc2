# Odic build and checks

SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/odic_sequencer_cosim.sv rtl/odic_sequencer.sv
COSIM := build/cosim/odic_sequencer.so
LAYOUT := build/gds/odic_comparator.gds
CROSSING_BENCHES := tgate_ron cdac_steps preamp_char latch_char latch_cal_loop \
	latch_cal_startup comparator_resolve comparator_noise
CROSSING_CORNERS := ss_cold_1v98,ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,ss_cold_1v62_rc_low,ff_hot_1v98_rc_high

.PHONY: all layout layout-png sim check test signoff crossings mismatch clean

all: $(COSIM) layout

# vlnggen names its library after a .v source and finds none among .sv
# files, so the library comes out as ".so" and is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module odic_sequencer_cosim \
		-Wall $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# The comparator's layout script runs in a second, so it is always rerun.
layout:
	mkdir -p $(dir $(LAYOUT))
	$(PYTHON_EXE) layout/odic_comparator.py $(LAYOUT)

layout-png: layout
	$(PYTHON_EXE) tools/render_layout.py $(LAYOUT) odic_comparator doc/odic_comparator_layout.png

sim: $(COSIM)
	$(SIGNOFF) sim signoff/odic.toml adc_codes --corner tt

test: $(COSIM)
	tests/run_tests.sh

signoff: $(COSIM) layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	set -e; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config; \
		echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done

check: test signoff

# Records outside CI. A run that gives no figure still leaves its table, so every
# simulation runs before the script, and the script fails last.
crossings: $(COSIM) layout
	rm -rf build/crossings && mkdir -p build/crossings
	date -u +%Y-%m-%d > build/crossings/date
	start=$$(date +%s); \
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j 4 --out build/crossings/blocks | tee build/crossings/blocks.log; \
	echo "blocks: $$(( $$(date +%s) - start )) s"
	start=$$(date +%s); \
	$(SIGNOFF) sim sweeps/crossings.toml adc_codes --corner ff_hot_1v62 \
		-j 1 --out build/crossings/adc_codes | tee build/crossings/adc_codes.log; \
	echo "adc_codes: $$(( $$(date +%s) - start )) s"
	python3 tools/crossings.py crossings build/crossings doc/crossings.rst

mismatch: $(COSIM) layout
	rm -rf build/mismatch && mkdir -p build/mismatch
	date -u +%Y-%m-%d > build/mismatch/date
	start=$$(date +%s); \
	$(SIGNOFF) sim sweeps/mismatch.toml adc_codes --corner tt --samples 5 \
		-j 4 --out build/mismatch/adc_codes | tee build/mismatch/adc_codes.log; \
	echo "adc_codes: $$(( $$(date +%s) - start )) s"
	python3 tools/crossings.py mismatch build/mismatch doc/crossings.rst

clean:
	rm -rf build
