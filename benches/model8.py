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

    model.print_records(*model.run_ramp(params_file, folder, supply, bits=8),
                        *model.run_sine(params_file, folder, supply, bits=8))


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"model8: {error}")
