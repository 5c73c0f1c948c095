#!/usr/bin/env python3
"""Rating check of a deck's transient."""

import os
import re
import sys
from pathlib import Path

EXCEEDED = re.compile(r"has exceeded", re.I)


def transients(text):
    """The parts of a log written during transients: from each initial transient solution to its data rows, or to
    the reset before the next run when a 'stop when' condition ended it without data rows.

    Operating-point searches, the first and those of later runs, pass through absurd bias points and are left out.
    A run that stops and resumes keeps everything up to its end in its part.
    """
    return re.findall(r"Initial Transient Solution(.*?)(?=No\. of Data Rows|Reset re-loads circuit|\Z)", text, re.S)


def check(log_path):
    """Fail on a rating excess in any transient of the log."""
    text = Path(log_path).read_text(errors="replace")
    parts = transients(text)
    if not parts:
        raise SystemExit(f"soa: no transient solution in {log_path}")
    excess = [line.strip() for part in parts for line in part.splitlines() if EXCEEDED.search(line)]
    if excess:
        raise SystemExit(f"soa: {len(excess)} rating excesses in the transient, first: {excess[0]}")
    print(f"soa: no rating excess in the {len(parts)} transients of {log_path}")

if __name__ == "__main__":
    check(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
