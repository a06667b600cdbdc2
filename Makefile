# Odic build and checks

SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/odic_sequencer_cosim.sv rtl/odic_sequencer.sv
COSIM := build/cosim/odic_sequencer.so
LAYOUT := build/gds/odic_comparator.gds

.PHONY: all layout layout-png sim check test signoff clean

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

clean:
	rm -rf build
