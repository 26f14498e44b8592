import math

import numpy as np
import pytest

from adcbench import noise_model as model


def test_one_pole_reaches_both_limits():
    tau = 1e-9
    # response time far longer than tau/2: the stationary one-pole bandwidth
    assert model.noise_bandwidth(200 * tau, tau) == pytest.approx(1 / (4 * tau), rel=1e-3)
    # response time far shorter: an ideal integrator
    t_i = 1e-9
    assert model.noise_bandwidth(t_i, 1000 * t_i) == pytest.approx(1 / (2 * t_i), rel=1e-3)


def test_bandwidth_follows_the_coth_law_between_limits():
    tau = 2e-9
    for t_i in (0.5e-9, 2e-9, 6e-9):
        expected = 1 / (4 * tau) / math.tanh(t_i / (2 * tau))
        assert model.noise_bandwidth(t_i, tau) == pytest.approx(expected, rel=1e-3)


def test_frequency_response_integrates_to_the_same_bandwidth():
    t_i, tau = 1e-9, 3e-9
    frequency = np.linspace(0, 2e11, 2_000_001)
    area = np.trapezoid(model.response(frequency, t_i, tau), frequency)
    assert area == pytest.approx(model.noise_bandwidth(t_i, tau), rel=5e-3)
    assert model.response(0.0, t_i, tau) == pytest.approx(1.0)


def test_swapped_times_give_a_different_bandwidth():
    assert model.noise_bandwidth(1e-9, 4e-9) != pytest.approx(model.noise_bandwidth(4e-9, 1e-9), rel=0.1)


def test_kt_over_c_of_400_femtofarad_at_125_c():
    assert math.sqrt(model.kt_over_c(125, 400e-15)) == pytest.approx(117.2e-6, rel=2e-3)


def test_charging_current_walk_and_third():
    current = 5e-6
    density = 2 * model.ELECTRON * current
    load = 0.72e-12
    walk = model.ELECTRON * current * 3e-9 / load ** 2
    assert model.charging_current(density, 3e-9, 0.0, load) == pytest.approx(walk / 3)
    assert model.charging_current(density, 0.0 + 1e-30, 3e-9, load) == pytest.approx(walk, rel=1e-6)


def test_split_flicker_and_slow_part():
    frequency = np.logspace(0, 9, 901)
    white = 1e-16
    density = white * (1 + 1e5 / frequency)
    level, excess = model.split_flicker(frequency, density, (1e8, 1e9))
    assert level == pytest.approx(white, rel=2e-3)
    slow = model.integrate(frequency, excess, low=1, high=1e6)
    assert slow == pytest.approx(white * 1e5 * math.log(1e6), rel=2e-2)


def test_total_weights_white_and_slow_terms():
    assert model.total(1.0, [3.0], [0.0]) == pytest.approx(math.sqrt(5.0))
    assert model.total(0.0, [0.0], [1.0]) == pytest.approx(2.0)


def test_output_sampling_is_kt_over_c_for_a_large_other_side():
    assert model.output_sampling(27, 400e-15, 1.0) == pytest.approx(model.kt_over_c(27, 400e-15), rel=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        model.noise_bandwidth(0.0, 1e-9)
    with pytest.raises(ValueError):
        model.integrate([1, 2, 3], [1, float("nan"), 1])
    with pytest.raises(ValueError):
        model.integrate([3, 2, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        model.split_flicker([1, 2], [1, 1], (10, 20))


def test_held_noise_of_an_rc_is_kt_over_c_over_the_gain_squared():
    # a 10 kOhm resistor's noise across 100 fF: the integral over all frequencies is kT/C
    resistance, capacitance, temperature = 10e3, 100e-15, 27
    frequency = np.logspace(0, 14, 14001)
    pole = 2 * math.pi * frequency * resistance * capacitance
    density = 4 * model.BOLTZMANN * (temperature + model.KELVIN) * resistance / (1 + pole ** 2)
    kt_c = model.kt_over_c(temperature, capacitance)
    assert kt_c == pytest.approx(4.141e-8, rel=2e-3)
    assert model.zeroing_held(frequency, density, 1.0, 1.0) == pytest.approx(kt_c, rel=1e-2)
    assert model.zeroing_held(frequency, density, 8.0, 1.0) == pytest.approx(kt_c / 64, rel=1e-2)
    # the band below low cancels: above the pole, about kT/C * 2/pi * (pi/2 - atan(f/fp))
    corner = 1 / (2 * math.pi * resistance * capacitance)
    above = kt_c * (1 - 2 / math.pi * math.atan(1.0))
    assert model.zeroing_held(frequency, density, 1.0, corner) == pytest.approx(above, rel=1e-2)


def test_held_noise_bad_inputs_fail():
    frequency = np.logspace(0, 9, 10)
    with pytest.raises(ValueError):
        model.zeroing_held(frequency, np.ones(10), 0.0, 1.0)
    with pytest.raises(ValueError):
        model.zeroing_held(frequency, np.ones(9), 4.0, 1.0)
    with pytest.raises(ValueError):
        model.zeroing_held(frequency, np.ones(10), 4.0, 2e9)
