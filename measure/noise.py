# ---------------------------------------------------------------------------
# noise.py    input-referred rms noise over the receiver band
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

BAND = (1e6, 7e9)
REFERENCE_HZ = 100e6


class NoiseError(Exception):
    pass


def load(path, columns=2):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.shape[1] < columns or not np.all(np.isfinite(data[:, :columns])):
        raise NoiseError(f"{path}: expected {columns} columns of numbers")
    return data[:, 0], data[:, 1]


def integrated_rms(frequency, density, band=BAND):
    """rms of a noise density (unit/sqrt(Hz)) over the band, by the trapezoid rule in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(np.log(points), np.log(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power * points, np.log(points))))


def input_rms(frequency, density, transimpedance, band=BAND):
    """Output noise over the band, referred to the input by the 100 MHz transimpedance."""
    if not transimpedance > 0:
        raise NoiseError(f"the transimpedance {transimpedance!r} is not positive")
    return integrated_rms(frequency, density, band) / transimpedance


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred noise of the noise bench")
    parser.add_argument("onoise", help="wrdata file of the output noise density")
    parser.add_argument("zt", help="wrdata file of |Zt| at 100 MHz")
    parser.add_argument("--mode", default="", help="a suffix for the printed names, e.g. low for in_rms_low_ua")
    args = parser.parse_args(argv)
    suffix = f"_{args.mode}" if args.mode else ""
    try:
        frequency, density = load(args.onoise)
        at, zt = load(args.zt)
        if len(at) != 1 or abs(at[0] - REFERENCE_HZ) > 1:
            raise NoiseError(f"{args.zt}: expected one point at 100 MHz")
        current = input_rms(frequency, density, zt[0])
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"in_rms{suffix}_ua = {current * 1e6:.4f}")
    print(f"out_rms{suffix}_mv = {integrated_rms(frequency, density) * 1e3:.4f}")
    print(f"zt{suffix}_ohm = {zt[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
