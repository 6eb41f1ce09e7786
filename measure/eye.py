# ---------------------------------------------------------------------------
# eye.py    eye height, width, shift and opening of a PRBS run
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import prbs


class EyeError(Exception):
    pass


def load(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EyeError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise EyeError(f"{path}: expected two columns of time and voltage, got shape {data.shape}")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) < 0):
        raise EyeError(f"{path}: time must rise and every value must be a number")
    return time, value


def measure(time, value, bits, start, ui=prbs.UI, dark_window=None, skip=8, steps=100):
    """Eye of `bits`, whose first bit starts at `start`, with the output's own latency.

    Height is the inner opening at the best sampling instant, taken by the known bit
    of each sample, so a closed eye gives a negative height. The crossing level is the
    mean of the ones' and zeros' means there, width is one UI less the spread of the
    crossing times at that level, and shift is that level less the dark output."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) <= skip + 2 or set(np.unique(bits)) != {0, 1}:
        raise EyeError("the bit pattern needs both values and more bits than are skipped")
    stop = start + (len(bits) - 2) * ui
    if time[0] > start or time[-1] < stop:
        raise EyeError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the data from {start:.4g} to {stop:.4g} s")

    # sampling instant, latency included
    used = np.arange(skip, len(bits) - 4)
    ones, zeros = used[bits[used] == 1], used[bits[used] == 0]
    centres = start + (used + 0.5) * ui
    delays = np.arange(steps * 4) * ui / steps
    heights, samples = [], []
    for delay in delays:
        sample = dict(zip(used, np.interp(centres + delay, time, value)))
        heights.append(min(sample[k] for k in ones) - max(sample[k] for k in zeros))
        samples.append(sample)

    # middle of the best plateau, so a flat-topped eye is sampled at its centre
    heights = np.array(heights)
    good = heights >= heights.max() - 0.01 * abs(heights.max())
    left = right = int(heights.argmax())
    while left > 0 and good[left - 1]:
        left -= 1
    while right < len(good) - 1 and good[right + 1]:
        right += 1
    pick = (left + right) // 2
    height, delay, sample = heights[pick], delays[pick], samples[pick]
    level = (np.mean([sample[k] for k in ones]) + np.mean([sample[k] for k in zeros])) / 2

    # crossings half a UI from the sampling instant
    offsets = []
    for k in used[:-1]:
        if bits[k] == bits[k + 1]:
            continue
        boundary = start + (k + 1) * ui + delay
        window = (time >= boundary - ui / 2) & (time <= boundary + ui / 2)
        span_time, span_value = time[window], value[window] - level
        rising = bits[k + 1] == 1
        found = np.nonzero((span_value[:-1] < 0) & (span_value[1:] >= 0) if rising else (span_value[:-1] > 0) & (span_value[1:] <= 0))[0]
        if len(found) == 0:
            offsets = None
            break
        crossings = [span_time[i] - span_value[i] * (span_time[i + 1] - span_time[i]) / (span_value[i + 1] - span_value[i]) for i in found]
        offsets.append(min(crossings, key=lambda moment: abs(moment - boundary)) - boundary)
    width = 0.0 if offsets is None else max(0.0, 1.0 - (max(offsets) - min(offsets)) / ui)

    dark = np.nan
    if dark_window is not None:
        inside = (time >= dark_window[0]) & (time <= dark_window[1])
        if not inside.any():
            raise EyeError("no sample lies in the dark window")
        dark = float(np.mean(value[inside]))
    return {"height": float(height), "width_ui": float(width), "level": float(level), "shift": float(level - dark),
            "delay": float(delay), "open": int(height > 0 and width > 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye figures of the PRBS7 bench")
    parser.add_argument("waveform", help="wrdata file of the differential output")
    args = parser.parse_args(argv)
    try:
        time, value = load(args.waveform)
        start = prbs.DARK + prbs.EDGE + prbs.PREROLL
        eye = measure(time, value, prbs.prbs7(127 * prbs.PERIODS), start, dark_window=(prbs.DARK / 2, prbs.DARK * 0.95))
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"height_mv = {eye['height'] * 1e3:.4f}")
    print(f"width_ui = {eye['width_ui']:.4f}")
    print(f"shift_mv = {eye['shift'] * 1e3:.4f}")
    print(f"open = {eye['open']}")
    print(f"crossing_mv = {eye['level'] * 1e3:.4f}")
    print(f"latency_ps = {eye['delay'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
