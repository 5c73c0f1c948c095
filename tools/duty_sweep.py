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
COMMIT = re.compile(r"^duty: loop bench at (.+)$", re.M)
GEAR = "run again with gear integration"
# Cycles at the end of the settling run over which duty, gaps and vctrl are read, as the bench reads its gaps
LAST = 100
BUFFERS = (("ph0", "ph0"), ("ph1", "ph1"), ("ph2", "ph2"), ("ph3", "ph3"), ("b4", "xdll.ph4"))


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
        stream.write(f"duty: loop bench at {commit()}\n")
        stream.flush()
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
    commits = COMMIT.findall(text)
    point["commit"] = commits[0] if commits else "a commit not recorded in its log"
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
    notes = []

    # duty at each buffered tap
    for name, node in BUFFERS:
        try:
            point[f"duty_{name}"] = duty_at(time, waves[f"v({node}_p)"], waves[f"v({node}_n)"], begin)
        except ValueError as error:
            notes.append(f"duty at {name}: {error}")

    # vctrl in the window
    vdd = sim.corners()[corner].vdd
    x = (waves["v(vctrl)"] / vdd - decks.X_LO) / (decks.X_HI - decks.X_LO)
    point |= {"x_end": x[-1], "x_low": x[time >= begin].min(), "x_high": x[time >= begin].max()}

    # detector error, b4's falling edge against ph0's rising edge, as the loop bench pairs them
    reference = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "fall")
    reference = reference[(reference > 2e-9) & (reference < time[-1] - period / 2)]
    errors = measure.cycle_errors(reference, feedback, period)
    last = errors[-LAST:]
    point |= {"held_detector": measure.held_cycles(errors, loop.HOLD_LIMIT), "first": errors[0],
              "unpaired": int(np.count_nonzero(np.isnan(last)))}
    if np.any(np.isfinite(last)):
        point |= {"error_low": float(np.nanmin(last)), "error_high": float(np.nanmax(last))}

    # the bench's own judgement
    try:
        held, static, gaps, spacing, _ = loop.judge(waves, fclk)
        point |= {"held": held, "static": static, "gaps": gaps, "spacing": spacing}
    except ValueError as error:
        notes.append(f"judge: {error}")
    point["waves"] = "; ".join(notes) or None
    return point


def cell(value, text="{:.1f}", scale=1e12):
    return "" if value is None else text.format(value * scale)


def table(points, fclk):
    """The sweep's figures as a Markdown table, one column per duty cycle."""
    period = 1.0 / fclk
    rows = [("bench exit status", lambda p: str(p["status"])),
            ("band, held by the bench", lambda p: cell(p["band"], "{:.0f}", 1)),
            ("first error (ps)", lambda p: cell(p.get("first"))),
            ("held cycles, eight phases and detector within 15 ps", lambda p: cell(p.get("held"), "{:.0f}", 1)),
            ("held cycles, detector alone within 15 ps", lambda p: cell(p.get("held_detector"), "{:.0f}", 1)),
            ("static phase error (ps)", lambda p: cell(p.get("static"), "{:.2f}")),
            ("detector error over the last 100 cycles, lowest and highest (ps)",
             lambda p: f"{cell(p.get('error_low'))} to {cell(p.get('error_high'))}" if "error_low" in p else ""),
            ("cycles of the last 100 without a feedback edge", lambda p: cell(p.get("unpaired"), "{:.0f}", 1)),
            *((f"gap {45 * index} to {45 * index + 45} deg (ps)",
               lambda p, index=index: cell(p["gaps"][index]) if "gaps" in p else "") for index in range(8)),
            ("spacing error (ps)", lambda p: cell(p.get("spacing"), "{:.2f}")),
            ("T (1.75 d - 0.75) with d the duty at the pins (ps)", lambda p: cell(period * (1.75 * p["duty"] - 0.75))),
            ("T (d0 - 0.75 (1 - d4)) with the duty at ph0 and b4 (ps)",
             lambda p: cell(period * (p["duty_ph0"] - 0.75 * (1 - p["duty_b4"])))
             if "duty_ph0" in p and "duty_b4" in p else ""),
            *((f"duty at {name} (%)", lambda p, name=name: cell(p.get(f"duty_{name}"), "{:.2f}", 100))
              for name, _ in BUFFERS),
            ("vctrl over the last 100 cycles, lowest and highest x",
             lambda p: f"{p['x_low']:.3f} to {p['x_high']:.3f}" if "x_low" in p else ""),
            ("vctrl at the end, x", lambda p: cell(p.get("x_end"), "{:.3f}", 1)),
            ("model against transistors (%)", lambda p: cell(p["figures"].get("step_agreement_pct"), scale=1)),
            ("settling run restarted with gear", lambda p: "yes" if p["gear"] else "no"),
            ("CPU (core-minutes)", lambda p: cell(p["cpu_min"], scale=1))]
    lines = ["| figure | " + " | ".join(f"{p['duty'] * 100:g} %" for p in points) + " |",
             "|---|" + "---|" * len(points)]
    lines += [f"| {name} | " + " | ".join(shown(p) for p in points) + " |" for name, shown in rows]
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
    runs = ", ".join(sorted({point["commit"] for point in points}))
    lines = [f"Loop bench at {args.corner} and {args.fclk / 1e9:.1f} GHz, {runs}, extracted delay line and the other "
             "blocks' schematics, by forwarded clock duty at the pins", "", *table(points, args.fclk), ""]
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
