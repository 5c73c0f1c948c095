#!/usr/bin/env python3
"""CPU and wall time of a command and everything it ran."""

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: usage.py COMMAND [ARGUMENT ...]")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    status = subprocess.run(sys.argv[1:]).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start
    print(f"run time: {' '.join(sys.argv[1:])} took {cpu / 60:.1f} core-minutes ({cpu:.1f} s) of CPU and "
          f"{wall / 60:.1f} minutes ({wall:.1f} s) of wall time, exit status {status}", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
