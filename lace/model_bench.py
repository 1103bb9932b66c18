"""The model bench: block runs with fixed-seed mismatch at the given corner, then the model."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model

DRAWS = 40
BLOCK_SEED = 11
INSTANCE_SEED = 20261


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: the model bench runs under signoff")
    return Path(folder)


def characterise(folder, draws, seed):
    parameters = folder / "params.json"
    subprocess.run([sys.executable, "-m", "lace.characterise", "--draws", str(draws), "--seed", str(seed),
                    "--out", str(parameters)], check=True)
    return model.Parameters.load(parameters)


def main():
    folder = run_folder()
    parameters = characterise(folder, DRAWS, BLOCK_SEED)
    figures = model.report(parameters, seed=INSTANCE_SEED)
    np.save(folder / "thresholds.npy", figures["instances"])
    model.print_figures(parameters, figures, f"from block runs with {parameters.draws} mismatch draws")


if __name__ == "__main__":
    main()
