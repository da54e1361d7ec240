#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.noise import (NoiseError, PATH_DEVICES, check_budget, check_path, density_at,  # noqa: E402
                          device_budget, input_devices, read_spectrum, read_values, total)

SPOT_FREQUENCIES = (("1khz", 1e3), ("1mhz", 1e6))
LARGEST_OFFSET = 0.02  # V, vout - vin at the operating point


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        point = dict(read_values(folder / "noise_op.txt"))
        if "v(vout)" not in point or "v(vin)" not in point:
            raise NoiseError("noise_op.txt lacks v(vout) or v(vin)")
        if abs(point["v(vout)"] - point["v(vin)"]) > LARGEST_OFFSET:
            raise NoiseError(f"vout is {point['v(vout)']:.4f} V against vin {point['v(vin)']:.4f} V, "
                             "so the buffer is not at its operating point")

        band = read_values(folder / "noise_input.txt")
        input_noise = total(band, "inoise_total", "noise_input.txt")
        spectrum = read_spectrum(folder / "noise_spectrum.txt")
        densities = {name: density_at(spectrum, frequency) for name, frequency in SPOT_FREQUENCIES}

        wide = read_values(folder / "noise_output.txt")
        output_noise = total(wide, "onoise_total", "noise_output.txt")
        budget = device_budget(wide)
        check_budget(budget, output_noise)
        check_path(budget, PATH_DEVICES + tuple(input_devices(folder / "cells.spice")))
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # per-device output noise, largest first, for the design notes
    with open(folder / "noise_budget.txt", "w") as handle:
        for device, value in sorted(budget.items(), key=lambda item: -item[1]):
            handle.write(f"{device} {value * 1e6:.3f} uV rms {100 * (value / output_noise) ** 2:.2f} %\n")

    print(f"input_noise_uvrms = {input_noise * 1e6:.3f}")
    print(f"output_noise_uvrms = {output_noise * 1e6:.3f}")
    for name, density in densities.items():
        print(f"input_density_{name}_nvrthz = {density * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
