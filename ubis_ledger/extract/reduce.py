import numpy as np


class ReductionError(Exception):
    pass


def interpolation_error(x, columns, keep):
    """Largest error of linear interpolation through the kept rows, as a share of each column's largest value."""
    worst = np.zeros(len(x))
    for column in columns:
        scale = np.max(np.abs(column)) or 1.0
        estimate = np.interp(x, x[keep], column[keep])
        worst = np.maximum(worst, np.abs(estimate - column) / scale)
    return worst


def reduce_rows(x, columns, windows=(), limit=100, per_window=10):
    """Pick at most `limit` rows of a table, all columns at once.

    The first and last rows are always kept, and every window (low, high) gets
    at least `per_window` rows. The rest are added one at a time where the
    interpolation error of the worst column is largest.
    """
    x = np.asarray(x, float)
    columns = [np.asarray(c, float) for c in columns]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ReductionError("table axis must hold two or more strictly rising points")
    keep = {0, len(x) - 1}
    for low, high in windows:
        inside = np.flatnonzero((x >= low) & (x <= high))
        if len(inside) < per_window:
            raise ReductionError(f"window {low:.3f} to {high:.3f} holds {len(inside)} points, "
                                 f"fewer than the {per_window} rows it needs")
        picks = inside[np.round(np.linspace(0, len(inside) - 1, per_window)).astype(int)]
        keep.update(int(i) for i in picks)
    if len(keep) > limit:
        raise ReductionError(f"the windows alone need {len(keep)} rows, over the limit of {limit}")
    while len(keep) < min(limit, len(x)):
        rows = np.array(sorted(keep))
        error = interpolation_error(x, columns, rows)
        error[rows] = -1
        worst = int(np.argmax(error))
        if error[worst] <= 0:
            break
        keep.add(worst)
    return np.array(sorted(keep))
