#!/usr/bin/env python3
# Run a command and show its bench logs as they grow

import argparse
import os
import select
import subprocess
import sys
from pathlib import Path

POLL_SECONDS = 1.0


class Follower:
    """New whole lines of one log file, from its start, across a file that is replaced or truncated."""

    def __init__(self, path, prefix):
        self.path = Path(path)
        self.prefix = prefix
        self.offset = 0
        self.inode = None
        self.partial = b""
        self.seen = False

    def lines(self, final=False):
        try:
            status = self.path.stat()
            if status.st_ino != self.inode or status.st_size < self.offset:
                self.inode, self.offset, self.partial = status.st_ino, 0, b""
            with self.path.open("rb") as handle:
                handle.seek(self.offset)
                data = handle.read()
        except OSError:
            return []
        self.seen = True
        self.offset += len(data)
        text = self.partial + data
        found = []
        if b"\n" in text:
            complete, self.partial = text.rsplit(b"\n", 1)
            found = complete.decode(errors="replace").split("\n")
        else:
            self.partial = text
        if final and self.partial:
            found.append(self.partial.decode(errors="replace"))
            self.partial = b""
        return [f"{self.prefix}{line}" for line in found]


def follow(command, logs, prefix="| ", poll=POLL_SECONDS, out=sys.stdout):
    """Run the command and return its exit status. What the logs gain is printed as it comes, and always
    ahead of the command's own next line, so the command's closing summary stays last."""
    followers = [Follower(path, prefix) for path in logs]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        print(f"follow: cannot start {command[0]}: {error}", file=sys.stderr, flush=True)
        return 127

    def drain(final=False):
        for follower in followers:
            for line in follower.lines(final):
                print(line, file=out, flush=True)

    pending = b""
    while True:
        ready, _, _ = select.select([process.stdout], [], [], poll)
        chunk = os.read(process.stdout.fileno(), 65536) if ready else None
        if chunk == b"":
            break
        drain()
        if chunk:
            pending += chunk
            complete, _, pending = pending.rpartition(b"\n")
            if complete:
                print(complete.decode(errors="replace"), file=out, flush=True)
    status = process.wait()
    drain(final=True)
    if pending:
        print(pending.decode(errors="replace"), file=out, flush=True)
    for follower in followers:
        if not follower.seen:
            print(f"follow: {follower.path} never appeared", file=sys.stderr, flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and print its log files' new lines as they come.")
    parser.add_argument("--log", action="append", default=[], help="a log file to follow (repeat for more)")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command or not args.log:
        parser.error("give at least one --log and a command after --")
    status = follow(command, args.log)
    return status if status >= 0 else 128 - status


if __name__ == "__main__":
    sys.exit(main())
