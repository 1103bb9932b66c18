"""Peak disturbance at each ladder tap, from the taps that the kickback bench writes."""

import argparse
import sys

import numpy as np

from . import traces

TAPS = 16


def peaks(time, taps, start):
    """For each tap, the largest excursion from its resting level (the median) after start, in volts."""
    window = time >= start
    if window.sum() < 2:
        raise traces.TraceError(f"no samples after {start * 1e9:.1f} ns")
    found = []
    for tap in taps:
        part = tap[window]
        rest = float(np.median(part))
        found.append(max(part.max() - rest, rest - part.min()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak kickback at every ladder tap")
    parser.add_argument("data", help="wrdata file: tap1 to tap16")
    parser.add_argument("--start", type=float, default=30e-9, help="start of the window in seconds")
    arguments = parser.parse_args(argv)
    try:
        time, taps = traces.read(arguments.data, TAPS)
        found = peaks(time, taps, arguments.start)
    except traces.TraceError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    for value in found:
        print(f"peak_mv = {value * 1e3:.4f}")
    print(f"worst tap: {int(np.argmax(found)) + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
