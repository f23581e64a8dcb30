import json
from pathlib import Path

import pytest

from rising_octave import record

ROOT = Path(__file__).resolve().parents[1]
CELLS = "* The cells of bench fr\n* doubler_core, extracted by Magic\n.subckt doubler_core xp\n.ends\n"
VALUES = "row,where,value,unit,netlist\n"


def fr_runs(folder, figures, values=VALUES):
    """signoff sim folder of fr at typical: figures {(pin, sample): (fr_db, fr_port_min_db)}."""
    for (pin, sample), (differential, port) in figures.items():
        run = folder / "spec" / "fr" / f"typical_pin_{pin}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(CELLS)
        (run / "run.sp").write_text("* fr\n")
        (run / "run.log").write_text("ngspice CPU time (seconds) = 2.5\n")
        (run / "post.log").write_text(f"fr_db = {differential}\nfr_port_min_db = {port}\n")
    (folder / "spec" / "values.csv").write_text(values)
    return f"signoff sim signoff/doubler.toml fr --corner typical --at pin=-3,3 --samples 2 -j 2 --out {folder}"


FIGURES = {(-3.0, 7): (41.5, 36.0), (-3.0, 9): (40.1, 37.2), (3.0, 7): (45.0, 40.0), (3.0, 9): (46.0, 39.0)}


def write(tmp_path, command, name="drive_rejection"):
    output, page = tmp_path / f"{name}.json", tmp_path / f"{name}.rst"
    status = record.main([name, "--run", command, "--output", str(output), "--page", str(page), "--root", str(ROOT)])
    return status, output, page


def test_worst_sample_is_recorded_with_its_number(tmp_path):
    status, output, page = write(tmp_path, fr_runs(tmp_path / "fr", FIGURES))
    assert status == 0
    data = record.load(output, "drive_rejection")
    assert [(line["pin_dbm"], line["fr_db"], line["fr_sample"], line["fr_port_db"], line["fr_port_sample"])
            for line in data["lines"]] == [(-3.0, 40.1, 9, 36.0, 7), (3.0, 45.0, 7, 39.0, 9)]
    assert data["cpu_s"] == 10.0
    assert data["cells"] == {"fr": {"doubler_core": "extracted"}}
    assert "typical  +3           2        45.0     7       39.0       9" in page.read_text()


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "spec" / "values.csv").unlink(), "values.csv"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where\n"), "columns"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(VALUES + "x,typical pin=3.0 sample 7,nan,dB,configured\n"),
     "not a finite figure"),
    (lambda folder: [path.unlink() for path in (folder / "spec" / "fr" / "typical_pin_3.0_sample_9").iterdir()]
     and (folder / "spec" / "fr" / "typical_pin_3.0_sample_9").rmdir(), "1 runs of fr at typical pin=3, 2 expected"),
    (lambda folder: (folder / "spec" / "fr" / "typical_pin_3.0_sample_9" / "post.log").write_text("fr_db = 4\n"),
     "fr_port_min_db printed 0 times"),
    (lambda folder: (folder / "spec" / "fr" / "typical_pin_3.0_sample_9" / "post.log").write_text(
        "fr_db = inf\nfr_port_min_db = 3\n"), "not a finite figure"),
    (lambda folder: (folder / "spec" / "fr" / "typical_pin_3.0_sample_9" / "run.log").write_text(
        "Error: no such vector\n"), "ngspice failed"),
])
def test_missing_or_garbled_input_writes_nothing(tmp_path, capsys, damage, says):
    command = fr_runs(tmp_path / "fr", FIGURES)
    damage(tmp_path / "fr")
    status, output, page = write(tmp_path, command)
    assert status == 1
    assert says in capsys.readouterr().err
    assert not output.exists() and not page.exists()


def test_command_that_is_not_signoff_sim_is_refused(tmp_path, capsys):
    status, _, _ = write(tmp_path, "signoff sim signoff/doubler.toml fr --shuffle --out x")
    assert status == 1
    assert "option --shuffle not understood" in capsys.readouterr().err


def test_run_folder_names_give_corner_settings_and_sample():
    corners = ["slow_cold", "slow_cold_fast_passives"]
    assert record.run_place("slow_cold_fast_passives", corners) == ("slow_cold_fast_passives", {}, None)
    assert record.run_place("slow_cold_band_0_pin_-3_vdd_1.32", corners) == (
        "slow_cold", {"band": 0.0, "pin": -3.0, "vdd": 1.32}, None)
    assert record.run_place("slow_cold_cload_2e-13_sample_4", corners) == ("slow_cold", {"cload": 2e-13}, 4)
    assert record.run_place("slow_cold_pin_0.0_tank_lead_0.2n", corners) == (
        "slow_cold", {"pin": 0.0, "tank_lead": pytest.approx(2e-10)}, None)
    with pytest.raises(record.RecordError, match="no corner"):
        record.run_place("typical", corners)


@pytest.mark.parametrize("row, values, expected", [
    ({"min": -12}, [-5.0, -7.0], -7.0), ({"min": -12}, [-7.0, -5.0], -7.0),
    ({"max": 1}, [0.2, 0.6], 0.6), ({"max": 1}, [0.6, 0.2], 0.6),
])
def test_worst_of_a_row_in_either_order(row, values, expected):
    assert record.worst(values, row) == expected


def test_reach_between_points_and_past_the_sweep():
    assert record.reach([(0, 0.2), (20, -0.6), (40, -1.4)], 1) == (30.0, False)
    assert record.reach([(0, 0.2), (20, 0.4), (40, 0.6)], 1) == (pytest.approx(80.0), True)
    assert record.reach([(0, 1.2), (20, 0.4)], 1) == (0.0, False)
    assert record.reach([(0, 0.2), (20, 0.2)], 1) == (None, True)


def test_budget_is_the_nearest_reach_of_either_output():
    curves = {("typical", 0.0): {"outp": {0: 0.1, 20: -0.3}, "outn": {0: 0.1, 20: 0.6}},
              ("slow_hot", 3.0): {"outp": {0: 0.4, 20: -0.2}, "outn": {0: 0.4, 20: 0.9}}}
    lines, summary = record.budget(curves, 1.0)
    assert summary["budgets"]["outn"] == {"ff": pytest.approx(24.0), "corner": "slow_hot", "pin_dbm": 3.0,
                                          "past_sweep": True}
    assert summary["budget_ff"] == pytest.approx(24.0)
    assert summary["centre_budget_ff"] == pytest.approx(36.0)
    assert lines[0]["outp_db_per_ff"] == pytest.approx(-0.02)


@pytest.mark.parametrize("change, says", [
    (lambda data: data.update(record="merged"), "a record of 'merged'"),
    (lambda data: data["lines"][0].pop("fr_db"), "KeyError"),
    (lambda data: data.pop("summary"), "no 'summary'"),
])
def test_garbled_record_is_refused(tmp_path, change, says):
    _, output, _ = write(tmp_path, fr_runs(tmp_path / "fr", FIGURES))
    data = json.loads(output.read_text())
    change(data)
    output.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match=says):
        record.load(output, "drive_rejection")


def test_record_with_nan_is_refused(tmp_path):
    _, output, _ = write(tmp_path, fr_runs(tmp_path / "fr", FIGURES))
    output.write_text(output.read_text().replace("40.1", "NaN"))
    with pytest.raises(record.RecordError, match="NaN is not a finite figure"):
        record.load(output, "drive_rejection")


def test_missed_figure_is_marked_and_listed():
    line = record.judged({"corner": "typical", "imbalance_db": -1.3}, "imbalance_db", {"max": 1}, magnitude=True)
    data = {"lines": [line]}
    assert record.table_lines(data, [("Imbalance", "{imbalance_db:+.2f}")])[3] == "-1.30 (missed)"
    assert record.judged({"gain": -5.0}, "gain", {"min": -12}) == {"gain": -5.0}
