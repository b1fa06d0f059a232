import numpy as np


def uneven_time(stop=25e-9, count=20000, seed=3):
    """Solver-like time points with uneven steps from 0 to stop."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def write_record(path, columns):
    """A record in the form of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
