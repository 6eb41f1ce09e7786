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
from measure import eye, prbs  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def transimpedance(runs, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        path = runs / "ac" / corner / "zt.txt"
        if not path.exists():
            raise SystemExit(f"plots: {path} is missing; run the sign-off first")
        data = np.loadtxt(path, ndmin=2)
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.set_xlim(1e6, 50e9)
    axes.set_ylim(40, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Differential transimpedance into 100 ohm, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def eye_diagram(runs, output, corner="typ"):
    path = runs / "eye" / corner / "eye.txt"
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run the sign-off first")
    time, value = eye.load(path)
    start = prbs.DARK + prbs.EDGE + prbs.PREROLL
    result = eye.measure(time, value, prbs.prbs7(127 * prbs.PERIODS), start)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for k in range(8, 127 * prbs.PERIODS - 2):
        centre = start + (k + 0.5) * prbs.UI + result["delay"]
        window = (time >= centre - prbs.UI) & (time <= centre + prbs.UI)
        axes.plot((time[window] - centre) * 1e12, value[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(result["level"] * 1e3, color="grey", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"10 Gb/s PRBS7 eye at {corner}, 100 uA peak to peak, extracted core")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet curves of a sign-off run")
    parser.add_argument("--runs", default="build/signoff/deserfront/spec", type=Path)
    parser.add_argument("--out", default="doc/img", type=Path)
    args = parser.parse_args(argv)
    transimpedance(args.runs, args.out / "transimpedance.png")
    eye_diagram(args.runs, args.out / "eye_typ.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
