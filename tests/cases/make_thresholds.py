"""Writes the sampled thermometer words in tests/cases for the threshold tests, from ideal comparators.

Run from the project root: python3 tests/cases/make_thresholds.py
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from lace import thresholds  # noqa: E402

VDD = 1.8

# unequal spacing and every position within the 1.25 mV grid, none on a level
KNOWN = [-426.1, -364.4, -303.9, -243.3, -182.2, -121.1, -60.35, -0.55, 60.9, 121.8, 182.35, 243.95, 303.45, 364.6, 425.2]


def table(levels, analog):
    """Readings as the decks write them: q of the previous level, and the interpolator outputs of this one."""
    known = np.array(KNOWN) * 1e-3
    decided = np.array([levels[0]] + list(levels))
    bits = np.where(decided[:, None] > known[None, :], VDD - 2e-4, 3e-4)
    vectors = [np.full(len(decided), VDD), np.full(len(decided), VDD - 1e-3)] + list(bits.T)
    if analog:
        held = np.array(list(levels) + [levels[-1]])
        vectors += list((0.63 * np.tanh((held[:, None] - known[None, :]) / 0.037)).T)
    time = thresholds.readings(len(levels))
    return np.column_stack([column for vector in vectors for column in (time, vector)])


def main():
    outputs = []
    for index, plan in enumerate(thresholds.coarse_plans(), 1):
        path = HERE / f"thresholds_coarse_{index}.txt"
        np.savetxt(path, table(plan, analog=True), fmt="%.6e")
        outputs.append(thresholds.samples(path, plan, analog=True)[1][thresholds.LEAD_IN:])
    outputs = np.concatenate(outputs)
    coarse = thresholds.coarse_levels()
    estimates = [thresholds.zero_crossing(coarse, outputs[:, index], index + 1)
                 for index in range(thresholds.COMPARATORS)]
    for index, (levels, _, _) in enumerate(thresholds.fine_plans(estimates), 1):
        np.savetxt(HERE / f"thresholds_fine_{index}.txt", table(levels, analog=False), fmt="%.6e")


if __name__ == "__main__":
    main()
