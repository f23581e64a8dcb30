"""Simulation time of the last whole sign-off runs, bench by bench, from each run's ngspice logs."""

import argparse
import json
import re
import sys
from pathlib import Path

from rising_octave.crossings import table
from rising_octave.rfmode import RfModeError, configuration_rows, run_place

COMMAND = "make cputime"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (?P<seconds>\S+)\s*$")
SAMPLE = re.compile(r"^(?P<place>.+)_sample_(?P<sample>\d+)$")


class CpuTimeError(Exception):
    pass


# LOGS

def log_seconds(path):
    """The one elapsed time that `rusage all` printed in an ngspice log."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CpuTimeError(f"{path}: {error}") from None
    found = [match["seconds"] for match in map(ELAPSED.match, lines) if match]
    if len(found) != 1:
        raise CpuTimeError(f"{path}: {len(found)} lines 'Total elapsed time', one expected; "
                           "the deck needs 'rusage all' at the end of its .control")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CpuTimeError(f"{path}: elapsed time '{found[0]}' is not a number") from None
    if not seconds >= 0:
        raise CpuTimeError(f"{path}: elapsed time {found[0]} is not a time")
    return seconds


def ngspice_logs(directory):
    """A deck bench's run.log, or the logs of the decks that a command bench wrote."""
    directory = Path(directory)
    if (directory / "run.sp").is_file():
        return [directory / "run.log"]
    logs = [deck.with_suffix(".log") for deck in sorted(directory.glob("*.sp"))]
    if not logs:
        raise CpuTimeError(f"{directory}: no ngspice deck, so no time")
    return logs


def run_seconds(directory):
    return sum(log_seconds(log) for log in ngspice_logs(directory))


# RUN FOLDERS

def whole_run(folder):
    """Name of the configuration, refusing a partial run."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CpuTimeError(f"{path}: no such file, so no whole run to read") from None
    except (OSError, json.JSONDecodeError) as error:
        raise CpuTimeError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise CpuTimeError(f"{path}: no configuration name")
    if report.get("not_run"):
        raise CpuTimeError(f"{path}: a partial run (not run: {', '.join(report['not_run'])})")
    return report["name"], report.get("verdict", "")


def bench_runs(folder, corners):
    """(bench, corner, run folder, seconds) of every bench run under folder/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CpuTimeError(f"{spec}: no bench runs")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for directory in sorted(path for path in bench.iterdir() if path.is_dir()):
            sample = SAMPLE.match(directory.name)
            try:
                corner, _ = run_place(sample["place"] if sample else directory.name, corners)
            except RfModeError as error:
                raise CpuTimeError(f"{directory}: {error}") from None
            runs.append((bench.name, corner, directory, run_seconds(directory)))
    if not runs:
        raise CpuTimeError(f"{spec}: no bench runs")
    return runs


def record(folders, root="."):
    """Every run of each configuration, in the order given."""
    configurations = []
    for folder in folders:
        name, verdict = whole_run(folder)
        try:
            _, corners = configuration_rows(Path("signoff") / f"{name}.toml", root)
        except RfModeError as error:
            raise CpuTimeError(str(error)) from None
        configurations.append({"name": name, "verdict": verdict, "folder": Path(folder),
                               "runs": bench_runs(folder, corners), "corners": corners})
    names = [configuration["name"] for configuration in configurations]
    if len(set(names)) != len(names):
        raise CpuTimeError(f"the same configuration twice: {', '.join(names)}")
    return configurations


# TABLES

def seconds_text(value):
    return f"{value:.0f}"


def bench_table(configurations):
    header = ["Configuration", "Bench", "Runs", "Total (s)", "Mean (s)", "Max (s)", "Slowest run"]
    lines = []
    for configuration in configurations:
        benches = {}
        for bench, _, directory, seconds in configuration["runs"]:
            benches.setdefault(bench, []).append((seconds, directory.name))
        for bench, runs in benches.items():
            total = sum(seconds for seconds, _ in runs)
            slowest = max(runs)
            lines.append([configuration["name"], bench, str(len(runs)), seconds_text(total),
                          seconds_text(total / len(runs)), seconds_text(slowest[0]), slowest[1]])
        total = sum(run[3] for run in configuration["runs"])
        lines.append([configuration["name"], "all", str(len(configuration["runs"])), seconds_text(total),
                      "", "", ""])
    everything = [run for configuration in configurations for run in configuration["runs"]]
    lines.append(["both", "all", str(len(everything)), seconds_text(sum(run[3] for run in everything)),
                  "", "", ""])
    return table(header, lines)


def corner_table(configurations):
    corners = []
    for configuration in configurations:
        corners += [corner for corner in configuration["corners"] if corner not in corners]
    header = ["Configuration", *corners, "All (s)"]
    lines = []
    for configuration in configurations:
        totals = {corner: 0.0 for corner in corners}
        for _, corner, _, seconds in configuration["runs"]:
            totals[corner] += seconds
        lines.append([configuration["name"], *(seconds_text(totals[corner]) for corner in corners),
                      seconds_text(sum(totals.values()))])
    return table(header, lines)


def render(configurations):
    runs = "; ".join(f"signoff run signoff/{configuration['name']}.toml ({configuration['folder']}, "
                     f"verdict {configuration['verdict']})" for configuration in configurations)
    out = [f"Seconds of simulation from ngspice's elapsed time in each run's log, one thread a run: {runs}.",
           "", "By bench", "", *bench_table(configurations), "", "By corner", "", *corner_table(configurations)]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.cputime")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each whole run")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        text = render(record(arguments.folders, arguments.root))
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
