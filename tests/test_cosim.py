import re

import pytest

from lace import ROOT, spice

DECK = ROOT / "benches/encoder/cosim_check.sp"
LIBRARY = ROOT / "build/lace_encoder_cosim.so"


def mismatches(log):
    found = re.findall(r"(?m)^cosim mismatches: (\d+)", log)
    if len(found) != 1:
        raise AssertionError("no single mismatch count in the cosimulation log")
    return int(found[0])


def test_built_encoder_gives_the_expected_codes(tmp_path):
    assert LIBRARY.is_file(), "build/lace_encoder_cosim.so is missing: run make encoder"
    log = spice.run(DECK.read_text().replace("$ROOT", str(ROOT)), tmp_path)
    assert len(re.findall(r"(?m)^code at ", log)) == 8
    assert mismatches(log) == 0


def test_swapped_bit_order_is_caught(tmp_path):
    assert LIBRARY.is_file(), "build/lace_encoder_cosim.so is missing: run make encoder"
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace("[code3_d code2_d code1_d code0_d] [code3 code2 code1 code0]",
                        "[code3_d code2_d code1_d code0_d] [code0 code1 code2 code3]")
    log = spice.run(deck, tmp_path)
    assert mismatches(log) > 0


def test_log_without_a_count_fails():
    with pytest.raises(AssertionError):
        mismatches("code at 2e-08 s is 0, expected 0\n")
