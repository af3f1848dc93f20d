"""Shared helpers of the measurement tests: paths, a stand-in for gielo_sim.Setup, waveform writers, patches."""
import contextlib
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OUT = CASES / "out"
RESULTS_TABLE = ROOT / "doc" / "results_table.py"

for sub in ("sim", "model", "model/check"):
    if str(ROOT / sub) not in sys.path:
        sys.path.insert(0, str(ROOT / sub))

import gielo_sim as g  # noqa: E402


def load(name, path):
    """A module from its path under a name of its own (model/check/run.py and model/rnm/run.py share a name)."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def scratch(name):
    """An empty folder under tests/cases/out for one test's files."""
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


class FakeSetup:
    """What the benches read of gielo_sim.Setup: a run folder, the corner, its supply."""

    def __init__(self, name, vdd=1.8, temp=27.0, process="tt"):
        self.dir = scratch(name)
        self.vdd = vdd
        self.name = name
        self.corner = {"name": name, "temp": temp, "vdd": vdd, "process": process}
        self.netlist = CASES / "cells_lf.spice"
        self.header = CASES / "cells_lf.spice"

    def provision(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return folder


def pwl(points, grid):
    """A piecewise-linear signal given by its corners, on a time grid that holds every corner."""
    t, v = zip(*sorted(points))
    return np.interp(grid, t, v)


def clock(rises, falls, low, high, ramp):
    """Corners of a clock whose rising and falling midpoints are exactly the given times."""
    pts = [(0.0, low)]
    for t in sorted([(x, 1) for x in rises] + [(x, 0) for x in falls]):
        a, b = (low, high) if t[1] else (high, low)
        pts += [(t[0] - ramp / 2, a), (t[0] + ramp / 2, b)]
    return pts


def grid_of(*corner_lists, tstop, step):
    """A time grid of a fixed step with every corner of the signals added."""
    base = np.arange(0.0, tstop + step / 2, step)
    extra = [t for pts in corner_lists for t, _ in pts if 0.0 <= t <= tstop]
    return np.unique(np.concatenate([base, np.array(extra, dtype=float)]))


def write_wrdata(path, t, columns, single=False):
    """A file as ngspice's wrdata writes it: time and value pairs, or one time column (wr_singlescale)."""
    cols = [t] + list(columns) if single else [x for c in columns for x in (t, c)]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


def param(text, name):
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not m:
        raise AssertionError(f"the deck has no .param {name}")
    return float(m.group(1))


@contextlib.contextmanager
def patched(target, **values):
    """Set attributes of a module for the length of a with-block."""
    old = {k: getattr(target, k) for k in values}
    for k, v in values.items():
        setattr(target, k, v)
    try:
        yield
    finally:
        for k, v in old.items():
            setattr(target, k, v)


def figures(text):
    """The `name = number` lines of a bench's output."""
    out = {}
    for line in text.splitlines():
        m = g.FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out
