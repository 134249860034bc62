import resource
import subprocess
import sys
import time


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        print("usage: python -m daslice.steptime STEP -- COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    step, command = argv[0], argv[2:]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        code = subprocess.run(command).returncode
    except OSError as error:
        print(f"step {step}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        return 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # every process that the command waited for is counted, ngspice and the tools of signoff included
    cores = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"step {step}: {wall:.1f} s wall, {cores:.1f} core-seconds" + ("" if code == 0 else f", exit {code}"),
          flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
