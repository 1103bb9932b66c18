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
    assert pairs[("a", "b")] == pytest.approx(4e-16)
    assert ("a", "out") not in pairs and ("b", "out") not in pairs
    assert pairs[("a", "vss")] == pytest.approx(1.05e-15)
    assert pairs[("out", "vss")] == pytest.approx(2.08e-15)
    for net in ("a", "b", "out", "g"):
        assert load(reduced, net) == pytest.approx(load(original, net))


def test_written_netlist_reads_back(tmp_path, capsys):
    target = tmp_path / "cell.spice"
    assert reduce.main([str(CASES / "reduce_cell.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* cell, extracted by Magic, reduced by lace.reduce")
    again = reduce.Cell.parse(text)
    assert again.ports == ["a", "b", "g", "out", "vdd", "vss"]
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
