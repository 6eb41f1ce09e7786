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


def null_codes(offsets):
    """The two adjacent codes around the null of the fitted offsets, within the range."""
    offset32, slope = linear_model(offsets)
    low = int(min(CODES - 2, max(0, np.floor(32 - offset32 / slope))))
    return low, low + 1


def straddle(offsets):
    """(low, high), adjacent codes whose offsets lie on either side of zero, from
    {code: offset} at one temperature; (end, end) where the null lies beyond an end
    code; None while the points do not show either."""
    for code, offset in offsets.items():
        if not np.isfinite(offset) or not 0 <= code < CODES:
            raise TrimError(f"offset {offset!r} at code {code!r} is not a point of the DAC's range")
    slope = linear_model(offsets)[1]
    codes = sorted(offsets)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and offsets[low] * offsets[high] <= 0:
            return low, high

    # the code that would need a step out of the range
    for end, outward in ((0, -1), (CODES - 1, 1)):
        if end in offsets and np.sign(-offsets[end] * slope) == outward:
            return end, end
    return None


def next_codes(offsets):
    """Codes to run next in the search for the null, none once straddle() has it."""
    if straddle(offsets):
        return []
    wanted = [code for code in null_codes(offsets) if code not in offsets]
    if wanted:
        return wanted

    # the fit points at codes already run: step from the nearest towards the null
    slope = linear_model(offsets)[1]
    nearest = min(offsets, key=lambda code: abs(offsets[code]))
    step = 1 if offsets[nearest] * slope < 0 else -1
    code = nearest + step
    while code in offsets:
        code += step
    if not 0 <= code < CODES:
        raise TrimError(f"the offsets {offsets} show no null and no code is left towards it")
    return [code]


def null_position(offsets, pair):
    """The null as a fractional code, interpolated between the straddling pair."""
    low, high = pair
    if low == high:
        return float(low)
    return low + offsets[low] / (offsets[low] - offsets[high])


def fused_offset(held, pair, temperatures):
    """Largest |offset| of either code of the pair at each temperature, from
    {code: {temperature: offset}}."""
    worst = 0.0
    for code in dict.fromkeys(pair):
        for temperature in temperatures:
            try:
                offset = held[code][temperature]
            except KeyError:
                raise TrimError(f"no held offset of code {code} at {temperature} C") from None
            if not np.isfinite(offset):
                raise TrimError(f"the held offset of code {code} at {temperature} C is {offset!r}")
            worst = max(worst, abs(offset))
    return worst


def node_voltages(raw, skip=()):
    """{node: voltage} of the top and subcircuit nodes at the last point of an ASCII
    raw file; device-internal nodes (with #) and the nodes in `skip` are left out."""
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [line.split("\t") for line in lines[lines.index("Variables:") + 1:][:count]]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise TrimError(f"the operating point file is not an ASCII raw file: {error}") from None
    if len(names) != count or len(values) != count * points or any(len(name) != 4 for name in names):
        raise TrimError(f"the operating point file holds {len(values)} values for {points} points of {count} variables")
    values = values[-count:]
    voltages = {}
    for (_, _, name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            if name[2:-1] not in skip:
                voltages[name[2:-1]] = value
    if not voltages or not all(np.isfinite(list(voltages.values()))):
        raise TrimError("the operating point file holds no finite node voltage")
    return voltages
