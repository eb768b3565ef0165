#!/usr/bin/env python3
# SHRIKE logic through the stock OpenROAD flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
from bench import print_cpu  # noqa: E402

FLOW_SECONDS = 2400
REPORT_SECONDS = 600
STAGE_LINE = re.compile(r"^(\d_\d_\w+)\s+(\d+)\s+\d+\s+\S+$")
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


class RunError(Exception):
    """A step of the flow that did not finish."""


def say(text):
    print(f"flow: {text}", flush=True)


def run_logged(command, log, timeout, env=None, stages=False):
    """Run a command with its output in a log file, and show the flow's stage lines as they pass."""
    started = time.monotonic()
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, bufsize=1, env=env)
        except OSError as error:
            raise RunError(f"cannot start {command[0]}: {error}") from error
        try:
            for line in process.stdout:
                out.write(line)
                match = STAGE_LINE.match(line.strip()) if stages else None
                if match:
                    say(f"{match.group(1)} took {match.group(2)} s")
                if time.monotonic() - started > timeout:
                    process.kill()
                    raise RunError(f"{command[0]} did not finish within {timeout} s (log {log})")
            status = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if status != 0:
        raise RunError(f"{' '.join(map(str, command))} exited with status {status} (log {log})")


def run_flow(work, threads):
    """Synthesis to the final report of the stock flow, in a work folder of its own."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RunError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={orfs}",
               f"NUM_CORES={threads}", "finish"]
    say(f"stock flow with {threads} threads, log {work / 'flow.log'}")
    run_logged(command, work / "flow.log", FLOW_SECONDS, stages=True)
    design = "ihp-sg13g2/shrike_logic/base"
    return orfs / "results" / design, orfs / "reports" / design, orfs / "logs" / design


def time_corner(work, results, corner, threads):
    """The routed design timed with one corner's Liberty alone."""
    log = work / f"timing_{corner}.log"
    env = dict(os.environ, SHRIKE_RESULTS=str(results), SHRIKE_CORNER=corner,
               SHRIKE_LIBERTY=str(LIBERTY / figures.LIBERTY[corner]),
               SHRIKE_SDC=str(ROOT / "flow/shrike_logic.sdc"))
    say(f"timing at {corner}, log {log}")
    run_logged(["openroad", "-no_init", "-threads", str(threads), "-exit", str(ROOT / "flow/report.tcl")],
               log, REPORT_SECONDS, env=env)
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")))
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    try:
        results, reports, flow_logs = run_flow(work, args.threads)
        logs = {corner: time_corner(work, results, corner, args.threads) for corner in ("slow", "fast")}
        values = figures.from_files(logs["slow"], logs["fast"], reports / "5_route_drc.rpt",
                                    flow_logs / "5_2_route.log")
    except (RunError, figures.ReportError) as error:
        say(f"failed: {error}")
        return 1
    say(f"wall time {time.monotonic() - started:.0f} s")

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
