from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.signal import find_peaks

from .limits import limit

# Knees whose curvature is below this share of the curve's largest are taken as
# noise, and so are knees that turn the slope of the unit-box curve by less than
# TURN_FLOOR (rounding in a straight line turns it by about 1e-13). The IQ
# checker's limits file holds the numbers, so extraction and check agree.
KNEE_SHARE = limit("iv_points", "knee_share")
TURN_FLOOR = limit("iv_points", "turn_floor")
PROMINENCE = limit("iv_points", "prominence")
WINDOW_LOW = limit("iv_points", "window_low")
WINDOW_HIGH = limit("iv_points", "window_high")
FINE_STEP = limit("iv_points", "fine_step")
RESAMPLED_POINTS = int(limit("iv_points", "resampled_points"))


class KneeError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    knee: float

    def contains(self, x):
        return (x >= self.low) & (x <= self.high)


def curvature(x, y, span=1):
    """Discrete curvature of a curve scaled into the unit box, at points span to len(x) - span - 1, each
    from the slopes to the points span away on either side."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    width = x[-1] - x[0]
    scale = np.max(np.abs(y))
    if width <= 0 or scale == 0:
        return np.zeros(max(len(x) - 2 * span, 0))
    u = (x - x[0]) / width
    w = y / scale
    slope = (w[span:] - w[:-span]) / (u[span:] - u[:-span])
    second = 2 * (slope[span:] - slope[:-span]) / (u[2 * span:] - u[:-2 * span])
    middle = 0.5 * (slope[span:] + slope[:-span])
    return np.abs(second) / (1 + middle ** 2) ** 1.5


def knee_windows(x, y, share=KNEE_SHARE, span=1):
    """Inflection windows of a curve, as the architecture defines them.

    A knee is a local maximum of the discrete curvature, taken over span
    points on either side. Its window runs from where the slope has moved 10%
    of the way across the knee to where it has moved 90%, with the slopes
    across the knee taken at the curvature minima on either side. A maximum
    counts only if the curvature falls to half its height or less on both
    sides before a higher one, so that simulator noise riding on a knee does
    not split it into many. A knee whose curvature does not fall to half
    before an end of the curve has a window that runs to that end.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2 * span + 2:
        return []
    kappa = curvature(x, y, span)
    peak = kappa.max()
    if peak == 0:
        return []
    slope = (y[span:] - y[:-span]) / (x[span:] - x[:-span])
    middle = 0.5 * (x[span:] + x[:-span])
    maxima, _ = find_peaks(np.concatenate(([-np.inf], kappa, [-np.inf])), height=share * peak)
    windows = []
    for i in maxima - 1:
        left = _base(kappa, i, -1)
        right = _base(kappa, i, 1)
        if left is None or right is None:
            continue
        (start, open_start), (stop, open_stop) = left, right

        # kappa[k] sits on point k + span, between slopes k and k + span
        before = slope[start]
        after = slope[stop + span]
        turn = abs(after - before) * (x[-1] - x[0]) / np.max(np.abs(y))
        if turn < TURN_FLOOR:
            continue

        # Window from the slope's progress across the knee
        segment = slice(start, stop + span + 1)
        progress = (slope[segment] - before) / (after - before)
        positions = middle[segment]
        low = x[0] if open_start else _crossing(positions, progress, WINDOW_LOW)
        high = x[-1] if open_stop else _crossing(positions, progress, WINDOW_HIGH, last=True)
        if low is None or high is None or high <= low:
            continue
        windows.append(Window(low, high, x[i + span]))
    return windows


def _base(kappa, i, direction):
    """The curvature minimum beside a maximum, past the point where it falls to half, and False; or the end
    of the curve and True when it never falls to half.

    None when the curvature rises above the maximum before it falls to half.
    """
    half = PROMINENCE * kappa[i]
    k = i
    while kappa[k] > half:
        if not 0 <= k + direction < len(kappa):
            return k, True
        k += direction
        if kappa[k] > kappa[i]:
            return None
    while 0 <= k + direction < len(kappa) and kappa[k + direction] < kappa[k]:
        k += direction
    return k, False


def _crossing(positions, progress, level, last=False):
    order = range(len(progress) - 1, 0, -1) if last else range(1, len(progress))
    for k in order:
        a, b = progress[k - 1], progress[k]
        if (a - level) * (b - level) <= 0 and a != b:
            return positions[k - 1] + (level - a) / (b - a) * (positions[k] - positions[k - 1])
    return None


def resampled(x, y):
    """Table rows resampled by a shape-preserving cubic (PCHIP) onto a step that divides the fine step and
    is no coarser than the closest rows, and the number of steps in one fine step.

    The knee finder then takes its slopes one fine step apart at every resampled point, so that a
    window moves with the data and not with where the rows or a lattice fall.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2 or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise KneeError("rows to resample must rise in voltage and hold numbers")
    closest = np.min(np.diff(x))
    span = max(1, int(np.ceil(FINE_STEP / closest - 1e-9)))
    step = FINE_STEP / span
    count = int(np.floor((x[-1] - x[0]) / step + 1e-9)) + 1
    if count > RESAMPLED_POINTS:
        raise KneeError(f"rows {closest * 1e3:.3g} mV apart over {x[-1] - x[0]:g} V need {count} resampled "
                        f"points, more than the limit of {RESAMPLED_POINTS}")
    grid = x[0] + step * np.arange(count)
    if x[-1] - grid[-1] > 1e-6 * step:
        grid = np.append(grid, x[-1])
    grid[-1] = x[-1]
    return grid, PchipInterpolator(x, y)(grid), span


def row_windows(x, y):
    """Knee windows of table rows, found on their PCHIP resampling with slopes one fine step apart."""
    grid, current, span = resampled(x, y)
    return knee_windows(grid, current, span=span)
