import argparse
import json
import math
from pathlib import Path

import numpy as np

BITS = 4
LSB = 0.0625
COMPARATORS = 15
PREAMPS = 16
NOMINAL_THRESHOLDS = (np.arange(1, COMPARATORS + 1) - 8) * LSB

# sine test at 100 MS/s: 409 is prime, so 409 cycles in 4096 samples visit every phase once
SAMPLE_RATE = 100e6
RECORD = 4096
SINE_CYCLES = 409
FULL_SCALE_AMPLITUDE = 0.5


class ParameterError(ValueError):
    pass


def _number(block, key, where):
    if key not in block:
        raise ParameterError(f"{where}: missing {key}")
    value = block[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key}: not a finite number: {value!r}")
    return float(value)


def _vector(block, key, where, length=None, allow_empty=False):
    if key not in block:
        raise ParameterError(f"{where}: missing {key}")
    value = block[key]
    if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise ParameterError(f"{where}.{key}: not a list of numbers")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}.{key}: holds a value that is not finite")
    if length is not None and len(array) != length:
        raise ParameterError(f"{where}.{key}: {len(array)} values, expected {length}")
    if not allow_empty and len(array) == 0:
        raise ParameterError(f"{where}.{key}: empty")
    return array


class Parameters:
    """Block figures from one corner's characterisation runs."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParameterError("parameter file: not a JSON object")
        for block in ("th", "ladder", "preamp", "interp", "comparator", "clock", "noise"):
            if not isinstance(data.get(block), dict):
                raise ParameterError(f"parameter file: missing block {block}")
        self.corner = str(data.get("corner", "?"))
        self.vdd = _number(data, "vdd", "file")
        self.temp = _number(data, "temp", "file")
        self.draws = int(_number(data, "draws", "file"))
        statistics = self.draws > 0
        th, ladder, preamp, interp = data["th"], data["ladder"], data["preamp"], data["interp"]
        comparator, clock, noise = data["comparator"], data["clock"], data["noise"]

        # track-and-hold
        self.th_gain = _number(th, "gain", "th")
        self.th_offset = _number(th, "offset_v", "th")
        self.th_tau = _number(th, "tau_s", "th")
        self.th_gain_draws = _vector(th, "gain_draws", "th", allow_empty=not statistics)
        self.th_offset_draws = _vector(th, "offset_draws_v", "th", allow_empty=not statistics)

        # ladder
        self.taps = _vector(ladder, "taps_v", "ladder", PREAMPS)
        tap_draws = ladder.get("tap_draws_v")
        if not isinstance(tap_draws, list):
            raise ParameterError("ladder: missing tap_draws_v")
        self.tap_draws = np.array([_vector({"tap": row}, "tap", "ladder.tap_draws_v", PREAMPS) for row in tap_draws])
        self.tap_draws = self.tap_draws.reshape(len(tap_draws), PREAMPS)

        # preamplifiers, one nominal set for each place on the ladder
        self.preamp_gain = _vector(preamp, "gain", "preamp", PREAMPS)
        self.preamp_linear = _vector(preamp, "linear_v", "preamp", PREAMPS)
        self.preamp_offset = _vector(preamp, "offset_v", "preamp", PREAMPS)
        self.preamp_cm = _vector(preamp, "cm_v", "preamp", PREAMPS)
        self.preamp_offset_draws = _vector(preamp, "offset_draws_v", "preamp", allow_empty=not statistics)
        self.preamp_cm_draws = _vector(preamp, "cm_draws_v", "preamp", allow_empty=not statistics)
        self.preamp_gain_draws = _vector(preamp, "gain_draws", "preamp", allow_empty=not statistics)

        # interpolating pairs
        self.interp_gain = _number(interp, "gain", "interp")
        self.interp_linear = _number(interp, "linear_v", "interp")
        self.interp_offset = _number(interp, "offset_v", "interp")
        self.interp_offset_draws = _vector(interp, "offset_draws_v", "interp", allow_empty=not statistics)
        self.interp_gain_draws = _vector(interp, "gain_draws", "interp", allow_empty=not statistics)

        # comparators
        self.comparator_offset = _number(comparator, "offset_v", "comparator")
        self.comparator_offset_draws = _vector(comparator, "offset_draws_v", "comparator", allow_empty=not statistics)
        self.t0 = _number(comparator, "t0_s", "comparator")
        self.tau = _number(comparator, "tau_s", "comparator")
        self.swing = _number(comparator, "swing_v", "comparator")

        self.strobe_delay = _number(clock, "strobe_delay_s", "clock")
        self.track_delay = _number(clock, "track_delay_s", "clock")
        self.noise_front_end = _number(noise, "front_end_v", "noise")
        self.noise_comparator = _number(noise, "comparator_v", "noise")

        if statistics:
            for name in ("th_gain_draws", "th_offset_draws", "preamp_offset_draws", "preamp_cm_draws",
                         "preamp_gain_draws", "interp_offset_draws", "interp_gain_draws", "comparator_offset_draws"):
                if len(getattr(self, name)) != self.draws:
                    raise ParameterError(f"{name}: {len(getattr(self, name))} values, the file says {self.draws} draws")
            if len(self.tap_draws) != self.draws:
                raise ParameterError(f"ladder.tap_draws_v: {len(self.tap_draws)} rows, the file says {self.draws} draws")
        if min(self.th_gain, self.interp_gain, *self.preamp_gain, *self.preamp_linear, self.interp_linear) <= 0:
            raise ParameterError("a gain or linear range is not positive")
        if self.tau <= 0 or self.swing <= 0 or self.th_tau <= 0:
            raise ParameterError("a time constant or the swing is not positive")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParameterError(f"{path}: no parameter file")
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})")
        return cls(data)


class Instances:
    """Block values of many converters, one row each."""

    def __init__(self, count):
        self.count = count

    @classmethod
    def nominal(cls, parameters, count=1):
        instances = cls(count)
        rows = np.ones((count, 1))
        instances.th_gain = parameters.th_gain * rows[:, 0]
        instances.th_offset = parameters.th_offset * rows[:, 0]
        instances.taps = parameters.taps * rows
        instances.preamp_gain = parameters.preamp_gain * rows
        instances.preamp_linear = parameters.preamp_linear * rows
        instances.preamp_offset = parameters.preamp_offset * rows
        instances.preamp_cm = parameters.preamp_cm * rows
        instances.interp_gain = parameters.interp_gain * np.ones((count, COMPARATORS))
        instances.interp_linear = parameters.interp_linear * np.ones((count, COMPARATORS))
        instances.interp_offset = parameters.interp_offset * np.ones((count, COMPARATORS))
        instances.comparator_offset = parameters.comparator_offset * np.ones((count, COMPARATORS))
        return instances

    @classmethod
    def drawn(cls, parameters, count, seed, sigma_scale=1.0):
        """Nominal blocks plus Gaussian mismatch with the spread of the transistor draws."""
        if parameters.draws < 2:
            raise ParameterError("mismatch needs at least two transistor draws")
        generator = np.random.default_rng(seed)
        instances = cls.nominal(parameters, count)

        def spread(values):
            return sigma_scale * np.std(values, ddof=1)

        # one track-and-hold for the whole converter
        instances.th_gain = instances.th_gain + generator.normal(0, spread(parameters.th_gain_draws), count)
        instances.th_offset = instances.th_offset + generator.normal(0, spread(parameters.th_offset_draws), count)

        # ladder taps move together, so they are drawn with the covariance of the transistor draws
        deviations = parameters.tap_draws - parameters.tap_draws.mean(axis=0)
        instances.taps = instances.taps + sigma_scale * (generator.standard_normal((count, len(deviations))) @ deviations) \
            / math.sqrt(len(deviations) - 1)

        relative_gain = spread(parameters.preamp_gain_draws) / np.mean(parameters.preamp_gain_draws)
        instances.preamp_gain = instances.preamp_gain * (1 + generator.normal(0, relative_gain, (count, PREAMPS)))
        instances.preamp_offset = instances.preamp_offset + generator.normal(0, spread(parameters.preamp_offset_draws), (count, PREAMPS))
        instances.preamp_cm = instances.preamp_cm + generator.normal(0, spread(parameters.preamp_cm_draws), (count, PREAMPS))

        relative_gain = spread(parameters.interp_gain_draws) / np.mean(parameters.interp_gain_draws)
        instances.interp_gain = instances.interp_gain * (1 + generator.normal(0, relative_gain, (count, COMPARATORS)))
        instances.interp_offset = instances.interp_offset + generator.normal(0, spread(parameters.interp_offset_draws), (count, COMPARATORS))
        instances.comparator_offset = instances.comparator_offset + generator.normal(0, spread(parameters.comparator_offset_draws), (count, COMPARATORS))
        return instances


def references(instances):
    """Preamplifier k compares the held difference with tap k less tap 17 - k."""
    return instances.taps - instances.taps[:, ::-1]


def preamp_outputs(instances, held):
    """D_k = A_k V_L tanh((v - V_k) / V_L), with held of shape (count, points)."""
    crossing = references(instances) + instances.preamp_offset
    x = held[:, :, None] - crossing[:, None, :]
    linear = instances.preamp_linear[:, None, :]
    return instances.preamp_gain[:, None, :] * linear * np.tanh(x / linear)


def interp_inputs(instances, held):
    """Pair j sees (D_j + D_(j+1)) / 2 plus the common-mode difference of its two preamplifiers, less its offset."""
    outputs = preamp_outputs(instances, held)
    common_mode = instances.preamp_cm[:, :-1] - instances.preamp_cm[:, 1:]
    return (outputs[:, :, :-1] + outputs[:, :, 1:]) / 2 + common_mode[:, None, :] - instances.interp_offset[:, None, :]


def comparator_inputs(instances, held):
    u = interp_inputs(instances, held)
    linear = instances.interp_linear[:, None, :]
    return instances.interp_gain[:, None, :] * linear * np.tanh(u / linear) - instances.comparator_offset[:, None, :]


def own_comparator_inputs(instances, held):
    """Comparator j's input with its own held value, held of shape (count, 15)."""
    crossing = references(instances) + instances.preamp_offset
    gain, linear = instances.preamp_gain, instances.preamp_linear
    lower = gain[:, :-1] * linear[:, :-1] * np.tanh((held - crossing[:, :-1]) / linear[:, :-1])
    upper = gain[:, 1:] * linear[:, 1:] * np.tanh((held - crossing[:, 1:]) / linear[:, 1:])
    u = (lower + upper) / 2 + instances.preamp_cm[:, :-1] - instances.preamp_cm[:, 1:] - instances.interp_offset
    return instances.interp_gain * instances.interp_linear * np.tanh(u / instances.interp_linear) - instances.comparator_offset


def thresholds(instances, iterations=48):
    """Input differences at which each comparator's input crosses its own offset, by bisection."""
    low = np.tile(NOMINAL_THRESHOLDS - 3 * LSB, (instances.count, 1))
    high = np.tile(NOMINAL_THRESHOLDS + 3 * LSB, (instances.count, 1))
    for _ in range(iterations):
        middle = (low + high) / 2
        held = instances.th_gain[:, None] * middle + instances.th_offset[:, None]
        above = own_comparator_inputs(instances, held) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    result = (low + high) / 2
    if np.any(np.abs(result - NOMINAL_THRESHOLDS) > 2.9 * LSB):
        raise ValueError("a threshold lies outside the bracket of three LSB around its nominal place")
    return result


def dnl(threshold_values):
    """DNL of codes 1 to 14 against the average code width between the end thresholds."""
    widths = np.diff(threshold_values, axis=1)
    average = (threshold_values[:, -1] - threshold_values[:, 0]) / (COMPARATORS - 1)
    return widths / average[:, None] - 1


def inl(threshold_values):
    average = (threshold_values[:, -1] - threshold_values[:, 0]) / (COMPARATORS - 1)
    return (threshold_values - threshold_values[:, :1]) / average[:, None] - np.arange(COMPARATORS)


def dnl_yield(threshold_values, limit=0.5):
    return float(np.mean(np.all(np.abs(dnl(threshold_values)) <= limit, axis=1)))


def front_end_gain(instances, threshold_values):
    """Small-signal gain from the converter input to each comparator input at its threshold."""
    step = 1e-5
    held_low = instances.th_gain[:, None] * (threshold_values - step) + instances.th_offset[:, None]
    held_high = instances.th_gain[:, None] * (threshold_values + step) + instances.th_offset[:, None]
    low = own_comparator_inputs(instances, held_low)
    high = own_comparator_inputs(instances, held_high)
    return (high - low) / (2 * step)


def input_noise(parameters, gain):
    """Input-referred rms noise at each threshold, an estimate from .noise."""
    return np.sqrt(parameters.noise_front_end ** 2 + (parameters.noise_comparator / gain) ** 2)


def decision_time(parameters, comparator_input):
    """t_d = t0 + tau ln(V_swing / |v_in|) after the strobe, counted from the clk fall."""
    magnitude = np.maximum(np.abs(comparator_input), 1e-12)
    return parameters.strobe_delay + parameters.t0 + parameters.tau * np.log(parameters.swing / magnitude)


def encode(therm):
    """The encoder's equations: majority of three, thermometer to Gray, Gray to binary."""
    count = therm.shape[0]
    padded = np.concatenate([np.ones((count, 1), bool), therm.astype(bool), np.zeros((count, 1), bool)], axis=1)
    a, b, c = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    t = (a & b) | (b & c) | (a & c)
    gray3 = t[:, 7]
    gray2 = t[:, 3] & ~t[:, 11]
    gray1 = (t[:, 1] & ~t[:, 5]) | (t[:, 9] & ~t[:, 13])
    gray0 = (t[:, 0] & ~t[:, 2]) | (t[:, 4] & ~t[:, 6]) | (t[:, 8] & ~t[:, 10]) | (t[:, 12] & ~t[:, 14])
    bit3 = gray3
    bit2 = gray3 ^ gray2
    bit1 = bit2 ^ gray1
    bit0 = bit1 ^ gray0
    return 8 * bit3.astype(int) + 4 * bit2 + 2 * bit1 + bit0


def held_sine(parameters, amplitude, cycles=SINE_CYCLES, record=RECORD, rate=SAMPLE_RATE, phase=0.3):
    """The sine as the hold capacitors see it at each clk rise, in input volts.

    Tracking runs from the track rise to the clk rise, a first-order lag with the tracking time constant, and
    starts from the value held in the previous cycle."""
    period = 1 / rate
    omega = 2 * np.pi * cycles * rate / record
    tau = parameters.th_tau
    track = period / 2 - parameters.track_delay
    if track <= 0:
        raise ValueError("the track delay leaves no tracking time")
    response = 1 / (1 + 1j * omega * tau)
    sample_times = np.arange(record) * period

    def steady(times):
        return amplitude * np.abs(response) * np.sin(omega * times + phase + np.angle(response))

    decay = math.exp(-track / tau)
    held = np.empty(record)
    previous = steady(sample_times[0] - period)
    for n, time in enumerate(sample_times):
        previous = steady(time) + (previous - steady(time - track)) * decay
        held[n] = previous
    return held


def convert(parameters, instances, index, source, generator, noise=True):
    """Codes of one instance for an input record in input volts."""
    count = len(source)
    one = _select(instances, index)
    held = one.th_gain[0] * source + one.th_offset[0]
    comparator_input = comparator_inputs(one, held[None, :])[0]
    if noise:
        gain = front_end_gain(one, thresholds(one))[0]
        sigma = input_noise(parameters, gain) * gain
        comparator_input = comparator_input + generator.standard_normal((count, COMPARATORS)) * sigma

    # a decision not reached before tracking starts is overturned, so it is taken as a coin toss
    late = decision_time(parameters, comparator_input) > parameters.track_delay
    therm = np.where(late, generator.random((count, COMPARATORS)) < 0.5, comparator_input > 0)
    return encode(therm)


def _select(instances, index):
    one = Instances(1)
    for name, value in vars(instances).items():
        if isinstance(value, np.ndarray):
            setattr(one, name, value[index:index + 1])
    return one


def sndr(codes, cycles=SINE_CYCLES):
    """SNDR of a coherent record of codes, every bin but DC and the signal counted as noise and distortion."""
    values = (np.asarray(codes, float) - (2 ** BITS - 1) / 2) * LSB
    power = np.abs(np.fft.rfft(values)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def sine_sndr(parameters, instances, index, seed, noise=True, source=None):
    """SNDR of one instance for the full-scale sine, which a caller with many instances builds once."""
    generator = np.random.default_rng(seed)
    if source is None:
        source = held_sine(parameters, FULL_SCALE_AMPLITUDE)
    return sndr(convert(parameters, instances, index, source, generator, noise))


def report(parameters, count=10000, seed=20261, sndr_instances=100):
    """The model's figures at the corner of the parameter file."""
    instances = Instances.drawn(parameters, count, seed)
    values = thresholds(instances)
    differential = dnl(values)
    integral = inl(values)
    nominal = Instances.nominal(parameters)
    nominal_values = thresholds(nominal)
    gain = front_end_gain(nominal, nominal_values)[0]
    noise = input_noise(parameters, gain)
    five_millivolts = decision_time(parameters, 5e-3 * gain)
    source = held_sine(parameters, FULL_SCALE_AMPLITUDE)
    ratios = [sine_sndr(parameters, instances, index, seed + index, source=source) for index in range(sndr_instances)]
    return {
        "dnl_yield_pct": 100 * dnl_yield(values),
        "sndr_db": min(ratios),
        "sndr_median_db": float(np.median(ratios)),
        "threshold_sigma_mv": 1e3 * float(np.max(np.std(values - values.mean(axis=0), axis=0))),
        "dnl_sigma_lsb": float(np.std(differential)),
        "worst_dnl_lsb": float(np.max(np.abs(differential))),
        "worst_inl_lsb": float(np.max(np.abs(integral))),
        "noise_lsb": float(np.max(noise)) / LSB,
        "decision_time_ns": 1e9 * float(np.max(five_millivolts)),
        "instances": values,
        "nominal_thresholds": nominal_values[0],
    }


def main():
    parser = argparse.ArgumentParser(description="linearity yield and SNDR of the quantizer from block parameters")
    parser.add_argument("parameters")
    parser.add_argument("--instances", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=20261)
    parser.add_argument("--thresholds", help="write every instance's thresholds here (npy)")
    arguments = parser.parse_args()
    parameters = Parameters.load(arguments.parameters)
    figures = report(parameters, arguments.instances, arguments.seed)
    if arguments.thresholds:
        np.save(arguments.thresholds, figures["instances"])
    print_figures(parameters, figures, f"{arguments.instances} instances")


def print_figures(parameters, figures, source):
    print(f"# model at {parameters.corner}, {parameters.vdd} V, {parameters.temp} C, {source}; "
          "the noise is an estimate from .noise")
    for name, value in figures.items():
        if not isinstance(value, np.ndarray):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
