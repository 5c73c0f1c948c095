#!/usr/bin/env python3
"""Phase spacing against the forwarded clock's duty cycle."""

import argparse
import importlib.util
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import decks, measure, sim  # noqa: E402

DUTIES = (0.45, 0.48, 0.50, 0.52, 0.55)
OUT = ROOT / "build" / "duty"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FOLDER = re.compile(r"^loop: corner \w+, [0-9.]+ GHz, runs in (\S+)$", re.M)
BAND = re.compile(r"^loop: band (\d), lock expected at x", re.M)
TIME = re.compile(r"^\S+: cpu time ([0-9.]+) s", re.M)
GEAR = "run again with gear integration"
# Cycles at the end of the settling run over which duty, gaps and vctrl are read, as the bench reads its gaps
LAST = 100


def load_loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_loop()


def duty_at(time, plus, minus, begin=0.0):
    """Mean share of a cycle for which plus is above minus, over the whole cycles after begin."""
    rises = measure.diff_edges(time, plus, minus, "rise")
    falls = measure.diff_edges(time, plus, minus, "fall")
    rises = rises[rises >= begin]
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges after {begin * 1e9:.2f} ns, at least 3 needed")
    following = np.searchsorted(falls, rises[:-1])
    if following[-1] >= falls.size or np.any(falls[following] >= rises[1:]):
        raise ValueError("a cycle has no falling edge between its rising edges")
    return float(np.sum(falls[following] - rises[:-1]) / (rises[-1] - rises[0]))


def log_name(corner, fclk, duty):
    return f"loop_{corner}_{fclk / 1e9:.1f}GHz_duty{duty * 100:g}.txt"


def run(corner, fclk, duty):
    """One loop run at one duty cycle, its log kept whole; the bench's exit status."""
    log = OUT / log_name(corner, fclk, duty)
    print(f"duty: {duty * 100:g} % started, log in {log}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--corner", corner,
                               "--fclk", f"{fclk:g}", "--duty", f"{duty:g}"],
                              cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    print(f"duty: {duty * 100:g} % ended with status {done.returncode}", flush=True)
    return done.returncode


def logged_status(log):
    """The status that an earlier run's log shows: 0 when it ended with its figures, else 1."""
    if not log.exists():
        print(f"duty: no log {log}", flush=True)
        return 1
    text = log.read_text(errors="replace")
    return 0 if FIGURE.search(text) and "failed: " not in text else 1


def collect(corner, fclk, duty, status):
    """Figures of one run: the bench's own from its log, and what its settling run's waves show."""
    log = OUT / log_name(corner, fclk, duty)
    text = log.read_text(errors="replace") if log.exists() else ""
    point = {"duty": duty, "status": status, "figures": {name: float(value) for name, value in FIGURE.findall(text)},
             "cpu_min": sum(float(cpu) for cpu in TIME.findall(text)) / 60, "gear": GEAR in text}
    bands = BAND.findall(text)
    point["band"] = int(bands[-1]) if bands else None
    failed = [line for line in text.splitlines() if line.startswith("failed: ")]
    point["failure"] = failed[-1][len("failed: "):] if failed else None
    folders = FOLDER.findall(text)
    if not folders:
        point["waves"] = f"{log.name} names no run folder"
        return point

    # settling run
    period = 1.0 / fclk
    try:
        _, time, signals = measure.read_wrdata(Path(folders[-1]) / "loop_settle.txt")
    except (OSError, ValueError) as error:
        point["waves"] = str(error)
        return point
    waves = dict(signals, time=time)
    begin = time[-1] - (LAST + 0.5) * period
    point["duty_ph0"] = duty_at(time, waves["v(ph0_p)"], waves["v(ph0_n)"], begin)
    point["duty_ph4"] = duty_at(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], begin)
    vctrl = waves["v(vctrl)"][time >= begin]
    vdd = sim.corners()[corner].vdd
    point["x_end"] = (vctrl[-1] / vdd - decks.X_LO) / (decks.X_HI - decks.X_LO)
    point["x_span"] = (np.ptp(vctrl) / vdd) / (decks.X_HI - decks.X_LO)
    try:
        held, static, gaps, spacing, loop_error = loop.judge(waves, fclk)
    except ValueError as error:
        point["waves"] = f"judge: {error}"
        return point
    point |= {"held": held, "held_detector": measure.held_cycles(loop_error, loop.HOLD_LIMIT), "static": static,
              "first": loop_error[0], "gaps": gaps, "spacing": spacing, "waves": None}
    return point


def ps(value, digits=1):
    return "" if value is None else f"{value * 1e12:.{digits}f}"


def table(points, fclk):
    """The sweep's figures as a Markdown table, one column per duty cycle."""
    period = 1.0 / fclk
    rows = [("bench exit status", lambda p: str(p["status"])),
            ("band", lambda p: "" if p["band"] is None else str(p["band"])),
            ("first error (ps)", lambda p: ps(p.get("first"))),
            ("held cycles, eight phases and detector within 15 ps", lambda p: str(p.get("held", ""))),
            ("held cycles, detector alone within 15 ps", lambda p: str(p.get("held_detector", ""))),
            ("static phase error (ps)", lambda p: ps(p.get("static"), 2)),
            *((f"gap {45 * index} to {45 * index + 45} deg (ps)",
               lambda p, index=index: ps(p["gaps"][index]) if "gaps" in p else "") for index in range(8)),
            ("spacing error (ps)", lambda p: ps(p.get("spacing"), 2)),
            ("gap formula T (1.75 d - 0.75) at ph0's duty (ps)",
             lambda p: ps(period * (1.75 * p["duty_ph0"] - 0.75)) if "duty_ph0" in p else ""),
            ("duty at ph0, b0 on tap 0 (%)", lambda p: f"{p['duty_ph0'] * 100:.2f}" if "duty_ph0" in p else ""),
            ("duty at b4, on tap 4 (%)", lambda p: f"{p['duty_ph4'] * 100:.2f}" if "duty_ph4" in p else ""),
            ("vctrl at the end, x in the window", lambda p: f"{p['x_end']:.3f}" if "x_end" in p else ""),
            ("vctrl span over the last 100 cycles, in x", lambda p: f"{p['x_span']:.4f}" if "x_span" in p else ""),
            ("model against transistors (%)",
             lambda p: f"{p['figures']['step_agreement_pct']:.1f}" if "step_agreement_pct" in p["figures"] else ""),
            ("settling run restarted with gear", lambda p: "yes" if p["gear"] else "no"),
            ("CPU (core-minutes)", lambda p: f"{p['cpu_min']:.1f}")]
    lines = ["| figure | " + " | ".join(f"{p['duty'] * 100:g} %" for p in points) + " |",
             "|---|" + "---|" * len(points)]
    lines += [f"| {name} | " + " | ".join(cell(p) for p in points) + " |" for name, cell in rows]
    return lines


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fclk", type=float, default=2.0e9)
    parser.add_argument("--duty", type=loop.duty_cycle, action="append", help="only these duty cycles")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side")
    parser.add_argument("--collect", action="store_true", help="read the logs of an earlier sweep, run nothing")
    args = parser.parse_args()
    duties = args.duty or DUTIES
    OUT.mkdir(parents=True, exist_ok=True)

    # runs
    if args.collect:
        statuses = [logged_status(OUT / log_name(args.corner, args.fclk, duty)) for duty in duties]
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            statuses = list(pool.map(lambda duty: run(args.corner, args.fclk, duty), duties))

    # summary, failures included
    points = [collect(args.corner, args.fclk, duty, status) for duty, status in zip(duties, statuses)]
    lines = [f"Loop bench at {args.corner} and {args.fclk / 1e9:.1f} GHz, {commit()}, extracted delay line and the "
             "other blocks' schematics, by forwarded clock duty at the pins", "", *table(points, args.fclk), ""]
    for point in points:
        if point["failure"] or point["waves"]:
            lines.append(f"{point['duty'] * 100:g} %: {point['failure'] or ''} {point['waves'] or ''}".rstrip())
    summary = OUT / f"summary_{args.corner}_{args.fclk / 1e9:.1f}GHz.md"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"duty: summary in {summary}")
    if any(point["status"] != 0 or point["waves"] for point in points):
        sys.exit(1)


if __name__ == "__main__":
    main()
