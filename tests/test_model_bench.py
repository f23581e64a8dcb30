import numpy as np
import pytest

from rising_octave import model_bench, rawfile
from rising_octave.rawfile import Plot

DRAINS = (0.62, 0.62)
OUTPUT_HZ = model_bench.OUTPUT_HZ


def core_admittance(name):
    """A made-up admittance that differs from point to point."""
    offset = float(sum(ord(letter) for letter in name)) * 1e-6
    return np.array([[0.012 + offset + 0.09j, -0.006 - 0.03j], [-0.005 - 0.03j, 0.010 + 0.11j]])


def load_transfer(column):
    return 0.95 + 0.1j if column == 0 else 0.94 + 0.11j


def held_plots(drains=DRAINS, drop=None):
    """held.raw as the deck writes it: per point, the analyses in order."""
    plots = []
    for name, *_, analyses in model_bench.held_points(drains):
        for analysis in analyses:
            if analysis == "op":
                vectors = {"i(vhp)": np.array([1e-3]), "i(vhn)": np.array([-2e-3 - len(name) * 1e-5])}
                plots.append(Plot("held", "Operating Point", "real", vectors))
            elif analysis == "drains":
                admittance = core_admittance(name)
                for column in range(2):
                    transfer = load_transfer(column)
                    load = np.zeros(2, dtype=complex)
                    load[column] = transfer / 50.0
                    currents = -(admittance[:, column] + load)
                    vectors = {"frequency": np.array([OUTPUT_HZ + 0j]),
                               "i(vhp)": np.array([currents[0]]), "i(vhn)": np.array([currents[1]]),
                               "v(outp)": np.array([transfer if column == 0 else 0j]),
                               "v(outn)": np.array([transfer if column == 1 else 0j])}
                    if drop:
                        vectors.pop(drop, None)
                    plots.append(Plot("held", "AC Analysis", "complex", vectors))
            else:
                frequency = model_bench.INPUT_HZ.astype(complex)
                plots.append(Plot("held", "AC Analysis", "complex",
                                  {"frequency": frequency, "v(xcore.g1)": np.full(len(frequency), 1.4 - 0.2j),
                                   "v(xcore.g2)": np.full(len(frequency), -1.39 + 0.21j),
                                   "v(xcore.g3)": np.full(len(frequency), 1.45 - 0.2j),
                                   "v(xcore.g4)": np.full(len(frequency), -1.44 + 0.2j),
                                   "i(vhp)": np.full(len(frequency), 1e-4 + 2e-5j),
                                   "i(vhn)": np.full(len(frequency), 9e-5 - 1e-5j)}))
    return plots


def test_held_results_recover_the_core_admittance_without_the_loads(tmp_path):
    rawfile.write(tmp_path / "held.raw", held_plots())
    results, c_block = model_bench.held_results(tmp_path, DRAINS)
    for name in ("idle", "n3", "p7", "d2"):
        np.testing.assert_allclose(results[name]["admittance"], core_admittance(name), rtol=1e-12)
    assert results["n0"]["current"] == (1e-3, pytest.approx(-2e-3 - 2e-5))
    assert "admittance" not in results["tail_off"]
    np.testing.assert_allclose(results["g4"]["gate"][2], 1.45 - 0.2j)
    np.testing.assert_allclose(results["g4"]["gate"][1], -1.39 + 0.21j)

    # 50 ohm behind a block of Z = 50 / H - 50
    expected = np.mean([(1 / (2j * np.pi * OUTPUT_HZ * (50 / load_transfer(column) - 50))).real
                        for column in range(2)])
    assert c_block == pytest.approx(expected, rel=1e-12)


def test_held_results_refuse_a_missing_vector(tmp_path):
    rawfile.write(tmp_path / "held.raw", held_plots(drop="i(vhn)"))
    with pytest.raises(rawfile.RawFileError, match="i\\(vhn\\)"):
        model_bench.held_results(tmp_path, DRAINS)


def test_held_results_refuse_a_short_file(tmp_path):
    rawfile.write(tmp_path / "held.raw", held_plots()[:-3])
    with pytest.raises(model_bench.BenchError, match="analyses"):
        model_bench.held_results(tmp_path, DRAINS)


def test_held_points_cover_both_gate_sweeps_and_the_output_sweep():
    points = model_bench.held_points(DRAINS)
    names = [point[0] for point in points]
    assert len(names) == len(set(names))
    assert points[0] == ("idle", 0.0, 0.0, 0.0, *DRAINS, ["op", "drains"])
    differential = [point[4] - point[5] for point in points if point[0].startswith("d")]
    np.testing.assert_allclose(differential, model_bench.OUTPUT_STEPS, atol=1e-12)


def test_coils_come_from_the_top_level():
    coils = model_bench.coils()
    assert coils["XL3"] == (pytest.approx(0.5e-9), pytest.approx(24.12e9))
    assert coils["XL1"] == (pytest.approx(2.0e-9), pytest.approx(12.06e9))


def test_coils_refuse_a_top_level_without_the_tank(tmp_path):
    top = tmp_path / "doubler.spice"
    top.write_text("XL1 inp xp coil l=2.0n f0=12.06e9\nXL2 inn xn coil l=2.0n f0=12.06e9\n")
    with pytest.raises(model_bench.BenchError, match="XL3"):
        model_bench.coils(top)


def test_transient_deck_is_the_cg_bench_at_one_tone(tmp_path):
    deck = model_bench.transient_deck(tmp_path / "header.spice", tmp_path / "cells.spice", -6.0)
    assert ".include ../circuits/doubler.spice" not in deck
    assert ".param pin=-6 " in deck and "band=0" in deck
    assert "tran 1p 3.4n 0 1p" in deck
    assert f".include {tmp_path / 'header.spice'}" in deck.splitlines()[1]
    assert "$ROOT" not in deck and model_bench.CPU_TIME in deck.splitlines()


def test_every_deck_ends_with_its_cpu_time(tmp_path):
    decks = [model_bench.deck("model_idle.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                              top_level=model_bench.top_level()),
             model_bench.held_deck(tmp_path / "header.spice", tmp_path / "cells.spice", (0.6, 0.6), 0.3),
             model_bench.transient_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0.0)]
    for deck in decks:
        lines = [line for line in deck.splitlines() if line.strip()]
        assert lines[-3:] == [model_bench.CPU_TIME, ".endc", ".end"]
        assert (model_bench.BENCHES / "cpu_time.sh").is_file()


def test_spice_numbers():
    assert model_bench.spice_number("0.42n", "here") == pytest.approx(0.42e-9)
    assert model_bench.spice_number("12.06e9", "here") == pytest.approx(12.06e9)
    assert model_bench.spice_number("2meg", "here") == pytest.approx(2e6)
    with pytest.raises(model_bench.RecordError):
        model_bench.spice_number("two", "here")


def test_input_devices_are_m1_and_m3():
    nmos, pmos = model_bench.input_devices()
    assert (nmos.kind, nmos.width, nmos.fingers) == ("nmos", pytest.approx(22e-6), 10)
    assert (pmos.kind, pmos.width, pmos.fingers) == ("pmos", pytest.approx(39.6e-6), 18)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "model bench" in capsys.readouterr().err


def test_report_refuses_a_figure_that_is_not_finite():
    record = {name: 0.0 for name in model_bench.PRINTED}
    record.update(parameters={"kn_a_per_v2": float("nan")}, margin={}, currents_ma={})
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.report(record)


def test_singular_start_solved_by_stepping_is_no_failure():
    log = "Warning: singular matrix:  check node x.enb\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert model_bench.failures(log) == []


def test_singular_matrix_left_unsolved_fails():
    log = "Warning: singular matrix:  check node x.enb\nError: no convergence\n"
    assert len(model_bench.failures(log)) == 2


def test_timestep_too_small_fails():
    assert model_bench.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_held_deck_wires_every_port_of_both_cells(tmp_path):
    deck = model_bench.held_deck(tmp_path / "header.spice", tmp_path / "cells.spice", (0.6, 0.6), 0.3)
    for cell in ("doubler_core", "replica_bias"):
        netlist = (model_bench.ROOT / "circuits" / f"{cell}.spice").read_text()
        ports = next(line.split()[2:] for line in netlist.splitlines() if line.startswith(f".subckt {cell} "))
        instance = next(line.split() for line in deck.splitlines() if line.endswith(f" {cell}"))
        assert len(instance) - 2 == len(ports), cell
