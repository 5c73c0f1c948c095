#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges."""

import argparse
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "dll_crossings.toml"
OUT = ROOT / "build" / "crossings"


def run(bench, corner):
    """One bench at one crossing through signoff sim, its log kept whole."""
    log = OUT / f"{bench}_{corner}.log"
    print(f"crossings: {bench} at {corner} started", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
                               "-j", "1", "--out", str(OUT / f"{bench}_{corner}")],
                              cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    print(f"crossings: {bench} at {corner} ended with status {done.returncode}", flush=True)
    return bench, corner, done.returncode, rows, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("--jobs", type=int, default=2, help="benches run side by side")
    args = parser.parse_args()
    config = tomllib.loads(CONFIG.read_text())
    benches = args.bench or [bench["name"] for bench in config["bench"]]
    corners = args.corner or [corner["name"] for corner in config["corner"]]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), [(b, c) for c in corners for b in benches]))

    # Summary, failures included
    summary = []
    for bench, corner, status, rows, lines in results:
        summary.append(f"{bench} at {corner}: exit status {status}")
        summary += [f"  {row}" for row in rows]
        if status != 0 or not rows:
            summary += [f"  | {line}" for line in lines[-8:]]
    (OUT / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    print(f"crossings: summary in {OUT / 'summary.txt'}")


if __name__ == "__main__":
    main()
