#!/usr/bin/env python3
"""8-bit model bench: both paths and the latch at this run's corner, then the model in 8-bit mode.

Every figure is of the 8-bit result code[9:2], in 8-bit LSB.
"""

import sys

import adc_metrics
import model


def main():
    folder, header, cells, supply, temperature, seed = model.environment()
    params_file = model.prepare(folder, header, cells, temperature, seed, path8=True)

    ramp, linearity = model.run_ramp(params_file, folder, supply, bits=8)
    sine, spectrum = model.run_sine(params_file, folder, supply, bits=8)

    print(f"ramp_conversions = {len(ramp)}")
    print(f"ramp_unresolved = {sum(row.unresolved for row in ramp)}")
    print(f"sine_unresolved = {sum(row.unresolved for row in sine)}")
    for name in ("dnl_max_lsb", "dnl_code", "inl_max_lsb", "inl_code", "missing_codes", "lsb_width_uv"):
        print(f"{name} = {linearity[name]:.6g}")
    for name in ("sndr_db", "sfdr_db", "spur_bin", "thd_db", "enob_bits", "signal_dbfs"):
        print(f"{name} = {spectrum[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"model8: {error}")
