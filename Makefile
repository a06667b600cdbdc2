# Odic build and checks

SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/odic_sequencer_cosim.sv rtl/odic_sequencer.sv
COSIM := build/cosim/odic_sequencer.so
LAYOUT := build/gds/odic_comparator.gds
MODEL_BENCH := build/model/odic_model_bench
MODEL_SOURCES := model/odic_model_bench.sv model/odic_adc_top.sv model/odic_adc_model.sv rtl/odic_sequencer.sv
CROSSING_BENCHES := tgate_ron cdac_steps preamp_char latch_char latch_cal_loop \
	latch_cal_startup comparator_resolve comparator_noise preamp8_char
CROSSING_BENCHES8 := comparator_resolve comparator_noise
CROSSING_CORNERS := ss_cold_1v98,ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,ss_cold_1v62_rc_low,ff_hot_1v98_rc_high

.PHONY: all layout layout-png flow flow-png sim model model8 check test signoff crossings mismatch model-seeds \
	model-oldmim gear latch-share plots clean

all: $(COSIM) layout $(MODEL_BENCH)

# vlnggen names its library after a .v source and finds none among .sv
# files, so the library comes out as ".so" and is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module odic_sequencer_cosim \
		-Wall $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# The sequencer is listed last, so that it takes the model's timescale.
$(MODEL_BENCH): $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -Wall -j 0 --top-module odic_model_bench -Mdir build/model/obj \
		-o ../odic_model_bench -CFLAGS -O2 $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { cat build/model/verilator.log; exit 1; }

# The comparator's layout script runs in a second, so it is always rerun.
layout:
	mkdir -p $(dir $(LAYOUT))
	$(PYTHON_EXE) layout/odic_comparator.py $(LAYOUT)

layout-png: layout
	$(PYTHON_EXE) tools/render_layout.py $(LAYOUT) odic_comparator doc/odic_comparator_layout.png

# The sequencer through the stock flow in build/flow, and the picture of the routed block
flow:
	bash flow/seq_flow.sh build/flow

flow-png: flow
	$(PYTHON_EXE) tools/render_layout.py build/flow/results/sky130hd/odic_sequencer/base/6_final.gds \
		odic_sequencer doc/odic_sequencer_layout.png 560

sim: $(COSIM)
	$(SIGNOFF) sim signoff/odic.toml adc_codes --corner tt

# The model at tt from this run's block simulations; signoff's summary line is cut short,
# so the main figures are read back from the run's log.
model: $(MODEL_BENCH) layout
	$(SIGNOFF) sim signoff/odic.toml model --corner tt --samples 0 --out build/model-tt
	grep -E '^(dnl_max_lsb|dnl_code|inl_max_lsb|inl_code|missing_codes|sndr_db|sfdr_db|thd_db|enob_bits) = ' \
		build/model-tt/spec/model/tt/command.log

# The same in 8-bit mode; its figures are in 8-bit LSB
model8: $(MODEL_BENCH) layout
	$(SIGNOFF) sim signoff/odic.toml model8 --corner tt --samples 0 --out build/model8-tt
	grep -E '^(dnl_max_lsb|dnl_code|inl_max_lsb|inl_code|missing_codes|sndr_db|sfdr_db|thd_db|enob_bits) = ' \
		build/model8-tt/spec/model8/tt/command.log

test: $(COSIM) $(MODEL_BENCH)
	tests/run_tests.sh

signoff: $(COSIM) layout $(MODEL_BENCH)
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
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES8) --corner $(CROSSING_CORNERS) --at mode8=1 \
		-j 4 --out build/crossings/blocks8 | tee build/crossings/blocks8.log; \
	echo "blocks in 8-bit mode: $$(( $$(date +%s) - start )) s"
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

# model_sndr holds nominal devices; this record gives the SNDR and DNL over 30 seeds.
model-seeds: $(MODEL_BENCH) layout
	rm -rf build/model-seeds && mkdir -p build/model-seeds
	date -u +%Y-%m-%d > build/model-seeds/date
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/odic.toml model --corner tt,ss_cold --samples 30 \
		-j 4 --out build/model-seeds/model | tee build/model-seeds/model.log; \
	echo "model: $$(( $$(date +%s) - start )) s"
	python3 tools/model_seeds.py build/model-seeds doc/model_seeds.rst

# The DNL that the kit's older MIM matching would give, from the model's seeds at ss_cold and ff_hot
model-oldmim: $(MODEL_BENCH) layout
	rm -rf build/model-oldmim && mkdir -p build/model-oldmim
	date -u +%Y-%m-%d > build/model-oldmim/date
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/odic.toml model --corner ss_cold,ff_hot --samples 30 \
		-j 3 --out build/model-oldmim/model | tee build/model-oldmim/model.log; \
	echo "model: $$(( $$(date +%s) - start )) s"
	python3 tools/model_oldmim.py build/model-oldmim doc/model_oldmim.rst

# The latch's calibration share on the drawn comparator and on its schematic, then on the
# schematic with the drawn wiring added back a group of nets at a time
latch-share: layout
	rm -rf build/latch-share && mkdir -p build/latch-share
	date -u +%Y-%m-%d > build/latch-share/date
	$(SIGNOFF) extract signoff/comparator.toml odic_comparator
	$(SIGNOFF) sim signoff/odic.toml latch_share --corner ff_hot,ss_cold \
		-j 2 --out build/latch-share/extracted | tee build/latch-share/extracted.log
	$(SIGNOFF) sim signoff/odic.toml latch_share_groups --corner ff_hot,ss_cold --schematic \
		-j 2 --out build/latch-share/groups | tee build/latch-share/groups.log

# One conversion on transistors with gear integration, and the power of each block in both
# modes; the two gear copies run side by side
gear: $(COSIM) layout
	rm -rf build/gear-base
	start=$$(date +%s); \
	$(SIGNOFF) sim signoff/odic.toml adc_codes --corner tt --samples 0 --out build/gear-base \
		| tee build/gear-base.log; \
	echo "adc_codes: $$(( $$(date +%s) - start )) s"
	start=$$(date +%s); \
	python3 tools/conversion_waves.py run build/gear-base build/gear & ten=$$!; \
	python3 tools/conversion_waves.py run build/gear-base build/gear8 --bits 8 || exit 1; \
	wait $$ten || exit 1; \
	echo "gear: $$(( $$(date +%s) - start )) s"
	python3 tools/power_by_block.py build/gear build/gear8 doc/power_by_block.rst

# Plot scripts run in a venv of their own with matplotlib; CI makes no plots. They read
# the runs of make model, model8, model-seeds and gear.
PLOT_VENV := build/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python

$(PLOT_VENV)/.matplotlib:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install matplotlib==3.11.2
	touch $@

plots: $(PLOT_VENV)/.matplotlib
	$(PLOT_PYTHON) tools/plot_model.py build/model-tt doc
	$(PLOT_PYTHON) tools/plot_model.py build/model8-tt doc --bits 8
	$(PLOT_PYTHON) tools/plot_model_seeds.py build/model-seeds doc/model_seeds_sndr.png
	$(PLOT_PYTHON) tools/conversion_waves.py plot build/gear doc

clean:
	rm -rf build
