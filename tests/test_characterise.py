import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lace import characterise, traces


def test_zero_crossing_takes_the_nearest():
    x = np.linspace(-0.5, 0.5, 1001)
    y = np.sin(2 * np.pi * (x - 0.0123) / 0.4)
    assert characterise.zero_crossing(x, y, 0.0) == pytest.approx(0.0123, abs=1e-5)
    assert characterise.zero_crossing(x, y, 0.21) == pytest.approx(0.2123, abs=1e-5)


def test_zero_crossing_without_one_fails():
    x = np.linspace(-1, 1, 11)
    with pytest.raises(traces.TraceError):
        characterise.zero_crossing(x, x ** 2 + 1, 0.0)


def test_local_slope():
    x = np.linspace(-0.2, 0.2, 801)
    y = 0.9 * np.tanh(4.2 * (x - 0.05) / 0.9)
    assert characterise.local_slope(x, y, 0.05, 0.002) == pytest.approx(4.2, rel=1e-3)


@pytest.mark.parametrize("linear", [0.11, 0.22])
def test_tanh_range(linear):
    x = np.linspace(-0.55, 0.55, 2201)
    y = 4.1 * linear * np.tanh((x + 0.031) / linear)
    assert characterise.tanh_range(x, y, -0.031, 4.1, 0.125) == pytest.approx(linear, rel=1e-3)


def test_preamp_offset_is_crossing_less_tap_difference():
    taps = 0.95 + (2 * np.arange(1, 17) - 1) / 32 * 0.5
    inputs = np.linspace(-0.55, 0.55, 2201)
    ideal = taps[7] - taps[8]
    difference = 0.94 * np.tanh(4.2 * (inputs - ideal - 0.004) / 0.94)
    common = 1.33 - 0.02 * difference
    gain, linear, offset, cm = characterise.preamp_transfer(inputs, taps, common + difference / 2,
                                                            common - difference / 2, 8)
    assert offset == pytest.approx(0.004, abs=2e-5)
    assert gain == pytest.approx(4.2, rel=2e-3)
    assert linear == pytest.approx(0.94 / 4.2, rel=0.05)
    assert cm == pytest.approx(1.33, abs=1e-4)


def test_preamp_with_swapped_outputs_fails():
    taps = 0.95 + (2 * np.arange(1, 17) - 1) / 32 * 0.5
    inputs = np.linspace(-0.55, 0.55, 2201)
    difference = 0.94 * np.tanh(4.2 * (inputs - taps[7] + taps[8]) / 0.94)
    with pytest.raises(traces.TraceError):
        characterise.preamp_transfer(inputs, taps, 1.3 - difference / 2, 1.3 + difference / 2, 8)


def decisions_of(inputs, threshold):
    return inputs > threshold


@pytest.mark.parametrize("threshold", [0.0032, -0.0123])
def test_ramp_threshold(threshold):
    inputs = np.arange(-0.02, 0.02, 0.0004)
    found = characterise.ramp_threshold(inputs, decisions_of(inputs, threshold))
    assert found == pytest.approx(threshold, abs=0.0002)


def test_ramp_threshold_needs_a_rising_ramp_and_a_transition():
    inputs = np.arange(-0.02, 0.02, 0.0004)
    with pytest.raises(traces.TraceError):
        characterise.ramp_threshold(inputs[::-1], decisions_of(inputs[::-1], 0.0))
    with pytest.raises(traces.TraceError):
        characterise.ramp_threshold(inputs, decisions_of(inputs, 0.05))
    with pytest.raises(traces.TraceError):
        characterise.ramp_threshold(inputs, decisions_of(inputs, -0.05))


@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9])
def test_time_constant(tau):
    time = np.arange(0, 4e-9, 20e-12)
    signal = 0.95 + 0.5 * np.exp(-time / tau)
    assert characterise.time_constant(time, signal, 0.95, 0.1, 0.01) == pytest.approx(tau, rel=1e-3)
    assert characterise.time_constant(time, 2.4 - signal, 1.45, 0.1, 0.01) == pytest.approx(tau, rel=1e-3)


def test_time_constant_without_settling_fails():
    time = np.arange(0, 1e-9, 20e-12)
    with pytest.raises(traces.TraceError):
        characterise.time_constant(time, 0.95 + 0.5 * np.exp(-time / 1e-9), 0.95, 0.1, 0.01)


@pytest.mark.parametrize("slower", [1, -1])
def test_decision_law_takes_the_slower_sign(slower):
    swing = 0.81
    inputs = np.array([0.1, -0.1, 0.01, -0.01, 0.001, -0.001, 0.0003, -0.0003])
    delays = 0.3e-9 + 45e-12 * np.log(swing / np.abs(inputs)) + np.where(np.sign(inputs) == slower, 0.14e-9, 0.0)
    t0, tau = characterise.decision_law(inputs, delays, swing)
    assert t0 == pytest.approx(0.44e-9, rel=1e-6)
    assert tau == pytest.approx(45e-12, rel=1e-6)


def test_decision_law_of_one_sign():
    inputs = np.array([0.1, 0.01, 0.001])
    t0, tau = characterise.decision_law(inputs, 0.2e-9 + 30e-12 * np.log(0.9 / inputs), 0.9)
    assert (t0, tau) == (pytest.approx(0.2e-9, rel=1e-6), pytest.approx(30e-12, rel=1e-6))


def test_decision_law_needs_three_inputs():
    with pytest.raises(traces.TraceError):
        characterise.decision_law([0.1, -0.1, 0.01, -0.01], [1e-9, 1e-9, 1.2e-9, 1.2e-9], 0.9)
    with pytest.raises(traces.TraceError):
        characterise.decision_law([0.1, 0.0, 0.01], [1e-9, 1e-9, 1.2e-9], 0.9)


def square(time, period, delay, vdd, rising_first):
    phase = ((time - delay) % period) < period / 2
    return np.where(phase == rising_first, vdd, 0.0)


def test_edge_delays():
    time = np.arange(0, 60e-9, 10e-12)
    clock = square(time, 10e-9, 5e-9, 1.8, True)
    strobe = square(time, 10e-9, 10.2e-9, 1.8, True)
    delays = characterise.edge_delays(time, clock, strobe, 0.9, False, True, 5e-9)
    assert np.allclose(delays, 0.2e-9, atol=15e-12)
    late = characterise.edge_delays(time, clock, strobe, 0.9, True, True, 8e-9)
    assert np.allclose(late, 5.2e-9, atol=15e-12)


def test_held_samples_give_gain_and_offset():
    levels = characterise.TH_LEVELS
    time = np.arange(0, 130e-9, 20e-12)
    clock = np.where((time >= 5e-9) & (((time - 5e-9) % 10e-9) < 5e-9), 1.8, 0.0)
    moves = 5.6e-9 + 10e-9 * np.arange(len(levels) - 1)
    source = np.array(levels)[np.searchsorted(moves, time)]
    sampled = np.array(levels)[np.clip(np.floor((time - 5e-9) / 10e-9).astype(int), 0, len(levels) - 1)]
    held = 0.98 * sampled + 0.001
    inputs, helds = characterise.held_samples(time, clock, source, held, 1.8, characterise.settled_samples())
    assert sorted(inputs) == sorted(levels[index] for index in characterise.settled_samples())
    gain, offset = np.polyfit(inputs, helds, 1)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert offset == pytest.approx(0.001, abs=1e-6)


def test_sources_follow_the_levels():
    text, stop = characterise.th_sources([0.5, -0.5, 0.25])
    positive = text.split("\n")[0]
    assert positive.startswith("vinp inp_source 0 pwl(0 1.4500000 ")
    assert positive.rstrip(")").endswith("1.3250000")
    assert stop == pytest.approx(31e-9)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(traces.TraceError):
        traces.read(tmp_path / "absent.txt", 2, rows=1)
    (tmp_path / "garbled.txt").write_text("1 2 3 x\n")
    with pytest.raises(traces.TraceError):
        traces.read(tmp_path / "garbled.txt", 2, rows=1)
    (tmp_path / "short.txt").write_text("1 2 3\n")
    with pytest.raises(traces.TraceError):
        traces.read(tmp_path / "short.txt", 2, rows=1)
    (tmp_path / "nan.txt").write_text("1 nan 1 2\n")
    with pytest.raises(traces.TraceError):
        traces.read(tmp_path / "nan.txt", 2, rows=1)


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    variables = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}
    return characterise.Environment(variables)


def test_a_run_that_writes_nothing_fails(environment, monkeypatch):
    monkeypatch.setattr(characterise.spice, "run", lambda deck, folder: "")
    with pytest.raises(traces.TraceError):
        characterise.ladder(environment, 1)


def test_a_run_that_writes_garbage_fails(environment, monkeypatch):
    def run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "preamp.txt").write_text("-0.55 1.2 -0.55\n" * 300)
    monkeypatch.setattr(characterise.spice, "run", run)
    with pytest.raises(traces.TraceError):
        characterise.preamp(environment, list(range(1, 17)))


def write_preamp_sweep(folder, sweep, transfers):
    """A preamplifier deck's output as wrdata writes it: the sweep, the sixteen taps, then each
    preamplifier's outputs."""
    taps = 0.95 + (2 * np.arange(1, 17) - 1) / 32 * 0.5
    vectors = [sweep] + [np.full_like(sweep, tap) for tap in taps]
    for difference in transfers:
        vectors += [1.3 + difference / 2, 1.3 - difference / 2]
    moments = np.arange(len(sweep)) * 1e-6
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "preamp.txt", np.column_stack([column for vector in vectors for column in (moments, vector)]))


def test_preamplifiers_are_read_at_their_own_places(environment, monkeypatch):
    sweep = np.arange(-0.145, 0.1455, 0.001)

    def run(deck, folder):
        write_preamp_sweep(folder, sweep, [0.9 * np.tanh(4.2 * (sweep - 0.002) / 0.9)] * 16)

    monkeypatch.setattr(characterise.spice, "run", run)
    gains, linears, offsets, commons = characterise.preamp(environment, list(range(1, 17)))
    assert offsets == pytest.approx([0.002] * 16, abs=2e-5)
    assert gains == pytest.approx([4.2] * 16, rel=2e-3)
    assert commons == pytest.approx([1.3] * 16, abs=1e-6)


def test_preamplifier_draws_sweep_their_offsets_alone(environment, monkeypatch):
    sweep = np.arange(-0.04, 0.0405, 0.001)
    decks = []

    def run(deck, folder):
        decks.append(deck)
        write_preamp_sweep(folder, sweep, [0.9 * np.tanh(4.2 * (sweep - offset) / 0.9) for offset in (0.003, -0.005)])

    monkeypatch.setattr(characterise.spice, "run", run)
    gains, linears, offsets, commons = characterise.preamp(environment, [8, 8], seed=1130)
    assert ".param sweep_low=-0.04" in decks[0] and ".param sweep_high=0.04" in decks[0]
    assert offsets == pytest.approx([0.003, -0.005], abs=2e-5)
    assert gains == pytest.approx([4.2, 4.2], rel=2e-3)
    assert all(np.isnan(linears))


def test_preamplifier_draws_beyond_the_span_are_swept_again_across_the_window(environment, monkeypatch):
    windows = []

    def run(deck, folder):
        window = float(deck.split(".param sweep_high=")[1].split()[0])
        windows.append(window)
        sweep = np.arange(-window, window + 0.0005, 0.001)
        write_preamp_sweep(folder, sweep, [0.9 * np.tanh(4.2 * (sweep - offset) / 0.9) for offset in (0.003, -0.052)])

    monkeypatch.setattr(characterise.spice, "run", run)
    _, _, offsets, _ = characterise.preamp(environment, [8, 8], seed=1130)
    assert windows == pytest.approx([0.04, 0.145])
    assert offsets == pytest.approx([0.003, -0.052], abs=2e-5)


def test_decks_carry_the_header_and_the_draw(environment):
    deck = characterise.compose(environment, "ladder", seed=1101, instances="x1", vectors="v(a)")
    lines = deck.split("\n")
    assert lines[1:5] == [".option seed=1101", f".include {environment.header}", f".include {environment.netlist}",
                          ".param MC_MM_SWITCH=1"]
    assert "{{" not in deck


def test_a_deck_without_its_marker_fails(environment):
    with pytest.raises(RuntimeError):
        characterise.compose(environment, "noise", instances="x1")


def test_missing_environment_fails():
    with pytest.raises(RuntimeError):
        characterise.Environment({"SIGNOFF_DIR": "/tmp"})


def test_draws_below_forty_are_refused():
    with pytest.raises(SystemExit):
        characterise.main(["--draws", "5", "--seed", "1", "--out", "params.json"])


def test_repeated_draws_fail():
    characterise.distinct([0.001, 0.002, 0.003], "offsets")
    with pytest.raises(RuntimeError):
        characterise.distinct([0.001, 0.002, 0.001, 0.002], "offsets")


def test_runs_beyond_the_jobs_wait(tmp_path, monkeypatch):
    variables = {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}
    environment = characterise.Environment(variables, jobs=2)
    environment.slots.load = lambda: 0
    lock = threading.Lock()
    running, most = [0], [0]

    def run(deck, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    monkeypatch.setattr(characterise.spice, "run", run)
    with ThreadPoolExecutor(max_workers=8) as pool:
        for done in [pool.submit(characterise.simulate, environment, "ladder", f"run_{n}", instances="x", vectors="v")
                     for n in range(6)]:
            done.result()
    assert most[0] == 2
    assert len(environment.times) == 6


def test_groups_that_end_out_of_order_keep_their_order(environment, monkeypatch):
    def group(environment, number, size, common, seed):
        time.sleep(0.03 * (3 - number))
        return [number * 0.001 + index * 1e-5 for index in range(size)]

    monkeypatch.setattr(characterise, "comparator_group", group)
    with ThreadPoolExecutor(max_workers=8) as pool:
        offsets = characterise.comparator_offsets(environment, 40, 0.9, pool, seed=1)
    assert offsets == pytest.approx([number * 0.001 + index * 1e-5 for number, size in enumerate([14, 13, 13])
                                     for index in range(size)])


def test_a_failed_run_stops_the_characterisation(environment, monkeypatch):
    def group(environment, number, size, common, seed):
        if number == 1:
            raise traces.TraceError("comparator 3: no transition")
        return [0.001] * size

    monkeypatch.setattr(characterise, "comparator_group", group)
    with ThreadPoolExecutor(max_workers=8) as pool:
        with pytest.raises(traces.TraceError):
            characterise.comparator_offsets(environment, 40, 0.9, pool, seed=1)


def test_comparator_draws_stop_at_the_second_ramp_and_the_nominal_goes_on(environment, monkeypatch):
    stages = {}

    def ramps(environment, lows, highs, cycles, common, seed, folder_name, tolerance):
        stages.setdefault(seed is None, []).append((round(highs[0] - lows[0], 6), cycles))
        return [(low + high) / 2 + 0.001 for low, high in zip(lows, highs)]

    monkeypatch.setattr(characterise, "comparator_ramps", ramps)
    characterise.comparator_group(environment, 0, 13, 0.9, 1150)
    characterise.comparator_group(environment, 0, 1, 0.9, None)
    assert stages[False] == [(0.16, 9), (0.025, 6)]
    assert stages[True] == [(0.16, 9), (0.03, 13), (0.006, 13), (0.0006, 13)]
