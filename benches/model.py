# ---------------------------------------------------------------------------
# model.py    fit of the Verilog-A model to the transistors, and its eye
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402
from measure import model, noise, prbs, trim, wiring  # noqa: E402

LIGHT = 100e-6
EYE_BITS = 1 << 15
NOISE_TOP = 50e9

TRANSISTORS = """
.control
{points}
{code32}
op
let vin_dark = v(in)
let vcm_dark = (v(outp) + v(outn)) / 2
let vcc_dark = v(vcc)
print vin_dark vcm_dark vcc_dark
alter IPH dc={light}
op
let vdiff_light = v(outp) - v(outn)
let vin_light = v(in)
print vdiff_light vin_light
alter IPH dc=0
ac dec 40 1meg 50g
wrdata zt_transistors.txt v(outp) - v(outn)
noise v(outp, outn) IPH dec 40 1meg 10g
setplot previous
wrdata onoise_transistors.txt onoise_spectrum
.endc
.end
"""

MODEL = """* model {what} at {corner}
.param vdd={vdd} vdd_logic={vdd_logic}
.include {card}

* supplies, bare photocurrent into IN and the receiver's load
VCC    VCC  0 {{vdd}}
VDDL   VDDL 0 {{vdd_logic}}
{source}
RLOAD  OUTP OUTN 100 noisy=0
CLP    OUTP 0 50f
CLN    OUTN 0 50f

* code 32, half cell on its final side
VD5    D5 0 {{vdd_logic}}
VD4    D4 0 0
VD3    D3 0 0
VD2    D2 0 0
VD1    D1 0 0
VD0    D0 0 0
VDH    DH 0 {{vdd_logic}}

NDUT   IN OUTP OUTN D5 D4 D3 D2 D1 D0 DH VCC VDDL 0  deserfront_model

.control
set num_threads=1
pre_osdi {osdi}
{analyses}
.endc
.end
"""

SMALL_SIGNAL = """ac dec 40 1meg 50g
wrdata zt_model.txt v(outp) - v(outn)
noise v(outp, outn) IPH dec 40 1meg 100g
setplot previous
wrdata onoise_model.txt onoise_spectrum"""

# A PWL card of 2^15 bits is searched from its start at every step, so the
# photocurrent comes from a file source through a unit transconductance.
EYE_SOURCE = """AIPH   %vd([IPHV 0]) photocurrent
.model photocurrent filesource(file="photocurrent.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RIPHV  IPHV 0 1
GIPH   VCC IN IPHV 0 1"""

EYE = """tran 2.5p {stop} 0 10p
let vdiff = v(outp) - v(outn)
wrdata eye_model.txt vdiff"""

CARD = """* deserfront model card at {corner}, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = {corner}
.model deserfront_model deserfront
+ zt={zt:.6g} f0={f0:.6g} q={q:.6g} in_rms={in_rms:.6g}
+ offset0={offset0:.6g} lsb={lsb:.6g}
+ vin={vin:.6g} rin={rin:.6g} vcm_drop={vcm_drop:.6g}
"""


def transistor_points(folder, shared):
    """Offsets at the model's codes, operating points, |Zt| and output noise of the transistors."""
    points = []
    for code in trim.MODEL_CODES:
        points.append(f"{decks.set_code(code)}\nop\nlet offset_{code} = v(outp) - v(outn)\nprint offset_{code}")
    deck = (decks.COMMON.format(what="model fit", **shared) + decks.static_sources()
            + TRANSISTORS.format(points="\n".join(points), code32=decks.set_code(32), light=LIGHT))
    log = decks.run(deck, folder, "transistors")
    figures = {name: decks.printed(log, name) for name in
               ("vin_dark", "vcm_dark", "vcc_dark", "vdiff_light", "vin_light")}
    figures["offsets"] = {code: decks.printed(log, f"offset_{code}") for code in trim.MODEL_CODES}
    return figures


def write_card(folder, corner, parameters):
    card = Path(folder) / "deserfront.mod"
    card.write_text(CARD.format(corner=corner, **parameters))
    return card


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shared = decks.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    osdi = decks.osdi()

    # extracted wiring on the photodiode input and its dummy twin
    loads = wiring.net_capacitance(Path(shared["netlist"]).read_text(), "tia_core", ["IN", "EN", "cp", "cn"])

    # transistors
    point = transistor_points(folder, shared)
    frequency, response = model.load_complex(folder / "zt_transistors.txt")
    zt = model.transimpedance(frequency, response)
    bw_transistors = model.bandwidth(frequency, np.abs(response), zt)
    shelf = 20 * np.log10(abs(model.transimpedance(frequency, response, at=frequency[0]) / zt))
    noise_frequency, density = noise.load(folder / "onoise_transistors.txt")
    in_rms = noise.input_rms(noise_frequency, density, abs(zt))
    offset0, lsb = trim.linear_model(point["offsets"])
    rin = (point["vin_light"] - point["vin_dark"]) / LIGHT
    if not rin > 0:
        raise model.ModelError(f"the input moves {rin:.3g} V/A with light, so it has no input resistance")
    swing = point["vdiff_light"] - point["offsets"][32]
    large_signal = 20 * np.log10(swing / (LIGHT * zt))

    # fit
    f0, q = model.fit_poles(frequency, np.abs(response), zt, bw_transistors)
    parameters = dict(zt=zt, f0=f0, q=q, in_rms=in_rms, offset0=offset0, lsb=lsb,
                      vin=point["vin_dark"], rin=rin, vcm_drop=point["vcc_dark"] - point["vcm_dark"])
    card = write_card(folder, shared["corner"], parameters)

    # model ac and .noise
    common = dict(corner=shared["corner"], vdd=vdd, vdd_logic=shared["vdd_logic"], card=card, osdi=osdi)
    decks.run(MODEL.format(what="ac and noise", source="IPH    VCC IN dc 0 ac 1",
                           analyses=SMALL_SIGNAL.format(top=NOISE_TOP), **common), folder, "model_ac")
    model_frequency, model_response = model.load_complex(folder / "zt_model.txt")
    bw_model = model.bandwidth(model_frequency, np.abs(model_response), model.transimpedance(model_frequency, model_response))
    noise_frequency, density = noise.load(folder / "onoise_model.txt")
    out_noise = noise.integrated_rms(noise_frequency, density, band=(1e6, NOISE_TOP))

    # model eye
    bits = prbs.prbs15(EYE_BITS)
    points = prbs.pwl_points(bits)
    (folder / "photocurrent.txt").write_text("".join(f"{time:.6e} {current:.6e}\n" for time, current in points))
    decks.run(MODEL.format(what="PRBS15 eye", source=EYE_SOURCE, analyses=EYE.format(stop=points[-1][0]), **common),
              folder, "model_eye")
    time, value = np.loadtxt(folder / "eye_model.txt", ndmin=2)[:, :2].T
    if time[-1] < points[-1][0] * 0.999:
        raise model.ModelError("the model's eye run ended early")
    eye = model.q_factor(time, value, bits, prbs.DARK + prbs.EDGE + prbs.PREROLL, prbs.UI, out_noise)

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    print(f"zt_dbohm = {20 * np.log10(abs(zt)):.4f}")
    print(f"in_rms_ua = {in_rms * 1e6:.4f}")
    print(f"bw_transistors_ghz = {bw_transistors / 1e9:.4f}")
    print(f"bw_model_ghz = {bw_model / 1e9:.4f}")
    print(f"bw_error_pct = {abs(bw_model / bw_transistors - 1) * 100:.4f}")
    print(f"bw_error_signed_pct = {(bw_model / bw_transistors - 1) * 100:.4f}")
    print(f"out_noise_mv = {out_noise * 1e3:.4f}")
    print(f"eye_mu1_mv = {eye['mu1'] * 1e3:.4f}")
    print(f"eye_mu0_mv = {eye['mu0'] * 1e3:.4f}")
    print(f"eye_sigma1_mv = {eye['sigma1'] * 1e3:.4f}")
    print(f"eye_sigma0_mv = {eye['sigma0'] * 1e3:.4f}")
    print(f"q_factor = {eye['q']:.4f}")
    print(f"thermal_shelf_db = {shelf:.4f}")
    print(f"in_wiring_ff = {loads['IN'] * 1e15:.3f}")
    print(f"en_wiring_ff = {loads['EN'] * 1e15:.3f}")
    print(f"input_wiring_ff = {max(loads['IN'], loads['EN']) * 1e15:.3f}")
    print(f"cp_wiring_ff = {loads['cp'] * 1e15:.3f}")
    print(f"cn_wiring_ff = {loads['cn'] * 1e15:.3f}")
    print(f"large_signal_db = {large_signal:.4f}")
    print(f"note: out_noise_mv is the model's rms output noise from .noise, 1 MHz to {NOISE_TOP / 1e9:g} GHz, "
          "an estimate that q_factor adds to the eye's own spread; the eye run itself is noiseless")
    print("note: the model is linear, so thermal_shelf_db (1 MHz against 100 MHz) and large_signal_db (DC swing at 100 uA against the 100 MHz transimpedance) are the transistors' and stay out of it")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, model.ModelError, noise.NoiseError, trim.TrimError, wiring.WiringError, KeyError, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
