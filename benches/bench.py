# Bench reporting and deck runs
import os
import re
import resource
import subprocess
import sys
import time

FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small"
                    r"|no such command|Unable to open input file|is not a valid|mismatched XSPICE/co-simulator"
                    r"|d_cosim failed|Cannot open shared library|time reversal|Icarus shim failed", re.M)


def cpu_seconds():
    """User and system CPU seconds of this process, its threads and every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """Print the bench's CPU seconds as a figure, for the CI's CPU table."""
    print(f"cpu_s = {cpu_seconds():.2f}", flush=True)


class Bench:
    """Messages, figures, part times and ngspice runs of one bench, labelled with its name."""

    def __init__(self, name):
        self.name = name
        self.times = {}
        self.decks = {}
        self.runs = []

    def fail(self, message):
        print(f"{self.name} bench: {message}", file=sys.stderr, flush=True)
        sys.exit(1)

    def note(self, message):
        print(f"{self.name} bench: {message}", file=sys.stderr, flush=True)

    def figure(self, name, number, source):
        """Print one figure and, on stderr, the run that made it."""
        print(f"{name} = {number}", flush=True)
        print(f"info: {name} from {source}", file=sys.stderr, flush=True)

    def timer(self, part):
        return _Timer(self, part)

    def report_times(self, started):
        self.times["total"] = time.monotonic() - started
        self.note("times: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in self.times.items()))
        print_cpu()

    def record_run(self, name, started, usage):
        """Keep one ngspice run's wall and CPU seconds under its deck's name and in runs."""
        self.decks[name] = (time.monotonic() - started, usage.ru_utime + usage.ru_stime)
        self.runs.append(self.decks[name])

    def run_deck(self, folder, name, text):
        """Run one deck in batch mode; any ngspice or co-simulation error ends the bench.

        The deck's wall and CPU seconds are kept in decks by its name, and every run's in runs."""
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)
        started = time.monotonic()
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            # Reap it with wait4 for this process's own CPU time, as decks may run side by side
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.record_run(name, started, usage)
        output = log.read_text(errors="replace")
        if process.returncode != 0 or FAILED.search(output):
            self.fail(f"ngspice failed on {deck}, see {log}")
        return output


class _Timer:
    def __init__(self, bench, part):
        self.bench = bench
        self.part = part

    def __enter__(self):
        self.start = time.monotonic()
        self.bench.note(f"{self.part} ...")
        return self

    def __exit__(self, *exc):
        self.bench.times[self.part] = time.monotonic() - self.start
        self.bench.note(f"{self.part} took {self.bench.times[self.part]:.0f} s")
