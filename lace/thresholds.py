"""Transistor thresholds of the whole quantizer, from staircase inputs read once a cycle."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, cores, spice, traces
from .model import COMPARATORS, LSB

COMMON_MODE = 1.2
SPAN = 0.53
COARSE_STEP = 12.5e-3
FINE_STEP = 1.25e-3
PERIOD = 10e-9
FIRST_RISE = 5e-9
EDGE_LEAD = 3e-9
EDGE = 100e-12
READING = 4.8e-9
LEAD_IN = 2
SETTLING = 1
WINDOW = (-1, 0, 1, 2)
REPEATED = 1
BENCHES = ROOT / "benches/agreement"

# each staircase is cut into parts that run side by side, each part with its own lead-in
COARSE_PARTS = 2
FINE_PARTS = 4
JOBS = 4

# fine levels around a predicted threshold, wider than around a coarse estimate
PREDICTED_WINDOW = (-2, -1, 0, 1, 2)


class Unbracketed(traces.TraceError):
    """A comparator that reads one level from the whole of its window."""


def staircase(levels):
    """PWL sources holding one differential level a cycle, moved while the track-and-hold tracks."""
    times, values = [0.0], [levels[0]]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = FIRST_RISE + cycle * PERIOD - EDGE_LEAD
            times += [edge, edge + EDGE]
            values += [levels[cycle - 1], levels[cycle]]
    lines = []
    for name, sign in (("vinp inp_source", 1), ("vinn inn_source", -1)):
        points = [f"{time * 1e9:.4f}n {COMMON_MODE + sign * value / 2:.7f}" for time, value in zip(times, values)]
        rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
        lines.append(f"{name} 0 pwl({rows[0]}" + "".join(f"\n+ {row}" for row in rows[1:]) + ")")
    return "\n".join(lines)


def readings(cycles):
    """Reading times, one a cycle, just before the strobe.

    Row k holds the interpolator outputs for level k and q for level k - 1, which was decided
    at the previous strobe and is held by the latch until the next one.
    """
    return FIRST_RISE + READING + PERIOD * np.arange(cycles + 1)


def deck(body, header, netlist, levels):
    title, _, text = Path(body).read_text().partition("\n")
    text = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: match[1] + str((Path(body).parent / match[2]).resolve()), text)
    moments = readings(len(levels))
    return "\n".join([title, f".include {header}", f".include {netlist}", text.rstrip(), staircase(levels),
                      f".tran {PERIOD * 1e9:g}n {moments[-1] * 1e9 + 0.05:.4f}n {moments[0] * 1e9:.4f}n 0.5n", ".end", ""])


def included(path):
    """The file and every file that it includes, with relative paths taken from the including file."""
    path = Path(path).resolve()
    if not path.is_file():
        raise traces.TraceError(f"{path}: no such file")
    files = [path]
    for name in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", path.read_text()):
        files += included(path.parent / name)
    return files


def check_definitions(netlist, body):
    """Every subcircuit that the netlist and the deck body bring in must be defined exactly once."""
    names = []
    for path in included(netlist) + included(body):
        names += [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise traces.TraceError("defined more than once: " + ", ".join(twice))
    if "lace_quantizer" not in names:
        raise traces.TraceError("lace_quantizer is not defined")


def samples(path, levels, analog=False):
    """q of every comparator for each level, and with analog the interpolator outputs too."""
    count = 2 + COMPARATORS * (2 if analog else 1)
    time, vectors = traces.read(path, count)
    expected = readings(len(levels))
    if len(time) != len(expected) or np.max(np.abs(time - expected)) > 1e-12:
        raise traces.TraceError(f"{path}: {len(time)} readings, expected {len(expected)} at {READING * 1e9:.1f} ns "
                                "after each clk rise")
    vdd = float(np.median(vectors[0]))
    if not 0.5 < vdd < 3.6:
        raise traces.TraceError(f"{path}: supply of {vdd:.3f} V")
    if np.any(vectors[1] < 0.9 * vdd):
        raise traces.TraceError(f"{path}: clk is not high at every reading")
    bits = np.array(vectors[2:2 + COMPARATORS]).T[1:]
    unsettled = (bits > 0.1 * vdd) & (bits < 0.9 * vdd)
    if unsettled.any():
        cycle, comparator = np.argwhere(unsettled)[0]
        raise traces.TraceError(f"{path}: q of comparator {comparator + 1} is at {bits[cycle, comparator]:.3f} V "
                                f"at {time[cycle + 1] * 1e9:.1f} ns, neither low nor high")
    if not analog:
        return bits > vdd / 2
    return bits > vdd / 2, np.array(vectors[2 + COMPARATORS:]).T[:-1]


def bracket(levels, bits, comparator):
    """The highest level read low and the lowest level read high, in whichever order they were visited."""
    order = np.argsort(levels, kind="stable")
    levels, bits = np.asarray(levels)[order], np.asarray(bits, dtype=bool)[order]
    if np.any(np.diff(levels) <= 0):
        raise traces.TraceError(f"comparator {comparator}: a level is read twice")
    span = f"{levels[0] * 1e3:.2f} to {levels[-1] * 1e3:.2f} mV"
    if bits.all() or not bits.any():
        raise Unbracketed(f"comparator {comparator}: {'high' if bits.all() else 'low'} from {span}, no threshold")
    rise = int(np.argmax(bits))
    if not bits[rise:].all():
        raise traces.TraceError(f"comparator {comparator}: not monotonic from {span}")
    return levels[rise - 1], levels[rise]


def zero_crossing(levels, outputs, comparator):
    """Where the interpolator output crosses zero, linear between the two levels around it."""
    above = np.asarray(outputs) > 0
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rises) != 1 or len(falls):
        raise traces.TraceError(f"comparator {comparator}: interpolator output rises through zero {len(rises)} times "
                                f"and falls {len(falls)} times")
    index = rises[0]
    low, high = outputs[index], outputs[index + 1]
    return levels[index] + (levels[index + 1] - levels[index]) * -low / (high - low)


def split(items, parts):
    """Consecutive parts of nearly equal length, the longer ones first."""
    size, extra = divmod(len(items), parts)
    found, start = [], 0
    for index in range(parts):
        stop = start + size + (index < extra)
        found.append(items[start:stop])
        start = stop
    return found


def coarse_levels():
    top = math.ceil(SPAN / COARSE_STEP - 0.5)
    return [round((index + 0.5) * COARSE_STEP, 7) for index in range(-top - 1, top + 1)]


def coarse_plans():
    """The coarse staircase in parts, each led in at its own first level."""
    return [[part[0]] * LEAD_IN + part for part in split(coarse_levels(), COARSE_PARTS)]


def fine_plans(estimates, window=WINDOW):
    """Four fine levels around each estimate, upward after a settling cycle, and one window repeated downward.

    The comparators are shared out in order between the parts, and the repeat closes the last part,
    so that it follows a full-scale jump from the window of comparator 15. Each part gives the level
    of every cycle and, for every cycle that is read, its comparator (0 for the settling cycles) and
    its window (the repeat is window 2).
    """
    windows = []
    for estimate in estimates:
        low = math.floor(round(estimate / FINE_STEP, 6)) * FINE_STEP
        windows.append([round(low + step * FINE_STEP, 7) for step in window])
    groups = split([(comparator, 1, window) for comparator, window in enumerate(windows, 1)], FINE_PARTS)
    if REPEATED not in [comparator for comparator, _, _ in groups[0]]:
        raise RuntimeError(f"comparator {REPEATED} must be read in the first part")
    groups[-1].append((REPEATED, 2, windows[REPEATED - 1][::-1]))
    plans = []
    for group in groups:
        levels, owners, passes = [], [], []
        for comparator, visit, window in group:
            settling = LEAD_IN if not levels else SETTLING
            levels += [window[0]] * settling + window
            owners += [0] * settling + [comparator] * len(window)
            passes += [0] * settling + [visit] * len(window)
        plans.append((levels, np.array(owners), np.array(passes)))
    return plans


def run_parts(pool, slots, header, netlist, folder, name, plans, analog=False, body=None):
    """Runs one staircase deck for each plan side by side, and reads each once all have ended.

    The runs take the deck body of their name, or of body where it is given."""
    folders = [Path(folder) / f"{name}_{index}" for index in range(1, len(plans) + 1)]

    def run(text, part):
        with slots.take():
            return spice.run(text, part)

    runs = [pool.submit(run, deck(BENCHES / f"{body or name}.sp", header, netlist, plan), part)
            for plan, part in zip(plans, folders)]
    for run in runs:
        run.result()
    return [samples(part / "therm.txt", plan, analog) for plan, part in zip(plans, folders)]


def measure(header, netlist, folder, jobs=JOBS, predicted=None):
    """The fifteen thresholds, and comparator REPEATED's threshold approached from above.

    With predicted thresholds the fine windows are first placed around them, and the coarse
    staircase runs only if a window holds no flip."""
    for body in ("coarse.sp", "fine.sp"):
        check_definitions(netlist, BENCHES / body)

    slots = cores.Slots(jobs)
    with ThreadPoolExecutor(max_workers=max(COARSE_PARTS, FINE_PARTS)) as pool:
        if predicted is not None:
            plans = fine_plans(predicted, PREDICTED_WINDOW)
            bits = np.concatenate(run_parts(pool, slots, header, netlist, folder, "predicted",
                                            [levels for levels, _, _ in plans], body="fine"))
            try:
                return thresholds(*(np.concatenate(columns) for columns in zip(*plans)), bits)
            except Unbracketed as error:
                print(f"# {error}, so the coarse staircase runs", file=sys.stderr)

        parts = run_parts(pool, slots, header, netlist, folder, "coarse", coarse_plans(), analog=True)
        bits = np.concatenate([part_bits[LEAD_IN:] for part_bits, _ in parts])
        outputs = np.concatenate([part_outputs[LEAD_IN:] for _, part_outputs in parts])
        coarse = coarse_levels()
        estimates = []
        for index in range(COMPARATORS):
            bracket(coarse, bits[:, index], index + 1)
            estimates.append(zero_crossing(coarse, outputs[:, index], index + 1))

        plans = fine_plans(estimates)
        bits = np.concatenate(run_parts(pool, slots, header, netlist, folder, "fine", [levels for levels, _, _ in plans]))
    levels, owners, passes = (np.concatenate(columns) for columns in zip(*plans))
    return thresholds(levels, owners, passes, bits)


def thresholds(levels, owners, passes, bits):
    """Midpoints of each comparator's flip, and of the repeated window's, which must agree within a step."""
    found = []
    for comparator in range(1, COMPARATORS + 1):
        mine = (owners == comparator) & (passes == 1)
        found.append(sum(bracket(levels[mine], bits[mine, comparator - 1], comparator)) / 2)
    mine = passes == 2
    repeated = sum(bracket(levels[mine], bits[mine, REPEATED - 1], REPEATED)) / 2
    if abs(repeated - found[REPEATED - 1]) > FINE_STEP * 1.001:
        raise traces.TraceError(f"comparator {REPEATED}: {found[REPEATED - 1] * 1e3:.3f} mV upward but "
                                f"{repeated * 1e3:.3f} mV downward after a full-scale jump")
    return found, repeated


def transistor_thresholds(header, netlist, folder):
    """The fifteen thresholds in volts of differential source voltage, comparator 1 first."""
    return measure(header, netlist, folder)[0]


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"thresholds: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        found, repeated = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (traces.TraceError, RuntimeError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    print("comparator  threshold (LSB)  from nominal (LSB)")
    for comparator, value in enumerate(found, 1):
        print(f"{comparator:10d}  {value / LSB:+15.4f}  {value / LSB - (comparator - 8):+18.4f}")
    print(f"comparator {REPEATED} approached from above after a full-scale jump: {repeated / LSB:+.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
