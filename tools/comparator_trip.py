#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator_trip.py    comparator trip points over mismatch seeds
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "blocks" / "comparator_trip.sp"
CELL = REPO / "cells" / "comparator.spice"
RUNS = REPO / "build" / "comparator" / "trip"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

SEEDS          = range(1, 11)
WORKERS        = 2
TYPICAL        = ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ")
LIB_LINE       = re.compile(r"^(\.lib\s+\S+\s+)(\w+)\s*$", re.MULTILINE)
FIGURES        = ("trip_swap0_mv", "trip_swap1_mv", "unclean", "failures")
INJECT_MV      = 3.0
INJECT_TOL_MV  = 0.1

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def set_param(text, name, value):
    pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", re.MULTILINE)
    text, count = pattern.subn(rf"\g<1>{value}", text)
    if count != 1:
        raise ValueError(f"deck has {count} lines for .param {name}")
    return text


def make_deck(seed, preset_mv, inject_mv):
    """Deck text for one run; seed None keeps the typical models."""
    text = DECK.read_text()

    sections = LIB_LINE.findall(text)
    if sorted(name for _, name in sections) != sorted(TYPICAL):
        raise ValueError(f"deck loads {sections}, expected {TYPICAL}")
    if seed is not None:
        text = LIB_LINE.sub(lambda m: f"{m.group(1)}{m.group(2)}_mismatch", text)

    include = re.compile(r"^\.include\s+\S*comparator\.spice\s*$", re.MULTILINE)
    text, count = include.subn(f".include {CELL}", text)
    if count != 1:
        raise ValueError("deck does not include the comparator exactly once")

    text = set_param(text, "preset_mv", preset_mv)
    text = set_param(text, "inject_mv", inject_mv)

    # the seed must come before any agauss is evaluated
    title, rest = text.split("\n", 1)
    if seed is not None:
        rest = f".option seed={seed}\n" + rest
    return title + "\n" + rest

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------


def parse(log):
    """Figures printed by the deck; anything missing or doubled raises."""
    for line in log.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise ValueError(f"ngspice reported: {line.strip()}")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        value = float(found[0].rstrip(","))
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[0]}")
        figures[name] = value
    if figures["failures"] != 0:
        raise ValueError("a bracket did not hold the trip point")
    return figures


def run(tag, seed, preset_mv, inject_mv):
    folder = RUNS / tag
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / "trip.sp"
    deck.write_text(make_deck(seed, preset_mv, inject_mv))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trip.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{tag}: ngspice exited with {done.returncode}")
    try:
        return parse(log)
    except ValueError as error:
        raise RuntimeError(f"{tag}: {error}") from error


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))

# ---------------------------------------------------------------------------
# Self-test
# ---------------------------------------------------------------------------


def self_test():
    good = "tran9.trip_swap0_mv = 1.5\ntran9.trip_swap1_mv = -1.4\nconst.unclean = 0\nconst.failures = 0\n"
    assert parse(good)["trip_swap1_mv"] == -1.4
    garbled = (good.replace("tran9.trip_swap1_mv = -1.4\n", ""),
               good.replace("= 1.5", "= nan"),
               good.replace("= 1.5", "= x1.5"),
               good + "tran9.trip_swap0_mv = 2\n",
               good.replace("failures = 0", "failures = 1"),
               good + "Error: no such vector out\n")
    for text in garbled:
        try:
            parse(text)
        except ValueError:
            continue
        raise AssertionError(f"parse accepted a garbled log:\n{text}")

    # an offset put in at INP must move both trip points by minus itself
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        plain = pool.submit(run, "selftest_plain", None, -10, 0)
        shifted = pool.submit(run, "selftest_inject", None, -10, INJECT_MV)
        plain, shifted = plain.result(), shifted.result()
    ok = True
    for name in ("trip_swap0_mv", "trip_swap1_mv"):
        shift = shifted[name] - plain[name]
        good_shift = abs(shift + INJECT_MV) < INJECT_TOL_MV
        ok &= good_shift
        print(f"{name}: {plain[name]:+.4f} mV, with {INJECT_MV} mV at INP "
              f"{shifted[name]:+.4f} mV, shift {shift:+.4f} mV "
              f"({'ok' if good_shift else 'WRONG'})")
    print("self-test", "passed" if ok else "FAILED")
    return 0 if ok else 1

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="comparator trip points over mismatch seeds")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--preset", type=float, default=-10,
                        help="input of the trial before the searched one, mV")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args()

    if args.self_test:
        return self_test()

    side = "low" if args.preset < 0 else "high"
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {seed: pool.submit(run, f"seed{seed}_{side}", seed, args.preset, 0)
                for seed in args.seeds}
        results = {seed: job.result() for seed, job in jobs.items()}

    print("| Seed | SWAP = 0 (mV) | SWAP = 1 (mV) | Mean (mV) | Offset (mV) | Unclean reads |")
    print("|---:|---:|---:|---:|---:|---:|")
    means, offsets, singles = [], [], []
    for seed in args.seeds:
        first = results[seed]["trip_swap0_mv"]
        second = results[seed]["trip_swap1_mv"]
        mean = (first + second) / 2
        offset = (first - second) / 2
        means.append(mean)
        offsets.append(offset)
        singles += [first, second]
        print(f"| {seed} | {first:+.3f} | {second:+.3f} | {mean:+.3f} | "
              f"{offset:+.3f} | {results[seed]['unclean']:.0f} |")

    print()
    print(f"trip_mean_max_mv   = {max(abs(m) for m in means):.4f}")
    print(f"trip_mean_avg_mv   = {sum(means) / len(means):+.4f}")
    if len(args.seeds) > 1:
        print(f"trip_sigma_mv      = {sigma(singles):.3f}")
        print(f"offset_sigma_mv    = {sigma(offsets):.3f}")
        print(f"trip_mean_sigma_mv = {sigma(means):.4f}")
    print(f"offset_max_mv      = {max(abs(o) for o in offsets):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
