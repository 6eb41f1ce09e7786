# ---------------------------------------------------------------------------
# supply.py    ripple rejection over trim codes and ripple limits
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import noise

# differential output that a ripple may leave, under the output's own noise
OUTPUT_BUDGET = 2e-3

CODES = (0, 31, 32, 63)

# largest output offset left by the null at each code
NULL_LIMIT = 0.5e-3

# ripple source: band of its row, and the band above it where a board limit
# is given instead
SOURCES = {"vcc": dict(band=(1e6, 10e9), above=None),
           "vpd": dict(band=(1e6, 100e6), above=(100e6, 10e9)),
           "gnd": dict(band=(1e6, 100e6), above=(100e6, 10e9))}


class SupplyError(Exception):
    pass


def load(path):
    """Frequency and transfer in dB of a wrdata file of the supply bench."""
    try:
        frequency, transfer = noise.load(path)
    except noise.NoiseError as error:
        raise SupplyError(str(error)) from None
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SupplyError(f"{path}: frequencies must be positive and rising")
    return frequency, transfer


def worst_transfer(frequency, transfer_db, band):
    """Largest transfer in dB over the band, with the frequency where it lies."""
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise SupplyError(f"the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    index = np.argmax(np.where(inside, transfer_db, -np.inf))
    return float(transfer_db[index]), float(frequency[index])


def worst_over_codes(curves, band):
    """Largest transfer over codes and band: value in dB, code and frequency."""
    if not curves:
        raise SupplyError("no code was swept")
    found = {code: worst_transfer(*curves[code], band) for code in curves}
    code = max(found, key=lambda key: found[key][0])
    return found[code][0], code, found[code][1]


def load_null(path):
    """Offset current in A that nulled the output at a code, after checking what was left."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise SupplyError(str(error)) from None
    try:
        current, left = (float(word) for word in words)
    except ValueError:
        raise SupplyError(f"{path}: not a current and an offset: {' '.join(words)[:60]!r}") from None
    if not (np.isfinite(current) and np.isfinite(left)):
        raise SupplyError(f"{path}: the null did not converge")
    if abs(left) > NULL_LIMIT:
        raise SupplyError(f"{path}: the null left {left * 1e3:.3f} mV at the output, over {NULL_LIMIT * 1e3:g} mV")
    return current


def ripple_limit(transfer_db, budget=OUTPUT_BUDGET):
    """Ripple amplitude that leaves the budget at the output through a transfer in dB."""
    return budget / 10 ** (transfer_db / 20)


def measure(folder):
    """Figures of one run folder, as name and value pairs."""
    figures = [(f"null_c{code}_ua", f"{load_null(Path(folder) / f'null_c{code}.txt') * 1e6:.3f}") for code in CODES]
    for source, bands in SOURCES.items():
        curves = {code: load(Path(folder) / f"psr_{source}_c{code}.txt") for code in CODES}
        for code in CODES:
            figures.append((f"psr_{source}_c{code}_db", f"{worst_transfer(*curves[code], bands['band'])[0]:.3f}"))
        worst, code, at = worst_over_codes(curves, bands["band"])
        figures += [(f"psr_{source}_db", f"{worst:.3f}"), (f"psr_{source}_code", f"{code}"),
                    (f"psr_{source}_mhz", f"{at / 1e6:.3f}")]
        if bands["above"]:
            worst, code, at = worst_over_codes(curves, bands["above"])
            figures += [(f"{source}_transfer_above_100m_db", f"{worst:.3f}"),
                        (f"{source}_transfer_worst_ghz", f"{at / 1e9:.3f}"),
                        (f"{source}_ripple_limit_mv", f"{ripple_limit(worst) * 1e3:.4f}")]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple rejection over the trim codes and ripple limits")
    parser.add_argument("folder", help="run folder holding null_c<code>.txt and psr_<source>_c<code>.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
