import numpy as np
import pytest

from lace import wakeup
from tests.printed import figures

FALL = 100e-9
RISE = 400e-9
END = 3e-6
VDD = 1.8


def en_wave(time, fall=FALL, rise=RISE):
    return np.interp(time, [0, fall, fall + 0.1e-9, rise, rise + 0.1e-9, 1],
                     [VDD, VDD, 0, 0, VDD, VDD])


def write_tails(path, constants, off_constant=10e-9, on=None, rise=RISE):
    """Tails that fall with off_constant after FALL and rise with their own constant after rise."""
    time = np.arange(0, END + 0.5e-9, 1e-9)
    on = on if on is not None else [50e-6] * 16 + [30e-6] * 15
    columns = [time, en_wave(time, rise=rise)]
    for level, constant in zip(on, constants):
        current = np.full_like(time, level)
        off = (time > FALL) & (time <= rise)
        current[off] = level * np.exp(-(time[off] - FALL) / off_constant)
        after = time > rise
        start = level * np.exp(-(rise - FALL) / off_constant)
        current[after] = level + (start - level) * np.exp(-(time[after] - rise) / constant)
        charge = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
        columns += [time, charge]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_known_settling(tmp_path, capsys):
    # 1% of a 200 ns exponential is 921 ns after en rises, and the period average adds up to 10 ns
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 31)
    assert wakeup.main([str(tails)]) == 0
    found = figures(capsys)
    assert 0.921 <= found["wakeup_us"] <= 0.932


def test_off_time(tmp_path, capsys):
    # 1% of a 10 ns exponential is 46 ns after en falls, and the period average adds up to 10 ns
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 31, off_constant=10e-9)
    assert wakeup.main([str(tails)]) == 0
    assert 46 <= figures(capsys)["off_ns"] <= 57


@pytest.mark.parametrize("slowest", [2, 29])
def test_slowest_tail_sets_the_figure(tmp_path, capsys, slowest):
    constants = [100e-9] * 31
    constants[slowest] = 300e-9
    tails = write_tails(tmp_path / "tails.txt", constants)
    assert wakeup.main([str(tails)]) == 0
    output = capsys.readouterr().out
    assert wakeup.NAMES[slowest] in output
    value = float(output.split("wakeup_us = ")[1].split()[0])
    assert 1.372 <= value <= 1.392


def test_tail_that_never_turns_on_fails(tmp_path, capsys):
    on = [50e-6] * 16 + [30e-6] * 15
    on[7] = 1e-9
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 31, on=on)
    assert wakeup.main([str(tails)]) == 1
    assert "wakeup_us" not in capsys.readouterr().out


def test_unsettled_run_fails(tmp_path, capsys):
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 30 + [2e-6])
    assert wakeup.main([str(tails)]) == 1
    assert "wakeup_us" not in capsys.readouterr().out


def test_en_that_never_rises_fails(tmp_path, capsys):
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 31, rise=5e-6)
    assert wakeup.main([str(tails)]) == 1


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert wakeup.main([str(tmp_path / "none.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("time current\n1 2\n")
    assert wakeup.main([str(tmp_path / "garbled.txt")]) == 1
    np.savetxt(tmp_path / "short.txt", np.ones((100, 20)))
    assert wakeup.main([str(tmp_path / "short.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_en_rising_before_it_falls_fails(tmp_path, capsys):
    tails = write_tails(tmp_path / "tails.txt", [200e-9] * 31)
    table = np.loadtxt(tails)
    table[:, 1] = VDD - table[:, 1]
    np.savetxt(tails, table)
    assert wakeup.main([str(tails)]) == 1
    assert "wakeup_us" not in capsys.readouterr().out
