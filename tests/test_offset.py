import numpy as np
import pytest

from lace import offset

VDD = 1.8
PERIOD = 10e-9


def write(path, threshold, start=-0.040, stop=0.040, cycles=85):
    """A ramp sampled at each rising edge and a decision that turns high above threshold."""
    time = np.arange(0, 5e-9 + cycles * PERIOD, 0.5e-9)
    difference = np.interp(time, [0, 40e-9, 850e-9, time[-1]], [start, start, stop, stop])
    clock = np.where(((time - 5e-9) % PERIOD < PERIOD / 2) & (time >= 5e-9), VDD, 0.0)
    decision = np.zeros_like(time)
    for edge in np.arange(5e-9, time[-1], PERIOD):
        sampled = np.interp(edge, time, difference)
        decision[(time >= edge + 6e-9) & (time < edge + PERIOD + 6e-9)] = VDD if sampled > threshold else 0.0
    supply = np.full_like(time, VDD)
    np.savetxt(path, np.column_stack([time, difference, time, clock, time, decision, time, supply]))
    return path


@pytest.mark.parametrize("threshold", [0.0032, -0.0075, 0.021])
def test_known_threshold(tmp_path, capsys, threshold):
    assert offset.main([str(write(tmp_path / "offset.txt", threshold))]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("=")[1])
    assert value == pytest.approx(threshold * 1e3, abs=0.6)


def test_ideal_threshold_is_taken_off(tmp_path, capsys):
    assert offset.main([str(write(tmp_path / "offset.txt", 0.010)), "--ideal", "0.004"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(6.0, abs=0.6)


def test_no_transition_prints_no_value(tmp_path, capsys):
    assert offset.main([str(write(tmp_path / "offset.txt", 0.060))]) == 1
    assert "vos_mv" not in capsys.readouterr().out


def test_falling_input_fails(tmp_path, capsys):
    assert offset.main([str(write(tmp_path / "offset.txt", 0.0, start=0.040, stop=-0.040))]) == 1
    assert "vos_mv" not in capsys.readouterr().out


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert offset.main([str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "bad.txt").write_text("1 2 3\n")
    assert offset.main([str(tmp_path / "bad.txt")]) == 1
    assert "vos_mv" not in capsys.readouterr().out
