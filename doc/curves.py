"""Datasheet curves from bench runs. Each PNG that it writes is generated, and the datasheet names the run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lace import model, ramp, traces  # noqa: E402

# the ramp bench's source: -0.5 V at 40 ns to +0.5 V at 1640 ns
RAMP_START, RAMP_END = 40e-9, 1640e-9
RAMP_LOW, RAMP_HIGH = -0.5, 0.5
LATENCY_CYCLES = 2


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def ramp_input(times):
    share = np.clip((times - RAMP_START) / (RAMP_END - RAMP_START), 0, 1)
    return RAMP_LOW + share * (RAMP_HIGH - RAMP_LOW)


def transfer(codes_file, png, vdd):
    time, (clock, reset, *bits) = traces.read(codes_file, 6)
    codes, moments = ramp.sampled_codes(time, clock, reset, bits, vdd)
    period = float(np.median(np.diff(moments)))

    # a code leaves the output register two clk rises after its sample, half a period before the moment read
    sampled = ramp_input(moments - period / 2 - LATENCY_CYCLES * period)
    figure, axes = small_figure()
    axes.step(sampled * 1e3, codes, where="post", linewidth=1.2, label="extracted slices, tt")
    ideal = np.clip(np.floor(sampled / model.LSB) + 8, 0, 15)
    axes.step(sampled * 1e3, ideal, where="post", linewidth=0.8, linestyle="--", label="ideal")
    axes.set_xlabel("input difference at the sampling edge (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(0, 16, 3))
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def thresholds(thresholds_file, png, title):
    values = np.load(thresholds_file)
    if values.ndim != 2 or values.shape[1] != model.COMPARATORS:
        raise ValueError(f"{thresholds_file}: expected one row of fifteen thresholds per instance")
    offsets = (values - model.NOMINAL_THRESHOLDS) / model.LSB
    differential = model.dnl(values)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.2), dpi=110)
    left.boxplot(offsets, whis=(0.5, 99.5), showfliers=False)
    left.set_xticks(range(1, 16, 2), [str(j) for j in range(1, 16, 2)])
    left.set_xlabel("comparator")
    left.set_ylabel("threshold error (LSB)")
    left.grid(True, linewidth=0.4, alpha=0.5)
    right.hist(differential.ravel(), bins=80, color="tab:blue")
    right.axvline(-0.5, color="tab:red", linewidth=0.8)
    right.axvline(0.5, color="tab:red", linewidth=0.8)
    right.set_xlabel("DNL of codes 1 to 14 (LSB)")
    right.set_ylabel("codes")
    right.grid(True, linewidth=0.4, alpha=0.5)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def decision(png, parameter_files, labels):
    figure, axes = small_figure()
    overdrive = np.logspace(-5, -1, 100)
    for path, label in zip(parameter_files, labels):
        parameters = model.Parameters.load(path)
        nominal = model.Instances.nominal(parameters)
        gain = float(np.min(model.front_end_gain(nominal, model.thresholds(nominal))))
        axes.semilogx(overdrive * 1e3, model.decision_time(parameters, overdrive * gain) * 1e9, label=label)
        points = json.loads(Path(path).read_text())["comparator"].get("decision_points")
        if points:
            points = np.array(points)
            axes.semilogx(points[:, 0] / gain * 1e3, (points[:, 1] + parameters.strobe_delay) * 1e9, "o",
                          markersize=3, color=axes.lines[-1].get_color())
    axes.set_xlabel("overdrive at the converter input (mV)")
    axes.set_ylabel("clk fall to q at half supply (ns)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves")
    commands = parser.add_subparsers(dest="curve", required=True)
    one = commands.add_parser("transfer")
    one.add_argument("codes")
    one.add_argument("png")
    one.add_argument("--vdd", type=float, default=1.8)
    one = commands.add_parser("thresholds")
    one.add_argument("thresholds")
    one.add_argument("png")
    one.add_argument("--title", default="")
    one = commands.add_parser("decision")
    one.add_argument("png")
    one.add_argument("runs", nargs="+", help="LABEL=params.json")
    arguments = parser.parse_args()
    if arguments.curve == "transfer":
        transfer(arguments.codes, arguments.png, arguments.vdd)
    elif arguments.curve == "thresholds":
        thresholds(arguments.thresholds, arguments.png, arguments.title)
    else:
        labels, files = zip(*(run.split("=", 1) for run in arguments.runs))
        decision(arguments.png, files, labels)


if __name__ == "__main__":
    main()
