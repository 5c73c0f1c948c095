"""Synthetic CML waveforms for the bench tests."""

import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MIDDLE = 2.35
SWING = 0.3


def pair(time, rises, falls, ramp):
    """Differential CML pair with zero crossings exactly at the given edges."""
    edges = sorted([(t, 1.0) for t in rises] + [(t, -1.0) for t in falls])
    if not edges:
        shape = -np.ones_like(time)
    else:
        points = [(t + side * ramp, side * level) for t, level in edges for side in (-1.0, 1.0)]
        x, y = zip(*points)
        shape = np.interp(time, x, y)
    return MIDDLE + SWING / 2 * shape, MIDDLE - SWING / 2 * shape


def bench(name):
    """A bench script loaded as a module."""
    return script(ROOT / "benches" / f"{name}.py", f"{name}_bench")


def tool(name):
    """A script of tools/ loaded as a module."""
    return script(ROOT / "tools" / f"{name}.py", f"{name}_tool")


def script(path, module_name):
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
