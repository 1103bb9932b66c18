import copy
import json

import numpy as np
import pytest

from lace import model

DRAWS = 40


def ideal(offset_sigma=0.0, seed=3):
    """Blocks with no error: unity track-and-hold, an exact ladder, equal preamplifiers."""
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal((6, DRAWS))
    draws = (draws - draws.mean(axis=1, keepdims=True)) / draws.std(axis=1, ddof=1, keepdims=True)
    taps = [0.95 + (2 * k - 1) / 32 * 0.5 for k in range(1, 17)]
    return {
        "corner": "tt", "process": "tt", "vdd": 1.62, "temp": 27, "draws": DRAWS, "seed": 1,
        "th": {"gain": 1.0, "offset_v": 0.0, "tau_s": 1e-12,
               "gain_draws": [1.0] * DRAWS, "offset_draws_v": [0.0] * DRAWS},
        "ladder": {"taps_v": taps, "tap_draws_v": [taps] * DRAWS},
        "preamp": {"gain": [4.0] * 16, "linear_v": [0.1] * 16, "offset_v": [0.0] * 16, "cm_v": [1.3] * 16,
                   "offset_draws_v": list(offset_sigma * draws[0]), "cm_draws_v": [1.3] * DRAWS,
                   "gain_draws": [4.0] * DRAWS},
        "interp": {"gain": 4.5, "linear_v": 0.1, "offset_v": 0.0,
                   "offset_draws_v": [0.0] * DRAWS, "gain_draws": [4.5] * DRAWS},
        "comparator": {"offset_v": 0.0, "offset_draws_v": [0.0] * DRAWS,
                       "t0_s": 2e-10, "tau_s": 3e-11, "swing_v": 0.81},
        "clock": {"strobe_delay_s": 2e-10, "track_delay_s": 1e-9},
        "noise": {"front_end_v": 0.0, "comparator_v": 0.0},
    }


def nominal_thresholds(data):
    parameters = model.Parameters(data)
    return model.thresholds(model.Instances.nominal(parameters))[0]


def test_ideal_instance_has_exact_thresholds_and_no_dnl():
    values = nominal_thresholds(ideal())
    assert np.max(np.abs(values - model.NOMINAL_THRESHOLDS)) < 1e-9
    assert np.max(np.abs(model.dnl(values[None, :]))) < 1e-7


def test_ideal_sine_gives_the_textbook_sndr():
    parameters = model.Parameters(ideal())
    instances = model.Instances.nominal(parameters)
    ratio = model.sine_sndr(parameters, instances, 0, seed=1, noise=False)
    assert abs(ratio - (6.02 * model.BITS + 1.76)) < 0.3


def test_track_and_hold_offset_moves_thresholds_down_by_offset_over_gain():
    data = ideal()
    data["th"]["gain"] = 0.95
    data["th"]["offset_v"] = 0.01
    values = nominal_thresholds(data)
    assert values == pytest.approx((model.NOMINAL_THRESHOLDS - 0.01) / 0.95, abs=1e-8)


def test_comparator_offset_is_divided_by_the_gain_ahead_of_it():
    data = ideal()
    data["comparator"]["offset_v"] = 0.02
    values = nominal_thresholds(data)
    shift = values - model.NOMINAL_THRESHOLDS

    # near balance the front end has the preamplifier gain times the interpolating gain
    slope = 4.0 / np.cosh(0.5 * model.LSB / 0.1) ** 2 * 4.5
    assert shift[7] > 0
    assert shift[7] == pytest.approx(0.02 / slope, rel=0.02)


def test_preamplifier_common_mode_step_shifts_one_threshold_each_way():
    data = ideal()
    data["preamp"]["cm_v"][8] = 1.3 + 0.004
    shift = nominal_thresholds(data) - model.NOMINAL_THRESHOLDS

    # pair 8 sees cm_8 - cm_9 and pair 9 sees cm_9 - cm_10, so their thresholds move apart
    assert shift[7] > 0 > shift[8]
    assert abs(shift[0]) < 1e-9 and abs(shift[14]) < 1e-9


def test_ladder_end_drop_moves_end_thresholds_most():
    data = ideal()
    taps = np.array(data["ladder"]["taps_v"])
    data["ladder"]["taps_v"] = list(1.2 + (taps - 1.2) * 0.98)
    shift = nominal_thresholds(data) - model.NOMINAL_THRESHOLDS
    assert shift[0] > 0 > shift[14]
    assert shift[14] == pytest.approx(-0.02 * 7 * model.LSB, rel=1e-3)


def reference_yield(threshold_sigma, samples=400000, seed=5):
    """P(every |DNL| <= 0.5) for independent Gaussian threshold errors, drawn apart from the model."""
    generator = np.random.default_rng(seed)
    errors = generator.normal(0, threshold_sigma, (samples, model.COMPARATORS))
    values = model.NOMINAL_THRESHOLDS + errors
    widths = np.diff(values, axis=1)
    average = (values[:, -1] - values[:, 0]) / 14
    return np.mean(np.all(np.abs(widths / average[:, None] - 1) <= 0.5, axis=1))


def test_doubling_every_offset_sigma_lowers_the_yield_as_the_gaussian_gives():
    # preamplifier offsets alone; each threshold averages two preamplifiers of slope 4 / cosh^2
    preamp_sigma = 0.010
    parameters = model.Parameters(ideal(preamp_sigma))
    one = model.dnl_yield(model.thresholds(model.Instances.drawn(parameters, 10000, seed=8)))
    two = model.dnl_yield(model.thresholds(model.Instances.drawn(parameters, 10000, seed=8, sigma_scale=2)))
    assert two < one

    # the threshold errors of neighbours share a preamplifier, so the reference draws them the same way
    generator = np.random.default_rng(9)
    expected = []
    for scale in (1, 2):
        offsets = generator.normal(0, scale * preamp_sigma, (200000, 16))
        values = model.NOMINAL_THRESHOLDS + (offsets[:, :-1] + offsets[:, 1:]) / 2
        widths = np.diff(values, axis=1)
        average = (values[:, -1] - values[:, 0]) / 14
        expected.append(np.mean(np.all(np.abs(widths / average[:, None] - 1) <= 0.5, axis=1)))
    assert one == pytest.approx(expected[0], abs=0.02)
    assert two == pytest.approx(expected[1], abs=0.02)
    assert expected[0] - expected[1] > 0.2


def test_independent_threshold_errors_match_the_gaussian_reference():
    sigma = 0.14 * model.LSB
    generator = np.random.default_rng(4)
    values = model.NOMINAL_THRESHOLDS + generator.normal(0, sigma, (20000, model.COMPARATORS))
    assert model.dnl_yield(values) == pytest.approx(reference_yield(sigma), abs=0.01)


def test_dnl_sign_follows_the_wide_code():
    values = model.NOMINAL_THRESHOLDS.copy()
    values[8:] += 0.25 * model.LSB
    differential = model.dnl(values[None, :])[0]
    assert differential[7] > 0.2
    assert np.all(differential[np.arange(14) != 7] < 0)


def test_encoder_counts_a_clean_thermometer_and_removes_a_bubble():
    words = np.array([[1] * level + [0] * (15 - level) for level in range(16)], bool)
    assert list(model.encode(words)) == list(range(16))
    bubble = np.array([[1] * 6 + [0] + [1] + [0] * 7], bool)
    assert model.encode(bubble)[0] == 7


def test_decision_time_grows_by_tau_per_neper():
    parameters = model.Parameters(ideal())
    slow, fast = model.decision_time(parameters, np.array([1e-3, np.e * 1e-3]))
    assert slow - fast == pytest.approx(3e-11)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.Parameters.load(tmp_path / "params.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


@pytest.mark.parametrize("block, key, value", [
    ("preamp", "gain", [4.0] * 15),
    ("interp", "gain", "4.5"),
    ("comparator", "tau_s", float("nan")),
    ("th", "gain", None),
    ("preamp", "offset_draws_v", [0.0] * 10),
])
def test_wrong_parameter_fails(block, key, value):
    data = copy.deepcopy(ideal())
    if value is None:
        del data[block][key]
    else:
        data[block][key] = value
    with pytest.raises(model.ParameterError):
        model.Parameters(data)
