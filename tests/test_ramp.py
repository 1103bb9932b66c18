from pathlib import Path

import numpy as np
import pytest

from lace import ramp, traces

CASES = Path(__file__).parent / "cases"


def run(path, capsys):
    status = ramp.main([str(path), "--vdd", "1.8"])
    return status, capsys.readouterr()


def test_ideal_ramp_sees_every_code(capsys):
    status, out = run(CASES / "ramp_ideal.txt", capsys)
    assert status == 0
    assert "missing_codes = 0" in out.out


def test_stuck_comparator_misses_code_zero(capsys):
    status, out = run(CASES / "ramp_stuck_comparator1.txt", capsys)
    assert status == 0
    assert "missing_codes = 1" in out.out
    assert "codes seen: 1 2 3" in out.out


def test_half_scale_misses_eight(capsys):
    status, out = run(CASES / "ramp_half_scale.txt", capsys)
    assert "missing_codes = 8" in out.out


def test_codes_rise_with_the_ramp():
    time, (clock, reset, *bits) = traces.read(CASES / "ramp_ideal.txt", 6)
    codes, moments = ramp.sampled_codes(time, clock, reset, bits, 1.8)
    assert codes[0] == 0 and codes[-1] == 15
    assert np.all(np.diff(codes) >= 0)
    assert moments[0] == pytest.approx(70e-9, abs=1e-9)


def test_mid_rail_bit_fails(tmp_path, capsys):
    table = np.loadtxt(CASES / "ramp_ideal.txt")
    table[200:, 11] = 0.9
    np.savetxt(tmp_path / "codes.txt", table)
    status, out = run(tmp_path / "codes.txt", capsys)
    assert status == 1
    assert "neither low nor high" in out.err
    assert "missing_codes" not in out.out


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(tmp_path / "absent.txt", capsys)
    assert status == 1 and "missing_codes" not in out.out


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "codes.txt").write_text("0 1.8 0 0\nnot a number\n")
    status, out = run(tmp_path / "codes.txt", capsys)
    assert status == 1 and "missing_codes" not in out.out


def test_reset_never_released_fails(tmp_path, capsys):
    table = np.loadtxt(CASES / "ramp_ideal.txt")
    table[:, 3] = 0.0
    np.savetxt(tmp_path / "codes.txt", table)
    status, out = run(tmp_path / "codes.txt", capsys)
    assert status == 1 and "never released" in out.err


def test_supply_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(traces.TraceError):
        traces.supply()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert traces.supply() == 1.62
