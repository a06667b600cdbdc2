#!/usr/bin/env python3
"""Model agreement bench: the converter on transistors and the model on the same 8 DC inputs.

The transistor run is the adc_codes deck itself, with its checks, at this run's corner. The
model then takes its parameters from this run's own block simulations and converts the inputs
that the deck printed.
"""

import sys

import adc_metrics
import model

INPUTS = 8


def main():
    folder, header, cells, supply, temperature, seed = model.environment()

    # Transistors
    names = [f"{kind}_{n}" for n in range(1, INPUTS + 1) for kind in ("input", "code")]
    transistors = model.run_deck(model.BENCHES / "adc_codes.sp", folder, header, cells,
                                 names + ["code_error_lsb"])
    # adc_codes voids a run with a top plate out of range or a latch left set by its reset
    if transistors["code_error_lsb"] >= 1024:
        raise model.BenchError("the adc_codes deck voided its own run; see adc_codes.log")
    inputs = [transistors[f"input_{n}"] for n in range(1, INPUTS + 1)]
    transistor_codes = [int(transistors[f"code_{n}"]) for n in range(1, INPUTS + 1)]

    # Model on the same inputs
    params_file = model.prepare(folder, header, cells, temperature, seed)
    inputs_file = folder / "inputs.txt"
    inputs_file.write_text("".join(f"{vin:.9g}\n" for vin in inputs))
    conversions = model.read_in_mode(
        model.run_model(params_file, folder, "dc", supply, [f"+dc_file={inputs_file}"]), 0)
    model_codes = [row.code for row in conversions]
    if len(model_codes) != INPUTS:
        raise model.BenchError(f"the model gave {len(model_codes)} codes for {INPUTS} inputs")

    for n, (vin, ours, theirs) in enumerate(zip(inputs, model_codes, transistor_codes), start=1):
        print(f"input_{n} = {vin:.6g}")
        print(f"transistor_code_{n} = {theirs}")
        print(f"model_code_{n} = {ours}")
    result = adc_metrics.agreement(model_codes, transistor_codes)
    print(f"worst_input = {result['code_diff_index'] + 1}")
    print(f"code_diff_lsb = {result['code_diff_lsb']}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"model_agreement: {error}")
