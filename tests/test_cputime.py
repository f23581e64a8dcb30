import json
import re
from pathlib import Path

import pytest

from rising_octave import cputime

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
TAIL = "Total analysis time (seconds) = 1.5\n"


def ngspice_log(seconds):
    return f"Circuit: bench\nfoo = 1\nTotal elapsed time (seconds) = {seconds} \nTotal DRAM available = 1 MB.\n{TAIL}"


def deck_run(folder, bench, name, seconds):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"{bench}: a deck\n")
    (run / "run.log").write_text(ngspice_log(seconds))
    (run / "post.log").write_text("cg_db = -4.0\n")
    return run


def command_run(folder, bench, name, seconds):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("cg_error_db = 0.6\n")
    for deck, value in zip(("idle", "held", "transient"), seconds):
        (run / f"{deck}.sp").write_text("model: a deck\n")
        (run / f"{deck}.log").write_text(ngspice_log(value))
    return run


def whole_run(folder, name, not_run=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "PASS", "not_run": list(not_run)}))
    return folder


def records(tmp_path):
    core = whole_run(tmp_path / "doubler_core", "doubler_core")
    for corner, seconds in zip(CORNERS, (35.2, 29.1, 26.5, 29.9)):
        deck_run(core, "cg", corner, seconds)
    doubler = whole_run(tmp_path / "doubler", "doubler")
    for corner, seconds in zip(CORNERS, (100.0, 140.0, 120.0, 90.0)):
        deck_run(doubler, "function", corner, seconds)
        command_run(doubler, "model", corner, (2.0, 30.0, seconds / 10))
    for sample, seconds in enumerate((10.0, 14.0, 12.0), 1):
        deck_run(doubler, "fr", f"slow_hot_sample_{sample}", seconds)
    deck_run(doubler, "cg", "typical_band_0.0_pin_-3.0", 50.0)
    return core, doubler


def generate(*folders):
    return cputime.main([*map(str, folders), "--root", str(ROOT)])


def tables(text):
    found, body, rules = [], [], 0
    for line in text.splitlines():
        if re.fullmatch(r"=+( +=+)+", line):
            rules += 1
            if rules == 3:
                found.append(body)
                body, rules = [], 0
        elif rules:
            body.append(re.split(r"\s{2,}", line.strip()))
    return found


# known runs

def test_known_runs_give_known_tables(tmp_path, capsys):
    core, doubler = records(tmp_path)

    assert generate(core, doubler) == 0

    text = capsys.readouterr().out
    benches, corners = tables(text)
    assert benches[0] == ["Configuration", "Bench", "Runs", "Total (s)", "Mean (s)", "Max (s)", "Slowest run"]
    assert benches[1:] == [
        ["doubler_core", "cg", "4", "121", "30", "35", "typical"],
        ["doubler_core", "all", "4", "121"],
        ["doubler", "cg", "1", "50", "50", "50", "typical_band_0.0_pin_-3.0"],
        ["doubler", "fr", "3", "36", "12", "14", "slow_hot_sample_2"],
        ["doubler", "function", "4", "450", "112", "140", "slow_hot"],
        # each model run adds its three decks: 32 + seconds / 10
        ["doubler", "model", "4", "173", "43", "46", "slow_hot"],
        ["doubler", "all", "12", "709"],
        ["both", "all", "16", "830"],
    ]
    assert corners[0] == ["Configuration", *CORNERS, "All (s)"]
    assert corners[1] == ["doubler_core", "35", "29", "26", "30", "121"]
    # typical: function 100 + model 42 + cg 50; slow_hot: 140 + 46 + fr 36
    assert corners[2] == ["doubler", "192", "222", "164", "131", "709"]
    assert "signoff run signoff/doubler_core.toml" in text and "verdict PASS" in text


@pytest.mark.parametrize("order", [(140.0, 100.0), (100.0, 140.0)])
def test_slowest_run_in_either_order(tmp_path, capsys, order):
    folder = whole_run(tmp_path / "doubler", "doubler")
    deck_run(folder, "kick", "typical", order[0])
    deck_run(folder, "kick", "fast_cold", order[1])

    assert generate(folder) == 0

    benches, _ = tables(capsys.readouterr().out)
    assert benches[1] == ["doubler", "kick", "2", "240", "120", "140", "typical" if order[0] > order[1] else "fast_cold"]


# missing or garbled logs

def refused(capsys, *folders, says):
    assert generate(*folders) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_log_without_its_time_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    log = doubler / "spec" / "fr" / "slow_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("Total elapsed time (seconds) = 14.0 \n", ""))
    refused(capsys, core, doubler, says="slow_hot_sample_2/run.log: 0 lines 'Total elapsed time'")


def test_missing_command_log_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    (doubler / "spec" / "model" / "slow_cold" / "held.log").unlink()
    refused(capsys, core, doubler, says="held.log")


def test_time_printed_twice_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    log = core / "spec" / "cg" / "typical" / "run.log"
    log.write_text(log.read_text() + "Total elapsed time (seconds) = 3.0 \n")
    refused(capsys, core, doubler, says="2 lines 'Total elapsed time'")


def test_garbled_time_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    log = core / "spec" / "cg" / "typical" / "run.log"
    log.write_text(log.read_text().replace("= 35.2", "= 35.2.1"))
    refused(capsys, core, doubler, says="is not a number")


def test_partial_run_fails(tmp_path, capsys):
    core, _ = records(tmp_path)
    doubler = whole_run(tmp_path / "doubler", "doubler", not_run=["faults"])
    refused(capsys, core, doubler, says="a partial run (not run: faults)")


def test_missing_report_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    (doubler / "report.json").unlink()
    refused(capsys, core, doubler, says="no whole run")


def test_run_at_an_unknown_corner_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    deck_run(doubler, "kick", "nominal", 5.0)
    refused(capsys, core, doubler, says="at no corner of the specification")


def test_command_bench_without_decks_fails(tmp_path, capsys):
    folder = whole_run(tmp_path / "doubler", "doubler")
    run = folder / "spec" / "model" / "typical"
    run.mkdir(parents=True)
    (run / "run.log").write_text("model bench: failed\n")
    refused(capsys, folder, says="no ngspice deck")
