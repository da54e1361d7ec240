#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.noise import NoiseError, PATH_DEVICES, read_noise_summary, check_path  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        summary = read_noise_summary(Path(folder) / "noise.txt")
        check_path(summary, PATH_DEVICES)
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print(f"input_noise_uvrms = {summary['inoise_total'] * 1e6:.3f}")
    print(f"output_noise_uvrms = {summary['onoise_total'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
