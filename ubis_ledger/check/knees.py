from dataclasses import dataclass

import numpy as np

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


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    knee: float

    def contains(self, x):
        return (x >= self.low) & (x <= self.high)


def curvature(x, y):
    """Discrete curvature at the inner points of a curve scaled into the unit box."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    span = x[-1] - x[0]
    scale = np.max(np.abs(y))
    if span <= 0 or scale == 0:
        return np.zeros(max(len(x) - 2, 0))
    u = (x - x[0]) / span
    w = y / scale
    slope = np.diff(w) / np.diff(u)
    second = 2 * np.diff(slope) / (u[2:] - u[:-2])
    middle = 0.5 * (slope[1:] + slope[:-1])
    return np.abs(second) / (1 + middle ** 2) ** 1.5


def knee_windows(x, y, share=KNEE_SHARE):
    """Inflection windows of a curve, as the architecture defines them.

    A knee is a local maximum of the discrete curvature. Its window runs from
    where the slope has moved 10% of the way across the knee to where it has
    moved 90%, with the slopes across the knee taken at the curvature minima
    on either side. A maximum counts only if the curvature falls to half its
    height or less on both sides before a higher one, so that simulator noise
    riding on a knee does not split it into many.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 4:
        return []
    kappa = curvature(x, y)
    peak = kappa.max()
    if peak == 0:
        return []
    slope = np.diff(y) / np.diff(x)
    middle = 0.5 * (x[1:] + x[:-1])
    windows = []
    for i in range(len(kappa)):
        left = kappa[i - 1] if i > 0 else -np.inf
        right = kappa[i + 1] if i + 1 < len(kappa) else -np.inf
        if not (kappa[i] >= left and kappa[i] > right and kappa[i] >= share * peak):
            continue
        start = _base(kappa, i, -1)
        stop = _base(kappa, i, 1)
        if start is None or stop is None:
            continue
        # kappa[k] sits on point k+1, between slope intervals k and k+1
        before = slope[start]
        after = slope[stop + 1]
        turn = abs(after - before) * (x[-1] - x[0]) / np.max(np.abs(y))
        if turn < TURN_FLOOR:
            continue
        segment = slice(start, stop + 2)
        progress = (slope[segment] - before) / (after - before)
        positions = middle[segment]
        low = _crossing(positions, progress, WINDOW_LOW)
        high = _crossing(positions, progress, WINDOW_HIGH, last=True)
        if low is None or high is None or high <= low:
            continue
        windows.append(Window(low, high, x[i + 1]))
    return windows


def _base(kappa, i, direction):
    """The curvature minimum beside a maximum, past the point where it falls to half.

    None when the curvature rises above the maximum first, or never falls to
    half before the end of the curve.
    """
    half = PROMINENCE * kappa[i]
    k = i
    while kappa[k] > half:
        k += direction
        if not 0 <= k < len(kappa) or kappa[k] > kappa[i]:
            return None
    while 0 <= k + direction < len(kappa) and kappa[k + direction] < kappa[k]:
        k += direction
    return k


def _crossing(positions, progress, level, last=False):
    order = range(len(progress) - 1, 0, -1) if last else range(1, len(progress))
    for k in order:
        a, b = progress[k - 1], progress[k]
        if (a - level) * (b - level) <= 0 and a != b:
            return positions[k - 1] + (level - a) / (b - a) * (positions[k] - positions[k - 1])
    return None
