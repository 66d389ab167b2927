import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def _grid(stop, mean_step, seed, breakpoints=()):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.75, int(stop / mean_step) + 16) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.concatenate((t[t < stop], [stop], np.asarray(breakpoints, dtype=float)))
    return np.unique(t[(t >= 0) & (t <= stop)])


def _square(t, rises, falls, edge_s, low=0.0, high=1.0):
    corners = [(r - edge_s / 2, low) for r in rises] + [(r + edge_s / 2, high) for r in rises]
    corners += [(f - edge_s / 2, high) for f in falls] + [(f + edge_s / 2, low) for f in falls]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


@pytest.fixture
def grid():
    """Seeded non-uniform time grid from 0 to stop, with optional breakpoints added."""
    return _grid


@pytest.fixture
def square():
    """Square wave with linear edges of edge_s centred on the given rise and fall times."""
    return _square


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fixtures():
    return Path(__file__).resolve().parent / "fixtures"


@pytest.fixture(scope="module")
def modes_post():
    """benches/modes_post.py, loaded as a module."""
    path = Path(__file__).resolve().parent.parent / "benches" / "modes_post.py"
    spec = importlib.util.spec_from_file_location("modes_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
