# ---------------------------------------------------------------------------
# trim.py    offsets, codes and the linear model of a trim run
# ---------------------------------------------------------------------------

import numpy as np

CODES = 64
MODEL_CODES = (16, 32, 48)


class TrimError(Exception):
    pass


def window_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], weighted by time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or time[0] > start or time[-1] < stop or not stop > start:
        raise TrimError(f"the run does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def code_from_bits(levels, supply):
    """Code of six bit voltages, MSB first, each read against half the supply."""
    if len(levels) != 6:
        raise TrimError(f"a code has six bits, not {len(levels)}")
    code = 0
    for level in levels:
        if not 0.1 * supply > level and not level > 0.9 * supply:
            raise TrimError(f"bit level {level:.3f} V is neither low nor high for a {supply:.2f} V supply")
        code = code * 2 + int(level > supply / 2)
    return code


def linear_model(offsets):
    """Offset at code 32 and slope per code, fitted to {code: offset}."""
    codes = sorted(offsets)
    if len(codes) < 2:
        raise TrimError("the model needs offsets at two codes or more")
    slope, at_zero = np.polyfit(codes, [offsets[code] for code in codes], 1)
    if abs(slope) < 1e-9:
        raise TrimError("the offset does not move with the code")
    return at_zero + 32 * slope, slope


def model_code(offsets):
    """The code at which the fitted offset is nearest zero, within the DAC's range."""
    offset32, slope = linear_model(offsets)
    return int(min(CODES - 1, max(0, round(32 - offset32 / slope))))


def residual_codes(offset, offsets):
    """Trimmed output offset in codes of the fitted model, positive where the output is."""
    if not np.isfinite(offset):
        raise TrimError(f"the trimmed offset {offset!r} is not a number")
    return float(offset / abs(linear_model(offsets)[1]))
