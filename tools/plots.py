# ---------------------------------------------------------------------------
# plots.py    datasheet curves from the runs of a sign-off
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye, model, noise, prbs, supply  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def existing(path):
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run the sign-off first")
    return path


def finish(figure, axes, output):
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def transimpedance(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for index, corner in enumerate(CORNERS):
        for name, style, mode in (("zt", "-", "GAIN high"), ("zt_low", "--", "GAIN low")):
            data = np.loadtxt(existing(runs / "ac" / corner / f"{name}.txt"), ndmin=2)
            axes.semilogx(data[:, 0], data[:, 1], style, color=f"C{index}", label=f"{corner}, {mode}")
    axes.set_xlim(1e6, 50e9)
    axes.set_ylim(30, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Differential transimpedance into 100 ohm in both modes, extracted core")
    axes.legend(ncol=2, fontsize="small")
    axes.legend()
    finish(figure, axes, output)


def worst_eye(runs, bench="eye"):
    """Corner of the lowest eye of a bench, with its waveform and figures."""
    start = prbs.DARK + prbs.EDGE + prbs.PREROLL
    eyes = []
    for corner in CORNERS:
        time, value = eye.load(existing(runs / bench / corner / "eye.txt"))
        eyes.append((eye.measure(time, value, prbs.prbs7(127 * prbs.PERIODS), start), corner, time, value))
    return min(eyes, key=lambda item: item[0]["height"])


def eye_diagram(runs, output, bench="eye", drive="100 uA peak to peak"):
    result, corner, time, value = worst_eye(runs, bench)
    start = prbs.DARK + prbs.EDGE + prbs.PREROLL
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for k in range(8, 127 * prbs.PERIODS - 2):
        centre = start + (k + 0.5) * prbs.UI + result["delay"]
        window = (time >= centre - prbs.UI) & (time <= centre + prbs.UI)
        axes.plot((time[window] - centre) * 1e12, value[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(result["level"] * 1e3, color="grey", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"10 Gb/s PRBS7 eye at {corner}, the lowest, {drive}, extracted core", fontsize="medium")
    finish(figure, axes, output)
    return corner


def noise_density(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        frequency, density = noise.load(existing(runs / "noise" / corner / "onoise.txt"))
        _, zt = noise.load(existing(runs / "noise" / corner / "zt.txt"))
        axes.semilogx(frequency, density / zt[0] * 1e12, label=corner)
    axes.axvline(noise.BAND[1], color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/rtHz)")
    axes.set_title("Input-referred noise, output noise over Zt at 100 MHz, extracted core")
    axes.legend()
    finish(figure, axes, output)


def printed(log, name):
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"plots: {log} has no {name}")


def residuals(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for place, corner in enumerate(CORNERS):
        logs = sorted((runs / "trim").glob(f"{corner}_sample_*/command.log"))
        if not logs:
            raise SystemExit(f"plots: no trim samples at {corner}; run the sign-off first")
        values = [printed(log, "residual_lsb") for log in logs]
        spread = np.linspace(-0.15, 0.15, len(values))
        axes.plot(place + spread, values, "o", label=f"{corner}, {len(values)} samples")
    for bound in (-0.75, 0.75):
        axes.axhline(bound, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("trimmed output offset (codes)")
    axes.set_title("Offset after the search on transistors, every sample")
    finish(figure, axes, output)


def model_against_transistors(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        frequency, response = model.load_complex(existing(runs / "model" / corner / "zt_transistors.txt"))
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=colour, label=f"{corner}, transistors")
        frequency, response = model.load_complex(existing(runs / "model" / corner / "zt_model.txt"))
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=colour, linestyle="--", label=f"{corner}, model")
    axes.set_xlim(1e6, 50e9)
    axes.set_ylim(40, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Verilog-A model against the transistors, extracted core")
    axes.legend(ncol=2, fontsize="small")
    finish(figure, axes, output)


def supply_rejection(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        for source, style, label in (("vcc", "-", "VCC"), ("vpd", "--", "VPD"), ("gnd", ":", "VSS")):
            curves = [np.loadtxt(existing(runs / "supply" / corner / f"psr_{source}_c{code}.txt"), ndmin=2)
                      for code in supply.CODES]
            worst = np.max([curve[:, 1] for curve in curves], axis=0)
            axes.semilogx(curves[0][:, 0], worst, style, color=colour, label=f"{label}, {corner}")
    axes.set_xlim(1e6, 50e9)
    axes.set_ylim(-100, 20)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output per volt of ripple (dB)")
    axes.set_title("Ripple on VCC, VPD and VSS, worst of four codes, extracted core")
    axes.legend(ncol=3, fontsize="small")
    finish(figure, axes, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet curves of a sign-off run")
    parser.add_argument("--runs", default="build/signoff/deserfront/spec", type=Path)
    parser.add_argument("--out", default="doc/img", type=Path)
    args = parser.parse_args(argv)
    transimpedance(args.runs, args.out / "transimpedance.png")
    print(f"plots: the lowest eye is at {eye_diagram(args.runs, args.out / 'eye_worst.png')}")
    lowest = eye_diagram(args.runs, args.out / "eye_low_worst.png", "eye_low", "GAIN low, 267 to 533 uA")
    print(f"plots: the lowest low-gain eye is at {lowest}")
    noise_density(args.runs, args.out / "input_noise.png")
    residuals(args.runs, args.out / "trim_residuals.png")
    model_against_transistors(args.runs, args.out / "model.png")
    supply_rejection(args.runs, args.out / "supply_rejection.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
