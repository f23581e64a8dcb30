import hashlib
import json
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from rising_octave import cputime

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]


def ngspice_log(seconds):
    return (f"Circuit: bench\nfoo = 1\nTotal analysis time (seconds) = 99.5\nngspice CPU time (seconds) = {seconds}\n"
            "Note: Simulation executed from .control section\n")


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


def whole_run(folder, name, not_run=(), faults=(), inputs=None):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {"lock": {"seconds": 0.1}, "drc": {"seconds": 6.7}, "spec": {"seconds": 300.0},
              "faults": {"seconds": 120.0, "items": [{"name": fault} for fault in faults]}}
    report = {"name": name, "verdict": "PASS", "not_run": list(not_run), "checks": checks, "inputs": inputs or {}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def records(tmp_path):
    core = whole_run(tmp_path / "doubler_core", "doubler_core")
    for corner, seconds in zip(CORNERS, (35.2, 29.1, 26.5, 29.9)):
        deck_run(core, "cg", corner, seconds)
    doubler = whole_run(tmp_path / "doubler", "doubler", faults=["replica_bias_tap"])
    for corner, seconds in zip(CORNERS, (6.0, 8.0, 7.0, 5.0)):
        deck_run(doubler / "faults" / "replica_bias_tap" / "run", "cg", corner, seconds)
    for corner, seconds in zip(CORNERS, (100.0, 140.0, 120.0, 90.0)):
        deck_run(doubler, "function", corner, seconds)
        command_run(doubler, "model", corner, (2.0, 30.0, seconds / 10))
    for sample, seconds in enumerate((10.0, 14.0, 12.0), 1):
        deck_run(doubler, "fr", f"slow_hot_sample_{sample}", seconds)
    deck_run(doubler, "cg", "typical_band_0.0_pin_-3.0", 50.0)
    return core, doubler


def generate(*folders, budget=None):
    extra = ["--budget", str(budget)] if budget else []
    return cputime.main([*map(str, folders), "--root", str(ROOT), *extra])


def tables(text):
    """Body rows of each Markdown table, header first."""
    found, body = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            if not re.fullmatch(r"\|(---\|)+", line):
                body.append([cell.strip() for cell in line.strip("|").split("|")])
        elif body:
            found.append(body)
            body = []
    return found


# known runs

def test_known_runs_give_known_tables(tmp_path, capsys):
    core, doubler = records(tmp_path)

    assert generate(core, doubler, budget=4500) == 0

    text = capsys.readouterr().out
    benches, corners = tables(text)
    assert benches[0] == ["Configuration", "Bench", "For", "Runs", "CPU (s)", "Mean (s)", "Max (s)", "Slowest run"]
    assert benches[1:] == [
        ["doubler_core", "cg", "rows", "4", "121", "30", "35", "typical"],
        ["doubler", "function", "rows", "4", "450", "112", "140", "slow_hot"],
        # each model run adds its three decks: 32 + seconds / 10
        ["doubler", "model", "rows", "4", "173", "43", "46", "slow_hot"],
        ["doubler", "cg", "rows", "1", "50", "50", "50", "typical_band_0.0_pin_-3.0"],
        ["doubler", "fr", "rows", "3", "36", "12", "14", "slow_hot_sample_2"],
        ["doubler", "cg", "fault replica_bias_tap", "4", "26", "6", "8", "slow_hot"],
    ]
    assert corners[0] == ["Configuration", *CORNERS, "All (s)"]
    assert corners[1] == ["doubler_core", "35", "29", "26", "30", "121"]
    # typical: function 100 + model 42 + cg 50 + fault 6; slow_hot: 140 + 46 + fr 36 + fault 8
    assert corners[2] == ["doubler", "198", "230", "171", "136", "735"]
    assert corners[3] == ["all", "233", "259", "198", "166", "856"]
    flat = " ".join(text.split())
    assert "The 20 ngspice runs took 856 CPU s in all, 19 % of the budget of 4500 CPU s." in flat
    assert "`signoff run signoff/doubler_core.toml` (verdict PASS, finished" in flat
    assert "its checks 427 s of wall-clock time" in flat
    assert "made by `make cputime`" in flat and "on commit " in flat


@pytest.mark.parametrize("order", [(140.0, 100.0), (100.0, 140.0)])
def test_slowest_run_in_either_order(tmp_path, capsys, order):
    folder = whole_run(tmp_path / "doubler", "doubler")
    deck_run(folder, "kick", "typical", order[0])
    deck_run(folder, "kick", "fast_cold", order[1])

    assert generate(folder) == 0

    benches = tables(capsys.readouterr().out)[0]
    assert benches[1] == ["doubler", "kick", "rows", "2", "240", "120", "140",
                          "typical" if order[0] > order[1] else "fast_cold"]


# missing or garbled logs

def refused(capsys, *folders, says):
    assert generate(*folders) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_log_without_its_time_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    log = doubler / "spec" / "fr" / "slow_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("ngspice CPU time (seconds) = 14.0\n", ""))
    refused(capsys, core, doubler, says="slow_hot_sample_2/run.log: 0 lines 'ngspice CPU time'")


def test_missing_command_log_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    (doubler / "spec" / "model" / "slow_cold" / "held.log").unlink()
    refused(capsys, core, doubler, says="held.log")


def test_time_printed_twice_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    log = core / "spec" / "cg" / "typical" / "run.log"
    log.write_text(log.read_text() + "ngspice CPU time (seconds) = 3.0\n")
    refused(capsys, core, doubler, says="2 lines 'ngspice CPU time'")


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
    refused(capsys, core, doubler, says="report.json: no such file")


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


def test_missing_fault_runs_fail(tmp_path, capsys):
    core, doubler = records(tmp_path)
    shutil.rmtree(doubler / "faults" / "replica_bias_tap" / "run" / "spec")
    refused(capsys, core, doubler, says="replica_bias_tap/run/spec: no bench runs")


def test_run_of_another_tree_fails(tmp_path, capsys):
    core, _ = records(tmp_path)
    doubler = whole_run(tmp_path / "doubler", "doubler", inputs={"benches/cg.sp": "0" * 64})
    deck_run(doubler, "cg", "typical", 5.0)
    refused(capsys, core, doubler, says="1 inputs of the run differ from the working tree (benches/cg.sp)")


def test_run_of_this_tree_passes(tmp_path, capsys):
    digest = hashlib.sha256((ROOT / "benches" / "cg.sp").read_bytes()).hexdigest()
    doubler = whole_run(tmp_path / "doubler", "doubler", inputs={"benches/cg.sp": digest})
    deck_run(doubler, "cg", "typical", 5.0)
    assert generate(doubler) == 0
    assert len(tables(capsys.readouterr().out)[1]) == 2


# the decks' own CPU time

def test_every_deck_prints_its_cpu_time():
    decks = set()
    for config in ("signoff/doubler.toml", "signoff/doubler_core.toml"):
        decks |= set(re.findall(r'(?m)^deck = "(.+)"', (ROOT / config).read_text()))
    assert decks
    for deck in sorted(decks):
        control = (ROOT / deck).read_text().split(".control", 1)[1]
        lines = [line.strip() for line in control.splitlines() if line.strip()]
        assert lines[-3:] == ["shell sh $ROOT/benches/cpu_time.sh", ".endc", ".end"], deck


CPU_DECK = """cpu time: an RC driven for 400k steps
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1p 400n
shell sh {script}
.endc
.end
"""


def test_cpu_time_matches_the_process_accounting(tmp_path):
    (tmp_path / "cpu.sp").write_text(CPU_DECK.format(script=ROOT / "benches" / "cpu_time.sh"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "cpu.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    assert done.returncode == 0
    (tmp_path / "cpu.log").write_text(done.stdout)
    printed = cputime.log_seconds(tmp_path / "cpu.log")
    accounted = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert accounted > 0.3
    assert printed == pytest.approx(accounted, rel=0.25, abs=0.05)


def test_cpu_time_outside_ngspice_prints_no_time(tmp_path):
    done = subprocess.run(["sh", str(ROOT / "benches" / "cpu_time.sh")], capture_output=True, text=True, timeout=30)
    (tmp_path / "run.log").write_text(done.stdout)

    assert "no ngspice process" in done.stdout
    with pytest.raises(cputime.CpuTimeError, match="0 lines 'ngspice CPU time'"):
        cputime.log_seconds(tmp_path / "run.log")


# three configurations

REPLICA_CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "typical"
process = "tt"
[[corner]]
name = "slow_hot"
process = "ss"
[[corner]]
name = "slow_cold"
process = "ss"
[[corner]]
name = "fast_cold"
process = "ff"
"""


def configs_with_replica(tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    for name in ("doubler", "doubler_core"):
        shutil.copy(ROOT / "signoff" / f"{name}.toml", configs)
    (configs / "replica_bias.toml").write_text(REPLICA_CONFIG)
    return configs


def test_three_configurations_add_up(tmp_path, capsys):
    core, doubler = records(tmp_path)
    replica = whole_run(tmp_path / "replica_bias", "replica_bias")
    for corner, seconds in zip(CORNERS, (4.0, 6.5, 5.5, 3.0)):
        deck_run(replica, "function", corner, seconds)
    configs = configs_with_replica(tmp_path)

    assert cputime.main([str(core), str(replica), str(doubler), "--root", str(ROOT), "--configs", str(configs),
                         "--budget", "4500"]) == 0

    text = capsys.readouterr().out
    benches, corners = tables(text)
    assert ["replica_bias", "function", "rows", "4", "19", "5", "6", "slow_hot"] in benches
    assert [line[0] for line in corners[1:]] == ["doubler_core", "replica_bias", "doubler", "all"]
    assert corners[2] == ["replica_bias", "4", "6", "6", "3", "19"]
    # 856 for the core and the doubler, as in test_known_runs_give_known_tables, and 19 more
    assert corners[4] == ["all", "237", "266", "203", "169", "875"]
    flat = " ".join(text.split())
    assert "The 24 ngspice runs took 875 CPU s in all, 19 % of the budget of 4500 CPU s." in flat
    assert "`signoff run signoff/replica_bias.toml` (verdict PASS" in flat


def test_third_configuration_without_its_file_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    replica = whole_run(tmp_path / "replica_bias", "replica_bias")
    deck_run(replica, "function", "typical", 4.0)
    configs = configs_with_replica(tmp_path)
    (configs / "replica_bias.toml").unlink()

    assert cputime.main([str(core), str(replica), str(doubler), "--root", str(ROOT), "--configs",
                         str(configs)]) == 1
    assert "replica_bias.toml" in capsys.readouterr().err


def test_configuration_given_twice_fails(tmp_path, capsys):
    core, doubler = records(tmp_path)
    again = whole_run(tmp_path / "again", "doubler_core")
    deck_run(again, "cg", "typical", 3.0)
    refused(capsys, core, doubler, again, says="the same configuration twice")


# the commit that the record names

def git(root, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments], cwd=root,
                   check=True, capture_output=True)


def committed_tree(tmp_path):
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "replica_bias.toml").write_text(REPLICA_CONFIG)
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "configuration")
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()
    replica = whole_run(tmp_path / "replica_bias", "replica_bias")
    deck_run(replica, "function", "typical", 4.0)
    return root, head, replica


def test_record_names_a_clean_commit(tmp_path, capsys):
    root, head, replica = committed_tree(tmp_path)
    (root / "untracked.txt").write_text("not part of the tree\n")

    assert cputime.main([str(replica), "--root", str(root)]) == 0

    flat = " ".join(capsys.readouterr().out.split())
    assert f"on commit {head}, made by" in flat
    assert "uncommitted" not in flat


def test_record_says_when_the_tree_was_dirty(tmp_path, capsys):
    root, head, replica = committed_tree(tmp_path)
    with open(root / "signoff" / "replica_bias.toml", "a") as handle:
        handle.write("# edited after the commit\n")

    assert cputime.main([str(replica), "--root", str(root)]) == 0

    flat = " ".join(capsys.readouterr().out.split())
    assert f"on commit {head} with uncommitted changes, made by" in flat


def test_record_outside_a_repository_fails(tmp_path, capsys):
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "replica_bias.toml").write_text(REPLICA_CONFIG)
    replica = whole_run(tmp_path / "replica_bias", "replica_bias")
    deck_run(replica, "function", "typical", 4.0)

    assert cputime.main([str(replica), "--root", str(root)]) == 1
    assert "git cannot name the commit" in capsys.readouterr().err
