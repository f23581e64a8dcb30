import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from rising_octave.record import RecordError as CpuTimeError
from rising_octave.record import (changed_inputs, configuration, log_seconds, read_json, run_place,  # noqa: F401
                                  run_seconds)


# RUN FOLDERS

def bench_runs(spec, corners, purpose):
    runs = [(bench.name, run_place(directory.name, corners)[0], purpose, directory, run_seconds(directory))
            for bench in sorted(Path(spec).glob("*/")) for directory in sorted(bench.glob("*/"))]
    if not runs:
        raise CpuTimeError(f"{spec}: no bench runs")
    return runs


def commit(root):
    # with every tag excluded, git names the commit by its hash
    try:
        described = subprocess.run(["git", "describe", "--always", "--abbrev=12", "--dirty", "--exclude", "*"],
                                   cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CpuTimeError(f"git cannot name the commit: {error}") from None
    return described.removesuffix("-dirty"), not described.endswith("-dirty")


def record(folders, root=".", configs="signoff"):
    configurations = []
    for folder in folders:
        path = Path(folder) / "report.json"
        report = read_json(path)
        if not isinstance(report.get("name"), str):
            raise CpuTimeError(f"{path}: no configuration name")
        if report.get("not_run"):
            raise CpuTimeError(f"{path}: a partial run (not run: {', '.join(report['not_run'])})")
        if not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
            raise CpuTimeError(f"{path}: no spec check")
        corners = [corner["name"] for corner in configuration(Path(configs) / f"{report['name']}.toml", root)[1]]
        changed = changed_inputs(report, root)
        if changed:
            raise CpuTimeError(f"{folder}: {len(changed)} inputs of the run differ from the working tree "
                               f"({', '.join(changed[:3])}), so the run cannot be named by a commit")
        runs = bench_runs(Path(folder) / "spec", corners, "rows")
        # each planted fault runs in its own copy of the project, unless it runs a command there
        for item in report["checks"].get("faults", {}).get("items", []):
            fault = Path(folder) / "faults" / item["name"]
            if not (fault / "command.log").is_file():
                runs += bench_runs(fault / "run" / "spec", corners, f"fault {item['name']}")
        finished = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
        wall = sum(entry["seconds"] for entry in report["checks"].values()
                   if isinstance(entry.get("seconds"), (int, float)))
        configurations.append({"name": report["name"], "verdict": report.get("verdict", ""), "runs": runs,
                               "corners": corners, "finished": finished, "wall": wall})
    names = [configuration["name"] for configuration in configurations]
    if len(set(names)) != len(names):
        raise CpuTimeError(f"the same configuration twice: {', '.join(names)}")
    return configurations


# TABLES

def markdown(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(line) + " |" for line in lines)]


def bench_table(configurations):
    """The runs of each configuration grouped by bench and purpose, the largest total first."""
    lines = []
    for configuration in configurations:
        groups = {}
        for bench, _, purpose, directory, seconds in configuration["runs"]:
            groups.setdefault((bench, purpose), []).append((seconds, directory.name))
        for (bench, purpose), runs in sorted(groups.items(), key=lambda item: -sum(run[0] for run in item[1])):
            spent = sum(seconds for seconds, _ in runs)
            slowest = max(runs)
            lines.append([configuration["name"], bench, purpose, str(len(runs)), f"{spent:.0f}",
                          f"{spent / len(runs):.0f}", f"{slowest[0]:.0f}", slowest[1]])
    return markdown(["Configuration", "Bench", "For", "Runs", "CPU (s)", "Mean (s)", "Max (s)", "Slowest run"], lines)


def corner_table(configurations):
    corners = list(dict.fromkeys(corner for configuration in configurations for corner in configuration["corners"]))
    groups = [(configuration["name"], configuration["runs"]) for configuration in configurations]
    if len(groups) > 1:
        groups.append(("all", [run for _, runs in groups for run in runs]))
    lines = [[name, *(f"{sum(run[4] for run in runs if run[1] == corner):.0f}" for corner in corners),
              f"{sum(run[4] for run in runs):.0f}"] for name, runs in groups]
    return markdown(["Configuration", *corners, "All (s)"], lines)


def render(configurations, head, clean, budget=None):
    everything = [run for configuration in configurations for run in configuration["runs"]]
    spent = sum(run[4] for run in everything)
    runs = ", ".join(f"`signoff run signoff/{configuration['name']}.toml` (verdict {configuration['verdict']}, "
                     f"finished {configuration['finished']:%Y-%m-%d %H:%M} UTC, its checks "
                     f"{configuration['wall']:.0f} s of wall-clock time)" for configuration in configurations)
    tree = f"commit {head}" + ("" if clean else " with uncommitted changes")
    text = (f"From {runs}, on {tree}, made by `make cputime`. The figures are ngspice's own CPU time, user and "
            f"system, one thread a run, read from each run's log. Every bench run of the rows and of the planted "
            f"faults is counted. The post scripts, the model's Python and the builds are not.")
    share = f", {100 * spent / budget:.0f} % of the budget of {budget:.0f} CPU s" if budget else ""
    out = [text, "", f"The {len(everything)} ngspice runs took {spent:.0f} CPU s in all{share}.", "",
           *bench_table(configurations), "", *corner_table(configurations)]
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
