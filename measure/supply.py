# ---------------------------------------------------------------------------
# supply.py    ripple limit on the cathode bias from its transfer
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure import noise

# differential output that a ripple may leave, under the output's own noise
OUTPUT_BUDGET = 2e-3
BAND = (100e6, 10e9)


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


def worst_transfer(frequency, transfer_db, band=BAND):
    """Largest transfer in dB over the band, with the frequency where it lies."""
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise SupplyError(f"the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    index = np.argmax(np.where(inside, transfer_db, -np.inf))
    return float(transfer_db[index]), float(frequency[index])


def ripple_limit(transfer_db, budget=OUTPUT_BUDGET):
    """Ripple amplitude that leaves the budget at the output through a transfer in dB."""
    return budget / 10 ** (transfer_db / 20)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple limit on VPD above 100 MHz")
    parser.add_argument("transfer", help="wrdata file of the differential output per volt of VPD ripple, in dB")
    args = parser.parse_args(argv)
    try:
        worst, at = worst_transfer(*load(args.transfer))
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"vpd_transfer_above_100m_db = {worst:.3f}")
    print(f"vpd_transfer_worst_ghz = {at / 1e9:.3f}")
    print(f"vpd_ripple_limit_mv = {ripple_limit(worst) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
