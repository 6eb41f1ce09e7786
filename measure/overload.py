# ---------------------------------------------------------------------------
# overload.py    dynamic range of the two gain modes
# ---------------------------------------------------------------------------

import numpy as np

Q = 7.0
EXTINCTION = 2.0
HEIGHT_MIN = 60e-3
WIDTH_MIN = 0.65
THIN_OXIDE_MAX = 1.32


class OverloadError(Exception):
    pass


def levels(mean, extinction=EXTINCTION):
    """Photocurrents of a zero and a one at a mean current and an extinction ratio."""
    if not mean > 0 or not extinction > 1:
        raise OverloadError(f"a mean of {mean!r} A and an extinction ratio of {extinction!r} give no signal")
    zero = 2 * mean / (1 + extinction)
    return zero, zero * extinction


def sensitivity(in_rms, q=Q):
    """Peak-to-peak input current at which the noise alone leaves a Q factor of q."""
    if not in_rms > 0:
        raise OverloadError(f"an input noise of {in_rms!r} A rms is not positive")
    return 2 * q * in_rms


def overload(points, height_min=HEIGHT_MIN, width_min=WIDTH_MIN):
    """Largest mean current of the first run of eyes that meet both limits.

    points holds (mean current, height, width). Small currents give eyes too
    low to pass, so the run starts at the first eye that passes and ends at
    the last one before an eye fails again. The answer is None when no eye
    passes."""
    points = sorted(points)
    means = [mean for mean, _, _ in points]
    if len(points) < 2 or len(set(means)) != len(means):
        raise OverloadError("a sweep needs two or more distinct mean currents")
    if not all(np.isfinite(value) for point in points for value in point):
        raise OverloadError("a sweep point is not a number")
    good = None
    for mean, height, width in points:
        passed = height >= height_min and width >= width_min
        if passed:
            good = mean
        elif good is not None:
            break
    return good


def overlap(low_sensitivity, high_overload):
    """Peak-to-peak currents that both modes receive, and the switching point between them.

    The switching point sits at the geometric middle of the overlap, so that the
    same factor of margin is left to the high-gain mode's overload and to the
    low-gain mode's sensitivity. Without an overlap the span is negative and
    there is no switching point."""
    if not low_sensitivity > 0 or high_overload is None or not high_overload > 0:
        return high_overload - low_sensitivity if high_overload else -low_sensitivity, None
    span = high_overload - low_sensitivity
    return span, (float(np.sqrt(low_sensitivity * high_overload)) if span > 0 else None)


def largest_safe(currents, stress, limit=THIN_OXIDE_MAX):
    """Largest swept current at and below which no stress passes the limit; None if the first does."""
    currents, stress = np.asarray(currents, float), np.asarray(stress, float)
    if len(currents) < 2 or len(currents) != len(stress) or np.any(np.diff(currents) <= 0):
        raise OverloadError("the sweep needs rising currents, one stress figure each")
    if not np.all(np.isfinite(stress)):
        raise OverloadError("a stress figure is not a number")
    over = np.nonzero(stress > limit)[0]
    if len(over) == 0:
        return float(currents[-1])
    return None if over[0] == 0 else float(currents[over[0] - 1])
