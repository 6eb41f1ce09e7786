#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload_candidates.py    ac runs of the two overload candidates
# ---------------------------------------------------------------------------

# Reruns the candidate comparison of the design review from an ac run folder
# of commit 90b1501, the last core without an overload circuit:
#
#   git checkout 90b1501
#   signoff sim signoff/deserfront.toml ac --corner slow_hot --out build/candidates
#   python3 benches/records/overload_candidates.py build/candidates/spec/ac/slow_hot
#
# Each candidate is added to a copy of the deck, on the extracted core, with
# its mode bias from ideal sources, and run with GAIN high and low.

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORE = ".subckt tia_core IN EN AP AN VBCB VBN VPD VCC VSS"
INSTANCE = "XCORE  IN EN AP AN VBCB VBN VPD VCC VSS  tia_core"
TAILS = ("tp", "tn", "trp", "trn")


def core_with_ports(cells):
    """The extracted core with CP, CN and the gain-pair tail gates brought out."""
    lines = []
    for line in cells.splitlines():
        if line.startswith(CORE):
            lines += [CORE + " CP_ CN_ VBGT", "VCPX cp CP_ 0", "VCNX cn CN_ 0"]
            continue
        words = line.split()
        if len(words) > 4 and words[0].startswith("X") and words[2] == "VBN" and words[1] in TAILS:
            words[2] = "VBGT"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def divider(high):
    """Four Nx=4 devices a side on each input, collectors on VCC, base at VBCB or 0.5 V under it."""
    lines = [f"XQD{side}{index} VCC VBD {node} VSS npn13G2 Nx=4"
             for side, node in (("P", "IN"), ("N", "EN")) for index in range(4)]
    return lines + ["EVBD VBD VOFF VBCB 0 1", f"VOFFS VOFF 0 {-0.5 if high else 0}", "VBGTX VBGT VBN 0"]


def steered(high, devices=2, cascode=False):
    """A second pair on CP and CN with 355 ohm between its emitters, tails like the gain pair's."""
    lines = []
    for side, base, load in (("P", "CP", "AP"), ("N", "CN", "AN")):
        collector = f"K{side}" if cascode else load
        lines += [f"XQS{side}{index} {collector} {base} GS{side} VSS npn13G2 Nx=1" for index in range(devices)]
        if cascode:
            lines += [f"XQK{side} {load} VBK K{side} VSS npn13G2 Nx=1", f"RK{side} K{side} 0 1meg"]
        for index in range(2):
            lines += [f"XMS{side}{index} TS{side} VBS TRS{side}{index} VSS sg13_hv_nmos w=50u l=0.5u ng=8 "
                      "as=9.5p ad=8.3p ps=71.5u pd=62.1u",
                      f"XRS{side}{index} TRS{side}{index} VSS VSS rppd w=3u l=1.8u b=0"]
        lines += [f"XRH{side} GS{side} TS{side} VSS rsil w=4u l=34u b=0", f"RG{side} GS{side} 0 1meg"]
    lines.append("XRE2 GSP GSN VSS rsil w=2u l=96u b=0")
    if cascode:
        lines.append("VBKX VBK 0 {vdd-0.3}")
    return lines + (["VBGTX VBGT VBN 0", "VBSX VBS 0 0"] if high else ["VBGTX VBGT 0 0", "VBSX VBS VBN 0"])


CANDIDATES = {
    "divider": divider,
    "steered_2": lambda high: steered(high, 2),
    "steered_1": lambda high: steered(high, 1),
    "steered_2_cascode": lambda high: steered(high, 2, True),
}


def run(folder, name, high):
    deck = (folder / "run.sp").read_text()
    if INSTANCE not in deck:
        raise SystemExit(f"{folder}/run.sp has no core instance of commit 90b1501")
    deck = deck.replace(INSTANCE, INSTANCE.replace("tia_core", "CP CN VBGT tia_core") + "\n"
                        + "\n".join(CANDIDATES[name](high)))
    deck = deck.replace(".include cells.spice", ".include cells_candidates.spice")
    deck = deck.replace("wrdata zt.txt zt", f"wrdata zt_{name}_{'high' if high else 'low'}.txt zt")
    path = folder / f"{name}_{'high' if high else 'low'}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(bw_ghz|peaking_db|zt_dbohm)\s*=\s*(\S+)", done.stdout))
    return {key: float(value) for key, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ac runs of the overload candidates")
    parser.add_argument("folder", type=Path, help="an ac run folder of commit 90b1501")
    folder = parser.parse_args(argv).folder
    (folder / "cells_candidates.spice").write_text(core_with_ports((folder / "cells.spice").read_text()))
    if not (folder / ".spiceinit").exists():
        shutil.copy(folder.parents[2] / "spice/.spiceinit", folder / ".spiceinit")
    for name in CANDIDATES:
        for high in (True, False):
            figures = run(folder, name, high)
            shown = ", ".join(f"{key} = {value:.3f}" for key, value in sorted(figures.items())) or "no figures"
            print(f"{name}, GAIN {'high' if high else 'low'}: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
