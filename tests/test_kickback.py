import numpy as np
import pytest

from lace import kickback


def write(path, kicks):
    """Sixteen taps at 1.2 V, each with a short kick of the given size (volts, signed) at 50 ns."""
    time = np.linspace(0, 100e-9, 1001)
    columns = []
    for kick in kicks:
        tap = np.full_like(time, 1.2)
        tap[(time > 50e-9) & (time < 51e-9)] += kick
        columns += [time, tap]
    np.savetxt(path, np.column_stack(columns))
    return path


def values(capsys):
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("peak_mv")]


def test_each_tap_reports_its_own_peak(tmp_path, capsys):
    kicks = [0.001 * (index + 1) for index in range(16)]
    assert kickback.main([str(write(tmp_path / "taps.txt", kicks))]) == 0
    assert values(capsys) == pytest.approx([1.0 * (index + 1) for index in range(16)], abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_larger_of_up_and_down_either_order(tmp_path, capsys, sign):
    time = np.linspace(0, 100e-9, 1001)
    tap = np.full_like(time, 1.0)
    tap[(time > 40e-9) & (time < 41e-9)] += sign * 0.003
    tap[(time > 60e-9) & (time < 61e-9)] -= sign * 0.008
    columns = []
    for _ in range(16):
        columns += [time, tap]
    np.savetxt(tmp_path / "taps.txt", np.column_stack(columns))
    assert kickback.main([str(tmp_path / "taps.txt")]) == 0
    assert values(capsys) == pytest.approx([8.0] * 16, abs=1e-6)


def test_kick_before_window_is_ignored(tmp_path, capsys):
    time = np.linspace(0, 100e-9, 1001)
    tap = np.full_like(time, 1.0)
    tap[(time > 10e-9) & (time < 11e-9)] += 0.050
    columns = []
    for _ in range(16):
        columns += [time, tap]
    np.savetxt(tmp_path / "taps.txt", np.column_stack(columns))
    assert kickback.main([str(tmp_path / "taps.txt"), "--start", "30e-9"]) == 0
    assert values(capsys) == pytest.approx([0.0] * 16, abs=1e-6)


def test_wrong_column_count_fails(tmp_path, capsys):
    np.savetxt(tmp_path / "taps.txt", np.ones((10, 8)))
    assert kickback.main([str(tmp_path / "taps.txt")]) == 1
    assert values(capsys) == []
