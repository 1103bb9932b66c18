"""Writes the ramp traces in tests/cases from an ideal 4-bit quantizer with the encoder's latency.

Run from the project root: python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE = 32e-9
STEP = PERIOD / 8
LATENCY = 2


def thermometer(difference, stuck):
    levels = [(difference > (j - 8) * 0.0625) for j in range(1, 16)]
    for comparator, level in stuck.items():
        levels[comparator - 1] = level
    return levels


def trace(differences, stuck=None):
    """clk, rst_n and code bits, held level between 0.25 ns edges, on an eighth-period grid."""
    cycles = len(differences)
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD, STEP)
    clock = np.where(((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE), VDD, 0.0)
    reset = np.where(time > RELEASE, VDD, 0.0)
    codes = np.zeros(len(time), dtype=int)
    outputs, pipeline = 0, [0] * LATENCY
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        if edge > RELEASE:
            pipeline = [sum(thermometer(differences[cycle], stuck or {}))] + pipeline[:-1]
            outputs = pipeline[-1]
        codes[time >= edge + STEP / 2] = outputs
    bits = [np.where((codes >> bit) & 1, VDD, 0.0) for bit in (3, 2, 1, 0)]
    return time, [clock, reset, *bits]


def write(name, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.6e")


def main():
    ramp = np.linspace(-0.53, 0.53, 60)
    write("ramp_ideal.txt", *trace(ramp))
    write("ramp_stuck_comparator1.txt", *trace(ramp, stuck={1: True}))
    write("ramp_half_scale.txt", *trace(np.linspace(-0.53, -0.01, 60)))


if __name__ == "__main__":
    main()
