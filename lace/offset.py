"""Threshold offset from the slow ramp of the offset bench."""

import argparse
import sys

import numpy as np

from . import traces


def threshold(time, difference, clock, decision, vdd, ideal=0.0):
    """The input difference, less its ideal value, at which the decision first turns high.

    Each cycle's input is the source difference at its rising clock edge, and its decision is read
    just before the next rising edge. The threshold lies halfway between the last low and the first
    high sample.
    """
    edges = traces.crossings(time, clock, vdd / 2)
    if len(edges) < 3:
        raise traces.TraceError(f"only {len(edges)} clock edges")
    inputs = traces.at(time, difference, edges[:-1])
    decisions = traces.at(time, decision, edges[1:] - 0.1e-9) > vdd / 2
    if np.any(np.diff(inputs) < 0) or inputs[-1] <= inputs[0]:
        raise traces.TraceError("the input does not rise through the run")
    turns = np.nonzero(~decisions[:-1] & decisions[1:])[0]
    if len(turns) == 0:
        raise traces.TraceError("no transition from low to high decisions")
    first = turns[0]
    return (inputs[first] + inputs[first + 1]) / 2 - ideal


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred threshold offset of one comparator")
    parser.add_argument("data", help="wrdata file: input difference, clk, decision, vdd")
    parser.add_argument("--ideal", type=float, default=0.0, help="ideal threshold in volts")
    arguments = parser.parse_args(argv)
    try:
        time, (difference, clock, decision, supply) = traces.read(arguments.data, 4)
        vdd = float(np.median(supply))
        offset = threshold(time, difference, clock, decision, vdd, arguments.ideal)
    except traces.TraceError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"vos_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
