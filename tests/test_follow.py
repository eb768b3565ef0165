# Log follower of the make targets
import importlib.util
import io
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("follow", ROOT / "benches" / "follow.py")
follow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(follow)


def writer(log, script):
    """A command that writes to the log as a bench would, in Python."""
    body = f"import sys, time\nlog = open({str(log)!r}, 'w', buffering=1)\n" + script
    return [sys.executable, "-c", body]


def test_lines_come_in_order_and_the_status_is_the_commands(tmp_path):
    print("follows a growing log and keeps the exit status")
    log = tmp_path / "command.log"
    script = ("log.write('model bench: preset sweeps ...\\n'); time.sleep(0.3)\n"
              "log.write('model bench: window'); time.sleep(0.3)\n"
              "log.write(' sweeps ...\\n'); log.write('band = 4')\n"
              "sys.exit(3)\n")
    out = io.StringIO()
    status = follow.follow(writer(log, script), [log], poll=0.05, out=out)
    assert status == 3
    assert out.getvalue().splitlines() == ["| model bench: preset sweeps ...", "| model bench: window sweeps ...",
                                           "| band = 4"]


def test_a_passing_command_passes(tmp_path):
    print("exit status 0 is kept")
    log = tmp_path / "command.log"
    out = io.StringIO()
    assert follow.follow(writer(log, "log.write('done\\n')\n"), [log], poll=0.05, out=out) == 0
    assert out.getvalue() == "| done\n"


def test_a_replaced_log_is_read_from_its_start(tmp_path):
    print("reads a replaced log again from its first line")
    log = tmp_path / "command.log"
    script = ("log.write('first run, a long line\\n'); log.close(); time.sleep(0.3)\n"
              "import os; os.remove(log.name); log = open(log.name, 'w', buffering=1)\n"
              "log.write('second\\n'); time.sleep(0.2)\n")
    out = io.StringIO()
    assert follow.follow(writer(log, script), [log], poll=0.05, out=out) == 0
    assert out.getvalue().splitlines() == ["| first run, a long line", "| second"]


def test_a_log_that_never_appears_is_named(tmp_path, capsys):
    print("names a log that the run never wrote")
    out = io.StringIO()
    status = follow.follow([sys.executable, "-c", "import sys; sys.exit(1)"], [tmp_path / "absent.log"], poll=0.05,
                           out=out)
    assert status == 1
    assert out.getvalue() == ""
    assert "absent.log never appeared" in capsys.readouterr().err


def test_a_command_that_cannot_start_fails(tmp_path, capsys):
    print("a missing command fails")
    assert follow.follow([str(tmp_path / "no_such_tool")], [tmp_path / "x.log"], poll=0.05) == 127
    assert "cannot start" in capsys.readouterr().err


def test_main_returns_a_signal_as_a_shell_status(tmp_path):
    print("a command killed by a signal exits 128 + signal")
    command = [sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGTERM)"]
    assert follow.main(["--log", str(tmp_path / "x.log"), "--", *command]) == 143


def test_the_commands_summary_comes_after_the_log(tmp_path):
    print("the log is printed ahead of the command's closing lines")
    log = tmp_path / "run.log"
    script = ("print('starting', flush=True); time.sleep(0.2)\n"
              "log.write('band 0\\nband 1\\n'); log.close()\n"
              "print('bias tt: i_pump=1e-05'); print('Not a sign-off.', end='')\n"
              "sys.exit(1)\n")
    out = io.StringIO()
    assert follow.follow(writer(log, script), [log], poll=5, out=out) == 1
    assert out.getvalue().splitlines() == ["starting", "| band 0", "| band 1", "bias tt: i_pump=1e-05",
                                           "Not a sign-off."]
