import re
from pathlib import Path

import numpy as np
import pytest

from lace import thresholds, traces

CASES = Path(__file__).parent / "cases"
KNOWN = [-426.1, -364.4, -303.9, -243.3, -182.2, -121.1, -60.35, -0.55, 60.9, 121.8, 182.35, 243.95, 303.45, 364.6, 425.2]
EXPECTED = [(np.floor(value / 1.25) + 0.5) * 1.25e-3 for value in KNOWN]
NETLIST = """* lace_slice
.subckt lace_slice inp inn refp refn own next strobe q qb vbn vdd vss
.ends
* lace_th
.subckt lace_th inp inn track track_b hold_p hold_n vdd vss
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def simulator(monkeypatch, edit=None):
    """Stands in for ngspice: writes the case file of each run, changed by edit, and keeps the decks."""
    decks = {}

    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        decks[folder.name] = deck
        table = np.loadtxt(CASES / f"thresholds_{folder.name}.txt")
        if edit:
            table = edit(folder.name, table)
        if isinstance(table, str):
            (folder / "therm.txt").write_text(table)
        elif table is not None:
            np.savetxt(folder / "therm.txt", table)
    monkeypatch.setattr(thresholds.spice, "run", run)
    return decks


def column(comparator):
    return 2 * (2 + comparator - 1) + 1


def fine_rows(comparator, visit=1):
    """The fine part that reads comparator in window visit, and its rows in that part's file."""
    for index, (_, owners, passes) in enumerate(thresholds.fine_plans(EXPECTED), 1):
        rows = np.nonzero((owners == comparator) & (passes == visit))[0] + 1
        if len(rows):
            return f"fine_{index}", rows
    raise AssertionError(f"comparator {comparator} is read in no part")


def coarse_row(level):
    """The coarse part that holds level, and the row that reads its decision."""
    for index, plan in enumerate(thresholds.coarse_plans(), 1):
        if level in plan[thresholds.LEAD_IN:]:
            return f"coarse_{index}", plan.index(level, thresholds.LEAD_IN) + 1
    raise AssertionError(f"no coarse part holds {level}")


def test_known_thresholds(tmp_path, netlist, monkeypatch):
    simulator(monkeypatch)
    found = thresholds.transistor_thresholds("header.spice", netlist, tmp_path)
    assert found == pytest.approx(EXPECTED, abs=1e-9)


def test_repeated_window_is_read_downward(tmp_path, netlist, monkeypatch):
    simulator(monkeypatch)
    _, repeated = thresholds.measure("header.spice", netlist, tmp_path)
    assert repeated == pytest.approx(EXPECTED[thresholds.REPEATED - 1], abs=1e-9)
    levels, owners, passes = thresholds.fine_plans(EXPECTED)[-1]
    levels = np.array(levels)
    downward = levels[passes == 2]
    assert np.all(np.diff(downward) < 0)
    assert np.all(np.diff(levels[(owners == 15) & (passes == 1)]) > 0)

    # the repeat follows comparator 15 after its settling cycle, a full-scale jump down
    first = np.nonzero(passes == 2)[0][0]
    assert levels[first - 1] == downward[0] and owners[first - 1] == 0
    assert levels[first - 2] - downward[0] > 0.8


def test_parts_share_out_every_level_once():
    coarse = [level for plan in thresholds.coarse_plans() for level in plan[thresholds.LEAD_IN:]]
    assert coarse == thresholds.coarse_levels()
    plans = thresholds.fine_plans(EXPECTED)
    assert len(plans) == thresholds.FINE_PARTS
    read = [comparator for _, owners, passes in plans for comparator in owners[passes == 1]]
    assert read == [comparator for comparator in range(1, 16) for _ in thresholds.WINDOW]
    assert all(list(passes[:thresholds.LEAD_IN]) == [0] * thresholds.LEAD_IN for _, _, passes in plans)


def test_split_keeps_order_and_length():
    assert thresholds.split(list(range(7)), 3) == [[0, 1, 2], [3, 4], [5, 6]]
    assert thresholds.split(list(range(4)), 4) == [[0], [1], [2], [3]]


def test_decks_begin_with_header_and_netlist(tmp_path, netlist, monkeypatch):
    decks = simulator(monkeypatch)
    thresholds.transistor_thresholds("/kit/header.spice", netlist, tmp_path)
    assert sorted(decks) == ["coarse_1", "coarse_2", "fine_1", "fine_2", "fine_3", "fine_4"]
    for name in decks:
        lines = decks[name].split("\n")
        assert lines[1:3] == [".include /kit/header.spice", f".include {netlist}"]
        included = [line.split()[1] for line in lines if line.startswith(".include")]
        assert all(Path(path).is_absolute() for path in included)
        assert str(thresholds.ROOT / "benches/include/fixture.inc") in included
        assert ".tran 10n" in decks[name]


def sources_of(deck):
    """Times and volts of the deck's two PWL input sources, by name."""
    sources = {}
    for name in ("vinp", "vinn"):
        text = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", deck, re.S | re.M)[1].replace("\n+", " ")
        words = text.split()
        sources[name] = (np.array([float(word[:-1]) * 1e-9 for word in words[0::2]]), np.array([float(word) for word in words[1::2]]))
    return sources


def test_staircase_holds_each_level_at_its_clk_rise():
    levels = [0.0, 0.0, 0.25, -0.0125, -0.0125, 0.5]
    deck = thresholds.deck(thresholds.BENCHES / "fine.sp", "h", "n", levels)
    sources = sources_of(deck)
    rises = thresholds.FIRST_RISE + thresholds.PERIOD * np.arange(len(levels))
    for offset in (-2.5e-9, 0.0, 4.9e-9):
        positive = np.interp(rises + offset, *sources["vinp"])
        negative = np.interp(rises + offset, *sources["vinn"])
        assert positive - negative == pytest.approx(levels, abs=1e-9)
        assert (positive + negative) / 2 == pytest.approx(1.2, abs=1e-9)


def test_bracket_either_direction():
    levels = [0.010, 0.01125, 0.0125, 0.01375]
    upward = thresholds.bracket(levels, [False, False, True, True], 4)
    downward = thresholds.bracket(levels[::-1], [True, True, False, False], 4)
    assert upward == downward == pytest.approx((0.01125, 0.0125))


def test_zero_crossing_between_levels():
    levels = [-0.025, -0.0125, 0.0, 0.0125]
    assert thresholds.zero_crossing(levels, [-0.6, -0.3, 0.1, 0.5], 2) == pytest.approx(-0.003125)
    with pytest.raises(traces.TraceError, match="rises through zero 1 times and falls 1 times"):
        thresholds.zero_crossing(levels, [-0.6, 0.3, -0.1, -0.2], 2)


def test_inverted_comparator_fails():
    with pytest.raises(traces.TraceError, match="comparator 6: not monotonic"):
        thresholds.bracket([0.0, 0.00125, 0.0025], [True, True, False], 6)


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_stuck_comparator_fails(tmp_path, netlist, monkeypatch, level):
    def stuck(name, table):
        if name.startswith("coarse"):
            table[:, column(5)] = level
        return table
    simulator(monkeypatch, stuck)
    with pytest.raises(traces.TraceError, match="comparator 5: (low|high) from"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_non_monotonic_coarse_comparator_fails(tmp_path, netlist, monkeypatch):
    part, row = coarse_row(0.30625)

    def bounce(name, table):
        if name == part:
            table[row, column(3)] = 0.0
        return table
    simulator(monkeypatch, bounce)
    with pytest.raises(traces.TraceError, match="comparator 3: not monotonic"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_non_monotonic_fine_comparator_fails(tmp_path, netlist, monkeypatch):
    part, rows = fine_rows(9)

    def chatter(name, table):
        if name == part:
            table[rows, column(9)] = [0.0, 1.8, 0.0, 1.8]
        return table
    simulator(monkeypatch, chatter)
    with pytest.raises(traces.TraceError, match="comparator 9: not monotonic"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_no_flip_in_fine_window_fails(tmp_path, netlist, monkeypatch):
    part, rows = fine_rows(12)

    def high(name, table):
        if name == part:
            table[rows, column(12)] = 1.8
        return table
    simulator(monkeypatch, high)
    with pytest.raises(traces.TraceError, match="comparator 12: high from"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_repeat_that_disagrees_fails(tmp_path, netlist, monkeypatch):
    upward_part, upward = fine_rows(thresholds.REPEATED)
    downward_part, downward = fine_rows(thresholds.REPEATED, 2)

    def shifted(name, table):
        if name == upward_part:
            table[upward, column(thresholds.REPEATED)] = [0.0, 1.8, 1.8, 1.8]
        if name == downward_part:
            table[downward, column(thresholds.REPEATED)] = [1.8, 0.0, 0.0, 0.0]
        return table
    simulator(monkeypatch, shifted)
    with pytest.raises(traces.TraceError, match="downward after a full-scale jump"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_mid_rail_bit_fails(tmp_path, netlist, monkeypatch):
    part, rows = fine_rows(7)

    def middle(name, table):
        if name == part:
            table[rows[1], column(7)] = 0.9
        return table
    simulator(monkeypatch, middle)
    with pytest.raises(traces.TraceError, match="comparator 7 is at 0.900 V"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_reading_outside_hold_phase_fails(tmp_path, netlist, monkeypatch):
    def late(name, table):
        table[5, 3] = 0.0
        return table
    simulator(monkeypatch, late)
    with pytest.raises(traces.TraceError, match="clk is not high"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda name, table: None, "no such file"),
    (lambda name, table: table[:-1], "readings"),
    (lambda name, table: table[:, :-2], "columns"),
])
def test_missing_or_short_file_fails(tmp_path, netlist, monkeypatch, edit, message):
    simulator(monkeypatch, edit)
    with pytest.raises(traces.TraceError, match=message):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_garbled_file_fails(tmp_path, netlist, monkeypatch):
    simulator(monkeypatch, lambda name, table: "9.8e-09 1.8 9.8e-09 not a number\n" * 3)
    with pytest.raises(traces.TraceError, match="unreadable"):
        thresholds.transistor_thresholds("header.spice", netlist, tmp_path)


def test_quantizer_in_netlist_is_defined_twice(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST + ".subckt lace_quantizer a b\n.ends\n")
    simulator(monkeypatch)
    with pytest.raises(traces.TraceError, match="defined more than once: lace_quantizer"):
        thresholds.transistor_thresholds("header.spice", path, tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    simulator(monkeypatch)
    with pytest.raises(traces.TraceError, match="no such file"):
        thresholds.transistor_thresholds("header.spice", tmp_path / "absent.spice", tmp_path)


def test_command_prints_thresholds_in_lsb(tmp_path, netlist, monkeypatch, capsys):
    simulator(monkeypatch)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thresholds.main() == 0
    printed = capsys.readouterr().out
    rows = [line.split() for line in printed.split("\n") if re.match(r"\s+\d+\s", line)]
    assert [float(row[1]) for row in rows] == pytest.approx([value / 62.5e-3 for value in EXPECTED], abs=1e-4)
    assert "=" not in printed


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert thresholds.main() == 1
    assert "not set" in capsys.readouterr().err


def ideal_simulator(monkeypatch):
    """Stands in for ngspice with ideal comparators at KNOWN, reading each deck's own staircase."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_thresholds", CASES / "make_thresholds.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    decks = {}

    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        decks[folder.name] = deck
        sources = sources_of(deck)
        stop = float(re.search(r"^\.tran \S+ (\S+)n", deck, re.M)[1]) * 1e-9
        rises = thresholds.FIRST_RISE + thresholds.PERIOD * np.arange(int(stop / thresholds.PERIOD))
        levels = np.interp(rises, *sources["vinp"]) - np.interp(rises, *sources["vinn"])
        np.savetxt(folder / "therm.txt", cases.table(levels, analog=folder.name.startswith("coarse")))
    monkeypatch.setattr(thresholds.spice, "run", run)
    return decks


def test_predicted_windows_need_no_coarse_staircase(tmp_path, netlist, monkeypatch):
    decks = ideal_simulator(monkeypatch)
    predicted = [(value + (1.0 if index % 2 else -1.0)) * 1e-3 for index, value in enumerate(KNOWN)]
    found, repeated = thresholds.measure("header.spice", netlist, tmp_path, predicted=predicted)
    assert found == pytest.approx(EXPECTED, abs=1e-9)
    assert repeated == pytest.approx(EXPECTED[thresholds.REPEATED - 1], abs=1e-9)
    assert sorted(decks) == [f"predicted_{index}" for index in range(1, thresholds.FINE_PARTS + 1)]


@pytest.mark.parametrize("miss", [-6.0, 6.0])
def test_a_window_without_its_flip_brings_the_coarse_staircase(tmp_path, netlist, monkeypatch, miss):
    decks = ideal_simulator(monkeypatch)
    predicted = [value * 1e-3 for value in KNOWN]
    predicted[10] += miss * 1e-3
    found, _ = thresholds.measure("header.spice", netlist, tmp_path, predicted=predicted)
    assert found == pytest.approx(EXPECTED, abs=1e-9)
    assert {"coarse_1", "coarse_2", "fine_1", "predicted_1"} <= set(decks)
