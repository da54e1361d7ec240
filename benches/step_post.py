#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tarcab.measure import measure_step  # noqa: E402
from tarcab.waveform import WaveformError, read_wrdata  # noqa: E402

COLUMNS = ("time", "v(vsrc)", "v(vout)", "v(vin)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slew rate and settling of the step bench.")
    parser.add_argument("--slew-only", action="store_true",
                        help="print the two slew rates only (bench with the SRE disabled)")
    parser.add_argument("--file", help="waveform to read instead of $SIGNOFF_DIR/step.txt")
    args = parser.parse_args(argv)

    if args.file:
        path = Path(args.file)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "step.txt"
    else:
        print("step_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        trace = read_wrdata(path, COLUMNS)
        figures = measure_step(trace["time"], trace["v(vsrc)"], trace["v(vout)"],
                               slew_only=args.slew_only, vin=trace["v(vin)"])
    except WaveformError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
