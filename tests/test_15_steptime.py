import subprocess
import sys

from daslice import steptime

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n"


def run(*argv):
    return subprocess.run([sys.executable, "-m", "daslice.steptime", *argv], capture_output=True, text=True,
                          cwd=steptime.__file__.rsplit("/daslice/", 1)[0])


def figures(line):
    words = line.split()
    return float(words[2]), float(words[5])


def test_core_seconds_of_a_busy_child():
    result = run("burn", "--", sys.executable, "-c", BURN.format(seconds=0.6))
    assert result.returncode == 0
    wall, cores = figures(result.stdout.strip())
    assert result.stdout.startswith("step burn: ")
    assert 0.6 <= cores < 1.2 and wall >= 0.6


def test_children_of_children_are_counted():
    inner = f"{sys.executable} -c \"{BURN.format(seconds=0.3)}\""
    command = f"{inner} & {inner} & wait"
    result = run("pair", "--", "sh", "-c", command)
    wall, cores = figures(result.stdout.strip())
    assert 0.6 <= cores < 1.2


def test_failing_command_fails_the_step():
    result = run("broken", "--", sys.executable, "-c", "raise SystemExit(3)")
    assert result.returncode == 3 and result.stdout.strip().endswith("exit 3")


def test_missing_command_fails():
    result = run("absent", "--", "/nonexistent/command")
    assert result.returncode == 127 and "cannot run" in result.stderr


def test_garbled_invocation_fails():
    assert run("no_separator", "true").returncode == 2
    assert run("empty", "--").returncode == 2
