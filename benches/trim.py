# ---------------------------------------------------------------------------
# trim.py    offset trim search on transistors with the controller RTL
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
RESET_END = 22e-9
START_EDGE = 41e-9
STOP = 400e-9
SETTLED = (370e-9, 395e-9)
BEFORE = (28e-9, 38e-9)

COMMON = """* trim {what} at {corner}, sample {seed}
.include {header}
.include {netlist}
.include {root}/cells/deserfront.spice
.include {root}/benches/fixture.spice
.param vdd_logic={vdd_logic}

* dark
IPH    VCC PDJ dc 0
"""

STATIC = """
* code bits through 1 kohm from the parameters, half cell on its final
* side, comparator idle
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
{sources}
VDHS   DHS 0 {{vdd_logic}}
RDH    DHS DH 1k
RSWAP  SWAP 0 1k
RSTRB  STROBE 0 1k
CCOMP  COMP 0 5f

.control
{points}
.endc
.end
"""

SEARCH = """
* tester: clock, reset and a start edge that stays high
VCLK   CLK    0  pulse(0 {{vdd_logic}} 5n 100p 100p 4.9n 10n)
VRST   RST_N  0  pwl(0 0 {reset} 0 {reset_end} {{vdd_logic}})
VSTART START  0  pwl(0 0 {start} 0 {start_end} {{vdd_logic}})

* controller RTL; the bridges' 50 ps edges drive the DAC's and the
* comparator's own CMOS drivers. Both thresholds sit at half the supply,
* because Icarus takes 0 to x and x to 1 as two rising edges
AIN    [CLK RST_N START COMP] [clk_d rst_n_d start_d comp_d] to_logic
.model to_logic adc_bridge(in_low={{vdd_logic/2}} in_high={{vdd_logic/2}} rise_delay=50p fall_delay=50p)
ACTRL  [clk_d rst_n_d start_d comp_d]
+      [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d done_d
+       code5_d code4_d code3_d code2_d code1_d code0_d] trim_ctrl
.model trim_ctrl d_cosim(simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=50p)
AOUT   [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d done_d
+       code5_d code4_d code3_d code2_d code1_d code0_d]
+      [D5 D4 D3 D2 D1 D0 DH SWAP STROBE DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd_logic}} out_undef={{vdd_logic/2}} t_rise=50p t_fall=50p)

* A 50 ps step limit gave the same offsets and codes as 20 ps on two
* slow_hot samples in a third less time; the edges still set the step.
.control
save v(outp) v(outn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(comp) v(strobe) v(swap)
tran 20p {stop} 0 50p
let vdiff = v(outp) - v(outn)
wrdata search.txt vdiff v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^(error|fatal)|simulation\(s\) aborted|timestep too small", done.stdout + done.stderr):
        raise trim.TrimError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return done.stdout


def static_deck(common, codes):
    sources = "\n".join(f"VD{bit}S  D{bit}S 0 {{b{bit}*vdd_logic}}\nRD{bit}   D{bit}S D{bit} 1k" for bit in range(5, -1, -1))
    points = []
    for code in codes:
        values = "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1))
        points.append(f"{values}\nreset\nop\nlet offset_{code} = v(outp) - v(outn)\nprint offset_{code}")
    return common + STATIC.format(sources=sources, points="\n".join(points))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    shared = dict(corner=os.environ["SIGNOFF_CORNER"], seed=os.environ.get("SIGNOFF_SEED") or "none",
                  header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd_logic=vdd_logic)

    # operating points at the model's codes
    log = run(static_deck(COMMON.format(what="points", **shared), trim.MODEL_CODES), folder, "points")
    offsets = {}
    for code in trim.MODEL_CODES:
        found = re.findall(rf"(?m)^offset_{code}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise trim.TrimError(f"the operating point at code {code} printed no offset")
        offsets[code] = float(found[0])

    # search with the controller
    vvp = folder / "trim_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/trim_ctrl.sv")], check=True)
    search = SEARCH.format(reset=RESET_END, reset_end=RESET_END + 50e-12, start=START_EDGE, start_end=START_EDGE + 50e-12, stop=STOP)
    run(COMMON.format(what="search", **shared) + search, folder, "search")
    data = np.loadtxt(folder / "search.txt", ndmin=2)
    time, vdiff = data[:, 0], data[:, 1]
    end = data[-1, 3::2]
    if data[-1, 0] < STOP * 0.999 or len(end) != 7:
        raise trim.TrimError("the search run ended early or wrote too few columns")
    done = end[0] > vdd_logic / 2
    code = trim.code_from_bits(list(end[1:]), vdd_logic)
    before = trim.window_mean(time, vdiff, *BEFORE)
    after = trim.window_mean(time, vdiff, *SETTLED)

    # the transient must start from the same sample as the operating points
    if abs(before - offsets[32]) > 2e-3:
        raise trim.TrimError(f"the offset at code 32 is {offsets[32] * 1e3:.2f} mV in the operating point and "
                             f"{before * 1e3:.2f} mV in the search run, so the two runs are not the same sample")

    print(f"offset_before_mv = {offsets[32] * 1e3:.4f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.4f}")
    print(f"offset_after_signed_mv = {after * 1e3:.4f}")
    print(f"residual_lsb = {trim.residual_codes(after, offsets):.4f}")
    print(f"code = {code}")
    print(f"model_code = {trim.model_code(offsets)}")
    print(f"lsb_mv = {trim.linear_model(offsets)[1] * 1e3:.4f}")
    print(f"trim_done = {int(done)}")
    if not done:
        raise trim.TrimError("TRIM_DONE never rose")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
