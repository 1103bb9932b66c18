import numpy as np
import pytest

from lace import enable
from tests.printed import figures

VDD = 1.8
PERIOD = 10e-9
DELAY = 0.9e-9
STEP = 0.02e-9


def square(time, high, edges):
    """A wave that starts high or low and toggles at each edge, crossing half the supply at the edge."""
    wave = np.full_like(time, VDD if high else 0.0)
    for index, edge in enumerate(sorted(edges)):
        rising = (index % 2 == 0) != high
        ramp = np.clip((time - edge) / 0.1e-9 + 0.5, 0, 1)
        start = wave.copy()
        target = VDD if rising else 0.0
        moving = time >= edge - 0.05e-9
        wave[moving] = start[moving] + (target - start[moving]) * ramp[moving]
    return wave


def clock_edges(end, period=PERIOD, stop=None):
    """clk rises at 5 ns and then every period. stop is (first, last): no edge between them."""
    rises = np.arange(5e-9, end, period)
    edges = sorted(list(rises) + list(rises + period / 2))
    if stop:
        edges = [edge for edge in edges if not stop[0] < edge < stop[1]]
    return [edge for edge in edges if edge < end]


def clean(en_fall=43e-9, en_rise=73e-9, end=125e-9, period=PERIOD):
    """Edges of an ideal clock generator: with en sampled at each rise, the rise after en falls
    starts a last hold, and the second rise after en rises starts the first hold again."""
    rises = np.arange(5e-9, end, period)
    last = rises[rises > en_fall][0]
    later = rises[rises > en_rise]
    again = later[1] if len(later) > 1 else np.inf
    active = [rise for rise in rises if rise <= last or rise >= again]
    strobe, track = [], []
    for rise in active:
        fall = rise + period / 2
        track += [rise, fall + DELAY]
        if rise != last and rise + period < end:
            strobe += [fall, rise + period]
    edges = {"en": [en_fall, en_rise], "clk": clock_edges(end, period), "strobe": [5e-9] + strobe,
             "track": [edge for edge in track if edge < end]}
    return edges, end


def moved(edges, old, new):
    """The edges with the one at old moved to new."""
    near = [edge for edge in edges if abs(edge - old) < 1e-12]
    assert len(near) == 1
    return sorted([edge for edge in edges if edge is not near[0]] + [new])


def write(path, runs):
    """Runs of (edges, end, starting levels) appended as ngspice appends wrdata after each run."""
    blocks = []
    for edges, end in runs:
        time = np.arange(0, end, STEP)
        waves = {"en": square(time, True, edges["en"]), "clk": square(time, False, edges["clk"]),
                 "strobe": square(time, True, edges["strobe"]), "track": square(time, True, edges["track"])}
        waves["track_b"] = VDD - waves["track"] if "track_b" not in edges else square(time, False, edges["track_b"])
        blocks.append(np.column_stack([column for name in enable.SIGNALS for column in (time, waves[name])]))
    np.savetxt(path, np.vstack(blocks))
    return path


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    path = tmp_path_factory.mktemp("slow") / "slow.txt"
    return write(path, [clean(en_fall=210e-9, en_rise=460e-9, end=900e-9, period=100e-9)])


def test_clean_run(tmp_path, capsys, slow):
    edges = write(tmp_path / "edges.txt", [clean()])
    assert enable.main([str(edges), str(slow)]) == 0
    found = figures(capsys)
    assert found["runt_pulses"] == 0
    # en falls at 43 ns, the rise at 45 ns holds once more and track rises 0.9 ns after the fall at 50 ns
    assert found["standby_ns"] == pytest.approx(7.9, abs=0.02)
    # at 10 mhz en falls 5 ns after a rise, so track rises 0.9 ns after the fall 145 ns later
    assert found["standby_slow_ns"] == pytest.approx(145.9, abs=0.02)


@pytest.mark.parametrize("share, counted", [(0.5, 1), (0.85, 1), (0.95, 0)])
def test_strobe_cut_short(tmp_path, capsys, slow, share, counted):
    edges, end = clean(en_fall=41.5e-9)
    # the strobe from 40 ns ends early, after en has fallen
    edges["strobe"] = moved(edges["strobe"], 45e-9, 40e-9 + share * 5e-9)
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 0
    assert figures(capsys)["runt_pulses"] == counted


def test_short_hold_is_a_runt(tmp_path, capsys, slow):
    edges, end = clean()
    # the last hold ends 2 ns after it starts, in place of 5.9 ns
    edges["track"] = moved(edges["track"], 50.9e-9, 47e-9)
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 0
    assert figures(capsys)["runt_pulses"] == 1


def test_glitch_while_clk_is_stopped(tmp_path, capsys, slow):
    edges, end = clean(en_fall=120e-9, en_rise=1, end=200e-9)
    # clk stops high at 45 ns and restarts 100 ns later. strobe glitches for 1 ns at 80 ns.
    edges["clk"] = clock_edges(end, stop=(45.1e-9, 144.9e-9))
    edges["strobe"] = [edge for edge in edges["strobe"] if edge < 46e-9] + [80e-9, 81e-9]
    edges["track"] = [edge for edge in edges["track"] if edge < 46e-9] + [150.9e-9]
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 0
    assert figures(capsys)["runt_pulses"] == 1


def test_long_phase_ended_while_clk_is_stopped(tmp_path, capsys, slow):
    edges, end = clean(en_fall=60e-9, en_rise=1, end=200e-9)
    # clk stops high at 45 ns, en falls at 60 ns and the hold ends 70 ns later without clk
    edges["clk"] = clock_edges(end, stop=(45.1e-9, 144.9e-9))
    edges["strobe"] = [edge for edge in edges["strobe"] if edge < 46e-9]
    edges["track"] = [edge for edge in edges["track"] if edge < 46e-9] + [130e-9]
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 0
    found = figures(capsys)
    assert found["runt_pulses"] == 0
    assert found["standby_ns"] == pytest.approx(70.0, abs=0.02)


@pytest.mark.parametrize("order", [(43e-9, 35.5e-9), (35.5e-9, 43e-9)])
def test_longest_standby_of_the_runs(tmp_path, capsys, slow, order):
    runs = [clean(en_fall=fall) for fall in order]
    assert enable.main([str(write(tmp_path / "edges.txt", runs)), str(slow)]) == 0
    # 7.9 ns after a fall at 43 ns, and 15.4 ns after one at 35.5 ns, just after a rise
    assert figures(capsys)["standby_ns"] == pytest.approx(15.4, abs=0.02)


def test_track_b_left_high_fails(tmp_path, capsys, slow):
    edges, end = clean(en_rise=1)
    edges["track_b"] = [5e-9, 10.9e-9, 15e-9, 20.9e-9, 25e-9, 30.9e-9, 35e-9, 40.9e-9, 45e-9]
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 1
    assert "standby_ns" not in capsys.readouterr().out


def test_standby_not_reached_before_en_rises_fails(tmp_path, capsys, slow):
    edges, end = clean()
    edges["en"] = [43e-9, 48e-9]
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 1


def test_no_reference_pulses_fails(tmp_path, capsys, slow):
    edges, end = clean(en_fall=8e-9, en_rise=50e-9)
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 1


def test_en_that_never_falls_fails(tmp_path, capsys, slow):
    edges, end = clean()
    edges["en"] = []
    assert enable.main([str(write(tmp_path / "edges.txt", [(edges, end)])), str(slow)]) == 1


def test_missing_and_garbled_files_fail(tmp_path, capsys, slow):
    edges = write(tmp_path / "edges.txt", [clean()])
    assert enable.main([str(tmp_path / "none.txt"), str(slow)]) == 1
    assert enable.main([str(edges), str(tmp_path / "none.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("time en\n1 2\n")
    assert enable.main([str(tmp_path / "garbled.txt"), str(slow)]) == 1
    np.savetxt(tmp_path / "short.txt", np.ones((100, 8)))
    assert enable.main([str(tmp_path / "short.txt"), str(slow)]) == 1
    table = np.loadtxt(edges)
    table[50, 5] = np.nan
    np.savetxt(tmp_path / "nan.txt", table)
    assert enable.main([str(tmp_path / "nan.txt"), str(slow)]) == 1
    assert capsys.readouterr().out == ""
