#!/usr/bin/env python3
"""Both modes on transistors and in the model, on the same tone with the same changes of mode."""

import sys

import adc_metrics
import model

RES8_START = 1
CONVERSIONS = 7


def main():
    folder, header, cells, supply, temperature, seed = model.environment()

    # Transistors: the deck judges each code against the input at its own sampling instant
    deck = model.BENCHES / "adc_modes.sp"
    names = [f"{kind}_{n}" for n in range(1, CONVERSIONS + 1)
             for kind in ("t_sample_ns", "input", "mode8", "code", "ideal")]
    figures = ["codes8_error_lsb", "codes10_error_lsb", "mode_change_error_lsb", "power8_uw",
               "top_min_v", "top_max_v", "reset_fails", "unresolved_conversions"]
    transistors = model.run_deck(deck, folder, header, cells, names + figures + ["res8_low_ns", "res8_high_ns"],
                                 settings={"conversions": CONVERSIONS})
    if transistors["codes8_error_lsb"] >= 256:
        raise model.BenchError("the adc_modes deck voided its own run; see adc_modes.log")
    modes = [int(transistors[f"mode8_{n}"]) for n in range(1, CONVERSIONS + 1)]
    codes = [int(transistors[f"code_{n}"]) for n in range(1, CONVERSIONS + 1)]
    if modes[0] != RES8_START:
        raise model.BenchError(f"the first conversion after reset ran with mode8 = {modes[0]}, "
                               f"and res8 was {RES8_START} from the start")

    # Model on the same tone, res8 toggled at the same instants
    params_file = model.prepare(folder, header, cells, temperature, seed, path8=True)
    conversions = model.run_tone(params_file, folder, supply, CONVERSIONS, RES8_START,
                                 [transistors["res8_low_ns"], transistors["res8_high_ns"]])
    mismatched = [n for n, (row, mode) in enumerate(zip(conversions, modes), start=1) if row.mode8 != mode]
    if mismatched:
        raise model.BenchError(f"conversion {mismatched[0]} ran in another mode in the model than on transistors")

    # Each mode's codes in that mode's LSB
    worst = 0
    for mode8, bits in ((0, 10), (1, 8)):
        picked = [n for n, mode in enumerate(modes) if mode == mode8]
        if not picked:
            raise model.BenchError(f"the run holds no conversion with mode8 = {mode8}")
        ours = adc_metrics.at_resolution([conversions[n].code for n in picked], bits)
        theirs = adc_metrics.at_resolution([codes[n] for n in picked], bits)
        worst = max(worst, adc_metrics.agreement(ours, theirs)["code_diff_lsb"])

    for n, row in enumerate(conversions, start=1):
        print(f"model_t_sample_ns_{n} = {row.sampled_s * 1e9:.6g}")
        print(f"model_input_{n} = {row.vin:.6g}")
        print(f"model_code_{n} = {row.code}")
    for name in names + figures:
        print(f"{name} = {transistors[name]:.6g}")
    print(f"model_diff_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"adc_modes: {error}")
