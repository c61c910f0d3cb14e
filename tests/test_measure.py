import math

import pytest

from column_readout import measure


def exponential(tau, final, start=1e-9, initial=0.0, stop=200e-9, points=4001):
    times = [stop * index / (points - 1) for index in range(points)]
    values = [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau) for t in times]
    return times, values


def test_settling_of_a_first_order_step():
    tau = 10e-9
    times, values = exponential(tau, 5e-6)
    found = measure.settling_time(times, values, 1e-9, 199e-9)
    assert found == pytest.approx(tau * math.log(200), rel=0.02)


def test_settling_doubles_with_the_time_constant():
    fast = measure.settling_time(*exponential(5e-9, 5e-6), 1e-9, 199e-9)
    slow = measure.settling_time(*exponential(10e-9, 5e-6), 1e-9, 199e-9)
    assert slow / fast == pytest.approx(2, rel=0.03)


def test_settling_of_a_falling_step():
    times, values = exponential(10e-9, 0.0, initial=5e-6)
    found = measure.settling_time(times, values, 1e-9, 199e-9, scale=5e-6)
    assert found == pytest.approx(10e-9 * math.log(200), rel=0.02)


def test_settling_sees_a_late_glitch():
    times, values = exponential(2e-9, 5e-6)
    values = [value + (1e-6 if 120e-9 <= t <= 121e-9 else 0) for t, value in zip(times, values)]
    assert measure.settling_time(times, values, 1e-9, 199e-9) == pytest.approx(120e-9, abs=1e-9)


def test_settling_to_zero_needs_a_scale():
    times = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [5e-6, 5e-6, 0.0, 0.0, 0.0]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 0.5e-9, 4e-9)
    assert measure.settling_time(times, values, 0.5e-9, 4e-9, scale=5e-6) == pytest.approx(1.5e-9, abs=0.01e-9)


def test_settling_band_is_a_share_of_the_final_value_not_of_the_step():
    # from 4 uA to 5 uA with tau = 10 ns: the band is 25 nA, so the 1 uA step needs tau * ln(40),
    # where a band on the step would need tau * ln(200)
    times, values = exponential(10e-9, 5e-6, initial=4e-6)
    found = measure.settling_time(times, values, 1e-9, 199e-9)
    assert found == pytest.approx(10e-9 * math.log(40), rel=0.03)


def test_settling_ignores_a_spike_at_the_start():
    # a kick at the select edge that passes through the final value must not shrink the band
    times, values = exponential(10e-9, 400e-9, initial=0.0)
    values = [value + (450e-9 if t <= 1.2e-9 else 0) for t, value in zip(times, values)]
    found = measure.settling_time(times, values, 1e-9, 199e-9)
    assert found == pytest.approx(10e-9 * math.log(200), rel=0.03)


def test_window_outside_the_waveform_fails():
    times, values = exponential(10e-9, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 1e-9, 300e-9)


def test_crossings_tell_edges_apart():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5, rising=True) == [0.5, 2.5]
    assert measure.crossings(times, values, 0.5, rising=False) == [1.5, 3.5]


def test_sampled_takes_the_value_at_each_rising_strobe():
    times = [0, 1, 2, 3, 4, 5]
    strobe = [0, 1, 1, 0, 1, 1]
    values = [10, 20, 30, 40, 50, 60]
    assert measure.sampled(times, values, strobe, 0.5) == pytest.approx([15, 45])


@pytest.mark.parametrize("values", [[-120e-9, 80e-9], [80e-9, -120e-9]])
def test_worst_magnitude_keeps_its_sign_in_either_order(values):
    assert measure.worst_magnitude(values) == -120e-9


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])


def test_excursion_is_zero_inside_the_range():
    assert measure.excursion([0.0, 2e-6, 5e-6, 1e-6], 0.0, 5e-6) == 0.0


def test_excursion_above_is_measured_from_the_top_of_the_range():
    assert measure.excursion([1e-6, 6.5e-6, 5e-6], 0.0, 5e-6) == pytest.approx(1.5e-6)


def test_excursion_below_zero_is_positive():
    assert measure.excursion([1e-6, -0.4e-6, 5e-6], 0.0, 5e-6) == pytest.approx(0.4e-6)


@pytest.mark.parametrize("spike, dip", [(3e-6, 0.7e-6), (0.7e-6, 3e-6)])
@pytest.mark.parametrize("spike_first", [True, False])
def test_excursion_takes_the_larger_of_a_spike_and_a_dip(spike, dip, spike_first):
    high = 4.4e-6
    pieces = [[high + spike], [-dip]]
    if not spike_first:
        pieces.reverse()
    values = [2e-6] + pieces[0] + [2e-6] + pieces[1] + [high]
    assert measure.excursion(values, 0.0, high) == pytest.approx(max(spike, dip))


@pytest.mark.parametrize("values, low, high", [
    ([], 0.0, 5e-6),
    ([1e-6, math.nan, 2e-6], 0.0, 5e-6),
    ([1e-6, 2e-6], 5e-6, 0.0),
    ([1e-6, 2e-6], 0.0, 0.0),
])
def test_excursion_of_bad_input_fails(values, low, high):
    with pytest.raises(measure.MeasureError):
        measure.excursion(values, low, high)
