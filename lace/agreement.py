"""The agreement bench: the model's fifteen thresholds at tt against the transistors'."""

import os

import numpy as np

from . import model, thresholds
from .model_bench import characterise, run_folder


def largest_difference(predicted, measured):
    """The largest threshold difference of either sign, in LSB."""
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    if predicted.shape != (model.COMPARATORS,) or measured.shape != (model.COMPARATORS,):
        raise ValueError("expected fifteen thresholds from the model and from the transistors")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise ValueError("a threshold is not a finite number")
    error = (predicted - measured) / model.LSB
    return float(np.max(np.abs(error))), error


def gain_and_offset(measured):
    """Gain error in percent and offset in LSB of the straight line fitted to fifteen thresholds."""
    measured = np.asarray(measured, float)
    if measured.shape != (model.COMPARATORS,):
        raise ValueError("expected fifteen thresholds")
    if not np.all(np.isfinite(measured)):
        raise ValueError("a threshold is not a finite number")
    gain, offset = np.polyfit(model.NOMINAL_THRESHOLDS, measured, 1)
    return float((gain - 1) * 100), float(offset / model.LSB)


def main():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set: the agreement bench runs under signoff")

    # the nominal block runs for the model, with no mismatch, and the quantizer's fine windows
    # placed around the model's thresholds
    parameters = characterise(folder, 0, 0)
    predicted = model.thresholds(model.Instances.nominal(parameters))[0]
    measured = thresholds.measure(header, netlist, folder / "quantizer", predicted=predicted)[0]
    largest, error = largest_difference(predicted, measured)
    print("# comparator  model (LSB)  transistors (LSB)  difference (LSB)")
    for index in range(model.COMPARATORS):
        print(f"# {index + 1:10d}  {predicted[index] / model.LSB:11.4f}  {measured[index] / model.LSB:17.4f}  {error[index]:16.4f}")
    print(f"threshold_error_lsb = {largest:.4f}")

    # the transistors' own line, for the datasheet
    gain_error, offset = gain_and_offset(measured)
    print(f"gain_error_pct = {gain_error:.3f}")
    print(f"offset_error_lsb = {offset:.4f}")


if __name__ == "__main__":
    main()
