import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tarcab.waveform import WaveformError, read_wrdata

# columns that the loop bench writes: the break's two sides under the voltage
# injection, and the current into the return side under the current injection
COLUMNS = ("frequency", "vf_re", "vf_im", "vr_re", "vr_im", "ir_re", "ir_im")

PROBE_NAME = "tarcab_analog_probe"
PROBE_LINES = """* LOOP PROBE
* the feedback switch drives vfb, the core's vinn sits beyond the probe
Vprobe vinn vfb dc 0 ac 0
Iprobe 0 vinn dc 0 ac 0"""


class LoopError(Exception):
    pass


# PROBED TOP

def probe_top(text):
    """tarcab_analog with the wire from the feedback switch to the core's vinn broken by a probe.

    The switch's vinn terminal moves to vfb, and a voltage source (vinn = vfb +
    v) and a current source into vinn join the two ends again, both at zero.
    """
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if re.match(r"\.subckt\s+tarcab_analog\s", line, re.I)]
    if len(heads) != 1:
        raise LoopError(f"{len(heads)} .subckt tarcab_analog lines, expected one")
    switches = [number for number, line in enumerate(lines) if re.match(r"Xswitch\s", line)]
    if len(switches) != 1:
        raise LoopError(f"{len(switches)} Xswitch lines, expected one")
    ends = [number for number, line in enumerate(lines) if re.match(r"\.ends\s+tarcab_analog\s*$", line, re.I)]
    if len(ends) != 1:
        raise LoopError(f"{len(ends)} .ends tarcab_analog lines, expected one")

    # compare vin vinn vout ...: the switch's third node is vinn
    fields = lines[switches[0]].split()
    if len(fields) < 4 or fields[3] != "vinn":
        raise LoopError(f"the switch's vinn terminal is not where expected: {lines[switches[0]]}")
    fields[3] = "vfb"
    lines[switches[0]] = " ".join(fields)
    lines[heads[0]] = re.sub(r"tarcab_analog", PROBE_NAME, lines[heads[0]], count=1)
    lines[ends[0]] = f".ends {PROBE_NAME}"
    lines[ends[0]:ends[0]] = ["", PROBE_LINES]
    header = ["* written by python3 -m tarcab.loop from tarcab_analog, for the loop bench alone"]
    return "\n".join(header + lines) + "\n"


# RETURN RATIO

def return_ratio(forward, returned, returned_current):
    """Loop gain at the probe from the two injections (Middlebrook's double injection).

    forward and returned are the voltages on the core's and the switch's side of
    the probe with 1 V injected between them; returned_current is the current
    into the switch's side with 1 A injected into the node. The gain is positive
    at DC for negative feedback.
    """
    forward = np.asarray(forward, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    returned_current = np.asarray(returned_current, dtype=complex)
    if np.any(forward == 0) or np.any(returned_current == 1):
        raise LoopError("an injection left one side of the probe without signal")
    voltage_ratio = -returned / forward
    current_ratio = returned_current / (1 - returned_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) at the first fall through 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("the loop gain has fewer than two points or unequal columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies do not rise from above zero")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError("the loop gain never falls through 0 dB")
    index = falls[0]
    # linear in dB against log frequency between the two points around the fall
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_unity = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return 10 ** log_unity, margin


def loop_gain(trace):
    """The return ratio from the columns the loop bench writes."""
    return return_ratio(trace["vf_re"] + 1j * trace["vf_im"], trace["vr_re"] + 1j * trace["vr_im"],
                        trace["ir_re"] + 1j * trace["ir_im"])


def read_loop(path):
    """Frequency (Hz) and loop gain from a loop bench's written file."""
    trace = read_wrdata(path, COLUMNS)
    return trace["frequency"], loop_gain(trace)


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop bench's probed top and its return ratio.")
    commands = parser.add_subparsers(dest="command", required=True)
    probe = commands.add_parser("probe", help="write tarcab_analog with the loop probe in its feedback wire")
    probe.add_argument("source")
    probe.add_argument("out")
    measure = commands.add_parser("measure", help="print ugb_mhz and pm_deg from a loop bench's file")
    measure.add_argument("path", nargs="?", help="default: loop.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        if args.command == "probe":
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(probe_top(Path(args.source).read_text()))
            return 0
        if args.path is None and not os.environ.get("SIGNOFF_DIR"):
            raise LoopError("no file given and SIGNOFF_DIR is not set")
        unity, margin = crossover(*read_loop(args.path or Path(os.environ["SIGNOFF_DIR"]) / "loop.txt"))
    except (LoopError, WaveformError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"ugb_mhz = {unity / 1e6:.4f}")
    print(f"pm_deg = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
