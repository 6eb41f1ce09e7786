# ---------------------------------------------------------------------------
# trim.py    offset trim search on transistors and on the model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402
from measure import trim  # noqa: E402

ROOT = decks.ROOT

# Search timing
STOP = 360e-9
SETTLED = (335e-9, 355e-9)
BEFORE = (28e-9, 38e-9)
RESET_END = 22e-9
START_EDGE = 41e-9

# Tester clock
# The pulse crosses half the logic supply 5.05 ns into each period, rising,
# and 5 ns later, falling. CLK reaches only the controller's input bridge,
# which reads it at time points, so the search's clock crosses the threshold
# by 1 uV at a vertex on each edge instead. The bridge switches exactly there,
# and the long segments between vertices spare the short steps that ngspice
# takes after each end of a 100 ps ramp.
CLOCK_PERIOD = 10e-9
CLOCK_EDGE = 5.05e-9
PULSE_CLOCK = "VCLK   CLK    0  pulse(0 {vdd_logic} 5n 100p 100p 4.9n 10n)"

# Search start
# A search whose first operating point is lost on every solver that
# decks.run tries, or found only by the transient last resort, runs again
# from the points deck's operating point at code 32, set on every circuit
# node. The plain start was lost on sample 3 of the low-gain search at
# slow_hot, and the start from code 32 on sample 5 of the high-gain search,
# so both are tried, the plain start first.
START_POINT = "code32.raw"
STATIC_NODES = {f"d{bit}s" for bit in range(6)} | {"dhs", "gains"}
OPERATING_POINT_LOST = re.compile(r"(?i)operating point could not be simulated|initial timepoint|transient op started")

# Held and fused codes
HELD_TEMPERATURES = (-40, 95)
TESTER_TEMPERATURE = 27
NULL_ROUNDS = 6

# Every DC point is swept in temperature from 27 C in 16 steps, each point
# starting from the last. Taken afresh at slow_hot, some points missed every
# stepping method, and either stopped the bench or ended 0.27 mV off in the
# transient operating point. The sweep's stop lies 0.01 K past the end, so
# that rounding in the sweep cannot drop the last point.
SWEEP_STEPS = 16

# The held DC point of the found code at the corner's own temperature must
# match the end of the search within 0.1 mV, about 2 % of a code. The search
# has settled to within about 20 uV by then, and DC points of one code spread
# by about 40 uV with the path that Newton takes, so a larger gap means that
# the two runs differ in sample, mode or code, and no held figure can be trusted.
OWN_TOLERANCE = 0.1e-3

TESTER = """
* tester: clock, reset, a start edge that stays high and the mode
{clock}
VGAIN  GAIN   0  {gain}
VRST   RST_N  0  pwl(0 0 {reset} 0 {reset_end} {{vdd_logic}})
VSTART START  0  pwl(0 0 {start} 0 {start_end} {{vdd_logic}})
"""

# Controller and its bridges, shared by both searches and the tester script
CONTROLLER = """
* controller RTL; the bridges' 50 ps edges drive the DAC's and the
* comparator's own CMOS drivers. Both thresholds sit at half the supply,
* because Icarus takes 0 to x and x to 1 as two rising edges
AIN    [CLK RST_N START COMP {fuse}]
+      [clk_d rst_n_d start_d comp_d fuse_sel_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d
+       fuse_low5_d fuse_low4_d fuse_low3_d fuse_low2_d fuse_low1_d fuse_low0_d gain_d] to_logic
.model to_logic adc_bridge(in_low={{vdd_logic/2}} in_high={{vdd_logic/2}} rise_delay=50p fall_delay=50p)
ACTRL  [clk_d rst_n_d start_d comp_d fuse_sel_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d
+       fuse_low5_d fuse_low4_d fuse_low3_d fuse_low2_d fuse_low1_d fuse_low0_d gain_d]
+      [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d done_d
+       code5_d code4_d code3_d code2_d code1_d code0_d] trim_ctrl
.model trim_ctrl d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=50p)
AOUT   [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d done_d
+       code5_d code4_d code3_d code2_d code1_d code0_d]
+      [D5 D4 D3 D2 D1 D0 DH SWAP STROBE DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd_logic}} out_undef={{vdd_logic/2}} t_rise=50p t_fall=50p)
"""

# The clock and bridge edges are breakpoints, and ngspice starts small after
# each, so the steps are set by the edges and not by the truncation error.
# ngspice drops trtol to 1 when a circuit has A devices, and xtrtol=100
# lifts the truncation limit almost entirely, with a 5 ns limit between
# edges. Every decision falls 15 ns after its trial, on a settled output,
# and the trimmed offset is read 20 ns after TRIM_DONE.
SEARCH = """
.control
option klu
set xtrtol=100
save v(outp) v(outn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20p {stop} 0 5n
rusage all
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""

MODEL = """* trim search on the model at {corner}, sample {seed}
.param vdd={vdd} vdd_logic={vdd_logic}
.include {card}

VCC    VCC  0 {{vdd}}
VDDL   VDDL 0 {{vdd_logic}}
IPH    VCC IN dc 0
RLOAD  OUTP OUTN 100
CLP    OUTP 0 50f
CLN    OUTN 0 50f
NDUT   IN OUTP OUTN D5 D4 D3 D2 D1 D0 DH GAIN VCC VDDL 0  deserfront_model
"""

# The model's comparator has no offset of its own; it reads the sign of the
# output, exchanged by SWAP, on the rising edge of STROBE.
COMPARATOR = """
* comparator
ASIGN  [%vd(OUTP OUTN)] [sign_d]  to_sign
.model to_sign adc_bridge(in_low=0 in_high=0 rise_delay=50p fall_delay=50p)
ACROSS [sign_d swap_d] crossed_d  cross
.model cross d_xor(rise_delay=50p fall_delay=50p)
ALATCH crossed_d strobe_d null null decision_d null  latch
.model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
ACOMP  [decision_d] [COMP] to_analog
"""

MODEL_CONTROL = """
.control
set num_threads=1
pre_osdi {osdi}
save v(outp) v(outn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20p {stop} 0 50p
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""

CARD = """* deserfront model card of one trim sample at {corner}, sample {seed},
* written by benches/trim.py from the offsets at codes 16, 32 and 48; the
* search reads only the DC offset, so the response keeps its defaults. The
* bench runs in one mode, whose offsets fill the pairs of both modes
* corner = {corner}
.model deserfront_model deserfront offset0={offset0:.6g} lsb={lsb:.6g}
+ offset0_low={offset0:.6g} lsb_low={lsb:.6g}
"""


def controller(fuse="0 0 0 0 0 0 0 0 0 0 0 0 0 GAIN", vvp="trim_ctrl.vvp"):
    """Controller on the nodes CLK, RST_N, START, COMP and `fuse`, the nodes of FUSE_SEL,
    FUSE_CODE[5:0], FUSE_CODE_LOW[5:0] and GAIN. The searches ground the fuse pins and
    take GAIN from the tester's source."""
    return CONTROLLER.format(fuse=fuse, vvp=vvp)


def tester(gain=True, clock=PULSE_CLOCK):
    """Tester sources, with GAIN high (the high-gain mode) or low."""
    timing = dict(reset=RESET_END, reset_end=RESET_END + 50e-12, start=START_EDGE, start_end=START_EDGE + 50e-12)
    return TESTER.format(clock=clock, gain="{vdd_logic}" if gain else 0, **timing)


def vertex_clock(vdd_logic, stop):
    """The tester's clock as a piecewise-linear wave that crosses half the logic
    supply at a vertex on each edge, and peaks 2.5 ns either side."""
    threshold, margin = vdd_logic / 2, 1e-6
    points = [(0.0, 0.0)]
    for period in range(int(stop / CLOCK_PERIOD) + 1):
        start = period * CLOCK_PERIOD
        if period:
            points.append((start + CLOCK_EDGE - CLOCK_PERIOD / 2, threshold - margin))
        points += [(start + CLOCK_EDGE - CLOCK_PERIOD / 4, 0.0), (start + CLOCK_EDGE, threshold + margin),
                   (start + CLOCK_EDGE + CLOCK_PERIOD / 4, vdd_logic)]
    wave = "\n".join(f"+ {time:.6g} {level:.9g}" for time, level in points)
    return f"VCLK   CLK    0  pwl(\n{wave})"


def held_name(temperature):
    """held_m40, held_p95: the name that the held deck prints at a temperature."""
    return f"held_{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}"


def point_name(code, temperature):
    """c31_held_m40: the name of one DC point of the held deck."""
    return f"c{code}_{held_name(temperature)}"


def temperature_sweep(temperature):
    """A DC sweep from 27 C to a temperature, and the index of its last point;
    an operating point, and no index, at 27 C."""
    if temperature == TESTER_TEMPERATURE:
        return "op", None
    step = (temperature - TESTER_TEMPERATURE) / SWEEP_STEPS
    return f"dc temp {TESTER_TEMPERATURE} {temperature + np.sign(step) * 0.01} {step}", SWEEP_STEPS


def held_deck(shared, codes):
    """DC points of each code at -40, 27 and 95 C, on the same sample."""
    lines = []
    for code in codes:
        lines.append(decks.set_code(code))
        for temperature in HELD_TEMPERATURES:
            sweep, last = temperature_sweep(temperature)
            lines.append(f"{sweep}\n"
                         f"let sweep = v(outp) - v(outn)\n"
                         f"let {point_name(code, TESTER_TEMPERATURE)} = sweep[0]\n"
                         f"let {point_name(code, temperature)} = sweep[{last}]\n"
                         f"print {point_name(code, temperature)}")
        lines.append(f"print {point_name(code, TESTER_TEMPERATURE)}")
    return (decks.COMMON.format(what="held codes", **shared) + decks.static_sources()
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def held_points(shared, folder, name, codes, held):
    """Run the codes that `held` lacks at every held temperature, and add them to
    it as {code: {temperature: offset}}."""
    codes = [code for code in dict.fromkeys(codes) if code not in held]
    if not codes:
        return
    log = decks.run(held_deck(shared, codes), folder, name)
    for code in codes:
        held[code] = {temperature: decks.printed(log, point_name(code, temperature))
                      for temperature in (TESTER_TEMPERATURE, *HELD_TEMPERATURES)}


def fused_null(shared, folder, held):
    """The codes on either side of the null at the tester's temperature, found by
    DC points added to `held` one round at a time."""
    for attempt in range(1, NULL_ROUNDS + 1):
        at_tester = {code: points[TESTER_TEMPERATURE] for code, points in held.items()}
        codes = trim.next_codes(at_tester)
        if not codes:
            return trim.straddle(at_tester)
        held_points(shared, folder, f"null_{attempt}", codes, held)
    raise trim.TrimError(f"no two adjacent codes straddle the null at {TESTER_TEMPERATURE} C after {NULL_ROUNDS} rounds")


def nodeset(voltages):
    """The search's first operating point, started from the static deck's; none
    where `voltages` is empty."""
    if not voltages:
        return ""
    lines = [f"+ v({node})={value:.9g}" for node, value in voltages.items()]
    return "\n* start from the operating point at code 32\n.nodeset\n" + "\n".join(lines) + "\n"


def search_result(folder, name, vdd_logic):
    """Output, TRIM_DONE and code at the end of a search run."""
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    end = data[-1, 3::2]
    if data[-1, 0] < STOP * 0.999 or len(end) != 7:
        raise trim.TrimError(f"the {name} run ended early or wrote too few columns")
    return data[:, 0], data[:, 1], end[0] > vdd_logic / 2, trim.code_from_bits(list(end[1:]), vdd_logic)


def cpu_seconds():
    """CPU time of this bench and every simulation that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search on the transistors and on the model")
    parser.add_argument("--gain", choices=["high", "low"], default="high",
                        help="GAIN during the search; low runs the low-gain search, with no held codes")
    high_gain = parser.parse_args(argv).gain == "high"
    folder = Path(os.environ["SIGNOFF_DIR"])
    shared = decks.corner()
    vdd_logic = shared["vdd_logic"]

    # operating points at the model's codes
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    points = []
    for code in trim.MODEL_CODES:
        sweep, last = temperature_sweep(corner_temperature)
        points += [decks.set_code(code), sweep]
        if code == 32:
            points.append(f"set filetype=ascii\nwrite {START_POINT}")
        output = "v(outp) - v(outn)" if last is None else f"v(outp)[{last}] - v(outn)[{last}]"
        points.append(f"let offset_{code} = {output}\nprint offset_{code}")
    points = "\n".join(points)
    deck = (decks.COMMON.format(what="trim points", **shared) + decks.static_sources()
            + f".control\n{decks.set_gain(high_gain)}\n{points}\n.endc\n.end\n")
    log = decks.run(deck, folder, "points")
    offsets = {code: decks.printed(log, f"offset_{code}") for code in trim.MODEL_CODES}
    offset0, lsb = trim.linear_model(offsets)

    # search on the transistors
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim_ctrl.vvp"), str(ROOT / "rtl/trim_ctrl.sv")], check=True)
    start = trim.node_voltages((folder / START_POINT).read_text(), STATIC_NODES)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt, nodes in enumerate(({}, start), 1):
        deck = (decks.COMMON.format(what="trim search", **shared) + tester(high_gain, vertex_clock(vdd_logic, STOP))
                + controller() + nodeset(nodes) + SEARCH.format(stop=STOP, name="search"))
        try:
            decks.run(deck, folder, "search")
            break
        except decks.BenchError:
            if nodes or not OPERATING_POINT_LOST.search((folder / "search.log").read_text()):
                raise
            (folder / "search.log").rename(folder / "search_unstarted.log")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    search_cpu = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
    time, vdiff, done, code = search_result(folder, "search", vdd_logic)
    before = trim.window_mean(time, vdiff, *BEFORE)
    after = trim.window_mean(time, vdiff, *SETTLED)

    # the transient must start from the same sample as the operating points
    if abs(before - offsets[32]) > 2e-3:
        raise trim.TrimError(f"the offset at code 32 is {offsets[32] * 1e3:.2f} mV in the operating point and "
                             f"{before * 1e3:.2f} mV in the search run, so the two runs are not the same sample")

    # the found code held over temperature, and the production case: the
    # codes on either side of the null at the tester's temperature, held
    if high_gain:
        own_temperature = float(os.environ["SIGNOFF_TEMP"])
        held = {}
        held_points(shared, folder, "held", (code, *trim.null_codes(offsets)), held)
        pair = fused_null(shared, folder, held)
        if own_temperature not in held[code]:
            raise trim.TrimError(f"the corner's temperature {own_temperature} C is none of the held temperatures")
        own = held[code][own_temperature]
        at_tester = {fused: points[TESTER_TEMPERATURE] for fused, points in held.items()}

    # the same search on the model of this sample
    card = folder / "deserfront.mod"
    card.write_text(CARD.format(offset0=offset0, lsb=lsb, **shared))
    deck = (MODEL.format(card=card, vdd=os.environ["SIGNOFF_VDD"], **shared) + COMPARATOR + tester(high_gain) + controller()
            + MODEL_CONTROL.format(osdi=decks.osdi(), stop=STOP, name="model_search"))
    decks.run(deck, folder, "model_search")
    _, model_vdiff, model_done, model_code = search_result(folder, "model_search", vdd_logic)

    print(f"offset_before_mv = {offsets[32] * 1e3:.4f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.4f}")
    print(f"offset_after_signed_mv = {after * 1e3:.4f}")
    print(f"residual_lsb = {trim.residual_codes(after, offsets):.4f}")
    print(f"code = {code}")
    print(f"model_code = {model_code}")
    print(f"code_error_lsb = {abs(code - model_code)}")
    print(f"fit_code = {trim.model_code(offsets)}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"model_offset_after_mv = {abs(model_vdiff[-1]) * 1e3:.4f}")
    print(f"trim_done = {int(done)}")
    print(f"search_attempts = {attempt}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    if high_gain:
        for temperature in HELD_TEMPERATURES:
            print(f"offset_{held_name(temperature)}_mv = {held[code][temperature] * 1e3:.4f}")
        print(f"offset_held_own_mv = {own * 1e3:.4f}")
        print(f"offset_held_mv = {trim.fused_offset(held, (code,), HELD_TEMPERATURES) * 1e3:.4f}")
        print(f"fused_code_low = {pair[0]}")
        print(f"fused_code_high = {pair[1]}")
        print(f"fused_null_code = {trim.null_position(at_tester, pair):.4f}")
        print(f"offset_fused_mv = {trim.fused_offset(held, pair, HELD_TEMPERATURES) * 1e3:.4f}")
    if not done:
        raise trim.TrimError("TRIM_DONE never rose on the transistors")
    if high_gain and abs(own - after) > OWN_TOLERANCE:
        raise trim.TrimError(f"the found code {code} reads {own * 1e3:.4f} mV in a DC point and {after * 1e3:.4f} mV "
                             f"at the end of the search, {abs(own - after) * 1e3:.4f} mV apart against "
                             f"{OWN_TOLERANCE * 1e3:.2f} mV, so the search had not settled or ran another circuit")
    if not model_done:
        raise trim.TrimError("TRIM_DONE never rose on the model")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, trim.TrimError, KeyError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
