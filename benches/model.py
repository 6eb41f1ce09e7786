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

# mode: suffix of its parameters, figures and files, GAIN, eye photocurrent
MODES = {"high": dict(suffix="",     gain=True,  eye=(0.0, prbs.HIGH)),
         "low":  dict(suffix="_low", gain=False, eye=(267e-6, 533e-6))}

# A sweep of 40 points a decade stops at 47 GHz when asked for 50 GHz, so
# both .noise runs go to 100 GHz and are integrated to 50 GHz.
TRANSISTORS = """
.control
{mode}
{points}
{code32}
op
let vin_dark = v(in)
let vcm_dark = (v(outp) + v(outn)) / 2
let vcc_dark = v(vcc)
let gain_pin = v(gain)
print vin_dark vcm_dark vcc_dark gain_pin
alter IPH dc={light}
op
let vdiff_light = v(outp) - v(outn)
let vin_light = v(in)
print vdiff_light vin_light
alter IPH dc=0
ac dec 40 1meg 50g
wrdata zt_transistors{suffix}.txt v(outp) - v(outn)
.endc
.end
"""

TRANSISTOR_NOISE = """
.control
{mode}
{code32}
noise v(outp, outn) IPH dec 40 1meg 100g
setplot previous
wrdata onoise_transistors{suffix}.txt onoise_spectrum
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

* code 32, half cell on its final side, and the mode
VD5    D5 0 {{vdd_logic}}
VD4    D4 0 0
VD3    D3 0 0
VD2    D2 0 0
VD1    D1 0 0
VD0    D0 0 0
VDH    DH 0 {{vdd_logic}}
VGAIN  GAIN 0 {gain}

NDUT   IN OUTP OUTN D5 D4 D3 D2 D1 D0 DH GAIN VCC VDDL 0  deserfront_model

.control
set num_threads=1
pre_osdi {osdi}
{analyses}
.endc
.end
"""

SMALL_SIGNAL = """ac dec 40 1meg 50g
wrdata zt_model{suffix}.txt v(outp) - v(outn)
noise v(outp, outn) IPH dec 40 1meg 100g
setplot previous
wrdata onoise_model{suffix}.txt onoise_spectrum"""

# A PWL card of 2^15 bits is searched from its start at every step, so the
# photocurrent comes from a file source through a unit transconductance.
EYE_SOURCE = """AIPH   %vd([IPHV 0]) photocurrent
.model photocurrent filesource(file="photocurrent{suffix}.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RIPHV  IPHV 0 1
GIPH   VCC IN IPHV 0 1"""

EYE = """tran 2.5p {stop} 0 10p
let vdiff = v(outp) - v(outn)
wrdata eye_model{suffix}.txt vdiff"""

CARD = """* deserfront model card at {corner}, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = {corner}
.model deserfront_model deserfront
+ zt={zt:.6g} f0={f0:.6g} q={q:.6g} in_rms={in_rms:.6g}
+ offset0={offset0:.6g} lsb={lsb:.6g}
+ zt_low={zt_low:.6g} f0_low={f0_low:.6g} q_low={q_low:.6g} in_rms_low={in_rms_low:.6g}
+ offset0_low={offset0_low:.6g} lsb_low={lsb_low:.6g}
+ vin={vin:.6g} rin={rin:.6g} vcm_drop={vcm_drop:.6g}
"""


def transistor_points(folder, shared, name):
    """Offsets at the model's codes, operating points, |Zt| and output noise of the transistors in one mode."""
    mode = MODES[name]
    points = []
    for code in trim.MODEL_CODES:
        points.append(f"{decks.set_code(code)}\nop\nlet offset_{code} = v(outp) - v(outn)\nprint offset_{code}")
    deck = (decks.COMMON.format(what=f"model fit, GAIN {name}", **shared) + decks.static_sources()
            + TRANSISTORS.format(mode=decks.set_gain(mode["gain"]), points="\n".join(points),
                                 code32=decks.set_code(32), light=LIGHT, suffix=mode["suffix"]))
    log = decks.run(deck, folder, f"transistors{mode['suffix']}")
    transistor_noise(folder, shared, name)
    figures = {name: decks.printed(log, name) for name in
               ("vin_dark", "vcm_dark", "vcc_dark", "gain_pin", "vdiff_light", "vin_light")}
    figures["offsets"] = {code: decks.printed(log, f"offset_{code}") for code in trim.MODEL_CODES}

    # a mode that never reached the pin would fit the other mode twice
    model.check_gain(figures["gain_pin"], shared["vdd_logic"], mode["gain"])
    return figures


def transistor_noise(folder, shared, name):
    """Output noise of the transistors at code 32 in one mode, on the sparse solver."""
    mode = MODES[name]
    deck = (decks.COMMON.format(what=f"transistor noise, GAIN {name}", **shared) + decks.static_sources()
            + TRANSISTOR_NOISE.format(mode=decks.set_gain(mode["gain"]), code32=decks.set_code(32), suffix=mode["suffix"]))
    decks.run_sparse(deck, folder, f"noise_transistors{mode['suffix']}")


def fit_mode(folder, shared, name):
    """Parameters of one mode and the transistors' own figures in it."""
    suffix = MODES[name]["suffix"]
    point = transistor_points(folder, shared, name)
    frequency, response = model.load_complex(folder / f"zt_transistors{suffix}.txt")
    found = model.fit(frequency, response)
    shelf = 20 * np.log10(abs(model.transimpedance(frequency, response, at=frequency[0]) / found["zt"]))
    noise_frequency, density = noise.load(folder / f"onoise_transistors{suffix}.txt")
    in_rms = noise.input_rms(noise_frequency, density, abs(found["zt"]))
    out_noise = model.eye_noise(noise_frequency, density)
    offset0, lsb = trim.linear_model(point["offsets"])
    rin = (point["vin_light"] - point["vin_dark"]) / LIGHT
    if not rin > 0:
        raise model.ModelError(f"the input moves {rin:.3g} V/A with light in the {name}-gain mode, "
                               "so it has no input resistance")
    swing = point["vdiff_light"] - point["offsets"][32]
    large_signal = 20 * np.log10(swing / (LIGHT * found["zt"]))
    return dict(zt=found["zt"], f0=found["f0"], q=found["q"], in_rms=in_rms, offset0=offset0, lsb=lsb,
                vin=point["vin_dark"], rin=rin, vcm_drop=point["vcc_dark"] - point["vcm_dark"],
                bw=found["bw"], shelf=shelf, large_signal=large_signal, out_noise=out_noise)


def write_card(folder, corner, parameters):
    card = Path(folder) / "deserfront.mod"
    card.write_text(CARD.format(corner=corner, **parameters))
    return card


def run_mode(folder, common, name, transistor_noise):
    """The model's ac, .noise and eye in one mode."""
    mode = MODES[name]
    suffix = mode["suffix"]
    gain = "{vdd_logic}" if mode["gain"] else "0"

    # ac and .noise
    decks.run(MODEL.format(what=f"ac and noise, GAIN {name}", source="IPH    VCC IN dc 0 ac 1", gain=gain,
                           analyses=SMALL_SIGNAL.format(suffix=suffix), **common), folder, f"model_ac{suffix}")
    frequency, response = model.load_complex(folder / f"zt_model{suffix}.txt")
    bw = model.bandwidth(frequency, np.abs(response), model.transimpedance(frequency, response))
    noise_frequency, density = noise.load(folder / f"onoise_model{suffix}.txt")
    out_noise = model.eye_noise(noise_frequency, density)

    # eye
    bits = prbs.prbs15(EYE_BITS)
    points = model.photocurrent(bits, *mode["eye"])
    (folder / f"photocurrent{suffix}.txt").write_text("".join(f"{time:.6e} {current:.6e}\n" for time, current in points))
    decks.run(MODEL.format(what=f"PRBS15 eye, GAIN {name}", source=EYE_SOURCE.format(suffix=suffix), gain=gain,
                           analyses=EYE.format(stop=points[-1][0], suffix=suffix), **common),
              folder, f"model_eye{suffix}")
    time, value = np.loadtxt(folder / f"eye_model{suffix}.txt", ndmin=2)[:, :2].T
    if time[-1] < points[-1][0] * 0.999:
        raise model.ModelError(f"the model's {name}-gain eye run ended early")
    start = prbs.DARK + prbs.EDGE + prbs.PREROLL
    eye = model.q_factor(time, value, bits, start, prbs.UI, transistor_noise)
    own = model.q_factor(time, value, bits, start, prbs.UI, out_noise)
    return dict(bw=bw, out_noise=out_noise, eye=eye, q_model_noise=own["q"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shared = decks.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])
    osdi = decks.osdi()

    # extracted wiring on the photodiode input and its dummy twin
    loads = wiring.net_capacitance(Path(shared["netlist"]).read_text(), "tia_core", ["IN", "EN", "cp", "cn"])

    # transistors in both modes
    fits = {name: fit_mode(folder, shared, name) for name in MODES}

    # one card of both modes; the ports are the high-gain mode's
    parameters = {}
    for name, mode in MODES.items():
        parameters.update({key + mode["suffix"]: fits[name][key] for key in ("zt", "f0", "q", "in_rms", "offset0", "lsb")})
    parameters.update({key: fits["high"][key] for key in ("vin", "rin", "vcm_drop")})
    card = write_card(folder, shared["corner"], parameters)

    # the model in both modes
    common = dict(corner=shared["corner"], vdd=vdd, vdd_logic=shared["vdd_logic"], card=card, osdi=osdi)
    runs = {name: run_mode(folder, common, name, fits[name]["out_noise"]) for name in MODES}
    errors = {name: model.bandwidth_error(runs[name]["bw"], fits[name]["bw"]) for name in MODES}
    worst, error = model.worst_error(errors)

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    print(f"bw_error_pct = {abs(error):.4f}")
    print(f"bw_error_signed_pct = {error:.4f}")
    for name, mode in MODES.items():
        suffix, fit, run = mode["suffix"], fits[name], runs[name]
        eye = run["eye"]
        print(f"bw_error_{name}_pct = {abs(errors[name]):.4f}")
        print(f"zt{suffix}_dbohm = {20 * np.log10(abs(fit['zt'])):.4f}")
        print(f"in_rms{suffix}_ua = {fit['in_rms'] * 1e6:.4f}")
        print(f"bw_transistors{suffix}_ghz = {fit['bw'] / 1e9:.4f}")
        print(f"bw_model{suffix}_ghz = {run['bw'] / 1e9:.4f}")
        print(f"out_noise{suffix}_mv = {run['out_noise'] * 1e3:.4f}")
        print(f"out_noise_transistors{suffix}_mv = {fit['out_noise'] * 1e3:.4f}")
        print(f"eye_mu1{suffix}_mv = {eye['mu1'] * 1e3:.4f}")
        print(f"eye_mu0{suffix}_mv = {eye['mu0'] * 1e3:.4f}")
        print(f"eye_sigma1{suffix}_mv = {eye['sigma1'] * 1e3:.4f}")
        print(f"eye_sigma0{suffix}_mv = {eye['sigma0'] * 1e3:.4f}")
        print(f"q_factor{suffix} = {eye['q']:.4f}")
        print(f"q_factor_model_noise{suffix} = {run['q_model_noise']:.4f}")
    print(f"thermal_shelf_db = {fits['high']['shelf']:.4f}")
    print(f"thermal_shelf_low_db = {fits['low']['shelf']:.4f}")
    print(f"large_signal_db = {fits['high']['large_signal']:.4f}")
    print(f"large_signal_low_db = {fits['low']['large_signal']:.4f}")
    print(f"vin_low_v = {fits['low']['vin']:.6g}")
    print(f"rin_low_ohm = {fits['low']['rin']:.6g}")
    print(f"vcm_drop_low_v = {fits['low']['vcm_drop']:.6g}")
    print(f"in_wiring_ff = {loads['IN'] * 1e15:.3f}")
    print(f"en_wiring_ff = {loads['EN'] * 1e15:.3f}")
    print(f"input_wiring_ff = {max(loads['IN'], loads['EN']) * 1e15:.3f}")
    print(f"cp_wiring_ff = {loads['cp'] * 1e15:.3f}")
    print(f"cn_wiring_ff = {loads['cn'] * 1e15:.3f}")
    low, high = (level * 1e6 for level in MODES["low"]["eye"])
    print(f"note: bw_error_pct is the {worst}-gain mode's, the larger of the two modes' errors")
    print("note: q_factor and q_factor_low add the transistors' rms output noise from .noise (differential, "
          f"{model.EYE_BAND[0] / 1e6:g} MHz to {model.EYE_BAND[1] / 1e9:g} GHz) to the model's eye, and the "
          "q_factor_model_noise figures add the model's own over the same band; the eye runs themselves are noiseless")
    print(f"note: the high-gain eye swings 0 to {MODES['high']['eye'][1] * 1e6:g} uA, the low-gain eye "
          f"{low:g} to {high:g} uA")
    print("note: the card's vin, rin and vcm_drop are the high-gain mode's; vin_low_v, rin_low_ohm and "
          "vcm_drop_low_v are the low-gain mode's for comparison")
    print("note: the model is linear, so thermal_shelf_db (1 MHz against 100 MHz) and large_signal_db (DC swing at "
          "100 uA against the 100 MHz transimpedance) are the transistors' and stay out of it, as do their low-gain twins")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, model.ModelError, noise.NoiseError, trim.TrimError, wiring.WiringError, KeyError, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
