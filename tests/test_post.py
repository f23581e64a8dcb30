import os
import re
import subprocess
import sys
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

from rising_octave import post, rawfile
from rising_octave.rawfile import Plot

ROOT = Path(__file__).resolve().parents[1]
CENTRE = 12.06e9
TONES = [11.5e9, 12.06e9, 12.6e9]


def write_record(path, tone, phasors, pin=None, fin=True, band=None):
    """Transient of cosines on an uneven grid; phasors maps a vector to its a0, a1, a2 ..."""
    period = 1 / tone
    steps = period / 80 * np.random.default_rng(7).uniform(0.5, 1.5, 80 * 20)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 20 * period]

    vectors = {"time": time}
    for name, amplitudes in phasors.items():
        vectors[name] = amplitudes[0].real + sum(abs(a) * np.cos(2 * np.pi * k * tone * time + np.angle(a))
                                                 for k, a in enumerate(amplitudes) if k > 0)
    if fin:
        vectors["v(fmark)"] = np.full(len(time), tone)
    if pin is not None:
        vectors["v(pmark)"] = np.full(len(time), pin)
    if band is not None:
        vectors["v(bmark)"] = np.full(len(time), band)
    rawfile.write(path, [Plot("synthetic bench", "Transient Analysis", "real", vectors)])


def run(bench, folder, capsys):
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}):
        status = post.main([bench])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, captured


def outputs(outp_2f, outn_2f, swap):
    """v(outp) and v(outn) with a 2f tone of the given peaks, in antiphase between ports."""
    phase = np.exp(1j * np.radians(40))
    ports = {"v(outp)": [0.6, 0.3, outp_2f * phase], "v(outn)": [0.6, -0.3, -outn_2f * phase]}
    if swap:
        ports = {"v(outp)": ports["v(outn)"], "v(outn)": ports["v(outp)"]}
    return ports


# function

WINDOW = 16 / CENTRE
RAMP_END = 5e-9
RECORD_END = RAMP_END + 374 / CENTRE


def write_function(path, envelope, stop=RECORD_END, supply=True, supply_final=1.2, swap=False,
                   ramp_end=RAMP_END, marker="v(vsup)"):
    """Ramp of marker to ramp_end and a 2f tone of differential peak envelope(t) from then on."""
    period = 1 / CENTRE
    steps = period / 80 * np.random.default_rng(11).uniform(0.5, 1.5, int(stop / period * 80) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    # the simulator puts a time point on each corner of the ramp
    time = np.union1d(np.append(time[time < stop], stop), [ramp_end])

    peak = np.where(time >= ramp_end, envelope(np.maximum(time - ramp_end, 0)), 0.0)
    tone = np.cos(2 * np.pi * 2 * CENTRE * time + np.radians(40))
    fundamental = 0.3 * np.cos(2 * np.pi * CENTRE * time)
    ports = {"v(outp)": 0.6 + fundamental + 0.6 * peak * tone, "v(outn)": 0.6 + fundamental - 0.4 * peak * tone}
    if swap:
        ports = {"v(outp)": ports["v(outn)"], "v(outn)": ports["v(outp)"]}
    vectors = {"time": time, **ports}
    if supply:
        vectors[marker] = supply_final * np.minimum(time / ramp_end, 1)
    rawfile.write(path, [Plot("synthetic bench", "Transient Analysis", "real", vectors)])


def exponential_settling(tau):
    """Time after the ramp at which the mean of 1 - exp(-t/tau) over the window ending at t
    first comes within 0.5 dB of its value in the last window."""
    # window mean 1 - k exp(-t/tau)
    k = tau / WINDOW * np.expm1(WINDOW / tau)
    final = 1 - k * np.exp(-(RECORD_END - RAMP_END) / tau)
    return tau * np.log(k / (1 - 10 ** (-0.5 / 20) * final))


@pytest.mark.parametrize("swap", [False, True])
def test_function_conversion_gain(tmp_path, capsys, swap):
    # 0.25 V peak differential at 2f into 100 ohm:
    # 0.0625 / 200 = 0.3125 mW = -5.0515 dBm, with 0 dBm in: -5.0515 dB
    write_function(tmp_path / "function.raw", lambda t: np.full_like(t, 0.25), swap=swap)

    status, figures, _ = run("function", tmp_path, capsys)

    # a tone that is there from the end of the ramp settles within the first window,
    # which ends 16 periods after the ramp
    assert status == 0
    assert figures == pytest.approx({"cg_db": -5.0515, "settle_ns": 1.3267}, abs=1e-4)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_function_settling_time(tmp_path, capsys, tau):
    # 6.47 ns for 2 ns, 12.18 ns for 4 ns, counted from the end of the ramp at 5 ns;
    # the windows step by one input period, 0.083 ns
    write_function(tmp_path / "function.raw", lambda t: 0.25 * -np.expm1(-t / tau))
    expected = exponential_settling(tau) * 1e9

    status, figures, _ = run("function", tmp_path, capsys)

    assert status == 0
    assert figures["cg_db"] == pytest.approx(-5.0515, abs=0.01)
    assert expected - 0.01 <= figures["settle_ns"] <= expected + 1e9 / CENTRE + 0.01


def test_function_settling_time_known_values():
    assert exponential_settling(2e-9) * 1e9 == pytest.approx(6.467, abs=1e-3)
    assert exponential_settling(4e-9) * 1e9 == pytest.approx(12.18, abs=1e-2)


def test_function_never_settled_fails(tmp_path, capsys):
    write_function(tmp_path / "function.raw", lambda t: 0.25 * t / (RECORD_END - RAMP_END))

    assert_failed(*run("function", tmp_path, capsys), "has not stayed within 0.5 dB")


def test_function_drift_fails(tmp_path, capsys):
    # 0.02 dB a nanosecond stays within 0.5 dB for 25 ns but moves 0.2 dB in the last 10 ns
    write_function(tmp_path / "function.raw", lambda t: 0.25 * 10 ** (0.02 * t * 1e9 / 20))

    assert_failed(*run("function", tmp_path, capsys), r"still drifts by 0\.(19|20)\d* dB")


def test_function_slow_settling_fails(tmp_path, capsys):
    # settles 22.5 ns after the ramp, only 8.5 ns before the record ends
    write_function(tmp_path / "function.raw", lambda t: 0.25 * -np.expm1(-t / 9e-9))

    assert_failed(*run("function", tmp_path, capsys), "has not stayed within 0.5 dB")


def test_function_short_record_fails(tmp_path, capsys):
    write_function(tmp_path / "function.raw", lambda t: np.full_like(t, 0.25), stop=RAMP_END + 1e-9)

    assert_failed(*run("function", tmp_path, capsys), "shorter than one window")


def test_function_without_supply_fails(tmp_path, capsys):
    write_function(tmp_path / "function.raw", lambda t: np.full_like(t, 0.25), supply=False)

    assert_failed(*run("function", tmp_path, capsys), r"'v\(vsup\)'")


def test_function_dead_supply_fails(tmp_path, capsys):
    write_function(tmp_path / "function.raw", lambda t: np.full_like(t, 0.25), supply_final=0.0)

    assert_failed(*run("function", tmp_path, capsys), "never ramped up")


# cg

# supply and tank: 4 mA mean and 5 mA at t = 0 from the supply, 3 mA in the tank at both,
# so 2 ((4 - 3) - (5 - 3)) = -2 mA of pair balance; 1.2 V x 4 mA = 4.8 mW
SUPPLY = {"v(vsup)": [1.2, 0], "i(vsup)": [-4e-3, -1e-3], "i(l.xdut.xl3.l1)": [3e-3, 0.5e-3j],
          "v(xdut.dp)": [0.62, 0.1], "v(xdut.dn)": [0.60, -0.1]}
SUPPLY_FIGURES = {"pdc_mw": 4.8, "in_minus_ip_ma": -2.0, "dp_minus_dn_mv": 20.0}

# core nets, fundamental in phase with dp (0.62 + 0.1 cos) and against dn (0.60 - 0.1 cos)
CORE_NETS = {"v(vdd)": [1.2, 0], "v(xdut.xmacro.xcore.tail)": [0.3, 0],
             "v(xdut.xmacro.xcore.g1)": [0.40, 0.5], "v(xdut.xmacro.xcore.g2)": [0.40, -0.5],
             "v(xdut.xmacro.xcore.g3)": [0.70, 0.5], "v(xdut.xmacro.xcore.g4)": [0.70, -0.5],
             "v(xdut.xmacro.xcore.g5)": [0.55, 0.2], "v(xdut.xmacro.xcore.g6)": [0.55, -0.2]}

# M1: g1 = 0.40 + 0.5 cos to vss, and g1 - dn = -0.20 + 0.6 cos
# M3: g3 - vdd = -0.50 + 0.5 cos, and g3 - dp = 0.08 + 0.4 cos
# M5: g5 - tail = 0.25 + 0.2 cos, and g5 - dp = -0.07 + 0.1 cos
# M7: dn - vdd = -0.60 - 0.1 cos, and dn - dp = -0.02 - 0.2 cos
# drain to source: dn 0.70 (M1, M2), dp - vdd 0.68 (M3, M4, M7), dp - tail 0.42,
# dn - tail 0.40, dn - vdd 0.70 (M8)
DEVICE_FIGURES = {"vgs_peak_v": 1.00, "vgd_peak_v": 0.80, "vds_peak_v": 0.70,
                  "vgs_peak_m1_v": 0.90, "vgd_peak_m1_v": 0.80, "vgs_peak_m2_v": 0.90, "vgd_peak_m2_v": 0.60,
                  "vgs_peak_m3_v": 1.00, "vgd_peak_m3_v": 0.48, "vgs_peak_m4_v": 1.00, "vgd_peak_m4_v": 0.68,
                  "vgs_peak_m5_v": 0.45, "vgd_peak_m5_v": 0.17, "vgs_peak_m6_v": 0.45, "vgd_peak_m6_v": 0.15,
                  "vgs_peak_m7_v": 0.70, "vgd_peak_m7_v": 0.22, "vgs_peak_m8_v": 0.68, "vgd_peak_m8_v": 0.22,
                  "vds_peak_m1_v": 0.70, "vds_peak_m2_v": 0.70, "vds_peak_m3_v": 0.68, "vds_peak_m4_v": 0.68,
                  "vds_peak_m5_v": 0.42, "vds_peak_m6_v": 0.40, "vds_peak_m7_v": 0.68, "vds_peak_m8_v": 0.70}


def write_cg(folder, worst_last=True, swap=False, band=1, core_nets=CORE_NETS):
    # per tone: outp and outn 2f peaks, available input power
    cases = [(0.30, 0.20, -2.0), (0.25, 0.25, 0.0), (0.10, 0.10, 0.0)]
    tones = TONES if worst_last else TONES[::-1]
    cases = cases if worst_last else cases[::-1]
    for number, (tone, (outp, outn, pin)) in enumerate(zip(tones, cases), 1):
        if band == 0 and number != 2:
            continue
        gate = 0.4 if tone == CENTRE else 0.3
        phasors = {**outputs(outp, outn, swap), **SUPPLY, **core_nets,
                   "v(xdut.xp)": [0.9, gate * 1j], "v(xdut.xn)": [0.9, -gate * 1j]}
        write_record(folder / f"cg_{number}.raw", tone, phasors, pin, band=band)


@pytest.mark.parametrize("worst_last", [True, False])
@pytest.mark.parametrize("swap", [False, True])
def test_cg_figures(tmp_path, capsys, worst_last, swap):
    # 0.5 V peak into 100 ohm is 1.25 mW = 0.9691 dBm; 0.2 V peak is 0.2 mW = -6.9897 dBm
    write_cg(tmp_path, worst_last, swap)
    gains = [2.9691, 0.9691, -6.9897] if worst_last else [-6.9897, 0.9691, 2.9691]

    status, figures, _ = run("cg", tmp_path, capsys)

    assert status == 0
    assert figures == pytest.approx({
        **SUPPLY_FIGURES, **DEVICE_FIGURES,
        "cg_db": 0.9691,
        "cg_min_db": -6.9897,
        "imbalance_db": 0.0,
        "imbalance_max_db": 3.5218,       # 20 log10(0.30 / 0.20)
        "outp_over_outn_db": 0.0,
        "gate_swing_v": 0.4,
        "cg_db_1": gains[0], "cg_db_2": gains[1], "cg_db_3": gains[2],
    }, abs=1e-4)


def test_cg_macro_reads_the_pins_alone(tmp_path, capsys):
    # a flat extraction of doubler_macro keeps no inner net, vdd being a pin
    write_cg(tmp_path, core_nets={"v(vdd)": [1.2, 0]})

    status, figures, _ = run("cg_macro", tmp_path, capsys)

    assert status == 0
    assert figures == pytest.approx({
        **SUPPLY_FIGURES,
        "cg_db": 0.9691, "cg_min_db": -6.9897, "imbalance_db": 0.0, "imbalance_max_db": 3.5218,
        "outp_over_outn_db": 0.0, "gate_swing_v": 0.4,
        "cg_db_1": 2.9691, "cg_db_2": 0.9691, "cg_db_3": -6.9897,
    }, abs=1e-4)
    assert_failed(*run("cg", tmp_path, capsys), r"'v\(xdut\.xmacro\.xcore\.g1\)'")


def test_cg_centre_tone_alone(tmp_path, capsys):
    write_cg(tmp_path, band=0)

    status, figures, _ = run("cg", tmp_path, capsys)

    assert status == 0
    assert figures == pytest.approx({**SUPPLY_FIGURES, **DEVICE_FIGURES, "cg_db": 0.9691, "cg_min_db": 0.9691, "imbalance_db": 0.0,
                                     "imbalance_max_db": 0.0, "outp_over_outn_db": 0.0, "gate_swing_v": 0.4,
                                     "cg_db_2": 0.9691}, abs=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_cg_signed_ratio_follows_the_larger_output(tmp_path, capsys, swap):
    # centre tone alone, 0.30 V against 0.20 V: 3.5218 dB, negative with the ports swapped
    phasors = {**outputs(0.30, 0.20, swap), **SUPPLY, **CORE_NETS,
               "v(xdut.xp)": [0.9, 0.4j], "v(xdut.xn)": [0.9, -0.4j]}
    write_record(tmp_path / "cg_2.raw", CENTRE, phasors, 0.0, band=0)

    status, figures, _ = run("cg", tmp_path, capsys)

    assert status == 0
    assert figures["imbalance_db"] == pytest.approx(3.5218, abs=1e-4)
    assert figures["outp_over_outn_db"] == pytest.approx(-3.5218 if swap else 3.5218, abs=1e-4)


def test_cg_without_band_marker_fails(tmp_path, capsys):
    write_cg(tmp_path)
    plots = rawfile.read(tmp_path / "cg_2.raw")
    del plots[0].vectors["v(bmark)"]
    rawfile.write(tmp_path / "cg_2.raw", plots)

    assert_failed(*run("cg", tmp_path, capsys), r"'v\(bmark\)'")


def test_cg_device_peaks_ignore_the_start(tmp_path, capsys):
    # 1.5 V on g1 in the first two of 20 periods, before the 16-period window
    write_cg(tmp_path, band=0)
    path = tmp_path / "cg_2.raw"
    plots = rawfile.read(path)
    vectors = plots[0].vectors
    vectors["v(xdut.xmacro.xcore.g1)"] = np.where(vectors["time"] < 2 / CENTRE, 1.5, vectors["v(xdut.xmacro.xcore.g1)"])
    rawfile.write(path, plots)

    status, figures, _ = run("cg", tmp_path, capsys)

    assert status == 0
    assert figures["vgs_peak_m1_v"] == pytest.approx(0.90, abs=1e-3)
    assert figures["vgs_peak_v"] == pytest.approx(1.00, abs=1e-3)


# dn raised by 0.3 V puts the worst drain-source peak on M1 and M2 (first), vdd raised
# by 0.3 V puts it on M8 (last), 1.00 V both times
@pytest.mark.parametrize("net, worst_device", [("v(xdut.dn)", "m1"), ("v(vdd)", "m8")])
def test_cg_worst_drain_source_peak(tmp_path, capsys, net, worst_device):
    write_cg(tmp_path, band=0)
    path = tmp_path / "cg_2.raw"
    plots = rawfile.read(path)
    plots[0].vectors[net] = plots[0].vectors[net] + 0.3
    rawfile.write(path, plots)

    status, figures, _ = run("cg", tmp_path, capsys)

    assert status == 0
    assert figures[f"vds_peak_{worst_device}_v"] == pytest.approx(1.00, abs=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(1.00, abs=1e-3)
    others = [value for name, value in figures.items()
              if name.startswith("vds_peak_m") and value < 0.999]
    assert others and max(others) < 0.99


@pytest.mark.parametrize("net", ["v(xdut.xmacro.xcore.tail)", "v(vdd)", "v(xdut.xmacro.xcore.g4)"])
def test_cg_without_core_net_fails(tmp_path, capsys, net):
    write_cg(tmp_path, band=0)
    plots = rawfile.read(tmp_path / "cg_2.raw")
    del plots[0].vectors[net]
    rawfile.write(tmp_path / "cg_2.raw", plots)

    assert_failed(*run("cg", tmp_path, capsys), re.escape(f"'{net}'"))


# fr

@pytest.mark.parametrize("swap", [False, True])
def test_fr_figures(tmp_path, capsys, swap):
    # outp: 0.4 / 0.1 is 12.0412 dB; outn: 0.3 / 0.05 is 15.5630 dB;
    # differential: 0.7 / 0.15 is 13.3801 dB
    ports = {"v(outp)": [0.6, 0.1, 0.4], "v(outn)": [0.6, -0.05, -0.3]}
    if swap:
        ports = {"v(outp)": ports["v(outn)"], "v(outn)": ports["v(outp)"]}
    write_record(tmp_path / "fr.raw", CENTRE, ports)
    outp, outn = (15.5630, 12.0412) if swap else (12.0412, 15.5630)

    status, figures, _ = run("fr", tmp_path, capsys)

    assert status == 0
    assert figures == pytest.approx({"fr_db": 13.3801, "fr_outp_db": outp, "fr_outn_db": outn,
                                     "fr_port_min_db": 12.0412}, abs=1e-4)


# rl

def test_rl_figures(tmp_path, capsys):
    impedances = [120 + 10j, 150 + 30j, 60 - 20j]
    for number, (tone, impedance) in enumerate(zip(TONES, impedances), 1):
        # odd mode: each side sees half the differential impedance behind 50 ohm
        port = impedance / 2 / (impedance / 2 + 50)
        phasors = {"v(sp)": [0.5, 1.0], "v(sn)": [0.5, -1.0], "v(inp)": [0.5, port], "v(inn)": [0.5, -port]}
        write_record(tmp_path / f"rl_{number}.raw", tone, phasors)
    expected = [20 * np.log10(abs((z - 100) / (z + 100))) for z in impedances]

    status, figures, _ = run("rl", tmp_path, capsys)

    assert status == 0
    assert figures == pytest.approx({"rl_db": expected[2], "rl_db_1": expected[0], "rl_db_2": expected[1],
                                     "rl_db_3": expected[2], "zin_re_ohm": 150.0, "zin_im_ohm": 30.0},
                                    abs=1e-4)


# failures

def assert_failed(status, figures, captured, message):
    assert status == 1
    assert figures == {}
    assert " = " not in captured.out
    assert re.search(message, captured.err)


def test_truncated_file_fails(tmp_path, capsys):
    write_cg(tmp_path)
    path = tmp_path / "cg_2.raw"
    path.write_bytes(path.read_bytes()[:-300])

    assert_failed(*run("cg", tmp_path, capsys), r"cg_2\.raw.*truncated")


def test_missing_file_fails(tmp_path, capsys):
    write_cg(tmp_path)
    (tmp_path / "cg_3.raw").unlink()

    assert_failed(*run("cg", tmp_path, capsys), r"cg_3\.raw")


def test_missing_vector_fails(tmp_path, capsys):
    write_record(tmp_path / "fr.raw", CENTRE, {"v(outp)": [0.6, 0.1, 0.4]})

    assert_failed(*run("fr", tmp_path, capsys), r"fr\.raw.*'v\(outn\)'")


def test_missing_tone_fails(tmp_path, capsys):
    ports = {"v(outp)": [0.6, 0.1, 0.4], "v(outn)": [0.6, -0.1, -0.4]}
    write_record(tmp_path / "fr.raw", CENTRE, ports, fin=False)

    assert_failed(*run("fr", tmp_path, capsys), r"'v\(fmark\)'")


def test_nan_fails(tmp_path, capsys):
    write_record(tmp_path / "fr.raw", CENTRE, {"v(outp)": [0.6, 0.1, 0.4], "v(outn)": [0.6, -0.1, -0.4]})
    plots = rawfile.read(tmp_path / "fr.raw")
    plots[0].vectors["v(outn)"][-5] = np.nan
    rawfile.write(tmp_path / "fr.raw", plots)

    assert_failed(*run("fr", tmp_path, capsys), "NaN")


def test_command_line_reads_signoff_dir(tmp_path):
    write_function(tmp_path / "function.raw", lambda t: np.full_like(t, 0.25))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}

    result = subprocess.run([sys.executable, "-m", "rising_octave.post", "function"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["cg_db = -5.0515", "settle_ns = 1.3267"]


def test_command_line_fails_on_empty_folder(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}

    result = subprocess.run([sys.executable, "-m", "rising_octave.post", "rl"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)

    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "rl_1.raw" in result.stderr


# noise

def write_density(path, volts_per_root_hz, points=1):
    vectors = {"frequency": np.full(points, 2 * CENTRE + 1e6), "onoise_spectrum": np.full(points, volts_per_root_hz)}
    rawfile.write(path, [Plot("synthetic noise", "Noise Spectral Density Curves", "real", vectors)])


@pytest.mark.parametrize("swap", [False, True])
def test_noise_floor(tmp_path, capsys, swap):
    # 0.25 V peak differential carrier and 2 nV/rtHz: 10 log10(4e-18 / 0.0625) = -161.9382 dBc/Hz
    write_record(tmp_path / "noise_carrier.raw", CENTRE, outputs(0.15, 0.10, swap))
    write_density(tmp_path / "noise_density.raw", 2e-9)

    status, figures, _ = run("noise", tmp_path, capsys)

    assert status == 0
    assert figures["pn_floor_dbchz"] == pytest.approx(-161.9382, abs=2e-3)


def test_noise_without_density_fails(tmp_path, capsys):
    write_record(tmp_path / "noise_carrier.raw", CENTRE, outputs(0.15, 0.10, swap=False))

    assert_failed(*run("noise", tmp_path, capsys), r"noise_density\.raw")


def test_noise_with_several_points_fails(tmp_path, capsys):
    write_record(tmp_path / "noise_carrier.raw", CENTRE, outputs(0.15, 0.10, swap=False))
    write_density(tmp_path / "noise_density.raw", 2e-9, points=3)

    assert_failed(*run("noise", tmp_path, capsys), "one noise point")


# wake-up

EDGE_END = 1.1e-9


def write_wake_up(path, envelope, **options):
    write_function(path, envelope, stop=EDGE_END + RECORD_END - RAMP_END, ramp_end=EDGE_END,
                   marker="v(ensrc)", **options)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_wake_up_time_and_gain(tmp_path, capsys, tau):
    # the same envelope as the function bench's, timed from the end of the en edge
    write_wake_up(tmp_path / "wake_up.raw", lambda t: 0.25 * -np.expm1(-t / tau))
    expected = exponential_settling(tau) * 1e9

    status, figures, _ = run("wake_up", tmp_path, capsys)

    assert status == 0
    assert figures["cg_db"] == pytest.approx(-5.0515, abs=0.01)
    assert expected - 0.01 <= figures["wake_ns"] <= expected + 1e9 / CENTRE + 0.01


def test_wake_up_late_settling_fails(tmp_path, capsys):
    write_wake_up(tmp_path / "wake_up.raw", lambda t: 0.25 * -np.expm1(-t / 9e-9))

    assert_failed(*run("wake_up", tmp_path, capsys), "has not stayed within 0.5 dB")


def test_wake_up_without_enable_fails(tmp_path, capsys):
    write_wake_up(tmp_path / "wake_up.raw", lambda t: np.full_like(t, 0.25), supply=False)

    assert_failed(*run("wake_up", tmp_path, capsys), r"'v\(ensrc\)'")


# mute

def write_mute(path, outp_2f, outn_2f, reference=True):
    phasors = {"v(outp)": [0.0, 0.002, outp_2f], "v(outn)": [0.0, -0.002, -outn_2f],
               "i(vsup)": [-375e-6, 20e-6, 50e-6]}
    if reference:
        phasors["i(viref)"] = [1e-9, 0.0]
    write_record(path, CENTRE, phasors)


@pytest.mark.parametrize("swap", [False, True])
def test_mute_figures(tmp_path, capsys, swap):
    # 10 mV peak into 50 ohm is 1 uW, -30 dBm; 20 mV is -23.98 dBm, the worse
    low, high = 0.01, 0.02
    write_mute(tmp_path / "mute.raw", *((high, low) if swap else (low, high)))

    status, figures, _ = run("mute", tmp_path, capsys)

    ports = {"mute_outp_dbm": -30.0, "mute_outn_dbm": -23.9794}
    if swap:
        ports = {"mute_outp_dbm": -23.9794, "mute_outn_dbm": -30.0}
    assert status == 0
    assert figures == pytest.approx({**ports, "mute_dbm": -23.9794, "mute_supply_ua": 375.0,
                                     "mute_iref_ua": 0.001}, abs=1e-3)


def test_mute_without_reference_current_fails(tmp_path, capsys):
    write_mute(tmp_path / "mute.raw", 0.01, 0.02, reference=False)

    assert_failed(*run("mute", tmp_path, capsys), r"'i\(viref\)'")
