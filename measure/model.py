# ---------------------------------------------------------------------------
# model.py    fit of the behavioural model and its eye's Q factor
# ---------------------------------------------------------------------------

import numpy as np
from scipy.optimize import least_squares

from measure import noise, prbs

REFERENCE_HZ = 100e6
FIT_SPAN = 1.5
EYE_BAND = (1e6, 50e9)
GAIN_MARGIN = 0.1


class ModelError(Exception):
    pass


def load_complex(path):
    """Frequency and complex value of an ngspice wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 3 or not np.all(np.isfinite(data[:, :3])):
        raise ModelError(f"{path}: expected columns of frequency, real and imaginary part, got shape {data.shape}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def transimpedance(frequency, response, at=REFERENCE_HZ):
    """|Zt| at one frequency, negative where the output is inverted."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"the sweep does not reach {at:.4g} Hz")
    magnitude = np.interp(np.log(at), np.log(frequency), np.abs(response))
    real = np.interp(np.log(at), np.log(frequency), response.real)
    return float(np.copysign(magnitude, real))


def bandwidth(frequency, magnitude, reference):
    """Highest frequency at which |Zt| falls through the reference less 3 dB."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if not reference > 0:
        raise ModelError(f"the reference {reference!r} is not positive")
    level = 20 * np.log10(abs(reference)) - 3
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-30))
    falls = np.nonzero((decibels[:-1] >= level) & (decibels[1:] < level))[0]
    if len(falls) == 0:
        raise ModelError("the response never falls 3 dB below its reference")
    index = falls[-1]
    share = (decibels[index] - level) / (decibels[index] - decibels[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def two_pole(frequency, f0, q):
    """|H| of 1 / (1 + s/(Q w0) + s^2/w0^2)."""
    ratio = np.asarray(frequency, float) / f0
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / q) ** 2)


def fit_poles(frequency, magnitude, zt, bw):
    """f0 and Q of the two poles, fitted in dB to |Zt|/Zt from 100 MHz to 1.5 times the bandwidth."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    inside = (frequency >= REFERENCE_HZ) & (frequency <= FIT_SPAN * bw)
    if inside.sum() < 5:
        raise ModelError(f"only {inside.sum()} points lie between 100 MHz and {FIT_SPAN} times the bandwidth")
    target = 20 * np.log10(magnitude[inside] / abs(zt))

    def error(guess):
        return 20 * np.log10(two_pole(frequency[inside], *np.exp(guess))) - target

    found = least_squares(error, np.log([bw, 0.7]), bounds=(np.log([bw / 10, 0.2]), np.log([bw * 10, 5])))
    if not found.success:
        raise ModelError(f"the pole fit did not converge: {found.message}")
    f0, q = np.exp(found.x)
    return float(f0), float(q)


def fit(frequency, response):
    """Zt at 100 MHz, bandwidth, f0 and Q of one ac run of a mode."""
    magnitude = np.abs(response)
    zt = transimpedance(frequency, response)
    bw = bandwidth(frequency, magnitude, zt)
    f0, q = fit_poles(frequency, magnitude, zt, bw)
    return dict(zt=zt, bw=bw, f0=f0, q=q)


def check_gain(voltage, supply, high):
    """GAIN must sit within a tenth of the logic supply of the mode's rail."""
    level = voltage / supply
    if not (level >= 1 - GAIN_MARGIN if high else -GAIN_MARGIN <= level <= GAIN_MARGIN):
        raise ModelError(f"GAIN is at {voltage!r} V of a {supply!r} V supply, not {'high' if high else 'low'}")


def bandwidth_error(model_bw, transistor_bw):
    """The model's bandwidth against the transistors', in percent, signed."""
    if not (model_bw > 0 and transistor_bw > 0 and np.isfinite(model_bw) and np.isfinite(transistor_bw)):
        raise ModelError(f"bandwidths of {model_bw!r} and {transistor_bw!r} Hz cannot be compared")
    return float((model_bw / transistor_bw - 1) * 100)


def worst_error(errors):
    """Mode and signed value of the largest error in magnitude, from {mode: error}."""
    if not errors:
        raise ModelError("there is no mode to compare")
    for mode, error in errors.items():
        if not np.isfinite(error):
            raise ModelError(f"the error of the {mode} mode is {error!r}, not a number")
    mode = max(errors, key=lambda name: abs(errors[name]))
    return mode, float(errors[mode])


def eye_noise(frequency, density, band=EYE_BAND):
    """rms of an output noise density over the band that the eye's Q takes, 1 MHz to 50 GHz."""
    try:
        return noise.integrated_rms(frequency, density, band)
    except noise.NoiseError as error:
        raise ModelError(str(error)) from None


def photocurrent(bits, low, high):
    """Time and current pairs of prbs.pwl_points, moved to swing from low to high."""
    if not 0 <= low < high:
        raise ModelError(f"an eye from {low!r} to {high!r} A has no swing")
    return [(time, low + current) for time, current in prbs.pwl_points(bits, high=high - low)]


def q_factor(time, value, bits, start, ui, noise, skip=8, steps=100):
    """Q = (mu1 - mu0)/(sigma1 + sigma0) at the best phase, each sigma with the rms noise added.

    Samples are taken at the centre of each known bit plus a delay of up to two UI, so
    the model's latency is found and an inverted output gives a negative Q."""
    time, value, bits = np.asarray(time, float), np.asarray(value, float), np.asarray(bits, int)
    if not noise >= 0:
        raise ModelError(f"the rms noise {noise!r} is not a number of zero or more")
    if len(bits) <= skip + 4 or set(np.unique(bits)) != {0, 1}:
        raise ModelError("the bit pattern needs both values and more bits than are skipped")
    stop = start + len(bits) * ui + ui
    if time[0] > start or time[-1] < stop - 2 * ui:
        raise ModelError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the data from {start:.4g} s on")
    used = np.arange(skip, len(bits) - 3)
    ones, zeros = bits[used] == 1, bits[used] == 0
    centres = start + (used + 0.5) * ui
    best = None
    for delay in np.arange(steps * 2) * ui / steps:
        sample = np.interp(centres + delay, time, value)
        high, low = sample[ones], sample[zeros]
        sigma1 = np.hypot(high.std(), noise)
        sigma0 = np.hypot(low.std(), noise)
        if sigma1 + sigma0 == 0:
            raise ModelError("the eye has no spread and no noise, so Q is unbounded")
        q = (high.mean() - low.mean()) / (sigma1 + sigma0)
        if best is None or q > best["q"]:
            best = dict(q=float(q), delay=float(delay), mu1=float(high.mean()), mu0=float(low.mean()),
                        sigma1=float(sigma1), sigma0=float(sigma0))
    return best
