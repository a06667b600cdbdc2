#!/usr/bin/env bash
# Model bench: DC codes on the ideal transfer, and parameter files that must stop it
set -euo pipefail
cd "$(dirname "$0")/.."

make --no-print-directory build/model/odic_model_bench
bench=build/model/odic_model_bench
typical=tests/cases/model_params_typical.txt
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "model: DC inputs at code centres within 1 code of floor((vin + 1.5 V)/LSB)"
python3 -c '
for code in (2, 34, 171, 307, 444, 512, 579, 716, 852, 989, 1021):
    print((code + 0.5) * 3 / 1024 - 1.5)
' > "$work/inputs.txt"
"$bench" +params="$typical" +out="$work/codes.txt" +mode=dc +dc_file="$work/inputs.txt" > "$work/dc.log"
python3 - "$work/inputs.txt" "$work/codes.txt" <<'EOF'
import math
import sys

inputs = [float(line) for line in open(sys.argv[1])]
rows = [line.split() for line in open(sys.argv[2])]
if len(rows) != len(inputs):
    sys.exit(f"{len(rows)} conversions for {len(inputs)} inputs")
for (index, vin, code, unresolved), expected in zip(rows, inputs):
    ideal = math.floor((float(vin) + 1.5) / (3 / 1024))
    print(f"  {float(vin):+.6f} V: code {code}, ideal {ideal}")
    if abs(float(vin) - expected) > 1e-9 or abs(int(code) - ideal) > 1 or unresolved != "0":
        sys.exit(f"conversion {index} is off")
EOF

echo "model: a garbled parameter file stops the bench"
if "$bench" +params=tests/cases/model_params_garbled.txt +out="$work/garbled.txt" \
        +mode=dc +dc_file="$work/inputs.txt" > "$work/garbled.log" 2>&1; then
    echo "the bench ran on a garbled parameter file"
    exit 1
fi
grep -q "model_params_garbled.txt line 6" "$work/garbled.log"

echo "model: a missing parameter file stops the bench"
if "$bench" +params="$work/absent.txt" +out="$work/absent_codes.txt" \
        +mode=dc +dc_file="$work/inputs.txt" > "$work/absent.log" 2>&1; then
    echo "the bench ran without its parameter file"
    exit 1
fi
grep -q "cannot open parameter file" "$work/absent.log"

echo "model: passed"
