#!/usr/bin/env bash
# Own tests of the project's code
set -euo pipefail
cd "$(dirname "$0")/.."

echo "sequencer lint"
verilator --lint-only -Wall --top-module odic_sequencer_cosim \
    rtl/odic_sequencer_cosim.sv rtl/odic_sequencer.sv
echo "own tests: passed"
