"""Runt pulses of strobe and track, and the time from en falling to standby, from the enable bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import traces

SIGNALS = ["en", "clk", "strobe", "track", "track_b"]
RUNT_SHARE = 0.9
STOP_SHARE = 1.5
# strobe low, track high and track_b low
STANDBY = {"strobe": False, "track": True, "track_b": False}


def read_runs(path):
    """Each run of a wrdata file that the deck appended to after every run, split where time starts again."""
    path = Path(path)
    if not path.is_file():
        raise traces.TraceError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise traces.TraceError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * len(SIGNALS) or table.shape[0] < 2:
        raise traces.TraceError(f"{path}: expected {2 * len(SIGNALS)} columns, found {table.shape[1]} "
                                f"x {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise traces.TraceError(f"{path}: holds a value that is not a number")
    starts = [0] + list(np.nonzero(np.diff(table[:, 0]) < 0)[0] + 1) + [len(table)]
    runs = []
    for begin, end in zip(starts, starts[1:]):
        part = table[begin:end]
        if len(part) < 10:
            raise traces.TraceError(f"{path}: a run of only {len(part)} points")
        runs.append({"time": part[:, 0]} | {name: part[:, 2 * index + 1] for index, name in enumerate(SIGNALS)})
    return runs


def pulses(time, signal, level):
    """Start, width and level (True for high) of every whole pulse between two crossings of level."""
    ups = [(moment, True) for moment in traces.crossings(time, signal, level, rising=True)]
    downs = [(moment, False) for moment in traces.crossings(time, signal, level, rising=False)]
    edges = sorted(ups + downs)
    return [(start, end - start, high) for (start, high), (end, _) in zip(edges, edges[1:])]


def edges(time, signal, level):
    """Times of every crossing of level, rising or falling, in order."""
    return np.sort(np.concatenate([traces.crossings(time, signal, level, rising=True),
                                   traces.crossings(time, signal, level, rising=False)]))


def first_event(run, level):
    """The first change of en, or the last clk edge before clk first stops, whichever comes first.

    clk counts as stopped where two edges lie more than STOP_SHARE of its first half periods apart."""
    time = run["time"]
    clock_edges = edges(time, run["clk"], level)
    if len(clock_edges) < 6:
        raise traces.TraceError("clk has fewer than three pulses")
    gaps = np.diff(clock_edges)
    half = float(np.median(gaps[:4]))
    stops = np.nonzero(gaps > STOP_SHARE * half)[0]
    moments = [float(clock_edges[stops[0]])] if len(stops) else [float(time[-1])]
    en_edges = edges(time, run["en"], level)
    if len(en_edges):
        moments.append(float(en_edges[0]))
    return min(moments)


def runts(run, level):
    """Pulses of strobe and track, of either level, shorter than RUNT_SHARE of the shortest of their
    kind that ended before the first change of en or stop of clk."""
    event = first_event(run, level)
    count = 0
    for name in ("strobe", "track"):
        found = pulses(run["time"], run[name], level)
        for high in (True, False):
            normal = [width for start, width, kind in found if kind == high and start + width <= event]
            if not normal:
                raise traces.TraceError(f"{name} has no whole {'high' if high else 'low'} pulse before the "
                                        f"first change of en or stop of clk at {event * 1e9:.1f} ns")
            shortest = min(normal)
            count += sum(1 for start, width, kind in found
                         if kind == high and start + width > event and width < RUNT_SHARE * shortest)
    return count


def standby_times(run, level):
    """For each fall of en, the time until strobe, track and track_b last reach their standby levels
    before en rises again or the run ends. Standby must be reached in every such window."""
    time = run["time"]
    falls = traces.crossings(time, run["en"], level, rising=False)
    rises = traces.crossings(time, run["en"], level, rising=True)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        end = float(later[0]) if len(later) else float(time[-1])
        reached = fall
        for name, high in STANDBY.items():
            signal = run[name]
            if (traces.at(time, signal, end) > level) != high:
                raise traces.TraceError(f"{name} is not {'high' if high else 'low'} "
                                        f"{(end - fall) * 1e9:.1f} ns after en falls at {fall * 1e9:.1f} ns")
            arrivals = traces.crossings(time, signal, level, rising=high)
            arrivals = arrivals[(arrivals > fall) & (arrivals <= end)]
            if len(arrivals):
                reached = max(reached, float(arrivals[-1]))
        found.append(reached - fall)
    return found


def judge(path):
    """Runt count and standby times of every run in a file, with the fall of en at half the supply."""
    count, times = 0, []
    for index, run in enumerate(read_runs(path)):
        level = float(np.max(run["clk"])) / 2
        if level <= 0:
            raise traces.TraceError(f"{path}: clk never rises in run {index + 1}")
        try:
            count += runts(run, level)
            times += standby_times(run, level)
        except traces.TraceError as error:
            raise traces.TraceError(f"{path}, run {index + 1}: {error}") from None
    if not times:
        raise traces.TraceError(f"{path}: en never falls")
    return count, max(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description="runt pulses and standby entry of the clock generator")
    parser.add_argument("edges", help="wrdata runs of en, clk, strobe, track and track_b, clk in use or stopped")
    parser.add_argument("slow", help="the same with a slower clk, whose standby entry is printed apart")
    arguments = parser.parse_args(argv)
    try:
        count, standby = judge(arguments.edges)
        slow_count, slow_standby = judge(arguments.slow)
    except traces.TraceError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print(f"runt_pulses = {count + slow_count}")
    print(f"standby_ns = {standby * 1e9:.2f}")
    print(f"standby_slow_ns = {slow_standby * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
