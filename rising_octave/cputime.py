import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from rising_octave.record import RecordError as CpuTimeError
from rising_octave.record import (changed_inputs, configuration, log_seconds, read_json, run_place,  # noqa: F401
                                  run_seconds)

COMMAND = "make cputime"
SIMULATING_CHECKS = ("spec", "faults")


# RUN FOLDERS

def whole_run(folder):
    path = Path(folder) / "report.json"
    if not path.exists():
        raise CpuTimeError(f"{path}: no such file, so no whole run to read")
    report = read_json(path)
    if not isinstance(report.get("name"), str):
        raise CpuTimeError(f"{path}: no configuration name")
    if report.get("not_run"):
        raise CpuTimeError(f"{path}: a partial run (not run: {', '.join(report['not_run'])})")
    if not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise CpuTimeError(f"{path}: no spec check")
    return report


def bench_runs(spec, corners, purpose):
    spec = Path(spec)
    if not spec.is_dir():
        raise CpuTimeError(f"{spec}: no bench runs")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for directory in sorted(path for path in bench.iterdir() if path.is_dir()):
            try:
                corner, _, _ = run_place(directory.name, corners)
            except CpuTimeError as error:
                raise CpuTimeError(f"{directory}: {error}") from None
            runs.append((bench.name, corner, purpose, directory, run_seconds(directory)))
    if not runs:
        raise CpuTimeError(f"{spec}: no bench runs")
    return runs


def fault_runs(folder, report, corners):
    """The runs that each planted fault made in its copy of the project."""
    items = report["checks"].get("faults", {}).get("items", [])
    runs = []
    for item in items:
        fault = Path(folder) / "faults" / item["name"]
        if (fault / "command.log").is_file():
            continue
        runs += bench_runs(fault / "run" / "spec", corners, f"fault {item['name']}")
    return runs


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CpuTimeError(f"git cannot name the commit: {error}") from None
    return head, not status


def record(folders, root=".", configs="signoff"):
    configurations = []
    for folder in folders:
        report = whole_run(folder)
        name = report["name"]
        corners = [corner["name"] for corner in configuration(Path(configs) / f"{name}.toml", root)[1]]
        changed = changed_inputs(report, root)
        if changed:
            raise CpuTimeError(f"{folder}: {len(changed)} inputs of the run differ from the working tree "
                               f"({', '.join(changed[:3])}), so the run cannot be named by a commit")
        runs = bench_runs(Path(folder) / "spec", corners, "rows") + fault_runs(folder, report, corners)
        finished = datetime.fromtimestamp((Path(folder) / "report.json").stat().st_mtime, timezone.utc)
        checks = {check: entry.get("seconds") for check, entry in report["checks"].items()}
        configurations.append({"name": name, "verdict": report.get("verdict", ""), "folder": Path(folder),
                               "runs": runs, "corners": corners, "finished": finished, "checks": checks})
    names = [configuration["name"] for configuration in configurations]
    if len(set(names)) != len(names):
        raise CpuTimeError(f"the same configuration twice: {', '.join(names)}")
    return configurations


# TABLES

def markdown(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(line) + " |" for line in lines)]


def seconds_text(value):
    return f"{value:.0f}"


def total(runs):
    return sum(run[4] for run in runs)


def bench_lines(configurations):
    """The runs of each configuration grouped by bench and purpose, the largest total first."""
    lines = []
    for configuration in configurations:
        groups = {}
        for bench, _, purpose, directory, seconds in configuration["runs"]:
            groups.setdefault((bench, purpose), []).append((seconds, directory.name))
        for (bench, purpose), runs in sorted(groups.items(), key=lambda item: -sum(run[0] for run in item[1])):
            spent = sum(seconds for seconds, _ in runs)
            slowest = max(runs)
            lines.append([configuration["name"], bench, purpose, str(len(runs)), seconds_text(spent),
                          seconds_text(spent / len(runs)), seconds_text(slowest[0]), slowest[1]])
    return lines


def corner_table(configurations):
    corners = []
    for configuration in configurations:
        corners += [corner for corner in configuration["corners"] if corner not in corners]
    header = ["Configuration", *corners, "All (s)"]
    lines = []
    for configuration in configurations:
        totals = {corner: 0.0 for corner in corners}
        for _, corner, _, _, seconds in configuration["runs"]:
            totals[corner] += seconds
        lines.append([configuration["name"], *(seconds_text(totals[corner]) for corner in corners),
                      seconds_text(sum(totals.values()))])
    if len(configurations) > 1:
        everything = [run for configuration in configurations for run in configuration["runs"]]
        lines.append(["all", *(seconds_text(sum(run[4] for run in everything if run[1] == corner))
                               for corner in corners), seconds_text(total(everything))])
    return markdown(header, lines)


def check_table(configurations):
    header = ["Configuration", "Check", "Wall (s)"]
    lines = [[configuration["name"], check, f"{seconds:.1f}"] for configuration in configurations
             for check, seconds in configuration["checks"].items()
             if check not in SIMULATING_CHECKS and isinstance(seconds, (int, float)) and seconds >= 0.05]
    return markdown(header, lines) if lines else ["No other check took as much as 0.1 s."]


def wall(configuration):
    return sum(seconds for seconds in configuration["checks"].values() if isinstance(seconds, (int, float)))


def render(configurations, head, clean, budget=None):
    everything = [run for configuration in configurations for run in configuration["runs"]]
    spent = total(everything)
    runs = ", ".join(f"`signoff run signoff/{configuration['name']}.toml` (verdict {configuration['verdict']}, "
                     f"finished {configuration['finished']:%Y-%m-%d %H:%M} UTC, its checks "
                     f"{wall(configuration):.0f} s of wall-clock time)" for configuration in configurations)
    tree = f"commit {head}" + ("" if clean else " with uncommitted changes")
    text = (f"From {runs}, on {tree}, made by `{COMMAND}`. The figures are ngspice's own CPU time, user and "
            f"system, one thread a run, read from each run's log. Every bench run of the rows and of the planted "
            f"faults is counted. The post scripts, the model's Python and the builds are not.")
    out = [text, "", f"The {len(everything)} ngspice runs took {spent:.0f} CPU s in all"]
    if budget:
        out[-1] += f", {100 * spent / budget:.0f} % of the budget of {budget:.0f} CPU s"
    out[-1] += "."
    header = ["Configuration", "Bench", "For", "Runs", "CPU (s)", "Mean (s)", "Max (s)", "Slowest run"]
    out += ["", *markdown(header, bench_lines(configurations)), "", *corner_table(configurations), "",
            "The other checks, by wall-clock time from each report:", "", *check_table(configurations)]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.cputime")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each whole run")
    parser.add_argument("--budget", type=float, help="CPU seconds that the configurations may take together")
    parser.add_argument("--configs", default="signoff", help="folder of the configuration files, under --root")
    parser.add_argument("--output", help="also write the record here")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        configurations = record(arguments.folders, arguments.root, arguments.configs)
        head, clean = commit(arguments.root)
        text = render(configurations, head, clean, arguments.budget)
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if arguments.output:
        Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
