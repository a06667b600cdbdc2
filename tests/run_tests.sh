#!/usr/bin/env bash
# Own tests of the project's code
set -euo pipefail
cd "$(dirname "$0")/.."

echo "sequencer lint"
verilator --lint-only -Wall --top-module odic_sequencer_cosim \
    rtl/odic_sequencer_cosim.sv rtl/odic_sequencer.sv
echo "sequencer bench lint"
verilator --lint-only -Wall --timing --top-module seq_bench \
    benches/seq_bench.sv model/odic_adc_model.sv rtl/odic_sequencer.sv
echo "model bench builds in Icarus"
iverilog -g2012 -o "$(mktemp -d)/odic_model_bench" \
    model/odic_model_bench.sv model/odic_adc_top.sv model/odic_adc_model.sv rtl/odic_sequencer.sv
echo "generated DAC netlist matches its generator"
python3 -c 'import sys; sys.path.insert(0, "tools"); import gen_cdac; sys.stdout.write(gen_cdac.netlist())' \
    | diff - spice/odic_cdac.spice
echo "latch_char's trip copy has the sizes of the latch's first output stage"
python3 - <<'PY'
import re, sys
def sizes(path, names):
    text = open(path).read()
    found = [re.search(rf"(?m)^{name} \S+ \S+ \S+ \S+ (\S+) (w=\S+ l=\S+)", text) for name in names]
    if not all(found):
        sys.exit(f"{path}: missing one of {names}")
    return [match.groups() for match in found]
latch = sizes("spice/odic_latch.spice", ["xo1p_p", "xo1p_n"])
copy = sizes("benches/latch_char.sp", ["xtrip_p", "xtrip_n"])
if latch != copy:
    sys.exit(f"latch {latch} against latch_char copy {copy}")
PY
echo "calibration loop bench: netlist surgery and loop gain"
python3 -m unittest tests.test_latch_cal_loop
echo "converter figures: DNL, INL, spectrum and agreement"
python3 -m unittest tests.test_adc_metrics
echo "model bench: deck assembly, printed figures and the parameter file"
python3 -m unittest tests.test_model_bench
tests/test_model.sh
echo "record tools: power by block, crossing tables"
python3 -m unittest tests.test_records

echo "own tests: passed"
