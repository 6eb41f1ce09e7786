# ---------------------------------------------------------------------------
# overload.py    eyes, noise and thin-oxide stress over the dynamic range
# ---------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches import decks  # noqa: E402
from benches.noise import DECK as NOISE_DECK  # noqa: E402
from measure import eye, noise, overload, prbs, stress  # noqa: E402

MEANS_UA = (25, 50, 100, 150, 200, 300, 400, 600, 800)
FULL_SWING = (0.0, 1e-3)
SAFE_SWEEP = "0 3m 50u"
JOBS = 4
MODES = {"high": True, "low": False}

EYE = """
{source}
.save v(outp) v(outn)
.control
{gain}
option klu
tran 1p 36.5n 0 5p
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff
.endc
.end
"""

# the DC photocurrent that thin oxide survives
SWEEP = """
.control
{gain}
dc IPH {sweep}
write safe_{mode}.raw
.endc
.end
"""


def eye_deck(shared, name, gain, zero, one):
    bits = prbs.prbs7(127 * prbs.PERIODS)
    source = prbs.source_card(prbs.pwl_points(bits, low=zero, high=one), name="IPHX")
    return (decks.COMMON.format(what=f"eye {name}", **shared) + decks.static_sources()
            + EYE.format(source=source, gain=decks.set_gain(gain), name=name))


def run_eye(folder, shared, name, gain, zero, one):
    decks.run(eye_deck(shared, name, gain, zero, one), folder, name)
    time, value = eye.load(folder / f"{name}.txt")
    start = prbs.DARK + prbs.EDGE + prbs.PREROLL
    return eye.measure(time, value, prbs.prbs7(127 * prbs.PERIODS), start)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shared = decks.corner()

    # eyes at a 3 dB extinction ratio over the mean photocurrent, and full swing to 1 mA
    jobs = {}
    for mode, gain in MODES.items():
        for mean in MEANS_UA:
            jobs[(mode, mean)] = (f"eye_{mode}_{mean}", gain, *overload.levels(mean * 1e-6))
        jobs[(mode, "full")] = (f"eye_{mode}_full", gain, *FULL_SWING)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(run_eye, folder, shared, *job) for key, job in jobs.items()}
        eyes = {key: future.result() for key, future in futures.items()}

    # noise and the DC sweep of each mode
    figures = {}
    for mode, gain in MODES.items():
        decks.run_sparse(decks.COMMON.format(what=f"noise, GAIN {mode}", **shared) + decks.static_sources()
                         + NOISE_DECK.format(mode=decks.set_gain(gain), suffix=f"_{mode}"), folder, f"noise_{mode}")
        decks.run(decks.COMMON.format(what=f"DC sweep, GAIN {mode}", **shared) + decks.static_sources()
                  + SWEEP.format(gain=decks.set_gain(gain), mode=mode, sweep=SAFE_SWEEP), folder, f"sweep_{mode}")
        frequency, density = noise.load(folder / f"onoise_{mode}.txt")
        _, zt = noise.load(folder / f"zt_{mode}.txt")
        figures[f"in_rms_{mode}"] = noise.input_rms(frequency, density, zt[0])
        devices = stress.select(stress.flatten([folder / f"sweep_{mode}.sp"]), stress.THIN_OXIDE, 4)
        sweep = stress.read_raw(folder / f"safe_{mode}.raw")
        currents = sweep["i(i-sweep)"]
        worst = [stress.largest_terminal_voltage(devices, {name: np.atleast_1d(vector)[[index]]
                                                           for name, vector in sweep.items()}).value
                 for index in range(len(currents))]
        figures[f"safe_{mode}"] = overload.largest_safe(currents, worst)
        figures[f"stress_{mode}"] = max(worst)

    # figures
    for mode in MODES:
        in_rms = figures[f"in_rms_{mode}"]
        points = [(mean * 1e-6, eyes[(mode, mean)]["height"], eyes[(mode, mean)]["width_ui"]) for mean in MEANS_UA]
        figures[f"overload_{mode}"] = overload.overload(points)
        print(f"in_rms_{mode}_ua = {in_rms * 1e6:.4f}")
        print(f"sensitivity_{mode}_ua = {overload.sensitivity(in_rms) * 1e6:.3f}")
        for mean in MEANS_UA:
            print(f"height_{mode}_{mean}ua_mv = {eyes[(mode, mean)]['height'] * 1e3:.3f}")
            print(f"width_{mode}_{mean}ua_ui = {eyes[(mode, mean)]['width_ui']:.4f}")
        print(f"height_{mode}_full_mv = {eyes[(mode, 'full')]['height'] * 1e3:.3f}")
        print(f"width_{mode}_full_ui = {eyes[(mode, 'full')]['width_ui']:.4f}")
        found = figures[f"overload_{mode}"]
        print(f"overload_{mode}_ua = {0.0 if found is None else found * 1e6:.1f}")
        safe = figures[f"safe_{mode}"]
        print(f"safe_dc_{mode}_ma = {0.0 if safe is None else safe * 1e3:.3f}")
        print(f"thin_oxide_{mode}_v = {figures[f'stress_{mode}']:.4f}")

    # Sensitivity is peak to peak; at a 3 dB extinction ratio its mean is 1.5 times that.
    zero, one = overload.levels(1.0)
    to_mean = 1.0 / (one - zero)
    low_sensitivity = overload.sensitivity(figures["in_rms_low"]) * to_mean
    span, switch = overload.overlap(low_sensitivity, figures["overload_high"])
    print(f"sensitivity_low_mean_ua = {low_sensitivity * 1e6:.2f}")
    print(f"sensitivity_high_mean_ua = {overload.sensitivity(figures['in_rms_high']) * to_mean * 1e6:.2f}")
    print(f"overlap_ua = {span * 1e6:.2f}")
    print(f"switch_ua = {0.0 if switch is None else switch * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, eye.EyeError, noise.NoiseError, overload.OverloadError, stress.StressError,
            KeyError, OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)
