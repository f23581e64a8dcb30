import hashlib
import json
import re
import shutil
import struct
from pathlib import Path

import pytest

from rising_octave import datasheet

import test_integration

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
CORNER_BENCHES = ["function", "cg", "rl", "kick", "model"]
POWER_DOWN_BENCHES = ["off_current", "wake_up", "en_input"]
# doc records beside the datasheet, from the cases
DOC_RECORDS = ["drive_rejection.json", "drive_peaks.json", "merged.json", "routing_budget.json", "supply_drop.json",
               "rfmode.json", "crossings.json", "coils.json"]
OLD_SHEET = "old datasheet\n"
STABILITY_LOADS = ["cload_0_rload_1000000.0", "cload_0_rload_25", "cload_0_rload_200",
                   "cload_2e-13_rload_1000000.0"]
DRIVE_VALUES = "".join(f"{row},typical band=0 pin={pin},{value},dB,schematic\n"
                       for row, value in (("conversion_gain_drive", -6.5), ("amplitude_imbalance_drive", 0.1))
                       for pin in (-3, 3))
DRIVE_RUNS = {"cg": ["band_0_pin_-3", "band_0_pin_3"], "rl": ["pin_-3.0", "pin_3.0"]}

def write_records(folder):
    """A whole run of each configuration and the long records at typical, from the sample cases."""
    signoff = folder / "build" / "signoff" / "doubler"
    spec = signoff / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    report = {"name": "doubler", "verdict": "OPEN", "not_run": [], "checks": {}, "inputs": {}}
    (signoff / "report.json").write_text(json.dumps(report))

    runs = [(bench, corner) for bench in CORNER_BENCHES for corner in CORNERS]
    runs += [("noise", "typical")] + [("fr", f"{corner}_sample_{sample}") for corner in CORNERS
                                      for sample in range(1, 21)]
    runs += [("stability", f"{corner}_{load}") for corner in CORNERS for load in STABILITY_LOADS]
    runs += [("stability", f"fast_cold_{STABILITY_LOADS[0]}_sample_{sample}") for sample in range(1, 5)]
    runs += [(bench, f"{corner}_{setting}") for bench, settings in DRIVE_RUNS.items() for corner in CORNERS
             for setting in settings]
    runs += [(bench, corner) for bench in POWER_DOWN_BENCHES for corner in CORNERS]
    runs += [("off_current", "fast_cold_temp_105.0")]
    runs += [("mute", f"{corner}_pin_{pin}") for corner in CORNERS for pin in ("0.0", "3.0")]
    model = json.loads((CASES / "model.json").read_text())
    for bench, name in runs:
        run = spec / bench / name
        run.mkdir(parents=True)
        if bench == "model":
            (run / "model.json").write_text(json.dumps({**model, "corner": name}))
            continue
        shutil.copy(CASES / "cells.spice", run / "cells.spice")
        if bench == "cg" and name in CORNERS:
            shutil.copy(CASES / f"cg_{name}_post.txt", run / "post.log")
        if bench == "function":
            shutil.copy(CASES / "function_post.txt", run / "post.log")
    for name, text in json.loads((CASES / "power_down_logs.json").read_text()).items():
        (spec / name).write_text(text)

    core = folder / "build" / "signoff" / "doubler_core"
    (core / "spec").mkdir(parents=True)
    shutil.copy(CASES / "core_report.json", core / "report.json")
    shutil.copy(CASES / "core_values.csv", core / "spec" / "values.csv")

    long = folder / "build" / "model" / "typical"
    long.mkdir(parents=True)
    shutil.copy(CASES / "gain_vs_pin.json", long)
    shutil.copy(CASES / "rejection.json", long)

    macro = folder / "build" / "signoff" / "doubler_macro"
    (macro / "spec").mkdir(parents=True)
    (macro / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"conversion_gain,{corner},-5.2,dB,layout\n" for corner in CORNERS))
    (folder / "build" / "lef").mkdir()
    (folder / "build" / "lef" / "doubler_macro.lef").write_text(test_integration.abstract())

    (folder / "doc").mkdir()
    for picture in ("layout.png", "floorplan.png", "macro.png"):
        (folder / "doc" / picture).write_bytes(b"picture")
    for name in DOC_RECORDS:
        shutil.copy(CASES / name, folder / "doc" / name)
    (folder / "doc" / "datasheet.rst").write_text(OLD_SHEET)
    return folder


def generate(folder, *extra):
    build = folder / "build"
    return datasheet.main(["--signoff", str(build / "signoff" / "doubler"),
                           "--core", str(build / "signoff" / "doubler_core"),
                           "--model", str(build / "model"),
                           "--macro", str(build / "signoff" / "doubler_macro"),
                           "--lef", str(build / "lef" / "doubler_macro.lef"),
                           "--output", str(folder / "doc" / "datasheet.rst"),
                           "--root", str(ROOT), *extra])


def table_with(text, *cells):
    """Body rows of the first table whose header holds every one of cells."""
    for rows in tables_with_headers(text):
        if all(cell in rows[0] for cell in cells):
            return rows[1:]
    raise AssertionError(f"no table headed {cells}")


def tables_with_headers(text):
    found, rows, rules = [], [], 0
    for line in text.splitlines():
        if re.fullmatch(r"=+( +=+)+", line):
            rules += 1
            if rules == 3:
                found.append(rows)
                rows, rules = [], 0
        elif rules:
            rows.append(re.split(r"\s{2,}", line.strip()))
    return found


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def sheet(folder):
    return (folder / "doc" / "datasheet.rst").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# known records

def test_known_records_give_known_tables(tmp_path):
    folder = write_records(tmp_path)

    assert generate(folder) == 0

    text = sheet(folder)
    assert text.startswith(".. Generated by make datasheet")
    assert "..   R1 signoff run signoff/doubler.toml, verdict OPEN" in text
    assert "..   R2 signoff run signoff/doubler_core.toml, verdict PARTIAL, partial (not run: lock, drc" in text
    assert "..   R3 make model CORNER=typical" in text

    rows = table_with(text, "Row", "Netlist")
    assert ["conversion_gain", "slow_hot", "-6.15 dB", ">= -12 dB", "met", "extracted", "R1"] in rows
    assert ["fundamental_rejection", "slow_hot, 20 samples", "38.19 dB", ">= 25 dB", "met", "extracted",
            "R1"] in rows
    assert ["return_loss", "slow_hot", "-11.91 dB", "<= -8 dB", "met", "extracted", "R1"] in rows
    assert ["kick_decay", "slow_hot", "-143.96 dBm", "<= -60 dBm", "met", "extracted", "R1"] in rows
    assert ["model_agreement", "fast_cold", "1.19 dB", "<= 1.5 dB", "met", "model against extracted", "R1"] in rows
    assert ["phase_noise_floor", "typical", "-163.88 dBc/Hz", "<= -140 dBc/Hz", "met (stretch)", "extracted",
            "R1"] in rows
    assert [row[1] for row in rows if row[0] == "dc_power"] == ["typical"]
    assert ["stability_open_mismatch", "fast_cold, 4 samples", "9.9e-07 mV", "<= 1 mV", "met", "extracted",
            "R1"] in rows
    assert ["stability_25_ohm", "slow_cold", "-163.46 dBm", "<= -60 dBm", "met", "extracted", "R1"] in rows
    assert ["amplitude_imbalance_drive", "slow_cold", "0.56 dB", "<= 1 dB", "met", "extracted", "R1"] in rows
    assert ["return_loss_drive", "slow_hot", "-11.52 dB", "<= -8 dB", "met", "extracted", "R1"] in rows
    assert ["off_current", "slow_cold", "5.6e-05 uA", "<= 1 uA", "met", "extracted", "R1"] in rows
    assert ["off_current_hot", "fast_cold, 105 C", "0.79 uA", "<= 1 uA", "met", "extracted", "R1"] in rows
    assert ["mute_output", "slow_hot", "-10.82 dBm", "<= -40 dBm", "missed (stretch)", "extracted", "R1"] in rows
    assert ["en_threshold", "slow_cold", "0.51 vdd", ">= 0.3 and <= 0.7 vdd", "met", "extracted", "R1"] in rows
    assert ["en_input_current", "fast_cold", "0.57 nA", "<= 1000 nA", "met", "extracted", "R1"] in rows
    assert len(rows) == 94
    assert "4 of 94 figures miss their limit:" in text

    # driven R0 = 1 / (1/600 + 1/290 + 1/100) = 66.16 ohm and 165 / 66.16 = 2.49;
    # idle R0 = 180 / 2.7207 = 66.16 ohm; unloaded, 165 x (1/600 + 1/290) = 0.84
    margins = table_with(text, "Margin idle")
    assert ["typical", "290", "100", "180", "66.2", "2.72", "600", "165", "66.2", "2.49", "0.92", "0.84",
            "extracted", "R1"] in margins
    assert "The smallest margin is 2.49, driven at typical." in text
    assert "With the outputs open the smallest margin is 0.84, driven at typical." in text

    voltages = table_with(text, "Device")
    assert voltages[0] == ["M1", "1.07 / 0.73", "1.14 / 0.74", "1.14 / 0.78", "0.98 / 0.83"]
    assert voltages[-1] == ["worst", "1.08 / 0.74", "1.16 / 0.74", "1.15 / 0.78", "0.98 / 0.84"]
    assert "The largest is 1.16 V, within the 1.65 V rating." in " ".join(text.split())

    for name in datasheet.PLOTS.values():
        assert png_size(folder / "doc" / name) == (600, 400)


def test_currents_come_from_model_cg_and_function(tmp_path):
    folder = write_records(tmp_path)

    assert generate(folder) == 0

    currents = table_with(sheet(folder), "Tail (mA)")
    assert currents[1] == ["slow_hot", "0.074", "0.131", "0.586", "-0.108", "3.93", "11.0",
                           "extracted", "R1"]


def test_worst_sample_in_either_order(tmp_path):
    folder = write_records(tmp_path)
    path = folder / "build" / "signoff" / "doubler" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[::-1]]) + "\n")

    assert generate(folder) == 0

    rows = table_with(sheet(folder), "Row", "Netlist")
    assert ["fundamental_rejection", "slow_hot, 20 samples", "38.19 dB", ">= 25 dB", "met", "extracted",
            "R1"] in rows


def test_missed_row_is_listed(tmp_path):
    folder = write_records(tmp_path)
    edit(folder / "build" / "signoff" / "doubler" / "spec" / "values.csv", "return_loss,slow_hot,-11.912",
         "return_loss,slow_hot,-7.5")

    assert generate(folder) == 0

    text = sheet(folder)
    assert ["return_loss", "slow_hot", "-7.50 dB", "<= -8 dB", "missed", "extracted", "R1"] in table_with(text, "Row", "Netlist")
    assert "5 of 94 figures miss their limit:" in text
    assert "- return_loss at slow_hot: -7.50 dB against <= -8 dB" in text


def test_schematic_run_is_marked_schematic(tmp_path):
    folder = write_records(tmp_path)
    for path in (folder / "build" / "signoff" / "doubler" / "spec" / "rl").glob("*/cells.spice"):
        edit(path, "* doubler_core, extracted by Magic", "* doubler_core")

    assert generate(folder) == 0

    text = sheet(folder)
    assert ["return_loss", "typical", "-13.58 dB", "<= -8 dB", "met", "schematic", "R1"] in table_with(text, "Row", "Netlist")
    assert "come from rl runs with doubler_core schematic, replica_bias schematic." in " ".join(text.split())


def test_simulation_replaces_its_bench_and_corner(tmp_path):
    folder = write_records(tmp_path)
    simulation = tmp_path / "sim"
    run = simulation / "spec" / "cg" / "typical"
    run.mkdir(parents=True)
    shutil.copy(CASES / "cells.spice", run)
    (run / "post.log").write_text((CASES / "cg_typical_post.txt").read_text()
                                  .replace("vgs_peak_m1_v = 1.0717", "vgs_peak_m1_v = 1.2500"))
    # every row of cg at typical comes from the simulation, so it must hold them all
    (simulation / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "conversion_gain,typical,-4.9000,dB,schematic\n"
                                                    "amplitude_imbalance,typical,0.3159,dB,schematic\n"
                                                    "dc_power,typical,4.8976,mW,schematic\n"
                                                    "conversion_gain_stretch,typical,-4.9000,dB,schematic\n"
                                                    + DRIVE_VALUES)

    assert generate(folder, "--sim", str(simulation)) == 0

    text = sheet(folder)
    assert "..   R3 signoff sim signoff/doubler.toml cg --corner typical" in text
    assert "..   R4 make model CORNER=typical" in text
    assert ["conversion_gain", "typical", "-4.90 dB", ">= -12 dB", "met", "extracted", "R3"] in table_with(text, "Row", "Netlist")
    assert table_with(text, "Device")[0] == ["M1", "1.25 / 0.73", "1.14 / 0.74", "1.14 / 0.78", "0.98 / 0.83"]


def test_simulation_without_a_row_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    simulation = tmp_path / "sim"
    run = simulation / "spec" / "cg" / "typical"
    run.mkdir(parents=True)
    shutil.copy(CASES / "cells.spice", run)
    shutil.copy(CASES / "cg_typical_post.txt", run / "post.log")
    (simulation / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "conversion_gain,typical,-4.9000,dB,schematic\n"
                                                    + DRIVE_VALUES)

    refused(folder, capsys, r"sim/spec/values\.csv: no amplitude_imbalance at typical", "--sim", str(simulation))


def test_peak_above_rating_is_said(tmp_path):
    folder = write_records(tmp_path)
    path = folder / "build" / "signoff" / "doubler" / "spec" / "cg" / "fast_cold" / "post.log"
    edit(path, "vgd_peak_v = 0.8359", "vgd_peak_v = 1.7200")

    assert generate(folder) == 0

    assert "The largest is 1.72 V, above the 1.65 V rating." in " ".join(sheet(folder).split())


@pytest.mark.parametrize("same", [True, False])
def test_changed_inputs_are_named(tmp_path, same):
    folder = write_records(tmp_path)
    digest = hashlib.sha256((ROOT / "benches" / "fr.sp").read_bytes()).hexdigest()
    report = folder / "build" / "signoff" / "doubler" / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {"benches/fr.sp": digest if same else "0" * 64, "build/layout/doubler_core.gds": "0" * 64}
    report.write_text(json.dumps(data))

    assert generate(folder) == 0

    text = " ".join(sheet(folder).split())
    if same:
        assert "R1's inputs, built files aside, are the files this datasheet was made with." in text
    else:
        assert "Files changed since R1: benches/fr.sp." in text


# missing or garbled records

def refused(folder, capsys, says, *extra):
    assert generate(folder, *extra) == 1
    assert sheet(folder) == OLD_SHEET
    for name in datasheet.PLOTS.values():
        assert not (folder / "doc" / name).exists()
    error = capsys.readouterr().err
    assert re.search(says, error), error


SIGNOFF = Path("build") / "signoff" / "doubler"


@pytest.mark.parametrize("path, says", [
    (SIGNOFF / "spec" / "model" / "slow_cold" / "model.json", r"slow_cold/model\.json: no such file"),
    (SIGNOFF / "spec" / "cg" / "fast_cold" / "post.log", r"fast_cold/post\.log"),
    (SIGNOFF / "spec" / "function" / "typical" / "post.log", r"function/typical/post\.log"),
    (SIGNOFF / "spec" / "values.csv", r"values\.csv"),
    (SIGNOFF / "report.json", r"report\.json: no such file"),
    (SIGNOFF / "spec" / "rl" / "typical" / "cells.spice", r"rl/typical/cells\.spice"),
    (Path("build") / "signoff" / "doubler_core" / "spec" / "values.csv", r"doubler_core/spec/values\.csv"),
    (Path("build") / "model" / "typical" / "rejection.json", r"rejection\.json: no such file"),
    (Path("build") / "model" / "typical" / "gain_vs_pin.json", r"gain_vs_pin\.json: no such file"),
    (Path("doc") / "layout.png", r"layout\.png: no such file"),
    (Path("doc") / "floorplan.png", r"floorplan\.png: no such file"),
])
def test_missing_record_fails(tmp_path, capsys, path, says):
    folder = write_records(tmp_path)
    (folder / path).unlink()

    refused(folder, capsys, says)


def test_missing_bench_run_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    shutil.rmtree(folder / SIGNOFF / "spec" / "kick" / "slow_cold")

    refused(folder, capsys, "no run of bench kick at slow_cold")


def test_missing_row_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "model_agreement,slow_hot,0.8750,dB,schematic\n", "")

    refused(folder, capsys, "no model_agreement at slow_hot")


def test_missing_sample_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "fundamental_rejection,typical sample 1,43.8491,dB,schematic\n", "")

    refused(folder, capsys, "19 samples of fundamental_rejection at typical, the specification asks for 20")


@pytest.mark.parametrize("name", ["vgd_peak_m7_v", "vgs_peak_v", "in_minus_ip_ma", "cg_db_3"])
def test_missing_cg_figure_fails(tmp_path, capsys, name):
    folder = write_records(tmp_path)
    path = folder / SIGNOFF / "spec" / "cg" / "slow_hot" / "post.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(name + " ")))

    refused(folder, capsys, f"{name} is missing")


def test_missing_settling_time_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    (folder / SIGNOFF / "spec" / "function" / "fast_cold" / "post.log").write_text("cg_db = -4.0732\n")

    refused(folder, capsys, "settle_ns is missing")


@pytest.mark.parametrize("value", ["-6.15x", "", "nan"])
def test_garbled_row_value_fails(tmp_path, capsys, value):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "conversion_gain,slow_hot,-6.1522", f"conversion_gain,slow_hot,{value}")

    refused(folder, capsys, r"values\.csv:8")


def test_unknown_corner_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "kick_decay,slow_cold,", "kick_decay,slow_cold vdd=1.32,")

    refused(folder, capsys, "'slow_cold vdd=1.32' is not a corner of the specification")


def test_crossing_of_a_row_without_one_fails(tmp_path, capsys):
    # only off_current_hot asks for 105 C; the same place under off_current is no corner
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "off_current,fast_cold,", "off_current,fast_cold temp=105,")

    refused(folder, capsys, "'fast_cold temp=105' is not a corner of the specification")


def test_garbled_post_figure_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "cg" / "typical" / "post.log", "vgs_peak_v = 1.0815", "vgs_peak_v = 1.08.15")

    refused(folder, capsys, "vgs_peak_v: '1.08.15' is not a number")


@pytest.mark.parametrize("change, says", [
    (lambda data: data["margin"].update(idle="2.7207"), "'2.7207' is not a number"),
    (lambda data: data["margin"].update(driven=1.5), r"driven margin 1\.5 is not abs\(RN\)"),
    (lambda data: data["margin"].update(idle=0), "idle margin 0 is not positive"),
    (lambda data: data["margin"].update(unloaded_driven=1.2), r"unloaded driven margin 1\.2 is not abs\(RN\)"),
    (lambda data: data["margin"].pop("unloaded_idle"), "no 'unloaded_idle'"),
    (lambda data: data.update(pin_dbm=-6.0), "model at -6 dBm"),
    (lambda data: data["parameters"].pop("rp_ohm"), "no 'rp_ohm'"),
    (lambda data: data["currents_ma"].update(tail=None), "None is not a number"),
    (lambda data: data.update(netlist="layout"), "netlist 'layout' is neither extracted nor schematic"),
    (lambda data: data.update(corner="typical"), "corner 'typical', expected 'fast_cold'"),
    (lambda data: data["gain_vs_output_frequency"]["gain_db"].pop(), "20 values, expected 21"),
])
def test_garbled_model_record_fails(tmp_path, capsys, change, says):
    folder = write_records(tmp_path)
    path = folder / SIGNOFF / "spec" / "model" / "fast_cold" / "model.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))

    refused(folder, capsys, says)


def test_unreadable_model_record_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    path = folder / SIGNOFF / "spec" / "model" / "typical" / "model.json"
    path.write_text(path.read_text()[:200])

    refused(folder, capsys, r"typical/model\.json: ")


@pytest.mark.parametrize("name, change, says", [
    ("rejection.json", lambda data: data["model_db"].pop(), "199 values, expected 200"),
    ("rejection.json", lambda data: data["transistor_db"].__setitem__(3, "41.2"), r"transistor_db\[3\]"),
    ("rejection.json", lambda data: data.update(seed=1.5), "seed 1.5 is not a whole number"),
    ("gain_vs_pin.json", lambda data: data["transistor_db"].append(-2.0), "6 values, expected 5"),
    ("gain_vs_pin.json", lambda data: data.update(transistor_run=""), "'transistor_run' is not a run"),
])
def test_garbled_long_record_fails(tmp_path, capsys, name, change, says):
    folder = write_records(tmp_path)
    path = folder / "build" / "model" / "typical" / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))

    refused(folder, capsys, says)


def test_long_records_at_an_unknown_corner_fail(tmp_path, capsys):
    folder = write_records(tmp_path)

    refused(folder, capsys, "slow_warm", "--long-corners", "typical,slow_warm")


def test_run_of_the_wrong_configuration_fails(tmp_path, capsys):
    folder = write_records(tmp_path)

    refused(folder, capsys, "a run of doubler_core, expected doubler",
            "--signoff", str(folder / "build" / "signoff" / "doubler_core"))


# power-down

def test_power_down_section_gives_known_figures(tmp_path):
    folder = write_records(tmp_path)

    assert generate(folder) == 0

    text = sheet(folder)
    rows = table_with(text, "Off current (uA)")
    assert rows[0] == ["typical", "0.0067", "23", "11.5", "-4.78", "0.515 (0.618 V)", "0.194", "extracted", "R1"]
    assert rows[2] == ["slow_cold", "5.6e-05", "101", "16.0", "-5.27", "0.506 (0.546 V)", "0.0287", "extracted", "R1"]
    assert rows[4] == ["fast_cold, 105 C", "0.79", "31", "not run", "not run", "not run", "not run", "extracted", "R1"]
    mute = table_with(text, "Worse (dBm)")
    assert mute[0] == ["typical", "0", "-32.2", "-23.5", "-23.5", "3.1", "extracted", "R1"]
    assert mute[3] == ["slow_hot", "+3", "-17.0", "-10.8", "-10.8", "42.0", "extracted", "R1"]
    words = " ".join(text.split())
    assert "<= 1000 nA into en. All are met." in words
    assert "the supply draws 0.4 to 42 uA while en is low, against at most 0.035 uA with the tone off" in words
    assert ("The mute stretch row (mute_output, <= -40 dBm) is not met. 8 of 8 figures miss it, the worst being "
            "-21.2 dBm at 0 dBm drive (slow_hot) and -10.8 dBm at +3 dBm drive (slow_hot), and outn is the worse "
            "port everywhere.") in words
    assert "M1 and M2 conduct on the peaks into dn" in words


def write_mute(folder, corner, pin, outp, outn):
    path = folder / SIGNOFF / "spec" / "mute" / f"{corner}_pin_{pin}" / "post.log"
    path.write_text(f"mute_outp_dbm = {outp}\nmute_outn_dbm = {outn}\nmute_dbm = {max(outp, outn)}\n"
                    "mute_supply_ua = 3.0\n")
    values = folder / SIGNOFF / "spec" / "values.csv"
    text = values.read_text()
    place = f"mute_output,{corner} pin={pin.removesuffix('.0')},"
    line = next(line for line in text.splitlines() if line.startswith(place))
    values.write_text(text.replace(line, f"{place}{max(outp, outn)},dBm,schematic"))


@pytest.mark.parametrize("order", [(-18.0, -25.0), (-25.0, -18.0)])
def test_mute_takes_the_worse_port_in_either_order(tmp_path, order):
    folder = write_records(tmp_path)
    write_mute(folder, "typical", "0.0", *order)

    assert generate(folder) == 0

    text = sheet(folder)
    assert table_with(text, "Worse (dBm)")[0][2:5] == [f"{order[0]:.1f}", f"{order[1]:.1f}", "-18.0"]
    words = " ".join(text.split())
    assert "the worst being -18.0 dBm at 0 dBm drive (typical)" in words
    if order[0] > order[1]:
        assert "the worse port changes with corner and drive" in words
    else:
        assert "outn is the worse port everywhere" in words


def test_mute_met_everywhere_is_said(tmp_path):
    folder = write_records(tmp_path)
    for corner in CORNERS:
        for pin in ("0.0", "3.0"):
            write_mute(folder, corner, pin, -52.0, -45.0)

    assert generate(folder) == 0

    words = " ".join(sheet(folder).split())
    assert "The mute stretch row (mute_output, <= -40 dBm) is met at every corner and drive." in words
    assert "M1 and M2 conduct" not in words


def test_missed_power_down_row_is_named(tmp_path):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / "values.csv", "en_threshold,slow_hot,0.5126", "en_threshold,slow_hot,0.7400")

    assert generate(folder) == 0

    words = " ".join(sheet(folder).split())
    assert "Missed: en_threshold at slow_hot." in words


@pytest.mark.parametrize("path, says", [
    (Path("off_current") / "slow_hot" / "run.log", r"off_current/slow_hot/run\.log"),
    (Path("off_current") / "fast_cold_temp_105.0" / "run.log", r"fast_cold_temp_105\.0/run\.log"),
    (Path("en_input") / "fast_cold" / "run.log", r"en_input/fast_cold/run\.log"),
    (Path("mute") / "slow_cold_pin_3.0" / "post.log", r"mute/slow_cold_pin_3\.0/post\.log"),
])
def test_missing_power_down_log_fails(tmp_path, capsys, path, says):
    folder = write_records(tmp_path)
    (folder / SIGNOFF / "spec" / path).unlink()

    refused(folder, capsys, says)


@pytest.mark.parametrize("bench, run, says", [
    ("en_input", "slow_cold", "no run of bench en_input at slow_cold"),
    ("off_current", "fast_cold_temp_105.0", "no run of off_current at fast_cold with temp=105"),
    ("mute", "fast_cold_pin_3.0", "no run of mute at fast_cold with pin=3"),
])
def test_missing_power_down_run_fails(tmp_path, capsys, bench, run, says):
    folder = write_records(tmp_path)
    shutil.rmtree(folder / SIGNOFF / "spec" / bench / run)

    refused(folder, capsys, says)


@pytest.mark.parametrize("path, old, new, says", [
    ("en_input/typical/run.log", "en_threshold_v      =  6.183100e-01", "en_threshold_v = 0.61.8",
     "en_threshold_v: '0.61.8' is not a number"),
    ("off_current/typical/run.log", "off_settle_ns = 23.4", "off_settle_ns = nan", "not a finite figure"),
    ("off_current/typical/run.log", "off_settle_ns = 23.4", "off_settle = 23.4", "off_settle_ns is missing"),
    ("mute/typical_pin_0.0/post.log", "mute_dbm = -23.5190", "mute_dbm = -32.2000", "is not the worse port"),
    ("mute/typical_pin_3.0/post.log", "mute_outn_dbm = -11.2610\nmute_dbm = -11.2610",
     "mute_outn_dbm = -12.2610\nmute_dbm = -12.2610", "is not the mute_output row's -11.261"),
])
def test_garbled_power_down_figure_fails(tmp_path, capsys, path, old, new, says):
    folder = write_records(tmp_path)
    edit(folder / SIGNOFF / "spec" / path, old, new)

    refused(folder, capsys, says)


def test_pins_and_diagram_show_en():
    assert ["en", "input", "power-down, CMOS level on vdd: high operates, low turns the doubler off"] in datasheet.PINS
    assert "en --> MIP/MIN -> enb" in datasheet.DIAGRAM
    assert "M10/M11 pull dp, dn to vdd while en is low" in datasheet.DIAGRAM


# records beside the datasheet

def test_records_beside_give_their_headlines(tmp_path):
    folder = write_records(tmp_path)

    assert generate(folder) == 0

    words = " ".join(sheet(folder).split())
    assert ("- Fundamental rejection at the ends of the drive range (make drive-fr): the worst fundamental rejection "
            "at -3 and +3 dBm is 39.6 dB at the differential output and 31.2 dB at the worse single port.") in words
    assert ("the absolute maximum drive is +4 dBm available, where the largest peak Vgs, Vgd or Vds is 1.59 V "
            "against the 1.65 V rating.") in words
    assert "0.65 dB with the single fingers that the sign-off simulates and 0.65 dB with the fingers merged" in words
    assert "- Routing budget of the outputs (make routing): either output's route may carry 18 fF more" in words
    assert ("On the placed macro the joining wiring adds imbalance, and 18 fF more on outn fails the 1 dB at "
            "slow_cold and +3 dBm, so the macro's budget is smaller.") in words
    assert "- Supply drop between the cells (make supply-drop): the floorplan allows 2.0 mV between" in words
    assert "with the RF form the worst gain over the band moves by -2.33 to -1.78 dB." in words
    assert ("- Corner crossings (make crossings): 5 crossings of process, supply and temperature, where the worst "
            "gain over the band is -7.11 dB at 0 dBm and -9.07 dB at the ends of the drive range.") in words
    assert "21 sweeps that move one quantity of L1 to L3 at a time. 2 figures miss their limit there." in words


def test_drive_record_at_another_rating_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    edit(folder / "doc" / "drive_peaks.json", '"rating_v": 1.65', '"rating_v": 1.8')

    refused(folder, capsys, r"drive_peaks\.json: rating 1\.8 V")


def test_record_without_a_corner_fails(tmp_path, capsys):
    folder = write_records(tmp_path)
    path = folder / "doc" / "drive_rejection.json"
    data = json.loads(path.read_text())
    data["lines"] = [line for line in data["lines"] if line["corner"] != "fast_cold"]
    path.write_text(json.dumps(data))

    refused(folder, capsys, r"drive_rejection\.json: no lines at fast_cold")


@pytest.mark.parametrize("name", DOC_RECORDS)
def test_missing_doc_record_fails(tmp_path, capsys, name):
    folder = write_records(tmp_path)
    (folder / "doc" / name).unlink()

    refused(folder, capsys, rf"{name.replace('.', '[.]')}: no such file")


@pytest.mark.parametrize("name, old, new, says", [
    ("merged.json", '"gain_merged_db": -6.3643', '"gain_merged_db": "x"', r"merged\.json: lines\[0\]"),
    ("routing_budget.json", '"budget_ff"', '"budget"', r"routing_budget\.json: summary KeyError\('budget_ff'\)"),
    ("crossings.json", '"record": "crossings"', '"record": "coils"', "a record of 'coils', expected crossings"),
    ("drive_peaks.json", '"rating_v": 1.65,', "", r"drive_peaks\.json: KeyError\('rating_v'\)"),
])
def test_garbled_doc_record_fails(tmp_path, capsys, name, old, new, says):
    folder = write_records(tmp_path)
    edit(folder / "doc" / name, old, new)

    refused(folder, capsys, says)


def test_hot_run_does_not_stand_in_for_the_corner(tmp_path, capsys):
    folder = write_records(tmp_path)
    shutil.rmtree(folder / SIGNOFF / "spec" / "off_current" / "fast_cold")

    refused(folder, capsys, r"no run of off_current at fast_cold;")


def test_integration_section_reads_the_abstract_and_both_configurations(tmp_path):
    folder = write_records(tmp_path)

    assert generate(folder) == 0

    text = sheet(folder)
    assert "Integration\n-----------" in text
    pins = {row[0]: row for row in table_with(text, "Pin", "Layer", "Edge")}
    assert set(pins) == set(test_integration.LANDINGS)
    assert pins["xp"][1:4] == ["TopMetal2", "left", "12.0"]
    cost = {row[0]: row[1:] for row in table_with(text, "Two cells (dB)", "Macro (dB)")}
    assert cost["typical"] == ["-4.72", "-5.20", "-0.48"]
    words = " ".join(text.split())
    assert "The imbalance figures are those of the two cells extracted apart;" in words
    assert ("The input return loss is held only at the nominal 2.0 nH of L1 and L2. At 1.6 and 2.4 nH it fails "
            "the specification's -8 dB at slow_hot") in words


def test_missing_macro_run_fails(tmp_path):
    folder = write_records(tmp_path)
    shutil.rmtree(folder / "build" / "signoff" / "doubler_macro")

    assert generate(folder) == 1
    assert sheet(folder) == OLD_SHEET
