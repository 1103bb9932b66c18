"""Block parameters for the model, from ngspice runs of the schematic blocks at one corner."""

import argparse
import json
import math
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, cores, spice, traces
from .model import LSB

DECKS = ROOT / "benches" / "model"
BOLTZMANN = 1.380649e-23
MIDDLE = 8
DRAWS_MIN = 40
JOBS = 4

# threads only wait on ngspice, and every queued run holds one, so the pool is larger than any
# set of runs in flight at once
THREADS = 32

PERIOD = 10e-9
FIRST_STROBE = 10e-9

# half span of the DC sweeps of the mismatch draws, 7.5 sigma of the preamplifier offset at ss
DRAW_WINDOW = 0.04

# seed offsets, so that each mismatch run has its own fixed draws; a deck run in parts adds the part
SEED_OFFSETS = {"ladder": 10, "th_draws": 20, "preamp": 30, "interp": 40, "comparator_offset": 50}

# comparator inputs for the decision time, in volts
DECISION_INPUTS = [0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001, 0.0005, 0.0003]

# half span, step and tolerance of each ramp of the comparator offset search, each ramp centred on
# the threshold that the one before found. the default tolerance of 1e-3 moved a copy's threshold
# at ff by more than 4.5 mv, out of the next ramp, and makes decisions on a fine ramp chatter, so
# every ramp runs at 1e-4, which agrees with 3e-5 to within one 0.4 mv step. a copy's threshold can
# still move by about 1 mv from one ramp to the next, so the last ramp spans 3 mv beyond the centre
# that the 2.5 mv steps before it found.
COMPARATOR_RAMPS = [(0.08, 0.02, 1e-4), (0.015, 0.0025, 1e-4), (0.003, 0.0005, 1e-4)]

# the nominal threshold is refined further, because the decision times of inputs down to 0.3 mV are
# measured beyond it, and the decision run shares the tolerance of this last ramp
NOMINAL_RAMP = (0.0003, 0.00005, 1e-4)

# the draws stop at 5 mv steps, spanning 2.5 mv beyond the 20 mv steps of the first ramp. a
# comparator offset reaches the input divided by about 20, the gain of a preamplifier and a pair,
# so the step adds about 0.07 mv rms there against a threshold sigma of 3 to 4 mv.
DRAW_RAMPS = [(0.08, 0.02, 1e-4), (0.0125, 0.005, 1e-4)]


class Environment:
    def __init__(self, variables=os.environ, jobs=1):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS") if not variables.get(name)]
        if missing:
            raise RuntimeError("not set: " + ", ".join(missing))
        self.header = Path(variables["SIGNOFF_HEADER"])
        self.netlist = Path(variables["SIGNOFF_NETLIST"])
        self.folder = Path(variables["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path}: no such file")
        self.corner = variables["SIGNOFF_CORNER"]
        self.process = variables["SIGNOFF_PROCESS"]
        self.vdd = float(variables["SIGNOFF_VDD"])
        self.temp = float(variables["SIGNOFF_TEMP"])
        self.times = {}
        self.slots = cores.Slots(jobs)


# measurements

class NoCrossing(traces.TraceError):
    """A transfer that does not change sign within its sweep."""


def zero_crossing(x, y, near):
    """The x at which y changes sign, by linear interpolation, nearest to near."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    sign = np.sign(y)
    found = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    places = list(x[found] - y[found] * (x[found + 1] - x[found]) / (y[found + 1] - y[found]))
    places += list(x[sign == 0])
    if not places:
        raise NoCrossing("no zero crossing")
    places = np.array(places)
    return float(places[np.argmin(np.abs(places - near))])


def local_slope(x, y, at, half_width):
    """Slope of a straight line fitted to the points within half_width of at."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = np.abs(x - at) <= half_width
    if np.count_nonzero(inside) < 3:
        raise traces.TraceError(f"fewer than three points within {half_width} of {at}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def tanh_range(x, y, centre, gain, window):
    """V_L of y = gain V_L tanh((x - centre) / V_L), fitted within window of centre, gain and centre held."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = np.abs(x - centre) <= window
    if np.count_nonzero(inside) < 5:
        raise traces.TraceError(f"fewer than five points within {window} of {centre}")
    offset, value = x[inside] - centre, y[inside]

    def error(logarithm):
        linear = math.exp(logarithm)
        return float(np.sum((value - gain * linear * np.tanh(offset / linear)) ** 2))

    # coarse grid, then golden section around the best point
    grid = np.linspace(math.log(1e-3), math.log(10.0), 141)
    best = int(np.argmin([error(point) for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def ramp_threshold(inputs, decisions):
    """Midpoint between the last low and the first high decision of a rising input ramp."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise traces.TraceError("the input does not rise through the ramp")
    if decisions[0] or not decisions[-1]:
        raise traces.TraceError("the decisions do not go from low to high within the ramp")
    first = int(np.nonzero(~decisions[:-1] & decisions[1:])[0][0])
    return float((inputs[first] + inputs[first + 1]) / 2)


def time_constant(time, signal, final, upper, lower):
    """Time constant of an exponential approach to final, fitted while the error falls from upper to lower."""
    time, error = np.asarray(time, float), np.abs(np.asarray(signal, float) - final)
    below = np.nonzero(error <= upper)[0]
    if len(below) == 0:
        raise traces.TraceError(f"the error never falls to {upper}")
    start = below[0]
    settled = np.nonzero(error[start:] <= lower)[0]
    if len(settled) == 0:
        raise traces.TraceError(f"the error never falls to {lower}")
    stop = start + settled[0]
    if stop - start < 3:
        raise traces.TraceError("too few points to fit a time constant")
    slope = np.polyfit(time[start:stop + 1], np.log(error[start:stop + 1]), 1)[0]
    if slope >= 0:
        raise traces.TraceError("the error does not decay")
    return float(-1 / slope)


def decision_law(inputs, delays, swing):
    """t0 and tau of t_d = t0 + tau ln(swing / |v_in|), by least squares with one tau for both signs.

    q rises through one gate more than it falls, so each sign gets its own t0 and the slower one is
    returned.
    """
    inputs, delays = np.asarray(inputs, float), np.asarray(delays, float)
    if np.any(inputs == 0):
        raise traces.TraceError("an input of zero has no decision time")
    signs = [sign for sign in (1, -1) if np.count_nonzero(np.sign(inputs) == sign)]
    if any(len(np.unique(np.abs(inputs[np.sign(inputs) == sign]))) < 3 for sign in signs):
        raise traces.TraceError("the decision law needs three or more distinct inputs of each sign")
    columns = [np.log(swing / np.abs(inputs))] + [(np.sign(inputs) == sign).astype(float) for sign in signs]
    solution = np.linalg.lstsq(np.column_stack(columns), delays, rcond=None)[0]
    return float(max(solution[1:])), float(solution[0])


def edge_delays(time, start, stop, level, start_rising, stop_rising, limit):
    """Delay from each edge of start to the first edge of stop after it, within limit."""
    begins = traces.crossings(time, start, level, start_rising)
    ends = traces.crossings(time, stop, level, stop_rising)
    delays = []
    for moment in begins:
        later = ends[(ends > moment) & (ends < moment + limit)]
        if len(later):
            delays.append(later[0] - moment)
    if not delays:
        raise traces.TraceError("no edge follows the reference edge")
    return np.array(delays)


# decks

def compose(environment, name, seed=None, parameters=None, instances="", vectors="", tolerance=None):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise RuntimeError(f"{path}: no such deck")
    title, _, body = spice._inlined(path.resolve(), []).partition("\n")

    # ngspice keeps the first .option seed of a deck and only warns about the others, so the seed
    # goes above the header, whose own seed would otherwise win. a later .param does win.
    lines = [title]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {environment.header}", f".include {environment.netlist}"]
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    if tolerance is not None:
        lines.append(f".option reltol={tolerance:g}")
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value:.9g}")
        lines.append(f".csparam {key}={value:.9g}")
    for marker, text in (("{{instances}}", instances), ("{{vectors}}", vectors)):
        if (marker in body) != bool(text):
            raise RuntimeError(f"{path}: {marker} and the generated text do not match")
        body = body.replace(marker, text)
    return "\n".join(lines) + "\n" + body


def simulate(environment, name, folder_name=None, **options):
    folder = environment.folder / (folder_name or name)
    deck = compose(environment, name, **options)
    with environment.slots.take():
        started = clock.monotonic()
        spice.run(deck, folder)
        environment.times[folder.name] = clock.monotonic() - started
    return folder


def step_sources(levels, common, first, names):
    """Differential bench sources that hold the first level and move to each next one 0.6 ns after
    a clk edge, from the edge at first on."""
    points, values = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:]):
        moment = first + index * PERIOD + 0.6e-9
        points += [moment, moment + 0.1e-9]
        values += [values[-1], level]
    lines = []
    for name, sign in zip(names, (1, -1)):
        pairs = " ".join(f"{point:.4g} {common + sign * value / 2:.7f}" for point, value in zip(points, values))
        lines.append(f"{name} 0 pwl({pairs})")
    return "\n".join(lines)


def seed_of(base, deck):
    return base * 100 + SEED_OFFSETS[deck]


# ladder

def ladder(environment, copies, seed=None):
    instances = "\n".join(f"xcopy{n} refp_source refn_source " + " ".join(f"tap{k}_{n}" for k in range(1, 17))
                          + " fed_ladder" for n in range(1, copies + 1))
    vectors = " ".join(f"v(tap{k}_{n})" for n in range(1, copies + 1) for k in range(1, 17))
    folder = simulate(environment, "ladder", "ladder" if seed is None else "ladder_draws", seed=seed,
                      instances=instances, vectors=vectors)
    _, columns = traces.read(folder / "taps.txt", 16 * copies, rows=1)
    return np.array([column[0] for column in columns]).reshape(copies, 16)


# preamplifier

def preamp_transfer(inputs, taps, positive, negative, place, fit_range=True):
    """Gain, V_L, offset and output common mode of preamplifier place at its own crossing.

    V_L is NaN where fit_range is false, for a sweep that covers the offsets alone."""
    difference = positive - negative
    ideal = taps[place - 1] - taps[16 - place]
    crossing = zero_crossing(inputs, difference, ideal)
    gain = local_slope(inputs, difference, crossing, 0.002)
    if gain <= 0:
        raise traces.TraceError(f"preamplifier {place} does not rise with its input")
    linear = tanh_range(inputs, difference, crossing, gain, 2 * LSB) if fit_range else math.nan
    common = float(np.interp(crossing, inputs, (positive + negative) / 2))
    return gain, linear, crossing - ideal, common


def preamp(environment, places, seed=None):
    """Transfer of preamplifiers at the listed places of one ladder, each swept across its own crossing.

    Each preamplifier gets its own input, moved by its ideal crossing, so that one sweep of the
    difference serves all of them, and the sweep covers only the tanh fit window. The draws
    are swept across their offsets alone, whose V_L the model does not use, and again across the
    whole window where a crossing lies beyond that span.
    """
    lines = []
    for n, place in enumerate(places, 1):
        shift = (place - 8.5) * LSB
        for side, sign in (("p", 1), ("n", -1)):
            lines += [f"vshift_{side}{n} shifted_{side}{n} cm {sign * shift / 2:.6f}",
                      f"e{side}{n} source_{side}{n} shifted_{side}{n} diff 0 {sign * 0.5}",
                      f"r{side}{n} source_{side}{n} in{side}{n} 100"]
        lines.append(f"xpreamp{n} inp{n} inn{n} tap{place} tap{17 - place} vbn vdd 0 loaded_preamp")
    vectors = " ".join(f"v(tap{k})" for k in range(1, 17)) + " " + " ".join(
        f"v(xpreamp{n}.outp) v(xpreamp{n}.outn)" for n in range(1, len(places) + 1))
    whole = 2 * LSB + 0.02

    def sweep_across(window, name):
        step = 0.001
        folder = simulate(environment, "preamp", name, seed=seed,
                          parameters={"sweep_low": -window, "sweep_high": window, "sweep_step": step},
                          instances="\n".join(lines), vectors=vectors)
        _, (sweep, *columns) = traces.read(folder / "preamp.txt", 1 + 16 + 2 * len(places),
                                           rows=round(2 * window / step) + 1)
        taps = np.array([column[0] for column in columns[:16]])
        results = [preamp_transfer(sweep + (place - 8.5) * LSB, taps, columns[16 + 2 * n], columns[17 + 2 * n],
                                   place, fit_range=seed is None)
                   for n, place in enumerate(places)]
        return [list(values) for values in zip(*results)]

    if seed is None:
        return sweep_across(whole, "preamp")
    try:
        return sweep_across(DRAW_WINDOW, "preamp_draws")
    except NoCrossing:
        return sweep_across(whole, "preamp_draws_whole")


# interpolating pair

def interp(environment, copies, input_cm, seed=None):
    """Transfer of separate pairs on one input, across the tanh fit window, or across the offsets of
    the draws alone, because the DC sweep converges slowly where a pair is far from balance."""
    window = LSB + 0.02 if seed is None else DRAW_WINDOW
    instances = "\n".join(f"xcopy{n} inp inn outp{n} outn{n} vbn vdd 0 loaded_interp" for n in range(1, copies + 1))
    vectors = " ".join(f"v(outp{n}) v(outn{n})" for n in range(1, copies + 1))
    folder = simulate(environment, "interp", "interp" if seed is None else "interp_draws", seed=seed,
                      parameters={"input_cm": input_cm, "sweep_low": -window, "sweep_high": window},
                      instances=instances, vectors=vectors)
    inputs, columns = traces.read(folder / "interp.txt", 2 * copies, rows=100)
    gains, linears, offsets, commons = [], [], [], []
    for n in range(copies):
        positive, negative = columns[2 * n], columns[2 * n + 1]
        difference = positive - negative
        crossing = zero_crossing(inputs, difference, 0.0)
        gain = local_slope(inputs, difference, crossing, 0.001)
        if gain <= 0:
            raise traces.TraceError(f"interpolating pair {n + 1} does not rise with its input")
        gains.append(gain)
        linears.append(tanh_range(inputs, difference, crossing, gain, LSB))
        offsets.append(crossing)
        commons.append(float(np.interp(crossing, inputs, (positive + negative) / 2)))
    return gains, linears, offsets, commons


# track-and-hold

# differential input of each sample: full-scale steps for the time constant, then levels across
# the range, each taken twice so that the second sample carries no memory of a step
TH_LEVELS = [0.5, -0.5, -0.5, -0.25, -0.25, 0.0, 0.0, 0.25, 0.25, 0.5, 0.5, -0.5, 0.5]

# the draws take the ends and the middle of the range only
TH_DRAW_LEVELS = [0.0, 0.5, 0.5, -0.5, -0.5]
TH_COPIES = 5
TH_FIRST = 5e-9


def th_sources(levels=TH_LEVELS):
    """Input sources for the samples, and the end of the run just after the last clk fall."""
    text = step_sources(levels, 1.2, TH_FIRST, ("vinp inp_source", "vinn inn_source"))
    return text, TH_FIRST + (len(levels) - 1) * PERIOD + PERIOD / 2 + 1e-9


def settled_samples(levels=TH_LEVELS):
    """Indices of the samples whose level equals that of the sample before, and the first."""
    return [0] + [index for index in range(1, len(levels)) if levels[index] == levels[index - 1]]


def held_samples(time, clock_signal, source, held, vdd, indices):
    """Source difference at the listed clk rises and held difference at the clk fall after each."""
    rises = traces.crossings(time, clock_signal, vdd / 2, True)
    falls = traces.crossings(time, clock_signal, vdd / 2, False)
    if len(rises) <= max(indices):
        raise traces.TraceError(f"only {len(rises)} clk rises")
    moments = rises[indices]
    after = [falls[falls > moment] for moment in moments]
    if any(len(found) == 0 for found in after):
        raise traces.TraceError("a sample has no clk fall after it")
    return traces.at(time, source, moments), traces.at(time, held, np.array([found[0] for found in after]))


def th_nominal(environment):
    sources, stop = th_sources()
    folder = simulate(environment, "th", parameters={"stop_time": stop}, instances=sources, tolerance=1e-4)
    time, (clock_signal, source_p, source_n, hold_p, hold_n) = traces.read(folder / "th.txt", 5)
    inputs, helds = held_samples(time, clock_signal, source_p - source_n, hold_p - hold_n, environment.vdd,
                                 settled_samples())
    gain, offset = np.polyfit(inputs, helds, 1)

    # each hold node tracks towards its source from the clk fall to the next rise
    rises = traces.crossings(time, clock_signal, environment.vdd / 2, True)
    constants = []
    for index in range(1, len(TH_LEVELS)):
        if abs(TH_LEVELS[index] - TH_LEVELS[index - 1]) < 1.0:
            continue
        rise = rises[index]
        window = (time >= rise - PERIOD / 2) & (time <= rise)
        for held, source in ((hold_p, source_p), (hold_n, source_n)):
            final = float(traces.at(time, source, rise))
            constants.append(time_constant(time[window], held[window], final, 0.1, 0.01))
    return float(gain), float(offset), max(constants)


def th_draw_run(environment, run, count, seed):
    sources, stop = th_sources(TH_DRAW_LEVELS)
    instances = sources + "\n" + "\n".join(
        f"xcopy{n} clk_source en inp_source inn_source hold_p{n} hold_n{n} level1 level2 level3 level4 vbn vdd 0 "
        "th_copy" for n in range(1, count + 1))
    vectors = " ".join(f"v(hold_p{n})-v(hold_n{n})" for n in range(1, count + 1))
    folder = simulate(environment, "th_draws", f"th_draws_{run + 1}", seed=seed + run,
                      parameters={"stop_time": stop}, instances=instances, vectors=vectors)
    time, columns = traces.read(folder / "th_draws.txt", 2 + count)
    samples = settled_samples(TH_DRAW_LEVELS)
    gains, offsets = [], []
    for held in columns[2:]:
        inputs, helds = held_samples(time, columns[0], columns[1], held, environment.vdd, samples)
        gain, offset = np.polyfit(inputs, helds, 1)
        gains.append(float(gain))
        offsets.append(float(offset))
    return gains, offsets


def th_draws(environment, copies, seed, pool):
    """Gain and offset of separate copies, in runs of up to TH_COPIES with their own seeds."""
    runs = [pool.submit(th_draw_run, environment, run, min(TH_COPIES, copies - run * TH_COPIES), seed)
            for run in range(math.ceil(copies / TH_COPIES))]
    gains, offsets = [], []
    for run in runs:
        run_gains, run_offsets = run.result()
        gains += run_gains
        offsets += run_offsets
    return gains, offsets


# comparator

def comparator_ramps(environment, lows, highs, cycles, common, seed, folder_name, tolerance):
    """Thresholds of up to fifteen comparators on one strobe, each on its own rising ramp."""
    copies = len(lows)
    if not 0 < copies <= 15:
        raise RuntimeError(f"{copies} comparators on one strobe")
    end = FIRST_STROBE + (cycles - 1) * PERIOD
    lines = [f"xpad{index} strobe vdd 0 strobe_load" for index in range(15 - copies)]
    for n, (low, high) in enumerate(zip(lows, highs), 1):
        for name, sign in (("p", 1), ("n", -1)):
            start, stop = common + sign * low / 2, common + sign * high / 2
            lines.append(f"vramp_{name}{n} source_{name}{n} 0 pwl(0 {start:.7f} {FIRST_STROBE:.4g} {start:.7f} "
                         f"{end:.4g} {stop:.7f})")
        lines.append(f"xcopy{n} source_p{n} source_n{n} strobe q{n} qb{n} vdd 0 driven_comparator")
        lines.append(f".ic v(xcopy{n}.xcomparator.held)=0 v(xcopy{n}.xcomparator.held_b)={{vdd}}")
    vectors = " ".join(f"v(source_p{n})-v(source_n{n}) v(q{n})" for n in range(1, copies + 1))
    folder = simulate(environment, "comparator_offset", folder_name, seed=seed, tolerance=tolerance,
                      parameters={"stop_time": end + 6e-9}, instances="\n".join(lines), vectors=vectors)
    time, columns = traces.read(folder / "comparator_offset.txt", 1 + 2 * copies)
    strobes = traces.crossings(time, columns[0], environment.vdd / 2, False)
    if len(strobes) < cycles:
        raise traces.TraceError(f"only {len(strobes)} of {cycles} strobes")
    strobes = strobes[:cycles]
    thresholds = []
    for n in range(copies):
        inputs = traces.at(time, columns[1 + 2 * n], strobes)
        decisions = traces.at(time, columns[2 + 2 * n], strobes + PERIOD / 2) > environment.vdd / 2
        try:
            thresholds.append(ramp_threshold(inputs, decisions))
        except traces.TraceError as error:
            raise traces.TraceError(f"comparator {n + 1} in {folder}: {error}") from None
    return thresholds


def comparator_group(environment, group, size, common, seed):
    """Ramps that narrow around the thresholds of one strobe group."""
    label = "comparator" if seed is None else "comparator_draws"
    centres = [0.0] * size
    ramps = DRAW_RAMPS if seed is not None else COMPARATOR_RAMPS + [NOMINAL_RAMP]
    for stage, (span, step, tolerance) in enumerate(ramps, 1):
        centres = comparator_ramps(environment, [centre - span for centre in centres],
                                   [centre + span for centre in centres], round(2 * span / step) + 1, common,
                                   None if seed is None else seed + group, f"{label}_{group + 1}_{stage}",
                                   tolerance)
    return centres


def comparator_offsets(environment, copies, common, pool, seed=None):
    """Thresholds in strobe groups of up to fifteen, the groups side by side."""
    groups = math.ceil(copies / 15)
    sizes = [copies // groups + (index < copies % groups) for index in range(groups)]
    runs = [pool.submit(comparator_group, environment, group, size, common, seed) for group, size in enumerate(sizes)]

    # comparator offsets are read on a 0.5 mV grid and may repeat, but a whole group may not
    offsets, found_groups = [], []
    for group, run in enumerate(runs):
        centres = run.result()
        if seed is not None and any(centres == found[:len(centres)] for found in found_groups):
            raise RuntimeError(f"comparator group {group + 1} drew the offsets of an earlier group")
        found_groups.append(centres)
        offsets += centres
    return offsets


def comparator_decision(environment, common, threshold):
    """Decision times for inputs of alternating sign, and the clock generator delays.

    Each input is its magnitude beyond the threshold on its own side. The threshold of a rising
    input follows a low decision and that of a falling one a high decision, and in the nominal
    comparator the two are equal and opposite.
    """
    signs = [1, -1] * len(DECISION_INPUTS)
    magnitudes = [value for value in DECISION_INPUTS for _ in range(2)]
    levels = [sign * (threshold + value) for sign, value in zip(signs, magnitudes)]
    stop = FIRST_STROBE + len(levels) * PERIOD
    folder = simulate(environment, "comparator_decision", parameters={"stop_time": stop}, tolerance=NOMINAL_RAMP[2],
                      instances=step_sources(levels, common, FIRST_STROBE + PERIOD / 2,
                                             ("vsource_p source_p", "vsource_n source_n")))
    time, (clock_signal, strobe, track, q, source, latch_n, latch_p) = traces.read(
        folder / "comparator_decision.txt", 7)
    half = environment.vdd / 2

    strobes = traces.crossings(time, strobe, half, True)
    if len(strobes) < len(levels):
        raise traces.TraceError(f"only {len(strobes)} strobes for {len(levels)} inputs")
    strobes = strobes[:len(levels)]
    applied = traces.at(time, source, strobes)
    if not np.allclose(applied, levels, atol=2e-5):
        raise traces.TraceError("the inputs at the strobes are not the levels applied")
    delays = []
    for moment, sign, value in zip(strobes, signs, magnitudes):
        edges = traces.crossings(time, q, half, sign > 0)
        later = edges[(edges > moment) & (edges < moment + PERIOD / 2)]
        if len(later) == 0:
            raise traces.TraceError(f"q does not follow an input {value * 1e3:.2f} mV beyond the threshold")
        delays.append(later[0] - moment)
    t0, tau = decision_law([sign * value for sign, value in zip(signs, magnitudes)], delays, half)

    # the input pair integrates until the latch nodes leave vdd by a tenth
    common_latch = (latch_n + latch_p) / 2 - 0.4 * environment.vdd
    integration = edge_delays(time, strobe, common_latch, half, True, False, PERIOD / 2)
    strobe_delay = edge_delays(time, clock_signal, strobe, half, False, True, PERIOD / 2)
    track_delay = edge_delays(time, clock_signal, track, half, False, True, PERIOD / 2)
    return {"t0_s": t0, "tau_s": tau, "swing_v": half, "integration_s": float(np.median(integration)),
            "strobe_delay_s": float(np.median(strobe_delay)), "track_delay_s": float(np.median(track_delay)),
            "delays_s": delays, "inputs_v": magnitudes}


# noise

def noise(environment, comparator_cm, th_gain, integration):
    folder = simulate(environment, "noise", parameters={"comparator_cm": comparator_cm})
    _, (probe_level,) = traces.read(folder / "noise_probe_op.txt", 1, rows=1)
    _, (probe_density,) = traces.read(folder / "noise_probe.txt", 1, rows=1)
    _, (sampled,) = traces.read(folder / "noise_sampled.txt", 1, rows=1)
    _, (chain,) = traces.read(folder / "noise_chain.txt", 1, rows=1)
    frequency, (replica,) = traces.read(folder / "noise_replica.txt", 1, rows=20)
    gain_frequency, (chain_gain, held_level, replica_gain) = traces.read(folder / "noise_gain.txt", 3, rows=20)
    if not np.allclose(frequency, gain_frequency):
        raise traces.TraceError("the noise and gain sweeps have different frequencies")

    # a load segment of about 3.3 kohm must show its thermal noise
    resistance = probe_level[0] / 1e-6
    expected = math.sqrt(4 * BOLTZMANN * (environment.temp + 273.15) * resistance)
    if not 0.8 < probe_density[0] / expected < 1.25:
        raise traces.TraceError(f"poly resistor noise {probe_density[0]:.3g} V/rtHz against {expected:.3g} expected")

    chain_dc_gain = chain_gain[0] / held_level[0]
    front_end = math.hypot(sampled[0], chain[0] / chain_dc_gain) / th_gain

    # white input-referred density of the replica over the noise bandwidth of an integrator, 1 / (2 t_int)
    bandwidth = 1 / (2 * integration)
    density = np.interp(bandwidth, frequency, replica / replica_gain)
    return {"front_end_v": float(front_end), "comparator_v": float(density * math.sqrt(bandwidth)),
            "sampled_v": float(sampled[0]), "chain_v": float(chain[0]), "chain_gain": float(chain_dc_gain),
            "bandwidth_hz": bandwidth}


# whole run

def characterise(environment, draws, seed, report=print):
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        return characterise_in(environment, draws, seed, report, pool)


def characterise_in(environment, draws, seed, report, pool):
    """Every block run that does not wait for another is started at once. The ones that wait take the
    common mode that the stage before delivers."""
    temp = int(environment.temp) if environment.temp == int(environment.temp) else environment.temp
    parameters = {"corner": environment.corner, "process": environment.process, "vdd": environment.vdd,
                  "temp": temp, "draws": draws, "seed": seed}

    # runs that need no other
    taps_run = pool.submit(ladder, environment, 1)
    th_run = pool.submit(th_nominal, environment)
    preamp_run = pool.submit(preamp, environment, list(range(1, 17)))
    if draws:
        ladder_draws = pool.submit(ladder, environment, draws, seed_of(seed, "ladder"))
        th_draw_runs = pool.submit(th_draws, environment, draws, seed_of(seed, "th_draws"), pool)
        preamp_draws = pool.submit(preamp, environment, [MIDDLE] * draws, seed_of(seed, "preamp"))

    # runs on the common mode of the stage before
    gains, linears, offsets, commons = preamp_run.result()
    preamp_cm = (commons[MIDDLE - 1] + commons[MIDDLE]) / 2
    pair_run = pool.submit(interp, environment, 1, preamp_cm)
    if draws:
        interp_draws = pool.submit(interp, environment, draws, preamp_cm, seed_of(seed, "interp"))
    pair_gains, pair_linears, pair_offsets, pair_commons = pair_run.result()
    comparator_cm = pair_commons[0]
    threshold_run = pool.submit(comparator_offsets, environment, 1, comparator_cm, pool)
    if draws:
        comparator_draws = pool.submit(comparator_offsets, environment, draws, comparator_cm, pool,
                                       seed_of(seed, "comparator_offset"))
    threshold = threshold_run.result()[0]
    decision = comparator_decision(environment, comparator_cm, threshold)
    th_gain, th_offset, th_tau = th_run.result()
    noises = noise(environment, comparator_cm, th_gain, decision["integration_s"])
    taps = taps_run.result()[0]
    report(f"preamplifier output common mode {preamp_cm:.4f} V, pair output common mode {comparator_cm:.4f} V")
    report(f"comparator integration {decision['integration_s'] * 1e12:.1f} ps, decision times (ps) "
           + " ".join(f"{value * 1e12:.1f}" for value in decision["delays_s"]))
    report(f"noise: held {noises['sampled_v'] * 1e6:.1f} uV, chain {noises['chain_v'] * 1e3:.3f} mV at a gain of "
           f"{noises['chain_gain']:.2f}, comparator bandwidth {noises['bandwidth_hz'] / 1e9:.2f} GHz")

    parameters["th"] = {"gain": th_gain, "offset_v": th_offset, "tau_s": th_tau, "gain_draws": [],
                        "offset_draws_v": []}
    parameters["ladder"] = {"taps_v": [float(value) for value in taps], "tap_draws_v": []}
    parameters["preamp"] = {"gain": gains, "linear_v": linears, "offset_v": offsets, "cm_v": commons,
                            "offset_draws_v": [], "cm_draws_v": [], "gain_draws": []}
    parameters["interp"] = {"gain": pair_gains[0], "linear_v": pair_linears[0], "offset_v": pair_offsets[0],
                            "offset_draws_v": [], "gain_draws": []}
    parameters["comparator"] = {"offset_v": threshold, "offset_draws_v": [], "t0_s": decision["t0_s"],
                                "tau_s": decision["tau_s"], "swing_v": decision["swing_v"],
                                "decision_points": [[value, delay] for value, delay in
                                                    zip(decision["inputs_v"], decision["delays_s"])]}
    parameters["clock"] = {"strobe_delay_s": decision["strobe_delay_s"], "track_delay_s": decision["track_delay_s"]}
    parameters["noise"] = {"front_end_v": noises["front_end_v"], "comparator_v": noises["comparator_v"]}
    if not draws:
        return parameters

    # mismatch draws
    parameters["ladder"]["tap_draws_v"] = [[float(value) for value in row] for row in ladder_draws.result()]
    th_gains, th_offsets = th_draw_runs.result()
    parameters["th"].update(gain_draws=th_gains, offset_draws_v=th_offsets)
    draw_gains, _, draw_offsets, draw_commons = preamp_draws.result()
    parameters["preamp"].update(offset_draws_v=draw_offsets, cm_draws_v=draw_commons, gain_draws=draw_gains)
    draw_gains, _, draw_offsets, _ = interp_draws.result()
    parameters["interp"].update(offset_draws_v=draw_offsets, gain_draws=draw_gains)
    parameters["comparator"]["offset_draws_v"] = comparator_draws.result()
    for block, key in (("preamp", "offset_draws_v"), ("interp", "offset_draws_v"), ("th", "offset_draws_v")):
        distinct(parameters[block][key], f"{block}.{key}")
    return parameters


def distinct(values, name):
    """Draws that repeat come from decks that ran on one seed, which ngspice allows without an error."""
    if len(set(values)) != len(values):
        raise RuntimeError(f"{name}: {len(values) - len(set(values))} draws repeat another")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block parameters for the model at the corner that signoff sets")
    parser.add_argument("--draws", type=int, default=DRAWS_MIN,
                        help=f"mismatch draws a block, 0 or {DRAWS_MIN} or more")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="most ngspice runs at once, each on one thread, beyond the first only on idle cores")
    arguments = parser.parse_args(argv)
    if 0 < arguments.draws < DRAWS_MIN or arguments.draws < 0:
        parser.error(f"--draws must be 0 or at least {DRAWS_MIN}")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = clock.monotonic()
    try:
        environment = Environment(jobs=arguments.jobs)
        parameters = characterise(environment, arguments.draws, arguments.seed,
                                  report=lambda text: print(text, file=sys.stderr))
    except (RuntimeError, traces.TraceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(parameters, indent=1) + "\n")
    for name, seconds in environment.times.items():
        print(f"{name}: {seconds:.1f} s", file=sys.stderr)
    print(f"characterised {environment.corner} in {clock.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
