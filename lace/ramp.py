"""Missing codes of a ramp run, from the clock, reset and code bits that the ramp bench writes."""

import argparse
import sys

import numpy as np

from . import traces

SKIPPED_CYCLES = 3
CODES = 16


def sampled_codes(time, clock, reset, bits, vdd):
    """The output code once a cycle, half a period after each rising clock edge, from the third cycle after reset."""
    middle = vdd / 2
    releases = traces.crossings(time, reset, middle)
    if len(releases) == 0:
        raise traces.TraceError("rst_n is never released")
    edges = traces.crossings(time, clock, middle)
    edges = edges[edges > releases[0]]
    if len(edges) < SKIPPED_CYCLES + 2:
        raise traces.TraceError(f"only {len(edges)} clock edges after reset")
    period = float(np.median(np.diff(edges)))
    moments = edges[SKIPPED_CYCLES:] + period / 2
    moments = moments[moments <= time[-1]]
    levels = np.array([traces.at(time, bit, moments) for bit in bits])
    unsettled = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if unsettled.any():
        bit, cycle = np.argwhere(unsettled)[0]
        raise traces.TraceError(f"code bit {len(bits) - 1 - bit} is at {levels[bit, cycle]:.3f} V at {moments[cycle] * 1e9:.2f} ns, "
                                "neither low nor high")
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    return ((levels > middle).T.astype(int) @ weights), moments


def missing_codes(codes):
    return CODES - len(set(int(code) for code in codes) & set(range(CODES)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="count the output codes never seen in a ramp run")
    parser.add_argument("data", help="wrdata file: clk, rst_n, code3, code2, code1, code0")
    parser.add_argument("--vdd", help="supply voltage (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        time, (clock, reset, *bits) = traces.read(arguments.data, 6)
        codes, _ = sampled_codes(time, clock, reset, bits, traces.supply(arguments.vdd))
    except (traces.TraceError, ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    seen = sorted(set(int(code) for code in codes))
    print(f"cycles counted: {len(codes)}")
    print("codes seen: " + " ".join(map(str, seen)))
    print(f"missing_codes = {missing_codes(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
