import numpy as np

SIGNS = {"gain": 1, "rejection": 1, "imbalance": -1, "return_loss": -1}  # 1: the lowest is the worst


def power_dbm(peak_volts, ohms):
    """P = |V|^2 / (2 R), in dBm: 10 log10(P / 1 mW)."""
    return float(10 * np.log10(np.abs(peak_volts) ** 2 / (2 * ohms) / 1e-3))


def conversion_gain_db(out_diff_peak_2f, pin_dbm, load_ohms=100.0):
    """G = P_out - P_in, with P_out = |V_diff(2f)|^2 / (2 R_load) and P_in the available input power."""
    return power_dbm(out_diff_peak_2f, load_ohms) - pin_dbm


def imbalance_db(a, b):
    """|20 log10(|a| / |b|)|."""
    return float(np.abs(20 * np.log10(np.abs(a) / np.abs(b))))


def rejection_db(wanted, unwanted):
    """20 log10(|wanted| / |unwanted|)."""
    return float(20 * np.log10(np.abs(wanted) / np.abs(unwanted)))


def return_loss_db(v_diff, i_diff, z0=100.0):
    """20 log10 |(Z - z0) / (Z + z0)| with Z = v / i."""
    impedance = v_diff / i_diff
    return float(20 * np.log10(np.abs((impedance - z0) / (impedance + z0))))


def worst(values, key):
    """(name, value) of the worst entry of values; key is gain, rejection, imbalance or return_loss."""
    if key not in SIGNS:
        raise ValueError(f"unknown figure kind '{key}'")
    if any(np.isnan(value) for value in values.values()):
        raise ValueError(f"NaN among {sorted(values)}")

    # ties go to the first name in sort order
    name = min(values, key=lambda name: (SIGNS[key] * values[name], name))
    return name, values[name]
