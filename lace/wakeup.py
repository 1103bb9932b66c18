"""Tail currents after en falls and rises, from the wake-up bench."""

import argparse
import sys

import numpy as np

from . import traces

TAILS = 31
NAMES = [f"preamplifier {k}" for k in range(1, 17)] + [f"interpolating pair {j}" for j in range(1, 16)]
SHARE = 0.01
FINAL_WINDOW = 100e-9
LEAST_CURRENT = 1e-6


def period_average(time, charge, period):
    """Current averaged over the clk period that ends at each time, from the charge through a return."""
    inside = time >= time[0] + period
    if inside.sum() < 2:
        raise traces.TraceError(f"the run is shorter than one period of {period * 1e9:g} ns")
    earlier = np.interp(time[inside] - period, time, charge)
    return time[inside], (charge[inside] - earlier) / period


def en_edges(time, en):
    """The one fall of en and the one rise after it, at half its high level."""
    level = float(np.max(en)) / 2
    if level <= 0:
        raise traces.TraceError("en never rises above 0 V")
    falls = traces.crossings(time, en, level, rising=False)
    rises = traces.crossings(time, en, level, rising=True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise traces.TraceError(f"en falls {len(falls)} times and rises {len(rises)} times, expected one fall "
                                "and then one rise")
    return float(falls[0]), float(rises[0])


def last_outside(time, current, target, start, stop):
    """The last time in [start, stop] at which current is more than SHARE of target away from it, or start."""
    window = (time >= start) & (time <= stop)
    outside = window & (np.abs(current - target) > SHARE * abs(target))
    return float(time[outside][-1]) if outside.any() else start


def wakeup(time, currents, rise):
    """Time from the rise of en until every current stays within SHARE of its final value, and the slowest tail.

    The final value is the mean over the last FINAL_WINDOW of the run, in which no current may
    still drift, and every current must have settled before that window starts."""
    end = time[-1]
    final_window = time >= end - FINAL_WINDOW
    if rise >= end - FINAL_WINDOW:
        raise traces.TraceError("the run ends too soon after en rises")
    settled = []
    for name, current in zip(NAMES, currents):
        final = float(np.mean(current[final_window]))
        if final < LEAST_CURRENT:
            raise traces.TraceError(f"{name} ends at {final * 1e6:.3f} uA, so its tail never turned on")
        halves = np.array_split(current[final_window], 2)
        if abs(np.mean(halves[1]) - np.mean(halves[0])) > SHARE / 10 * final:
            raise traces.TraceError(f"{name} still moves by more than {SHARE / 10:.1%} in the last "
                                    f"{FINAL_WINDOW * 1e9:.0f} ns of the run")
        moment = last_outside(time, current, final, rise, end)
        if moment >= end - FINAL_WINDOW:
            raise traces.TraceError(f"{name} is still outside {SHARE:.0%} of its final current "
                                    f"{(end - moment) * 1e9:.0f} ns before the end of the run")
        settled.append(moment)
    slowest = int(np.argmax(settled))
    return settled[slowest] - rise, slowest


def turn_off(time, currents, fall, rise, period):
    """Time from the fall of en until every current stays within SHARE of its value before the fall from zero.

    The return also carries the charge that leaves the tail gates as vbn falls, which flows the other
    way, so the size of the current is compared."""
    before = (time > fall - 2 * period) & (time <= fall)
    if not before.any():
        raise traces.TraceError("no current is read before en falls")
    moments = []
    for name, current in zip(NAMES, currents):
        on = float(np.mean(current[before]))
        if on < LEAST_CURRENT:
            raise traces.TraceError(f"{name} carries {on * 1e6:.3f} uA before en falls, so its tail was off")
        window = (time >= fall) & (time <= rise)
        above = window & (np.abs(current) > SHARE * on)
        if above.any() and time[above][-1] >= time[window][-1]:
            raise traces.TraceError(f"{name} is still above {SHARE:.0%} of its current when en rises")
        moments.append(float(time[above][-1]) if above.any() else fall)
    return max(moments) - fall


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up and turn-off of the tails")
    parser.add_argument("tails", help="wrdata file on an even grid: en and the charge through each of the 31 returns")
    parser.add_argument("--period", type=float, default=10e-9, help="clk period in seconds")
    arguments = parser.parse_args(argv)
    try:
        time, columns = traces.read(arguments.tails, 1 + TAILS)
        fall, rise = en_edges(time, columns[0])
        averaged = [period_average(time, charge, arguments.period) for charge in columns[1:]]
        moments = averaged[0][0]
        currents = [current for _, current in averaged]
        delay, slowest = wakeup(moments, currents, rise)
        off = turn_off(moments, currents, fall, rise, arguments.period)
    except traces.TraceError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"wakeup_us = {delay * 1e6:.4f}")
    print(f"slowest tail: {NAMES[slowest]}")
    print(f"off_ns = {off * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
