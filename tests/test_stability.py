import math
import os
import re
from unittest import mock

import numpy as np
import pytest

from rising_octave import rawfile, stability
from rising_octave.rawfile import Plot

KICK = 0.5e-9
KICK_S = 0.1e-9
RING = 23.4e9
STOP = 8.5e-9
SHARE = 0.9
NS = 1e-9

# second-order gear at 1 ps steps shrinks a 23.4 GHz ring by 0.9628 dB a nanosecond
DAMPING_1PS = 0.9628


def write_ring(path, envelope, load=1e6, stop=STOP, swap=False, noise=0.0, common=None, drift=False,
               kick_vpp=2.0):
    """Tank ring of peak-to-peak envelope(t after the kick) on a 1 ps grid, SHARE of it at the outputs.

    For the first KICK_S the ring is kick_vpp peak to peak, the swing of a kick into the tank.
    """
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    after = np.maximum(time - KICK, 0)
    swing = np.where(after < KICK_S, kick_vpp, envelope(after))
    ring = np.where(time >= KICK, swing / 2 * np.cos(2 * np.pi * RING * after), 0.0)
    ring = ring + noise * np.random.default_rng(3).standard_normal(len(time))
    shared = 0.0 if common is None else common(time)
    ports = {"v(xdut.dp)": 0.62 + ring / 2 + shared, "v(xdut.dn)": 0.60 - ring / 2 + shared,
             "v(outp)": SHARE * ring / 2 + shared, "v(outn)": -SHARE * ring / 2 + shared}
    if drift:
        # DC blocks charged by a kick into the outputs, and a slow discharge
        ports["v(outp)"] = ports["v(outp)"] + 18.0 - 0.1 * np.exp(-time / 20e-9)
        ports["v(outn)"] = ports["v(outn)"] + 17.5
    if swap:
        ports = {"v(xdut.dp)": ports["v(xdut.dn)"], "v(xdut.dn)": ports["v(xdut.dp)"],
                 "v(outp)": ports["v(outn)"], "v(outn)": ports["v(outp)"]}
    vectors = {"time": time, **ports, "v(rmark)": np.full(len(time), load), "v(kmark)": np.full(len(time), KICK)}
    rawfile.write(path / stability.RAW_FILE, [Plot("synthetic ring", "Transient Analysis", "real", vectors)])


def decaying(start_vpp, db_per_ns):
    return lambda after: start_vpp * 10 ** (-db_per_ns * after / NS / 20)


def run(folder, capsys):
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}):
        status = stability.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, captured


def assert_failed(status, figures, captured, message):
    assert status == 1
    assert figures == {}
    assert " = " not in captured.out
    assert re.search(message, captured.err)


def window_level(start_vpp, db_per_ns, centre_ns):
    """2 sqrt 2 RMS, Hann-weighted, of an exponentially decaying sine over a 1 ns window centred at centre_ns.

    The Hann mean of exp(-a u) over u in (-1/2, 1/2) is 2 sinh(a/2) / a x 4 pi^2 / (a^2 + 4 pi^2).
    """
    a = 2 * db_per_ns / (20 * math.log10(math.e))
    weighted = 2 * math.sinh(a / 2) / a * 4 * math.pi**2 / (a**2 + 4 * math.pi**2)
    return start_vpp * 10 ** (-db_per_ns * centre_ns / 20) * math.sqrt(weighted)


# decay, growth and hold

def test_decaying_ring_known_rate(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0), load=200.0)

    status, figures, _ = run(tmp_path, capsys)

    # windows centred 5.5 and 7.5 ns after the kick; 42.5 ns more at 3 - 0.9628 dB/ns
    late = window_level(20e-3, 3.0, 7.5)
    decay = 3.0 - DAMPING_1PS
    tank = late * 10 ** (-decay * 42.5 / 20)
    assert status == 0
    assert figures["measured_decay_db_per_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["gear_damping_db_per_ns"] == pytest.approx(DAMPING_1PS, abs=0.002)
    assert figures["decay_db_per_ns"] == pytest.approx(decay, abs=0.01)
    assert figures["ring_ghz"] == pytest.approx(23.4, abs=0.05)
    assert (figures["early_ns"], figures["late_ns"]) == (5.5, 7.5)
    assert figures["late_mvpp"] == pytest.approx(1e3 * late, rel=1e-3)
    assert figures["early_mvpp"] == pytest.approx(1e3 * window_level(20e-3, 3.0, 5.5), rel=1e-3)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * tank, rel=0.01)
    assert figures["residual_mvpp"] == pytest.approx(1e3 * SHARE * tank, rel=0.01)
    # each side carries half the differential peak into 200 ohm
    power = 2 * (SHARE * tank / 4) ** 2 / 2 / 200.0
    assert figures["residual_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=0.05)
    assert figures["kick_mvpp"] == pytest.approx(2000.0, rel=0.01)


def test_faster_decay_reads_lower(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.5))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["decay_db_per_ns"] == pytest.approx(3.5 - DAMPING_1PS, abs=0.01)
    tank = window_level(20e-3, 3.5, 7.5) * 10 ** (-(3.5 - DAMPING_1PS) * 42.5 / 20)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * tank, rel=0.01)


def test_growing_ring_fails_its_limit(tmp_path, capsys):
    # 5 mV growing by 2 dB/ns is 31.5 mV at the end, still small-signal; by 50 ns it
    # would leave the small-signal range, so the residual is read as that bound
    write_ring(tmp_path, lambda after: 5e-3 * 10 ** (2.0 * after / NS / 20))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["measured_decay_db_per_ns"] == pytest.approx(-2.0, abs=0.01)
    assert figures["decay_db_per_ns"] == pytest.approx(-2.0 - DAMPING_1PS, abs=0.01)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * stability.SMALL_VPP)
    assert figures["residual_mvpp"] == pytest.approx(1e3 * SHARE * stability.SMALL_VPP, rel=1e-3)


def test_slowly_growing_ring_is_extrapolated(tmp_path, capsys):
    # a ring held at 0.1 mV in the simulation grows once the gear damping is taken out,
    # by 0.9628 dB/ns over 42.5 ns or 40.9 dB, to 11 mV, still under the small-signal bound
    write_ring(tmp_path, lambda after: np.full_like(after, 0.1e-3))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["decay_db_per_ns"] == pytest.approx(-DAMPING_1PS, abs=0.01)
    assert figures["residual_tank_mvpp"] == pytest.approx(0.1 * 10 ** (DAMPING_1PS * 42.5 / 20), rel=0.01)


def test_held_small_ring_fails_its_limit(tmp_path, capsys):
    write_ring(tmp_path, lambda after: np.full_like(after, 20e-3))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["measured_decay_db_per_ns"] == pytest.approx(0.0, abs=0.01)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * stability.SMALL_VPP)


def test_limit_cycle_is_not_extrapolated(tmp_path, capsys):
    write_ring(tmp_path, lambda after: np.full_like(after, 1.0), load=200.0)

    status, figures, _ = run(tmp_path, capsys)

    # 0.225 V peak each side into 200 ohm: 2 x 0.225^2 / 2 / 200 = 0.253 mW
    assert status == 0
    assert figures["residual_tank_mvpp"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["residual_mvpp"] == pytest.approx(900.0, rel=1e-3)
    assert figures["residual_dbm"] == pytest.approx(10 * math.log10(0.253125), abs=0.01)


def test_ring_small_in_the_last_window_only_is_not_extrapolated(tmp_path, capsys):
    # 200 mV until 6.9 ns after the kick, 10 mV after: the 10 mV window has no small one before it
    write_ring(tmp_path, lambda after: np.where(after < 6.9 * NS, 0.2, 10e-3))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["late_mvpp"] == pytest.approx(10.0, rel=0.01)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * stability.SMALL_VPP)


def test_ring_into_the_floor_reads_as_decaying(tmp_path, capsys):
    # 40 dB/ns from 20 mV meets the 1 nV floor 3.65 ns after the kick, above 5 pV of noise
    write_ring(tmp_path, decaying(20e-3, 40.0), noise=5e-12)

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["decay_db_per_ns"] == pytest.approx(40.0 - DAMPING_1PS, abs=0.3)
    assert (figures["early_ns"], figures["late_ns"]) == (1.5, 3.5)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * stability.FLOOR_VPP)
    assert figures["residual_mvpp"] == pytest.approx(1e3 * SHARE * stability.FLOOR_VPP)


def test_ring_gone_before_the_windows_reads_as_decaying(tmp_path, capsys):
    # 200 dB/ns, as with 50 ohm loads: the first window already holds only noise
    write_ring(tmp_path, decaying(20e-3, 200.0), noise=5e-12)

    status, figures, _ = run(tmp_path, capsys)

    # the kick's 2 V down to the 1 nV floor by the end of the early window, 6 ns after the kick
    assert status == 0
    assert figures["decay_db_per_ns"] == pytest.approx(20 * math.log10(2.0 / 1e-9) / 6.0, rel=0.01)
    assert figures["residual_tank_mvpp"] == pytest.approx(1e3 * stability.FLOOR_VPP)
    assert figures["residual_mvpp"] == pytest.approx(1e3 * stability.FLOOR_VPP)


# outputs

@pytest.mark.parametrize("swap", [False, True])
def test_swapped_ports_read_alike(tmp_path, capsys, swap):
    write_ring(tmp_path, decaying(20e-3, 3.0), swap=swap)

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["late_mvpp"] == pytest.approx(1e3 * window_level(20e-3, 3.0, 7.5), rel=1e-3)
    assert figures["decay_db_per_ns"] == pytest.approx(3.0 - DAMPING_1PS, abs=0.01)


def test_common_mode_is_not_differential(tmp_path, capsys):
    # 100 mV of common-mode ring at 23.4 GHz on both tank nodes and both outputs
    write_ring(tmp_path, decaying(20e-3, 3.0),
               common=lambda time: 0.05 * np.cos(2 * np.pi * RING * time) * (time >= KICK))

    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    assert figures["late_mvpp"] == pytest.approx(1e3 * window_level(20e-3, 3.0, 7.5), rel=1e-3)
    assert figures["decay_db_per_ns"] == pytest.approx(3.0 - DAMPING_1PS, abs=0.01)


def test_dc_and_slow_drift_are_removed(tmp_path, capsys):
    (tmp_path / "plain").mkdir()
    write_ring(tmp_path / "plain", decaying(20e-3, 3.0), load=50.0)
    write_ring(tmp_path, decaying(20e-3, 3.0), load=50.0, drift=True)

    _, plain, _ = run(tmp_path / "plain", capsys)
    status, figures, _ = run(tmp_path, capsys)

    assert status == 0
    for name in ("residual_mvpp", "late_mvpp", "decay_db_per_ns"):
        assert figures[name] == pytest.approx(plain[name], rel=1e-3)
    assert figures["residual_dbm"] == pytest.approx(plain["residual_dbm"], abs=0.01)


# failures

def test_missing_file_fails(tmp_path, capsys):
    assert_failed(*run(tmp_path, capsys), r"No such file.*stability\.raw")


def test_truncated_file_fails(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0))
    path = tmp_path / stability.RAW_FILE
    path.write_bytes(path.read_bytes()[:-5000])

    assert_failed(*run(tmp_path, capsys), r"stability\.raw.*truncated")


def test_short_record_fails(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0), stop=2.5e-9)

    assert_failed(*run(tmp_path, capsys), "shorter than the kick")


def test_missing_vector_fails(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0))
    path = tmp_path / stability.RAW_FILE
    (plot,) = rawfile.read(path)
    del plot.vectors["v(xdut.dn)"]
    rawfile.write(path, [plot])

    assert_failed(*run(tmp_path, capsys), r"'v\(xdut\.dn\)'")


def test_weak_kick_fails(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0), kick_vpp=0.5)

    assert_failed(*run(tmp_path, capsys), r"kick swung the tank by only 500(\.\d*)? mV")


def test_missing_load_fails(tmp_path, capsys):
    write_ring(tmp_path, decaying(20e-3, 3.0), load=0.0)

    assert_failed(*run(tmp_path, capsys), "load of 0 ohm")
