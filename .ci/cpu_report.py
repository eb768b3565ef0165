#!/usr/bin/env python3
# CPU table of a CI run
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_S = 12000
FIGURE = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
LOGS = ("command.log", "run.log")


class ReportError(Exception):
    """A CPU record that is missing or cannot be read."""


def read_steps(path):
    """Steps of the CI run and their CPU seconds, from lines 'name<TAB>seconds'."""
    if not path.is_file():
        raise ReportError(f"no step record {path}")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("\t")
        try:
            if len(parts) != 2 or not parts[0]:
                raise ValueError
            seconds = float(parts[1])
            if not seconds >= 0:
                raise ValueError
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read {line!r}") from None
        steps.append((parts[0], seconds))
    if not steps:
        raise ReportError(f"{path} records no step")
    return steps


def bench_key(log, config_folder):
    """(check, bench) of a bench run's log: spec or faults/NAME, and the folder name after spec."""
    parts = log.relative_to(config_folder).parts
    if "spec" not in parts or parts.index("spec") + 2 >= len(parts):
        return None
    at = parts.index("spec")
    check = f"faults/{parts[1]}" if parts[0] == "faults" and len(parts) > 2 else "spec"
    return check, parts[at + 1]


def read_benches(config_folder):
    """{(check, bench): [seconds of each run, None where a run printed no cpu_s]} of one configuration's folder."""
    runs = defaultdict(list)
    for log in sorted(path for name in LOGS for path in config_folder.rglob(name)):
        key = bench_key(log, config_folder)
        if key is None:
            continue
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) > 1:
            raise ReportError(f"{log} prints cpu_s {len(found)} times")
        if found:
            try:
                seconds = float(found[0])
            except ValueError:
                raise ReportError(f"{log}: cannot read cpu_s = {found[0]}") from None
            if not seconds >= 0:
                raise ReportError(f"{log}: cpu_s = {found[0]} is not a CPU time")
            runs[key].append(seconds)
        else:
            runs[key].append(None)
    return dict(runs)


def table(steps, total, benches):
    """The report's lines."""
    lines = ["ci: CPU (user and system) of each step, in seconds"]
    lines += [f"  {name:<34} {seconds:9.0f}" for name, seconds in steps]
    lines.append(f"  {'whole run':<34} {total:9.0f}")
    for config, found in benches.items():
        lines.append(f"ci: CPU of each bench of {config} as the bench prints it (cpu_s), in seconds")
        for (check, bench), runs in sorted(found.items()):
            known = [seconds for seconds in runs if seconds is not None]
            missing = len(runs) - len(known)
            note = f", {missing} without cpu_s" if missing else ""
            lines.append(f"  {check:<34} {bench:<18} {len(runs):3d} runs {sum(known):9.0f}{note}")
    verdict = "within" if total <= BUDGET_S else "over"
    lines.append(f"ci: CPU of the whole run {total:.0f} s, {verdict} the budget of {BUDGET_S} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU of a CI run by step and by bench")
    parser.add_argument("steps", type=Path, help="step record, one 'name<TAB>seconds' a line")
    parser.add_argument("--total", type=float, required=True, help="CPU seconds of the whole run")
    parser.add_argument("--config", action="append", default=[], metavar="NAME=FOLDER",
                        help="a configuration's signoff folder")
    args = parser.parse_args(argv)
    try:
        steps = read_steps(args.steps)
        benches = {}
        for entry in args.config:
            name, _, folder = entry.partition("=")
            if not name or not Path(folder).is_dir():
                raise ReportError(f"no signoff folder for {entry!r}")
            benches[name] = read_benches(Path(folder))
    except ReportError as error:
        print(f"ci: cpu report: {error}", file=sys.stderr)
        return 1
    if not args.total >= 0:
        print(f"ci: cpu report: the total {args.total} is not a CPU time", file=sys.stderr)
        return 1
    print("\n".join(table(steps, args.total, benches)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
