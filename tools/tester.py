#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tester.py    production trim procedure run on the model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import decks  # noqa: E402
from benches import trim as bench  # noqa: E402
from measure import trim  # noqa: E402

VERILOG_A = ROOT / "model/deserfront.va"
LIMITS = ROOT / "signoff/deserfront.limits.toml"
MODEL_NAME = "deserfront_model"
REQUIRED = ("offset0", "lsb", "offset0_low", "lsb_low")

PERIOD = 10e-9
DONE_LIMIT = 30
HOLD_CLOCKS = 10
OFFSET_LIMIT = 8e-3
SEARCH_STOP = bench.START_EDGE + (DONE_LIMIT + HOLD_CLOCKS + 1) * PERIOD

# Bits are read 1 ns after an edge of TRIM_DONE or TRIM_START, clear of the
# 50 ps bridge ramps.
READ_DELAY = 1e-9

# fused run, clock stopped
FUSED_RESET_START = 5e-9
FUSED_RESET_END = 30e-9
FUSED_STOP = 60e-9
RESET_WINDOW = (15e-9, 25e-9)
RELEASED_WINDOW = (45e-9, 55e-9)

# A bridge drives an unknown bit at half the logic supply, so a level
# between these fractions of the supply is unknown.
KNOWN_LOW = 0.1
KNOWN_HIGH = 0.9

FUSE_NODES = "FUSE_SEL FC5 FC4 FC3 FC2 FC1 FC0 FCL5 FCL4 FCL3 FCL2 FCL1 FCL0 GAIN"
CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")
OUTPUTS = ("d5", "d4", "d3", "d2", "d1", "d0", "dh", "swap", "strobe", "done") + CODE_BITS
SIGNALS = ("vdiff", "clk", "rst_n", "start") + OUTPUTS + ("vcc", "vddl")
PROBES = " ".join(f"v({signal})" for signal in SIGNALS[1:])

# vvp and d_cosim report a controller that did not load only in the log,
# and the run goes on with every output at 0.
LOAD_MESSAGE = re.compile(r"(?im)^.*(unable to open|mismatched xspice/co-simulator|syntax error).*$"
                          r"|^instance: actrl\b.*$")

FUSE = """
* fuse pins
VFSEL  FUSE_SEL 0 {fuse_sel}
{bits}
{gain}
"""

FIELD = """
* field power-up: no clock and no start, GAIN strapped with the fuse pins.
* RST_N falls, which clears the controller without a clock, and rises again
* later
VCLK   CLK    0  0
VRST   RST_N  0  pwl(0 {{vdd_logic}} {reset_start} {{vdd_logic}} {fall} 0 {reset_end} 0 {release} {{vdd_logic}})
VSTART START  0  0
"""

CONTROL = """
.control
set num_threads=1
pre_osdi {osdi}
save v(outp) v(outn) {probes}
tran 20p {stop} 0 50p
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff {probes}
.endc
.end
"""

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class TesterError(Exception):
    """The tester could not run: bad input, a missing file or a failed simulation."""


class DeviceFail(Exception):
    """The device failed a step of the procedure."""


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

def corner_supplies(corner, limits=LIMITS):
    """VCC and the logic supply of a corner, as the specification's limits file sets them."""
    try:
        with open(limits, "rb") as source:
            corners = tomllib.load(source).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TesterError(f"cannot read the corners of {limits}: {error}") from None
    names = [entry.get("name") for entry in corners]
    if corner not in names:
        raise TesterError(f"corner {corner} is not one of {', '.join(map(str, names))} in {limits}")
    entry = corners[names.index(corner)]
    try:
        vdd, vdd_logic = float(entry["vdd"]), float(entry["params"]["vdd_logic"])
    except (KeyError, TypeError, ValueError):
        raise TesterError(f"corner {corner} of {limits} does not set vdd and params.vdd_logic") from None
    if not (vdd > 0 and vdd_logic > 0):
        raise TesterError(f"corner {corner} of {limits} sets a supply that is not above zero")
    return vdd, vdd_logic


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def model_parameters(source=VERILOG_A):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise TesterError(f"cannot read the model source {source}: {error.strerror}") from None
    names = set(re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)", text))
    if not names:
        raise TesterError(f"{source} declares no parameters")
    return names


def read_card(path, corner):
    """Parameters of the card's deserfront model, after checking its corner and syntax."""
    path = Path(path)
    if not path.is_file():
        raise TesterError(f"model card {path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TesterError(f"cannot read model card {path}: {error}") from None

    corners, models, current = [], [], None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        found = re.fullmatch(r"\*\s*corner\s*=\s*(\S+)", stripped)
        if found:
            corners.append(found.group(1))
        elif not stripped or stripped.startswith("*"):
            continue
        elif stripped.lower().startswith(".model"):
            current = [number, stripped[len(".model"):]]
            models.append(current)
        elif stripped.startswith("+") and current is not None:
            current[1] += " " + stripped[1:]
        else:
            raise TesterError(f"model card {path} line {number} is neither a comment nor part of a .model card")

    if len(corners) != 1:
        raise TesterError(f"model card {path} has {len(corners)} '* corner =' lines, not one")
    if corners[0] != corner:
        raise TesterError(f"model card {path} is for corner {corners[0]}, not {corner}")
    if len(models) != 1:
        raise TesterError(f"model card {path} has {len(models)} .model cards, not one")

    number, body = models[0]
    words = re.sub(r"\s*=\s*", "=", body.replace("(", " ").replace(")", " ")).split()
    if len(words) < 2 or words[1].lower() != "deserfront":
        raise TesterError(f"model card {path} line {number} is not a deserfront .model card")
    if words[0].lower() != MODEL_NAME:
        raise TesterError(f"model card {path} names its model {words[0]}, not {MODEL_NAME}")

    known = model_parameters()
    parameters = {}
    for word in words[2:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if name not in known:
            raise TesterError(f"model card {path} sets {word!r}, which is no parameter of deserfront")
        if not NUMBER.fullmatch(value):
            raise TesterError(f"model card {path} sets {name} to {value!r}, which is not a number")
        if name in parameters:
            raise TesterError(f"model card {path} sets {name} twice")
        parameters[name] = value
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise TesterError(f"model card {path} does not set {', '.join(missing)}")
    return parameters


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def fuse_sources(fuse_sel, code, code_low=0, gain=True):
    """FUSE_SEL, FUSE_CODE and FUSE_CODE_LOW. A search takes GAIN from the tester's sources, and
    a fused run, which has none, straps it here as a board would."""
    def level(value, bit):
        return "{vdd_logic}" if (value >> bit) & 1 else 0

    bits = [f"VFC{bit}   FC{bit} 0 {level(code, bit)}" for bit in range(5, -1, -1)]
    bits += [f"VFCL{bit}  FCL{bit} 0 {level(code_low, bit)}" for bit in range(5, -1, -1)]
    strap = f"VFGAIN GAIN 0 {'{vdd_logic}' if gain else 0}" if fuse_sel else "* GAIN from the tester"
    return FUSE.format(fuse_sel="{vdd_logic}" if fuse_sel else 0, bits="\n".join(bits), gain=strap)


def mode_name(gain):
    return "high" if gain else "low"


def search_deck(card, corner, vdd, vdd_logic, vvp, osdi, gain=True):
    name = f"search_{mode_name(gain)}"
    return (f"* tester search run at {corner}, GAIN {mode_name(gain)}\n"
            + bench.MODEL.format(card=card, vdd=vdd, vdd_logic=vdd_logic, corner=corner, seed="none")
            + bench.COMPARATOR + bench.tester(gain) + fuse_sources(False, 0)
            + bench.controller(fuse=FUSE_NODES, vvp=vvp)
            + CONTROL.format(osdi=osdi, probes=PROBES, stop=SEARCH_STOP, name=name))


def fused_deck(card, corner, vdd, vdd_logic, vvp, osdi, code, code_low=0, gain=True):
    field = FIELD.format(reset_start=FUSED_RESET_START, fall=FUSED_RESET_START + 50e-12,
                         reset_end=FUSED_RESET_END, release=FUSED_RESET_END + 50e-12)
    name = f"fused_{mode_name(gain)}"
    return (f"* tester fused run at {corner}, codes {code} and {code_low}, GAIN {mode_name(gain)}\n"
            + bench.MODEL.format(card=card, vdd=vdd, vdd_logic=vdd_logic, corner=corner, seed="none")
            + bench.COMPARATOR + field + fuse_sources(True, code, code_low, gain)
            + bench.controller(fuse=FUSE_NODES, vvp=vvp)
            + CONTROL.format(osdi=osdi, probes=PROBES, stop=FUSED_STOP, name=name))


def load_run(folder, name, stop):
    """Waveforms of a run by signal name; a short or garbled file is an error."""
    path = Path(folder) / f"{name}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TesterError(f"cannot read the {name} run's waveforms {path}: {error}") from None
    if data.shape[1] != 2 * len(SIGNALS) or len(data) < 2:
        raise TesterError(f"the {name} run wrote {data.shape[1]} columns, not {2 * len(SIGNALS)}")
    if not np.all(np.isfinite(data)) or data[-1, 0] < stop * 0.999:
        raise TesterError(f"the {name} run ended early or wrote values that are not numbers")
    wave = {signal: data[:, 2 * index + 1] for index, signal in enumerate(SIGNALS)}
    wave["time"] = data[:, 0]
    return wave


def load_message(log):
    """First line of a log in which vvp or d_cosim says the controller did not load, or None."""
    found = LOAD_MESSAGE.search(log)
    return found.group(0).strip() if found else None


def simulate(deck, folder, name, stop):
    try:
        decks.run(deck, folder, name)
    except decks.BenchError as error:
        raise TesterError(str(error)) from None
    log = Path(folder) / f"{name}.log"
    try:
        message = load_message(log.read_text())
    except OSError as error:
        raise TesterError(f"cannot read the {name} run's log {log}: {error.strerror}") from None
    if message:
        raise TesterError(f"the controller did not load in the {name} run: {message!r}; see {log}")
    return load_run(folder, name, stop)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(wave, signal, moment):
    return float(np.interp(moment, wave["time"], wave[signal]))


def code_at(wave, moment, vdd_logic):
    try:
        return trim.code_from_bits([level_at(wave, bit, moment) for bit in CODE_BITS], vdd_logic)
    except trim.TrimError as error:
        raise DeviceFail(f"CODE is undecided at {moment * 1e9:.1f} ns: {error}") from None


def codes_over(wave, vdd_logic):
    """Code of every sample, each bit read against half the logic supply."""
    code = np.zeros(len(wave["time"]), dtype=int)
    for bit in CODE_BITS:
        code = code * 2 + (wave[bit] > vdd_logic / 2)
    return code


def supplies(wave):
    return float(np.mean(wave["vcc"])), float(np.mean(wave["vddl"]))


def clock_period(wave, vdd_logic):
    edges = crossings(wave["time"], wave["clk"], vdd_logic / 2)
    if len(edges) < 2:
        raise DeviceFail("CLK has fewer than two rising edges")
    return float(np.mean(np.diff(edges)))


def first_edge(wave, signal, vdd_logic, after=0.0):
    edges = crossings(wave["time"], wave[signal], vdd_logic / 2)
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def reset_state(wave, vdd_logic):
    """RST_N release, and the code and TRIM_DONE just before TRIM_START rises, which must be 32 and 0."""
    release = first_edge(wave, "rst_n", vdd_logic)
    start = first_edge(wave, "start", vdd_logic)
    if release is None or start is None or not start > release + READ_DELAY:
        raise DeviceFail("RST_N and TRIM_START do not rise in that order")
    moment = start - READ_DELAY
    code, done = code_at(wave, moment, vdd_logic), int(level_at(wave, "done", moment) > vdd_logic / 2)
    if code != 32 or done:
        raise DeviceFail(f"after reset CODE is {code} and TRIM_DONE {done}, not 32 and 0")
    return release, code, done


def start_phase(wave, vdd_logic):
    """TRIM_START's rise and its delay after the last rising edge of CLK."""
    start = first_edge(wave, "start", vdd_logic)
    if start is None:
        raise DeviceFail("TRIM_START never rose")
    clocks = crossings(wave["time"], wave["clk"], vdd_logic / 2)
    before = clocks[clocks < start]
    if not len(before):
        raise DeviceFail("TRIM_START rose before the first rising edge of CLK")
    return start, start - float(before[-1])


def done_rise(wave, start, vdd_logic, limit=DONE_LIMIT):
    """TRIM_DONE's rise and the rising clock edges from TRIM_START's rise to it."""
    clocks = crossings(wave["time"], wave["clk"], vdd_logic / 2)
    if np.sum(clocks > start) < limit:
        raise TesterError(f"the search run ends before {limit} clocks have passed")
    done = first_edge(wave, "done", vdd_logic, after=start)
    if done is None:
        raise DeviceFail(f"TRIM_DONE did not rise within {limit} clocks of TRIM_START")
    count = int(np.sum((clocks > start) & (clocks <= done)))
    if count > limit:
        raise DeviceFail(f"TRIM_DONE rose {count} clocks after TRIM_START, more than {limit}")
    return done, count


def read_code(wave, done, vdd_logic):
    return code_at(wave, done + READ_DELAY, vdd_logic)


def check_hold(wave, done, code, vdd_logic, clocks=HOLD_CLOCKS, period=PERIOD):
    """CODE and TRIM_DONE must hold from the read until some clocks after TRIM_DONE rose."""
    read = done + READ_DELAY
    until = done + clocks * period
    if wave["time"][-1] < until:
        raise TesterError(f"the search run ends before TRIM_DONE has been high {clocks} clocks")
    inside = (wave["time"] >= read) & (wave["time"] <= until)
    time = wave["time"][inside]
    codes = codes_over(wave, vdd_logic)[inside]
    changed = np.flatnonzero(codes != code)
    if len(changed):
        moment = time[changed[0]]
        raise DeviceFail(f"CODE changed from {code} to {codes[changed[0]]} "
                         f"{(moment - done) / period:.1f} clocks after TRIM_DONE rose")
    dropped = np.flatnonzero(wave["done"][inside] < vdd_logic / 2)
    if len(dropped):
        raise DeviceFail(f"TRIM_DONE fell {(time[dropped[0]] - done) / period:.1f} clocks after it rose")


def fused_state(wave, vdd_logic):
    """Every controller output at a logic level in both windows of the fused run, CODE 32 and TRIM_DONE low."""
    for window in (RESET_WINDOW, RELEASED_WINDOW):
        inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
        where = f"from {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns"
        for signal in OUTPUTS:
            level = wave[signal][inside] / vdd_logic
            if np.any((level > KNOWN_LOW) & (level < KNOWN_HIGH)):
                raise DeviceFail(f"{signal.upper()} is unknown {where} in the fused run")
        moment = (window[0] + window[1]) / 2
        code, done = code_at(wave, moment, vdd_logic), int(level_at(wave, "done", moment) > vdd_logic / 2)
        if code != 32 or done:
            raise DeviceFail(f"CODE is {code} and TRIM_DONE {done} {where} in the fused run, not 32 and 0")


def fused_offsets(wave):
    """Output offset with RST_N low and after its release, the clock stopped."""
    return (trim.window_mean(wave["time"], wave["vdiff"], *RESET_WINDOW),
            trim.window_mean(wave["time"], wave["vdiff"], *RELEASED_WINDOW))


def worst(offsets):
    return max(offsets, key=abs)


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def step(name, figure, passed=True):
    print(f"{name:<18}{figure:<76} {'pass' if passed else 'FAIL'}", flush=True)


def check(name, figure, passed, reason):
    step(name, figure, passed)
    if not passed:
        raise DeviceFail(reason)


def measured(name, figure, *arguments):
    """A figure of a step; a device failure on the way is logged as that step's."""
    try:
        return figure(*arguments)
    except DeviceFail as fail:
        step(name, str(fail), False)
        raise


def compile_rtl(rtl, folder):
    vvp = folder / "trim_ctrl.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(rtl)], capture_output=True, text=True)
    if compiled.returncode != 0:
        first = (compiled.stderr.strip().splitlines() or ["no message"])[0]
        raise TesterError(f"iverilog could not compile {rtl}: {first}")
    return vvp


def search(common, folder, gain, corner, vdd, vdd_logic):
    """One search with GAIN at the given level; the code that the tester reads."""
    mode = f"GAIN {mode_name(gain)}"
    wave = simulate(search_deck(gain=gain, **common), folder, f"search_{mode_name(gain)}", SEARCH_STOP)

    # supplies, reset and clock
    vcc, vddl = supplies(wave)
    check("supplies", f"VCC {vcc:.3f} V, VDDL {vddl:.3f} V at {corner}",
          abs(vcc - vdd) < 1e-3 and abs(vddl - vdd_logic) < 1e-3, "the supplies are not at the corner's")
    release, code, done = measured("reset", reset_state, wave, vdd_logic)
    step("reset", f"RST_N high at {release * 1e9:.1f} ns, CODE {code}, TRIM_DONE {done}")
    period = measured("clock", clock_period, wave, vdd_logic)
    check("clock", f"CLK period {period * 1e9:.2f} ns ({1e-6 / period:.1f} MHz)",
          abs(period - PERIOD) < 0.01 * PERIOD, f"the clock period is {period * 1e9:.2f} ns")

    # search
    step("set GAIN", f"{mode} before TRIM_START")
    start, phase = measured("trim start", start_phase, wave, vdd_logic)
    step("trim start", f"TRIM_START high at {start * 1e9:.1f} ns, {phase * 1e9:.1f} ns after a CLK edge")
    done, count = measured("wait TRIM_DONE", done_rise, wave, start, vdd_logic)
    step("wait TRIM_DONE", f"TRIM_DONE high {count} clocks after TRIM_START (limit {DONE_LIMIT})")
    code = measured("read CODE", read_code, wave, done, vdd_logic)
    step("read CODE", f"CODE[5:0] {code:06b} ({code}), {mode}")
    measured("hold CODE", check_hold, wave, done, code, vdd_logic)
    step("hold CODE", f"CODE {code} and TRIM_DONE held {HOLD_CLOCKS} clocks")
    return code


def procedure(arguments, vdd, vdd_logic, osdi, folder):
    card = arguments.model.resolve()
    vvp = compile_rtl(arguments.rtl.resolve(), folder)

    # ngspice lower-cases a .model line, so a path with capitals in d_cosim's
    # arguments names no file. Every path in the decks is relative to the
    # run folder, where ngspice runs.
    common = dict(card=os.path.relpath(card, folder), corner=arguments.corner, vdd=vdd, vdd_logic=vdd_logic,
                  vvp=vvp.name, osdi=os.path.relpath(osdi, folder))
    print(f"{'device':<18}model {card.name} at {arguments.corner}", flush=True)

    # one search in each mode
    codes = {gain: search(common, folder, gain, arguments.corner, vdd, vdd_logic) for gain in (True, False)}

    # fuse both codes with the clock stopped, then read the trimmed output in each mode
    step("fuse", f"CLK stopped, FUSE_CODE {codes[True]:06b}, FUSE_CODE_LOW {codes[False]:06b}, FUSE_SEL high, "
                 f"RST_N low")
    trimmed = {}
    for gain in (True, False):
        mode = f"GAIN {mode_name(gain)}"
        fused = simulate(fused_deck(code=codes[True], code_low=codes[False], gain=gain, **common), folder,
                         f"fused_{mode_name(gain)}", FUSED_STOP)
        measured("fused reset", fused_state, fused, vdd_logic)
        step("fused reset", f"{mode}, RST_N fell at {FUSED_RESET_START * 1e9:.0f} ns, outputs known, CODE 32, "
                            "TRIM_DONE 0")
        low, high = fused_offsets(fused)
        trimmed[gain] = worst((low, high))
        limit = f"{OFFSET_LIMIT * 1e3:.0f} mV"
        check("trimmed offset", f"{low * 1e3:+.3f} mV with RST_N low, {high * 1e3:+.3f} mV high, {mode} (limit {limit})",
              abs(trimmed[gain]) <= OFFSET_LIMIT, f"the trimmed offset {trimmed[gain] * 1e3:+.3f} mV with {mode} "
                                                  f"exceeds {limit}")
    return codes, trimmed


def parse(argv):
    parser = argparse.ArgumentParser(description="Production offset trim of Deserfront on its Verilog-A model.")
    parser.add_argument("--model", required=True, type=Path, help="model card with a '* corner =' line")
    parser.add_argument("--corner", required=True, help="corner that the card must name, whose supplies apply")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/trim_ctrl.sv", help="trim controller RTL")
    parser.add_argument("--out", type=Path, help="run folder (default: a temporary folder)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        # ngspice splits an .include or a d_cosim argument at white space
        for name, path in (("model card", arguments.model), ("RTL", arguments.rtl), ("run folder", arguments.out),
                           ("compiled model", decks.OSDI)):
            if path is not None and any(character.isspace() for character in str(Path(path).resolve())):
                raise TesterError(f"the {name} path {str(path)!r} holds white space, which ngspice cannot include")
        read_card(arguments.model, arguments.corner)
        vdd, vdd_logic = corner_supplies(arguments.corner)
        osdi = decks.osdi()
        if not arguments.rtl.is_file():
            raise TesterError(f"RTL {arguments.rtl} does not exist")
    except (TesterError, decks.BenchError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2

    # A run that fails keeps its folder, with its decks and logs.
    temporary = arguments.out is None
    folder = Path(tempfile.mkdtemp(prefix="tester_")) if temporary else arguments.out.resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        codes, trimmed = procedure(arguments, vdd, vdd_logic, osdi, folder)
    except DeviceFail as fail:
        print(f"FAIL  {fail}", flush=True)
        print(f"tester: {fail} (run folder {folder}, kept)", file=sys.stderr)
        return 1
    except (TesterError, decks.BenchError, trim.TrimError, OSError) as error:
        print(f"tester: {error} (run folder {folder}, kept)", file=sys.stderr)
        return 2
    print(f"PASS  code {codes[True]}, trimmed offset {trimmed[True] * 1e3:+.3f} mV; "
          f"low-gain code {codes[False]}, trimmed offset {trimmed[False] * 1e3:+.3f} mV")
    if temporary:
        shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
