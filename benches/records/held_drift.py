#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# held_drift.py    offset drift of each device group's mismatch alone
# ---------------------------------------------------------------------------

# Runs on a folder of the trim bench, which holds the sample's header and
# cells:
#
#   signoff sim signoff/deserfront.toml trim --corner slow_hot --samples 4 --out build/held
#   python3 benches/records/held_drift.py build/held/spec/trim/slow_hot_sample_4 --code 30
#
# The kit draws mismatch in netlist order, and a device with mm_ok=0 takes no
# draw, so switching one group off moves every later device's draw. The
# kit's mismatch libraries are therefore copied with each draw always taken
# and scaled by a new instance parameter, mm_on, and every kit device of the
# cells gets mm_on from its group's switch. With every switch on, the deck
# reproduces the sample.

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches import decks, trim  # noqa: E402
from measure.trim import TrimError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
PATCHED = ("sg13g2_hbt_mod_mismatch.lib", "resistors_mod_mismatch.lib",
           "sg13g2_moshv_mod_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")
SWITCH = "(mm_ok != 1 ? 0 : 1)"
DRAW = re.compile(r"\b(a?gauss)\(")

KIT_DEVICES = {"npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rppd", "rhigh"}

GROUPS = ("cb_pair", "cb_loads", "cb_sinks", "dummy", "gain_pair", "gain_loads_re", "gain_tails",
          "followers", "cml", "dac_units", "dac_rest", "divider", "bias", "comparator")

BLOCKS = {"divider": "divider", "followers": "followers", "cml_driver": "cml", "bias": "bias",
          "trim_dac_unit": "dac_units", "trim_dac_half": "dac_units", "trim_dac": "dac_rest",
          "trim_dac_driver": "dac_rest", "comparator": "comparator"}

TEMPERATURES = (-40, 27, 95)
LSB_CODES = (24, 40)


# ---------------------------------------------------------------------------
# Kit libraries
# ---------------------------------------------------------------------------

def arguments(text, start):
    """The three arguments of the call whose open parenthesis is at `start`, and the index after its close."""
    depth, found, begin = 0, [], start + 1
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                found.append(text[begin:index])
                return found, index + 1
        elif text[index] == "," and depth == 1:
            found.append(text[begin:index])
            begin = index + 1
    raise ValueError("unbalanced call in a kit library")


def always_drawn(text):
    """Each switched draw F(X, Y, switch) as X + mm_on*(F(X, Y, 1) - X), and mm_on=1 beside every mm_ok=1."""
    out, position, count = [], 0, 0
    for match in DRAW.finditer(text):
        if match.start() < position:
            continue
        found, end = arguments(text, match.end() - 1)
        if len(found) != 3 or found[2].strip() != SWITCH:
            continue
        nominal, spread = found[0].strip(), found[1].strip()
        out += [text[position:match.start()],
                f"({nominal}+mm_on*({match[1]}({nominal}, {spread}, 1)-({nominal})))"]
        position, count = end, count + 1
    out.append(text[position:])
    return "".join(out).replace("mm_ok=1", "mm_ok=1 mm_on=1"), count


def patch_models(folder):
    models = folder / "models"
    if models.exists():
        shutil.rmtree(models)
    shutil.copytree(KIT, models)
    for name in PATCHED:
        text, count = always_drawn((models / name).read_text(encoding="latin-1"))
        if not count:
            raise ValueError(f"no switched draw found in {name}")
        (models / name).write_text(text, encoding="latin-1")
    return models


# ---------------------------------------------------------------------------
# Device groups
# ---------------------------------------------------------------------------

def device(words):
    """Nodes and model name of an instance line."""
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return [word.lower() for word in words[1:first_parameter - 1]], words[first_parameter - 1].lower()


def core_group(nodes, model):
    """The group of a device of the core, drawn or schematic, from its nets."""
    touches = set(nodes).intersection
    if model == "npn13g2":
        return {"cp": "cb_pair", "cn": "cb_pair", "ap": "gain_pair", "an": "gain_pair"}[nodes[0]]
    if model == "sg13_hv_nmos":
        return "cb_sinks" if touches({"in", "en", "srp", "srn"}) else "gain_tails"
    if model == "rppd":
        if touches({"srp", "srn"}):
            return "cb_sinks"
        return "gain_tails" if touches({"trp", "trn"}) else "gain_loads_re"
    if model == "rsil":
        if touches({"dumc"}):
            return "dummy"
        if touches({"tp", "tn"}):
            return "gain_tails"
        return "gain_loads_re" if touches({"gep", "gen"}) else "cb_loads"
    raise ValueError(f"no group for a {model} on {' '.join(nodes)} in the core")


def grouped_cells(text):
    """The cells with mm_on={mm_GROUP} on every kit device."""
    lines, block = [], None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words and words[0][0] in "Xx" and block:
            nodes, model = device(words)
            if model in KIT_DEVICES:
                group = core_group(nodes, model) if block == "tia_core" else BLOCKS[block]
                line = f"{line.split('$')[0].rstrip()} mm_on={{mm_{group}}}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(text, models, switches):
    """The sample's header on the patched libraries, with each group's switch."""
    text = text.replace(str(KIT), str(models))
    return text + "".join(f".param mm_{group}={int(group in switches)}\n" for group in GROUPS)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def held_offsets(run, folder, name, switches, codes):
    """Offsets {code: {temperature: volts}} of the sample with the switched groups' mismatch alone."""
    sample = folder / name
    sample.mkdir(parents=True, exist_ok=True)
    (sample / "header.spice").write_text(header((run / "header.spice").read_text(), folder / "models", switches))
    shared = dict(corner=run.name, seed=re.search(r"seed=(\d+)", (run / "header.spice").read_text())[1],
                  header=sample / "header.spice", netlist=folder / "cells.spice", root=decks.ROOT,
                  vdd_logic=float(re.search(r"vdd_logic=(\S+)", (run / "header.spice").read_text())[1]))
    held = {}
    trim.held_points(shared, sample, "held", codes, held)
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset drift of each device group's mismatch alone")
    parser.add_argument("run", type=Path, help="a trim bench folder, e.g. build/held/spec/trim/slow_hot_sample_4")
    parser.add_argument("--code", type=int, required=True, help="the code held in every run")
    parser.add_argument("--held", type=float, default=-40, help="the held temperature, -40 or 95")
    parser.add_argument("--out", type=Path, help="working folder (default RUN/drift)")
    parser.add_argument("--jobs", type=int, default=3, help="decks run at once")
    parser.add_argument("--groups", nargs="+", choices=GROUPS, default=GROUPS, help="groups run alone")
    options = parser.parse_args(argv)
    run = options.run.resolve()
    folder = (options.out or run / "drift").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(run.parents[2] / "spice"))

    patch_models(folder)
    (folder / "cells.spice").write_text(grouped_cells((run / "cells.spice").read_text()))

    # every group on, none, then each alone
    cases = {"all": set(GROUPS), "none": set()} | {group: {group} for group in options.groups}
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {name: pool.submit(held_offsets, run, folder, name, switches,
                                     (options.code, *LSB_CODES) if name == "none" else (options.code,))
                   for name, switches in cases.items()}
        results = {name: future.result() for name, future in futures.items()}

    # the DAC's code step at each temperature, and the trim's own temperature
    none = results["none"]
    lsb = {temperature: (none[LSB_CODES[0]][temperature] - none[LSB_CODES[1]][temperature]) / (LSB_CODES[1] - LSB_CODES[0])
           for temperature in TEMPERATURES}
    own = 95 if options.held < 0 else -40
    follow = lsb[options.held] / lsb[own]

    # A group's offset is taken against the run with no mismatch. Its part
    # that the code does not follow is its offset at the held temperature
    # less its offset at the trim's own, scaled by the DAC's step.
    print(f"code = {options.code}")
    print(f"lsb_mv = " + " ".join(f"{lsb[temperature] * 1e3:.4f}" for temperature in TEMPERATURES))
    print(f"{'group':16s} {'-40 C':>9s} {'27 C':>9s} {'95 C':>9s} {'drift':>9s} {'unfollowed':>11s} {'from 27 C':>10s}")
    for name in ("all", "none", *options.groups):
        points = results[name][options.code]
        offset = {temperature: points[temperature] - (0 if name == "none" else none[options.code][temperature])
                  for temperature in TEMPERATURES}
        drift = offset[options.held] - offset[own]
        unfollowed = offset[options.held] - follow * offset[own]
        tester = offset[options.held] - lsb[options.held] / lsb[27] * offset[27]
        print(f"{name:16s} " + " ".join(f"{offset[temperature] * 1e3:9.3f}" for temperature in TEMPERATURES)
              + f" {drift * 1e3:9.3f} {unfollowed * 1e3:11.3f} {tester * 1e3:10.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, TrimError, KeyError, OSError, ValueError) as error:
        print(f"held_drift: {error}", file=sys.stderr)
        sys.exit(1)
