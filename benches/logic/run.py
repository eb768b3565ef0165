#!/usr/bin/env python3
# SHRIKE logic bench runner

import argparse
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import print_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PARAMS = Path("tests/cases/logic_tt.params")
CORNER_PARAMS = {"slow": Path("tests/cases/logic_slow.params"),
                 "slow_cold": Path("tests/cases/logic_slow_cold.params"),
                 "fast_hot": Path("tests/cases/logic_fast_hot.params")}
CASES = Path("build/logic/logic_cases")
RESET = Path("benches/logic/reset.sh")

BUILD_SECONDS = 1800
CASES_SECONDS = 900
RESET_SECONDS = 600

CASE_START = re.compile(r"^\s*case\b")
CASE_LINE = re.compile(r"^case ([a-z0-9_]+) (PASS|FAIL: \S.*)$")
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$")
LOSS_START = re.compile(r"^refloss\b")
LOSS_LINE = re.compile(r"^refloss ([a-z_]+) ([a-z_]+) (\S+)$")
LOSS_STATES = ("wake", "search")
LOSS_CORNERS = ("tt", "slow", "slow_cold")
FIGURE_LIKE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=")


class RunError(Exception):
    """Something that the bench needs could not run."""


def say(text):
    print(f"logic: {text}", flush=True)


def echoed(line, prefix):
    """A line of a tool's output as the bench shows it. Only the bench's own figures may read as name = value."""
    if FIGURE_LIKE.match(prefix + line):
        return f"  | {line}"
    return f"{prefix}{line}"


def run_streamed(command, timeout, prefix=None, cwd=ROOT):
    """Run a command, echo its output as it comes after a prefix (none: quiet), and return its lines."""
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, bufsize=1)
    except OSError as error:
        raise RunError(f"cannot start {command[0]}: {error}") from error
    lines = []

    def read():
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            if prefix is not None:
                print(echoed(line, prefix), flush=True)

    reader = threading.Thread(target=read, daemon=True)
    reader.start()
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        process.kill()
        process.wait()
        raise RunError(f"{command[0]} did not finish within {timeout} s") from error
    reader.join()
    if status != 0:
        raise RunError(f"{' '.join(map(str, command))} exited with status {status}")
    return lines


def parsed(lines, start, pattern, what):
    """Matches of the lines that begin as start does, each of which must match pattern whole."""
    for line in lines:
        if not start.match(line):
            continue
        match = pattern.match(line)
        if not match:
            raise RunError(f"garbled {what} line: {line!r}")
        yield match


def tally(lines, expected):
    """Count failed and run cases; every expected case must report exactly once."""
    results = {}
    for match in parsed(lines, CASE_START, CASE_LINE, "case"):
        name = match.group(1)
        if name in results:
            raise RunError(f"case {name} reported twice")
        if name not in expected:
            raise RunError(f"case {name} is not in the case list")
        results[name] = match.group(2) == "PASS"
    missing = [name for name in expected if name not in results]
    if missing:
        raise RunError(f"no result from {len(missing)} cases: {', '.join(missing)}")
    failures = sum(1 for passed in results.values() if not passed)
    return failures, len(results)


def loss_delays(lines, corners=LOSS_CORNERS):
    """The longest delay from the first missing reference edge to ref_lost in each state, over the corners."""
    delays = {}
    for match in parsed(lines, LOSS_START, LOSS_LINE, "reference loss"):
        line = match.group(0)
        state, corner, text = match.groups()
        if state not in LOSS_STATES or corner not in corners:
            raise RunError(f"reference loss line of an unknown state or corner: {line!r}")
        if (state, corner) in delays:
            raise RunError(f"reference loss in {state} at {corner} reported twice")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"reference loss delay is not a number: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise RunError(f"reference loss delay is not a positive number: {line!r}")
        delays[(state, corner)] = value
    missing = [f"{state} at {corner}" for state in LOSS_STATES for corner in corners if (state, corner) not in delays]
    if missing:
        raise RunError(f"no reference loss delay for {', '.join(missing)}")
    return {state: max(delays[(state, corner)] for corner in corners) for state in LOSS_STATES}


def reset_unknowns(lines):
    """The count of unknown outputs that the reset test prints as its last line."""
    printed = [line.strip() for line in lines if line.strip()]
    if not printed:
        raise RunError("the reset test printed nothing")
    match = RESET_FIGURE.match(printed[-1])
    if not match:
        raise RunError(f"the reset test's last line is not reset_unknowns = K: {printed[-1]!r}")
    if sum(1 for line in printed if line.startswith("reset_unknowns")) != 1:
        raise RunError("the reset test printed reset_unknowns more than once")
    return int(match.group(1))


def build():
    """Build the model library and the case program, incrementally."""
    for makefile, what in (("model/Makefile", "model and Verilated logic"), ("benches/logic/Makefile", "cases")):
        say(f"building the {what}")
        start = time.monotonic()
        try:
            result = subprocess.run(["make", "-j", "2", "-f", makefile], cwd=ROOT, capture_output=True, text=True,
                                    timeout=BUILD_SECONDS)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunError(f"make -f {makefile} could not run: {error}") from error
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-30:]
            for line in tail:
                print(f"  make: {line}", flush=True)
            raise RunError(f"make -f {makefile} failed")
        say(f"built the {what} in {time.monotonic() - start:.1f} s")


def bench(cases_command, reset_command, params, corner_params=None):
    """Run the cases and the reset test, print the figures, and return the exit status."""
    problems = []
    figures = []
    corner_params = corner_params or {}

    # Cases around the model
    try:
        for path in (params, *corner_params.values()):
            if not (ROOT / path).is_file():
                raise RunError(f"the model parameter file {path} is missing")
        listed = run_streamed([*cases_command, "--list"], 60)
        if not listed:
            raise RunError("the case program lists no cases")
        corners = "".join(f", {corner} cold starts with {path}" for corner, path in corner_params.items())
        say(f"running {len(listed)} cases with {params}{corners}")
        start = time.monotonic()
        options = [word for corner, path in corner_params.items() for word in ("--corner", f"{corner}={path}")]
        lines = run_streamed([*cases_command, "--params", str(params), *options], CASES_SECONDS, "")
        failures, count = tally(lines, listed)
        say(f"{count} cases in {time.monotonic() - start:.1f} s, {failures} failed")
        figures += [f"failures = {failures}", f"cases = {count}"]
        delays = loss_delays(lines)
        figures += [f"refloss_{state}_cycles = {delays[state]:.3f}" for state in LOSS_STATES]
    except RunError as error:
        problems.append(str(error))

    # Icarus reset test
    try:
        if not (ROOT / reset_command[-1]).is_file():
            raise RunError(f"the reset test runner {reset_command[-1]} is missing")
        say("running the reset test in Icarus")
        figures.append(f"reset_unknowns = {reset_unknowns(run_streamed(reset_command, RESET_SECONDS, '  reset: '))}")
    except RunError as error:
        problems.append(str(error))

    for problem in problems:
        say(f"could not run: {problem}")
    for figure in figures:
        print(figure, flush=True)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run the SHRIKE logic bench from the project root.")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file at tt")
    for corner, path in CORNER_PARAMS.items():
        parser.add_argument(f"--{corner.replace('_', '-')}", type=Path, default=path, dest=corner,
                            help=f"model parameter file at {corner}, for its cold starts")
    args = parser.parse_args(argv)
    try:
        build()
    except RunError as error:
        say(f"could not run: {error}")
        return 1
    corner_params = {corner: getattr(args, corner) for corner in CORNER_PARAMS}
    status = bench([str(CASES)], ["bash", str(RESET)], args.params, corner_params)
    print_cpu()
    return status


if __name__ == "__main__":
    sys.exit(main())
