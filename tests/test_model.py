import math
from dataclasses import replace

import numpy as np
import pytest

from rising_octave import model
from rising_octave.model import Coil, Device, Doubler, GateGain, Pair, Sweep, Tank

def lossless(inductance):
    return Coil(inductance, 24e9, q=1e12, metal_per_henry=0.0)


def flat_gate(gain):
    frequency = np.array([10e9, 14e9])
    table = np.full((2, 2), gain, dtype=complex)
    return GateGain(np.array([-1.0, 1.0]), frequency, table, table, 1.0, 1.0, 0 * table, 0 * table)


def peak(frequencies, values):
    index = int(np.argmax(values))
    # parabola through the three points about the largest
    y0, y1, y2 = values[index - 1: index + 2]
    step = frequencies[1] - frequencies[0]
    return frequencies[index] + step * (y0 - y2) / (2 * (y0 - 2 * y1 + y2))


# COIL

def test_coil_has_its_q_at_f0():
    coil = Coil(0.42e-9, 24.12e9)
    impedance = coil.impedance(24.12e9)
    admittance = 1 / impedance
    # the split of the loss takes the metal's parallel equivalent as X^2 / R, good to 1e-4 here
    assert -admittance.imag / admittance.real == pytest.approx(12.0, rel=1e-4)
    assert coil.metal_ohms == pytest.approx(0.42)


# TANK

def test_tank_without_negative_resistance_peaks_at_lc_resonance():
    inductance, capacitance, resistance = 0.5e-9, 160e-15, 100.0
    tank = Tank(coil=lossless(inductance), rds_p=resistance, rds_n=resistance,
                cp=capacitance, cn=capacitance, rn=np.inf)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance / 2))
    frequencies = np.linspace(0.9 * expected, 1.1 * expected, 2001)
    swing = [abs(np.subtract(*tank.outputs(f, 1e-3, 1e-3))) for f in frequencies]
    assert peak(frequencies, swing) == pytest.approx(expected, rel=1e-4)

    # each node: 100 ohm in parallel with its 50 ohm load, 1 mA in and out
    node = 1 / (1 / resistance + 1 / 50.0)
    assert max(swing) == pytest.approx(2 * 1e-3 * node, rel=1e-4)


def test_negative_resistance_boosts_by_rn_over_rn_minus_r0():
    inductance, capacitance = 0.5e-9, 160e-15
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance / 2))
    plain = Tank(coil=lossless(inductance), rds_p=100.0, rds_n=100.0, cp=capacitance, cn=capacitance, rn=np.inf)
    r0 = 2 * (1 / (1 / 100.0 + 1 / 50.0))
    boosted = replace(plain, rn=-2.5 * r0)
    gain = abs(np.subtract(*boosted.outputs(resonance, 1e-3, 1e-3))) / abs(
        np.subtract(*plain.outputs(resonance, 1e-3, 1e-3)))
    assert gain == pytest.approx(2.5 * r0 / (2.5 * r0 - r0), rel=1e-9)
    assert boosted.margin == pytest.approx(2.5, rel=1e-6)

    # with the outputs open R0 is RDS alone, 200 ohm, against abs(RN) = 2.5 x 66.7 ohm
    assert boosted.margin_unloaded == pytest.approx(2.5 * r0 / 200.0, rel=1e-6)


def differential_by_hand(tank, frequency, current):
    """V(dp) - V(dn) by Cramer's rule for current into dp and out of dn."""
    omega = 2 * math.pi * frequency
    load = tank.load_admittance(frequency)
    across = 1 / tank.rn + 1j * omega * tank.cpn + 1 / tank.coil.impedance(frequency)
    node_p = 1 / tank.rds_p + 1j * omega * tank.cp + load
    node_n = 1 / tank.rds_n + 1j * omega * tank.cn + load
    determinant = (node_p + across) * (node_n + across) - across**2
    return current * (node_p + node_n) / determinant


def test_negative_resistance_moves_the_peak_as_the_node_equations_say():
    base = Tank(coil=Coil(0.42e-9, 24.12e9), rds_p=110.0, rds_n=95.0, cp=120e-15, cn=150e-15,
                rn=np.inf, cpn=40e-15, c_block=1e-12)
    frequencies = np.linspace(18e9, 30e9, 6001)
    peaks = {}
    for rn in (np.inf, -400.0, -160.0):
        tank = replace(base, rn=rn)
        model_swing = np.array([abs(np.subtract(*tank.outputs(f, 1e-3, 1e-3)) / (tank.load_admittance(f) * 50))
                                for f in frequencies])
        hand = np.array([abs(differential_by_hand(tank, f, 1e-3)) for f in frequencies])
        np.testing.assert_allclose(model_swing, hand, rtol=1e-9)
        peaks[rn] = (peak(frequencies, hand), hand.max())
    assert peaks[-160.0][1] > peaks[-400.0][1] > peaks[np.inf][1]
    assert abs(peaks[-160.0][0] - peaks[np.inf][0]) > 20e6


# PAIRS

def test_class_b_pair_second_harmonic_is_half_k_a_squared():
    pair = Pair(bias=0.4, k=0.01, vt=0.4)
    assert abs(pair.harmonic(2, 0.6)) == pytest.approx(0.01 * 0.6**2 / 2, rel=1e-6)
    assert pair.current(0.6).mean() == pytest.approx(0.01 * 0.6**2 / 2, rel=1e-6)


def test_class_a_pair_second_harmonic_is_k_a_squared():
    pair = Pair(bias=1.0, k=0.01, vt=0.4)
    assert abs(pair.harmonic(2, 0.3)) == pytest.approx(0.01 * 0.3**2, rel=1e-9)


def test_equal_pairs_and_inputs_leak_nothing():
    for bias in (0.3, 0.4, 0.9):
        pair = Pair(bias=bias, k=0.015, vt=0.42)
        assert abs(pair.harmonic(1, 0.65)) < 1e-15


def test_threshold_mismatch_leaks_with_its_sign():
    k, overdrive, amplitude, delta = 0.01, 0.6, 0.2, 0.005
    first = Pair(bias=0.4 + overdrive, k=k, vt=0.4, vt_mismatch=(delta, 0.0)).harmonic(1, amplitude)
    second = Pair(bias=0.4 + overdrive, k=k, vt=0.4, vt_mismatch=(0.0, delta)).harmonic(1, amplitude)
    # class A: device 1 gives 2 k (Vov - d) a, device 2 takes away 2 k Vov a
    assert first == pytest.approx(-2 * k * amplitude * delta, rel=1e-6)
    assert second == pytest.approx(2 * k * amplitude * delta, rel=1e-6)


def test_input_imbalance_cancels_threshold_mismatch_only_with_the_right_sign():
    k, overdrive, amplitude, delta = 0.01, 0.6, 0.2, 0.005
    pair = Pair(bias=0.4 + overdrive, k=k, vt=0.4, vt_mismatch=(0.0, delta))
    right = overdrive / (overdrive - delta) - 1
    assert abs(pair.harmonic(1, amplitude, imbalance=right)) < 1e-12
    assert abs(pair.harmonic(1, amplitude, imbalance=-right)) == pytest.approx(4 * k * amplitude * delta, rel=1e-2)


# DOUBLER

def small_doubler(k_n=0.015, k_p=0.012):
    tank = Tank(coil=Coil(0.42e-9, 24.12e9), rds_p=97.0, rds_n=107.0, cp=119e-15, cn=147e-15,
                rn=-156.0, cpn=45e-15, c_block=1e-12)
    return Doubler(nmos=Pair(0.42, k_n, 0.42), pmos=Pair(0.45, k_p, 0.37), tank=tank,
                   gate=flat_gate(1.46 - 0.2j), large_signal=False)


def test_factor_of_two_in_kn_and_kp_is_six_db():
    assert (small_doubler(0.03, 0.024).conversion_gain_db(0.0)
            - small_doubler().conversion_gain_db(0.0)) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_factor_of_two_in_kn_alone_is_caught():
    change = small_doubler(k_n=0.03).conversion_gain_db(0.0) - small_doubler().conversion_gain_db(0.0)
    assert 2.0 < change < 4.5


def test_square_law_gain_rises_one_db_per_db_of_drive_when_small():
    doubler = replace(small_doubler(), nmos=Pair(0.9, 0.015, 0.42), pmos=Pair(0.9, 0.012, 0.37))
    assert doubler.conversion_gain_db(-20.0) - doubler.conversion_gain_db(-30.0) == pytest.approx(10.0, abs=1e-6)


def test_balanced_doubler_rejection_is_unbounded_and_mismatch_bounds_it():
    doubler = small_doubler()
    with np.errstate(divide="ignore"):
        assert doubler.rejection_db() > 200
    nmos, pmos = Device("nmos", 22e-6, 0.13e-6, 10), Device("pmos", 44e-6, 0.13e-6, 20)
    samples = model.rejection_samples(doubler, nmos, pmos, count=50, seed=3)
    assert 20 < samples.min() < samples.max() < 120
    assert np.array_equal(samples, model.rejection_samples(doubler, nmos, pmos, count=50, seed=3))


def test_source_amplitude_of_zero_dbm():
    assert model.source_amplitude(0.0) == pytest.approx(math.sqrt(0.2), rel=1e-12)


def test_mismatch_sigmas_follow_the_area():
    sigma_vt, sigma_k = Device("nmos", 22e-6, 0.13e-6, 10).sigmas()
    assert sigma_vt == pytest.approx(0.0039 / math.sqrt(22 * 0.13), rel=1e-9)
    assert 0.004 < sigma_k < 0.008


# DRIVEN PARAMETERS

def test_time_average_and_describing_function_of_a_quadratic_admittance():
    voltage = np.linspace(-1, 1, 2001)
    admittance = np.zeros((len(voltage), 2, 2), dtype=complex)
    admittance[:, 0, 0] = 0.01 + 0.004 * voltage + 0.02 * voltage**2
    sweep = Sweep(voltage, admittance)
    assert sweep.average(0.0, 0.5)[0, 0].real == pytest.approx(0.01 + 0.02 * 0.25 / 2, rel=1e-4)
    assert sweep.describing(0.5)[0, 0].real == pytest.approx(0.01 + 0.02 * 0.25 / 4, rel=1e-4)


def test_sweep_refuses_a_swing_beyond_its_range():
    sweep = Sweep(np.linspace(-0.5, 0.5, 11), np.zeros((11, 2, 2), dtype=complex))
    with pytest.raises(ValueError, match="outside"):
        sweep.describing(0.8)


def test_square_law_fit_recovers_k_and_vt():
    # 0.1 V steps, as the bench sweeps; the fit's interpolation between them costs about 0.05 %
    gate = np.linspace(-1.0, 2.0, 31)
    current = 2 * model.square_law(0.015, 0.42, gate)
    k, vt = model.fit_square_law(gate, current, 0.0, 1.2, (0.0, 1.0))
    assert (k, vt) == (pytest.approx(0.015, rel=1e-3), pytest.approx(0.42, abs=1e-3))

    # PMOS: vsg = supply - gate
    current = 2 * model.square_law(0.012, 0.37, 1.2 - gate)
    k, vt = model.fit_square_law(gate, current, 0.0, 1.2, (1.2, -1.0))
    assert (k, vt) == (pytest.approx(0.012, rel=1e-3), pytest.approx(0.37, abs=1e-3))


def test_square_law_fit_needs_points_and_current():
    gate = np.linspace(-1.0, 2.0, 31)
    with pytest.raises(ValueError, match="swept points"):
        model.fit_square_law(gate, np.ones(31), 0.40, 0.45, (0.0, 1.0))
    with pytest.raises(ValueError, match="no current"):
        model.fit_square_law(gate, np.zeros(31), 0.0, 1.0, (0.0, 1.0))


def test_gate_gain_refuses_a_frequency_outside_its_table():
    with pytest.raises(ValueError, match="outside"):
        flat_gate(1.0).small_signal(20e9)


def test_square_law_fit_moves_smoothly_with_its_window():
    # a velocity-saturated device, which no square law fits exactly
    gate = np.linspace(-1.0, 2.0, 31)
    overdrive = np.maximum(gate - 0.42, 0.0)
    current = 2 * 0.015 * overdrive**2 / (1 + 2.0 * overdrive)
    fits = [model.fit_square_law(gate, current, 0.42 - width, 0.42 + width, (0.0, 1.0))[0]
            for width in np.arange(0.60, 0.70, 0.005)]
    # no step where a swept point enters the window: every change is near the typical one
    changes = np.abs(np.diff(fits))
    assert changes.max() < 1.5 * np.median(changes)
