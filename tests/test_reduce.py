from pathlib import Path

import pytest

from lace import reduce

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cell():
    reduced, summary = reduce.reduce((CASES / "reduce_cell.spice").read_text(), "vss")
    return reduced, summary


def devices(reduced):
    return {device.name: device for device in reduced.devices}


# in fF, because pytest.approx would pass any value in farads within its absolute tolerance of 1e-12
def femtofarads(farads):
    return farads * 1e15


def load(reduced, net):
    return sum(capacitor.farads for capacitor in reduced.capacitors if net in (capacitor.first, capacitor.second))


def test_shorted_dummies_are_dropped(cell):
    reduced, summary = cell
    names = devices(reduced)
    assert summary["shorted"] == 3
    assert not {"X5", "X6", "X7"} & set(names)
    assert "X8" in names and "X9" in names


def test_parallel_parts_join_in_the_first_orientation(cell):
    reduced, _ = cell
    joined = devices(reduced)["X0"]
    assert joined.nets == ["out", "g", "a", "vss"]
    assert joined.value("w") == pytest.approx(24)
    assert joined.fingers() == 4
    assert joined.value("ad") == pytest.approx(1 + 7 + 3.48)
    assert joined.value("as") == pytest.approx(2 + 3 + 3.48)
    assert joined.value("pd") == pytest.approx(6 + 9 + 25.16)
    assert joined.value("ps") == pytest.approx(7 + 8 + 25.16)
    assert "X1" not in devices(reduced) and "X10" not in devices(reduced)


def test_other_length_width_or_gate_stays_apart(cell):
    reduced, summary = cell
    names = devices(reduced)
    assert {"X2", "X3", "X4"} <= set(names)
    assert names["X2"].fingers() == 1 and names["X3"].fingers() == 1
    assert summary["joined"] == 2
    assert len(reduced.devices) == 6


def test_small_capacitors_move_to_ground_and_keep_each_load(cell):
    original = reduce.Cell.parse((CASES / "reduce_cell.spice").read_text())
    reduced, summary = cell
    pairs = {(capacitor.first, capacitor.second): capacitor.farads for capacitor in reduced.capacitors}
    assert summary["moved"] == 3
    assert femtofarads(pairs[("a", "b")]) == pytest.approx(0.4)
    assert ("a", "out") not in pairs and ("b", "out") not in pairs
    assert femtofarads(pairs[("a", "vss")]) == pytest.approx(1.05)
    assert femtofarads(pairs[("out", "vss")]) == pytest.approx(2.08)
    for net in ("a", "b", "out", "g"):
        assert femtofarads(load(reduced, net)) == pytest.approx(femtofarads(load(original, net)))


@pytest.fixture
def pairs():
    text = (CASES / "reduce_pairs.spice").read_text()
    reduced, summary = reduce.reduce(text, "vss")
    found = {(capacitor.first, capacitor.second): capacitor.farads for capacitor in reduced.capacitors}
    return reduce.Cell.parse(text), reduced, summary, found


def test_small_pieces_on_one_pair_are_summed_before_the_limit(pairs):
    _, reduced, summary, found = pairs
    assert femtofarads(found[("mid", "out")]) == pytest.approx(0.11)
    assert ("out", "tail") not in found
    assert femtofarads(found[("tail", "vss")]) == pytest.approx(0.07)
    assert femtofarads(found[("out", "vss")]) == pytest.approx(0.07)
    assert summary["moved"] == 1


def test_pairs_on_a_port_stay_in_place(pairs):
    _, _, _, found = pairs
    assert femtofarads(found[("inp", "mid")]) == pytest.approx(0.04)
    assert femtofarads(found[("out", "strobe")]) == pytest.approx(0.02)
    assert femtofarads(found[("inp", "strobe")]) == pytest.approx(0.01)
    assert femtofarads(found[("out", "vdd")]) == pytest.approx(0.03)
    assert femtofarads(found[("mid", "vss")]) == pytest.approx(0.5)
    assert len(found) == 8


def test_pairs_keep_every_load(pairs):
    original, reduced, _, _ = pairs
    for net in ("inp", "strobe", "vdd", "mid", "out", "tail"):
        assert femtofarads(load(reduced, net)) == pytest.approx(femtofarads(load(original, net)))
    assert femtofarads(reduced.farads()) == pytest.approx(femtofarads(original.farads()) + 0.07)


def test_written_netlist_reads_back(tmp_path, capsys):
    target = tmp_path / "cell.spice"
    assert reduce.main([str(CASES / "reduce_cell.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* cell, extracted by Magic, reduced by lace.reduce")
    again = reduce.Cell.parse(text)
    assert again.ports == ["vdd", "vss"]
    assert len(again.devices) == 6
    assert "11 -> 6" in capsys.readouterr().out


def test_unknown_element_fails():
    text = (CASES / "reduce_cell.spice").read_text().replace("Cw6 b a 1.5e-16", "L1 b a 1n")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text, "vss")


def test_unterminated_cell_fails():
    text = (CASES / "reduce_cell.spice").read_text().replace(".ends cell", "")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text, "vss")


def test_ground_must_be_a_port():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce((CASES / "reduce_cell.spice").read_text(), "gnd")


def test_garbled_value_fails():
    text = (CASES / "reduce_cell.spice").read_text().replace("2.5e-16", "lots")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text, "vss")


def test_missing_file_fails(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
