#!/usr/bin/env python3
"""Rating check of a deck's transient."""

import os
import re
import sys
from pathlib import Path

EXCEEDED = re.compile(r"has exceeded", re.I)


def check(log_path):
    """Fail on a rating excess in the transient. Lines before the initial transient solution are operating-point
    iterations, which pass through absurd bias points, and are not judged."""
    text = Path(log_path).read_text(errors="replace")
    if "Initial Transient Solution" not in text:
        raise SystemExit(f"soa: no transient solution in {log_path}")
    transient = text.split("Initial Transient Solution", 1)[1]
    excess = [line.strip() for line in transient.splitlines() if EXCEEDED.search(line)]
    if excess:
        raise SystemExit(f"soa: {len(excess)} rating excesses in the transient, first: {excess[0]}")
    print(f"soa: no rating excess in the transient of {log_path}")


if __name__ == "__main__":
    check(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
