import numpy as np
import pytest

from rising_octave.harmonics import harmonics

TONE = 12.06e9
PERIOD = 1 / TONE

# a0 and a1..a3 as complex peak amplitudes, phase referred to t = 0
KNOWN = np.array([0.3, 1.0 * np.exp(1j * np.radians(30)), 0.25 * np.exp(-1j * np.radians(100)),
                  0.05 * np.exp(1j * np.radians(170))])


def uneven_time(periods, seed=1):
    steps = PERIOD / 100 * np.random.default_rng(seed).uniform(0.3, 1.7, 100 * periods)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


def sum_of_cosines(time, phasors):
    return phasors[0].real + sum(abs(phasors[k]) * np.cos(2 * np.pi * k * TONE * time + np.angle(phasors[k]))
                                 for k in range(1, len(phasors)))


def test_known_harmonics_on_uneven_grid():
    time = uneven_time(24)
    result = harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16)

    assert len(result) == 6
    np.testing.assert_allclose(result[:4], KNOWN, rtol=1e-3, atol=1e-6)
    np.testing.assert_allclose(abs(result[4:]), 0, atol=1e-5)


def test_phase_is_absolute_time():
    time = uneven_time(30)
    signal = sum_of_cosines(time, KNOWN)

    early = harmonics(time, signal, TONE, 16, stop=17.3 * PERIOD)
    late = harmonics(time, signal, TONE, 16, stop=time[-1])

    np.testing.assert_allclose(early[:4], KNOWN, rtol=1e-3, atol=1e-6)
    np.testing.assert_allclose(late[:4], KNOWN, rtol=1e-3, atol=1e-6)


def test_window_ends_at_stop():
    time = uneven_time(40)
    other = np.array([0.0, 0.5j, 0.1])
    signal = np.where(time < 20 * PERIOD, sum_of_cosines(time, other), sum_of_cosines(time, KNOWN))

    np.testing.assert_allclose(harmonics(time, signal, TONE, 16, stop=18 * PERIOD, count=3)[:3],
                               other, rtol=1e-3, atol=1e-6)
    np.testing.assert_allclose(harmonics(time, signal, TONE, 16, count=3), KNOWN, rtol=1e-3, atol=1e-6)


def test_repeated_time_point_is_dropped():
    time = uneven_time(20)
    time = np.insert(time, 500, time[500])
    result = harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16, count=3)

    np.testing.assert_allclose(result, KNOWN, rtol=1e-3, atol=1e-6)


def test_reversed_time_fails():
    time = uneven_time(20)
    signal = sum_of_cosines(time, KNOWN)

    with pytest.raises(ValueError, match="decreases"):
        harmonics(time[::-1], signal[::-1], TONE, 16)


def test_decreasing_time_point_fails():
    time = uneven_time(20)
    time[300] = time[298]

    with pytest.raises(ValueError, match="decreases"):
        harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16)


def test_window_before_first_point_fails():
    time = uneven_time(20)

    with pytest.raises(ValueError, match="before the first time point"):
        harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16, stop=15.5 * PERIOD)


def test_window_after_last_point_fails():
    time = uneven_time(20)

    with pytest.raises(ValueError, match="after the last time point"):
        harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16, stop=21 * PERIOD)


def test_length_mismatch_fails():
    time = uneven_time(20)

    with pytest.raises(ValueError, match="points"):
        harmonics(time, sum_of_cosines(time, KNOWN)[:-1], TONE, 16)


def test_nan_fails():
    time = uneven_time(20)
    signal = sum_of_cosines(time, KNOWN)
    signal[-10] = np.nan

    with pytest.raises(ValueError, match="NaN"):
        harmonics(time, signal, TONE, 16)


def test_coarse_step_fails():
    # the limit for five harmonics is one twentieth of a period
    time = np.arange(0, 20 * PERIOD, PERIOD / 19)

    with pytest.raises(ValueError, match="too coarse for 5 harmonics"):
        harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16, count=5)
    assert len(harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16, count=4)) == 5


def test_coarse_step_inside_window_only_counts():
    time = np.concatenate(([0.0], uneven_time(20) + 2 * PERIOD))

    assert len(harmonics(time, sum_of_cosines(time, KNOWN), TONE, 16)) == 6
