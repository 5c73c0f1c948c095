#!/usr/bin/env python3
"""Jitter estimate by source"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import jitter  # noqa: E402

SOURCES = ("rx", "line", "bias", "buffer", "pi", "pump")
LABELS = {"rx": "receiver", "line": "line stages", "bias": "tail bias and\nreplica loop", "buffer": "phase buffer",
          "pi": "interpolator lane", "pump": "charge pump"}
KINDS = ("npn13G2", "resistors", "MOS", "other")
COLOURS = {"npn13G2": "#4c72b0", "resistors": "#dd8452", "MOS": "#55a868", "other": "#8c8c8c"}


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", help="jitter_results.json of each corner's run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "images" / "jitter_by_source.png"))
    return parser.parse_args()


def bars(results):
    """Each source's rms (fs) at the worst phase, and the share of it that each device kind and flicker take."""
    found = {}
    for source, kind, white, flicker in results["groups"]:
        entry = found.setdefault(source, {"flicker": 0.0})
        entry[kind] = entry.get(kind, 0.0) + white
        entry["flicker"] += flicker
    return found


def main():
    args = options()
    runs = [jitter.read_results(path) for path in args.results]
    figure, axes = plt.subplots(1, len(runs), figsize=(3.1 * len(runs) + 1.2, 3.4), sharey=True, squeeze=False)
    for axis, results in zip(axes[0], runs):
        found = bars(results)
        for row, source in enumerate(SOURCES):
            entry = found.get(source, {})
            variance = sum(entry.values())
            length = np.sqrt(variance) * 1e15
            left = 0.0
            for kind in (*KINDS, "flicker"):
                share = entry.get(kind, 0.0) / variance if variance > 0 else 0.0
                if share <= 0:
                    continue
                axis.barh(row, length * share, left=left, color=COLOURS.get(kind, "white"),
                          edgecolor="black" if kind == "flicker" else "none", hatch="///" if kind == "flicker" else "",
                          linewidth=0.5)
                left += length * share
        worst = results["phases"][results["worst_phase"]] * 1e15
        axis.set_title(f"{results['corner']}, phase {results['worst_phase']}: {worst:.0f} fs\n"
                       f"run of {results['commit']}", fontsize=8)
        axis.set_xlabel("rms of the source at that phase (fs)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(axis="x", linewidth=0.3)
    axes[0][0].set_yticks(range(len(SOURCES)), [LABELS[source] for source in SOURCES])
    axes[0][0].invert_yaxis()
    handles = [plt.Rectangle((0, 0), 1, 1, color=COLOURS[kind]) for kind in KINDS[:3]]
    handles.append(plt.Rectangle((0, 0), 1, 1, facecolor="white", edgecolor="black", hatch="///", linewidth=0.5))
    figure.legend(handles, [*KINDS[:3], "flicker"], loc="lower center", ncol=4, fontsize=8, frameon=False)
    figure.suptitle("Random jitter by source at the worst phase, 2.0 GHz: an estimate from kicks and .noise", fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 0.95))
    figure.savefig(args.out, dpi=90)
    print(f"plot_jitter: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
