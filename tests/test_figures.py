import math

import pytest

from rising_octave.figures import (conversion_gain_db, imbalance_db, power_dbm, rejection_db,
                                   return_loss_db, worst)


def test_power_of_one_volt_peak_into_fifty_ohms():
    # 1 V peak into 50 ohm: 1 / (2 * 50) = 10 mW = 10 dBm
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert power_dbm(-1j, 50.0) == pytest.approx(10.0, abs=1e-12)


def test_conversion_gain_known_answer():
    # 0.2 V peak differential at 2f into 100 ohm: 0.04 / 200 = 0.2 mW = -6.9897 dBm;
    # with -3 dBm available at the input the gain is -3.9897 dB
    assert conversion_gain_db(0.2, -3.0) == pytest.approx(-3.9897, abs=1e-4)
    assert conversion_gain_db(0.2j, -3.0, load_ohms=100.0) == pytest.approx(-3.9897, abs=1e-4)


def test_conversion_gain_ignores_output_sign():
    assert conversion_gain_db(-0.35 + 0.1j, 0.0) == conversion_gain_db(0.35 - 0.1j, 0.0)


def test_imbalance_is_symmetric():
    # 20 log10(2) = 6.0206 dB
    assert imbalance_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert imbalance_db(1.0, -2.0j) == pytest.approx(6.0206, abs=1e-4)


def test_rejection_sign_follows_arguments():
    assert rejection_db(1.0, 0.1j) == pytest.approx(20.0, abs=1e-12)
    assert rejection_db(0.1j, 1.0) == pytest.approx(-20.0, abs=1e-12)


@pytest.mark.parametrize("impedance, expected", [
    (300.0, 20 * math.log10(0.5)),       # (300 - 100) / (300 + 100) = 0.5: -6.0206 dB
    (50.0, 20 * math.log10(1 / 3)),      # (50 - 100) / (50 + 100) = -1/3: -9.5424 dB
    (100j, 0.0),                         # lossless reactance reflects everything
])
def test_return_loss_known_answers(impedance, expected):
    current = 0.01 - 0.002j
    assert return_loss_db(impedance * current, current) == pytest.approx(expected, abs=1e-9)


def test_return_loss_other_reference():
    # Z = 150 against 50: (100 / 200) = 0.5
    assert return_loss_db(1.5, 0.01, z0=50.0) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("values", [
    {"cg_db_1": -7.0, "cg_db_2": -5.0, "cg_db_3": -4.0},
    {"cg_db_1": -4.0, "cg_db_2": -5.0, "cg_db_3": -7.0},
    {"cg_db_3": -4.0, "cg_db_2": -5.0, "cg_db_1": -7.0},
])
def test_worst_gain_is_lowest_in_any_order(values):
    name, value = worst(values, "gain")
    assert value == -7.0
    assert values[name] == -7.0


@pytest.mark.parametrize("values", [{"outp": 12.0, "outn": 15.5}, {"outn": 15.5, "outp": 12.0}])
def test_worst_rejection_is_lowest_port(values):
    assert worst(values, "rejection") == ("outp", 12.0)


@pytest.mark.parametrize("values", [{"outp": 15.5, "outn": 12.0}, {"outn": 12.0, "outp": 15.5}])
def test_worst_rejection_follows_port(values):
    assert worst(values, "rejection") == ("outn", 12.0)


@pytest.mark.parametrize("values", [{1: 0.2, 2: 1.4, 3: 0.7}, {3: 0.7, 2: 1.4, 1: 0.2}])
def test_worst_imbalance_is_highest(values):
    assert worst(values, "imbalance") == (2, 1.4)


@pytest.mark.parametrize("values", [{1: -12.0, 2: -15.0, 3: -9.5}, {3: -9.5, 1: -12.0, 2: -15.0}])
def test_worst_return_loss_is_highest(values):
    assert worst(values, "return_loss") == (3, -9.5)


def test_worst_tie_does_not_depend_on_order():
    assert worst({"b": 1.0, "a": 1.0}, "gain") == worst({"a": 1.0, "b": 1.0}, "gain") == ("a", 1.0)


def test_worst_refuses_nan_and_unknown_kind():
    with pytest.raises(ValueError, match="NaN"):
        worst({"a": 1.0, "b": float("nan")}, "gain")
    with pytest.raises(ValueError, match="unknown"):
        worst({"a": 1.0}, "noise")
