#!/usr/bin/env bash
# Model bench: DC codes of both modes, the latch's decision time, and parameter files that must stop it
set -euo pipefail
cd "$(dirname "$0")/.."

make --no-print-directory build/model/odic_model_bench
bench=build/model/odic_model_bench
typical=tests/cases/model_params_typical.txt
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Converts the DC inputs of a file with the given parameters and plusargs; the codes go to $work/NAME.txt
convert() {
    local name=$1 params=$2 inputs=$3
    shift 3
    "$bench" +params="$params" +out="$work/$name.txt" +mode=dc +dc_file="$inputs" "$@" > "$work/$name.log"
}

# Checks a codes file against the ideal transfer of a resolution, within 1 code
check_codes() {
    python3 - "$@" <<'PY'
import math
import sys

inputs_path, codes_path, bits = sys.argv[1], sys.argv[2], int(sys.argv[3])
step = 3 / 2**bits
inputs = [float(line) for line in open(inputs_path)]
rows = [line.split() for line in open(codes_path)]
if len(rows) != len(inputs):
    sys.exit(f"{len(rows)} conversions for {len(inputs)} inputs")
for row, expected in zip(rows, inputs):
    if len(row) < (5 if bits == 8 else 4):
        sys.exit(f"short line {' '.join(row)!r} in {codes_path}")
    index, vin, code, unresolved = row[0], float(row[1]), int(row[2]), row[3]
    ideal = math.floor((vin + 1.5) / step)
    result = code >> 2 if bits == 8 else code
    print(f"  {vin:+.6f} V: code {code}, {bits}-bit code {result}, ideal {ideal}")
    if abs(vin - expected) > 1e-9 or abs(result - ideal) > 1 or unresolved != "0":
        sys.exit(f"conversion {index} is off")
    if bits == 8 and (code & 3 or row[4] != "1"):
        sys.exit(f"conversion {index} is not an 8-bit conversion: code {code}, mode8 {row[4]}")
PY
}

# The same codes and flags in two files
same_codes() {
    python3 - "$1" "$2" <<'PY'
import sys

first, second = ([line.split()[2:4] for line in open(path)] for path in sys.argv[1:])
if not first or first != second:
    sys.exit(f"codes differ: {first} against {second}")
PY
}

# A run that must stop with a message
must_stop() {
    local name=$1 message=$2
    shift 2
    if "$bench" +out="$work/$name.txt" +mode=dc +dc_file="$work/inputs.txt" "$@" > "$work/$name.log" 2>&1; then
        echo "the bench ran with $name"
        exit 1
    fi
    grep -q "$message" "$work/$name.log" || { cat "$work/$name.log"; exit 1; }
}

# A copy of the typical file with one value changed
variant() {
    local name=$1 value=$2
    sed "s/^$name .*/$name $value/" "$typical" > "$work/${name}_params.txt"
    grep -qx "$name $value" "$work/${name}_params.txt"
    echo "$work/${name}_params.txt"
}

echo "model: DC inputs at code centres within 1 code of floor((vin + 1.5 V)/LSB)"
python3 -c '
for code in (2, 34, 171, 307, 444, 512, 579, 716, 852, 989, 1021):
    print((code + 0.5) * 3 / 1024 - 1.5)
' > "$work/inputs.txt"
convert typical "$typical" "$work/inputs.txt"
check_codes "$work/inputs.txt" "$work/typical.txt" 10

echo "model: the 8-bit group leaves 10-bit conversions as they were"
cat "$typical" tests/cases/model_params_8bit.txt > "$work/with8_params.txt"
convert with8_res8_low "$work/with8_params.txt" "$work/inputs.txt" +res8=0
same_codes "$work/typical.txt" "$work/with8_res8_low.txt"

echo "model: 8-bit code centres within 1 code of floor((vin + 1.5 V)/LSB8), code[1:0] low"
python3 -c '
for code in (1, 8, 43, 77, 111, 128, 145, 179, 213, 247, 254):
    print((code + 0.5) * 3 / 256 - 1.5)
' > "$work/inputs8.txt"
convert mode8 "$work/with8_params.txt" "$work/inputs8.txt" +res8=1
check_codes "$work/inputs8.txt" "$work/mode8.txt" 8

echo "model: an 8-bit offset of 2 LSB8 at the input moves every 8-bit code up by exactly 2"
# The offset sits on the top plates, where the input arrives scaled by the P half's weights.
python3 -c '
for code in (43, 77, 111, 128, 145, 179, 213, 247):
    print((code + 0.5) * 3 / 256 - 1.5)
' > "$work/inputs8_inner.txt"
python3 - "$work/with8_params.txt" > "$work/offset8_params.txt" <<'PY'
import sys

lines = open(sys.argv[1]).read().split("\n")
weights = sum(float(line.split()[1]) for line in lines if line.startswith("weight_p_"))
for line in lines:
    print(f"offset8_v {2 * 3 / 256 * weights:.9g}" if line.startswith("offset8_v ") else line)
PY
convert offset8 "$work/offset8_params.txt" "$work/inputs8_inner.txt" +res8=1
python3 - "$work/inputs8_inner.txt" "$work/offset8.txt" <<'PY'
import math
import sys

inputs = [float(line) for line in open(sys.argv[1])]
rows = [line.split() for line in open(sys.argv[2])]
if len(rows) != len(inputs):
    sys.exit(f"{len(rows)} conversions for {len(inputs)} inputs")
for row, vin in zip(rows, inputs):
    expected = (math.floor((vin + 1.5) / (3 / 256)) + 2) << 2
    if int(row[2]) != expected or row[3] != "0":
        sys.exit(f"code {row[2]} at {vin:+.6f} V, {expected} expected")
PY

# Every bit undecided: read as 1 and flagged
all_unresolved() {
    python3 - "$1" <<'PY'
import sys

rows = [line.split() for line in open(sys.argv[1])]
if len(rows) != 11 or any(row[2:4] != ["1023", "1"] for row in rows):
    sys.exit(f"expected 11 conversions of code 1023, unresolved: {rows}")
PY
}

echo "model: a latch whose floor is longer than fire leaves every bit undecided"
convert slow_floor "$(variant latch_delay_min_s 130e-9)" "$work/inputs.txt"
all_unresolved "$work/slow_floor.txt"

echo "model: a latch_delay_s of 200 ns leaves every bit undecided"
# At the preamplifier's clip level of 0.115 V the logarithm takes only 3 ns x 4.7 off it.
convert slow_delay "$(variant latch_delay_s 200e-9)" "$work/inputs.txt"
all_unresolved "$work/slow_delay.txt"

echo "model: slow regeneration that ends within fire gives the typical codes"
# 100 ns + 20 ns ln(1 mV/v) stays under the 125 ns of fire down to 0.29 mV at the latch, and the full-scale
# first decision takes the 5 ns floor; a sign slip in the logarithm would leave that decision to 195 ns.
sed "s/^latch_delay_s .*/latch_delay_s 100e-9/; s/^latch_tau_s .*/latch_tau_s 20e-9/" "$typical" \
    > "$work/slow_regeneration_params.txt"
grep -qx "latch_tau_s 20e-9" "$work/slow_regeneration_params.txt"
convert slow_regeneration "$work/slow_regeneration_params.txt" "$work/inputs.txt"
same_codes "$work/typical.txt" "$work/slow_regeneration.txt"

echo "model: a garbled parameter file stops the bench"
must_stop garbled "model_params_garbled.txt line 6" +params=tests/cases/model_params_garbled.txt

echo "model: a missing parameter file stops the bench"
must_stop absent "cannot open parameter file" +params="$work/absent_params.txt"

echo "model: a partial 8-bit group stops the bench"
cat "$typical" tests/cases/model_params_8bit_partial.txt > "$work/partial8_params.txt"
must_stop partial8 "the 8-bit group is partial, 'preamp8_slew_v_per_s' is missing" +params="$work/partial8_params.txt"

echo "model: mode8 high without the 8-bit group stops the bench"
must_stop no_group8 "holds no 8-bit group" +params="$typical" +res8=1

echo "model: a file without the latch's decision time stops the bench"
grep -v "^latch_tau_s " "$typical" > "$work/no_latch_tau_params.txt"
must_stop no_latch_tau "'latch_tau_s' is missing" +params="$work/no_latch_tau_params.txt"

echo "model: passed"
