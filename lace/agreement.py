"""The agreement bench: the model's fifteen thresholds at tt against the transistors'."""

import os
from pathlib import Path

import numpy as np

from . import model, thresholds
from .model_bench import characterise, run_folder


def main():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set: the agreement bench runs under signoff")

    # model thresholds from nominal block runs, no mismatch
    parameters = characterise(folder, 0, 0)
    predicted = model.thresholds(model.Instances.nominal(parameters))[0]

    measured = np.asarray(thresholds.transistor_thresholds(header, netlist, folder / "quantizer"), float)
    if measured.shape != (model.COMPARATORS,) or not np.all(np.isfinite(measured)):
        raise SystemExit(f"expected fifteen transistor thresholds, got {measured!r}")

    error = (predicted - measured) / model.LSB
    print("# comparator  model (LSB)  transistors (LSB)  difference (LSB)")
    for index in range(model.COMPARATORS):
        print(f"# {index + 1:10d}  {predicted[index] / model.LSB:11.4f}  {measured[index] / model.LSB:17.4f}  {error[index]:16.4f}")
    print(f"threshold_error_lsb = {np.max(np.abs(error)):.4f}")


if __name__ == "__main__":
    main()
