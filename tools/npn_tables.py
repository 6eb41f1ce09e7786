#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# npn_tables.py    npn13G2 small-signal tables against current
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------

NX_VALUES         = (1, 2, 4, 8, 10)
TEMPERATURES      = (27.0, 95.0, -40.0)
VCE               = 1.0
IC_START          = 10e-6
IKF_PER_NX        = 9e-3 / 4          # model ikf = 0.009*(Nx*0.25)
TOP_OVER_IKF      = 3.0
POINTS_PER_DECADE = 16
TABLE_CURRENTS    = (0.25e-3, 0.3e-3, 0.5e-3, 1.0e-3, 1.5e-3, 2.5e-3)
SUMMARY_CURRENTS  = (0.25e-3, 0.5e-3, 1.0e-3, 1.5e-3)

AC_START          = 10e6
AC_STOP           = 200e9
AC_PER_DECADE     = 20
FT_GAIN           = 10.0
FT_SLOPE_TOL      = 0.1               # 2 dB/decade about -20
RE_CHECK_FREQ     = 500e6

IC_TOLERANCE      = 2e-4
RTH_TOLERANCE     = 0.01
RE_TOLERANCE      = 0.03
PEAK_FALL         = 0.9

KIT_SECTIONS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
)

OP_COLUMNS = ("ic", "ib", "ie", "vb", "vbei", "gm", "dtemp")
AC_COLUMNS = ("frequency", "h21", "h21", "h11", "h11")

# ngspice keeps going after a failed analysis, so its log is searched.
# The direct Newton solve from zero meets singular matrices at high current
# and falls back to gmin stepping, which is accepted because every point is
# checked afterwards. Only the end of the fallback chain is an error.
ERROR_PATTERNS = re.compile(
    r"error|aborted|too small|iteration limit|source stepping failed"
    r"|transient op", re.IGNORECASE)


class TableError(RuntimeError):
    """A simulation failed or its output cannot be used."""


# ---------------------------------------------------------------------------
# Model facts
# ---------------------------------------------------------------------------

def thermal_resistance(nx):
    """Kit rth of npn13G2 in K/W (selft=1)."""
    return 3.26e3 * (4.0 / nx) ** 0.9


def current_grid(nx):
    """Log sweep of collector current with the table currents added."""
    top = TOP_OVER_IKF * IKF_PER_NX * nx
    count = int(math.ceil(math.log10(top / IC_START) * POINTS_PER_DECADE)) + 1
    grid = np.geomspace(IC_START, top, count)
    extra = np.array([ic for ic in TABLE_CURRENTS if IC_START < ic < top])

    # drop sweep points crowding a table current
    keep = [ic for ic in grid
            if len(extra) == 0 or np.min(np.abs(np.log(ic / extra))) > 0.03]
    return np.sort(np.concatenate([keep, extra]))


# ---------------------------------------------------------------------------
# fT and re extraction
# ---------------------------------------------------------------------------

def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 5:
        raise TableError("AC sweep has the wrong shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise TableError("AC sweep holds non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise TableError("AC frequencies are not rising")
    return freq, values


def _log_interp(x, xs, ys):
    return np.interp(np.log(x), np.log(xs), ys)


def extract_ft(freq, h21, gain=FT_GAIN, slope_tol=FT_SLOPE_TOL):
    """fT in Hz from |h21| extrapolated at -20 dB/decade.

    The extrapolation starts where |h21| falls through gain, which is a
    decade below fT for gain = 10 and far above the beta corner.
    """
    freq, h21 = _check_sweep(freq, h21)
    magnitude = np.abs(h21)
    if np.any(magnitude <= 0):
        raise TableError("h21 has zero magnitude")
    log_f = np.log(freq)
    log_mag = np.log(magnitude)

    # first crossing of the gain
    below = np.nonzero(magnitude < gain)[0]
    if len(below) == 0 or below[0] == 0:
        raise TableError("|h21| does not cross %g inside the sweep" % gain)
    k = below[0]
    fraction = (log_mag[k - 1] - math.log(gain)) / (log_mag[k - 1] - log_mag[k])
    f_point = math.exp(log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))

    # slope must be -20 dB/decade there
    slope = np.gradient(log_mag, log_f)
    local = _log_interp(f_point, freq, slope)
    if abs(local + 1.0) > slope_tol:
        raise TableError("h21 slope is %.1f dB/decade at %.3g Hz"
                         % (20 * local, f_point))

    return f_point * gain


def emitter_resistance_ac(freq, h11, h21, gm, f_check=RE_CHECK_FREQ):
    """Re(dVbe/dIc) - 1/gm with the collector shorted, at f_check."""
    freq, h11 = _check_sweep(freq, h11)
    _, h21 = _check_sweep(freq, h21)
    if not freq[0] <= f_check <= freq[-1]:
        raise TableError("f_check lies outside the AC sweep")
    z = h11 / h21
    return _log_interp(f_check, freq, z.real) - 1.0 / gm


# ---------------------------------------------------------------------------
# ngspice deck and run
# ---------------------------------------------------------------------------

def temperature_tag(temp):
    return ("m%d" % -temp) if temp < 0 else ("%d" % temp)


def write_deck(folder, nx, temp, currents, model_dir):
    sections = "\n".join(".lib %s %s" % (model_dir / name, section)
                         for name, section in KIT_SECTIONS)
    targets = " ".join("%.6e" % ic for ic in currents)
    guess = currents[0] / 500.0
    deck = f"""\
* npn13G2 Nx={nx} at {temp:g} C, h21 and operating point against Ic
{sections}
.temp {temp:g}

vc c 0 dc {VCE:g}
ib 0 b dc {guess:.6e} ac 1
x1 c b 0 0 npn13G2 Nx={nx}

.control
set num_threads=1
set appendwrite
set wr_vecnames
set wr_singlescale

set ibb = {guess:.6e}
set icb = {currents[0]:.6e}
foreach target {targets}

* first step assumes constant beta
  let t = $ibb * $target / $icb
  set iba = "$&t"
  alter ib dc = $iba
  op
  let t = -i(vc)
  set ica = "$&t"
  let t = $iba * $target / $ica
  set ibb = "$&t"
  alter ib dc = $ibb
  op
  let t = -i(vc)
  set icb = "$&t"

* secant steps on log Ib
  repeat 16
    let miss = abs(ln($icb / $target))
    if miss > 2e-5
      let s = ln($icb / $ica) / ln($ibb / $iba)
      if s < 0.2
        let s = 0.2
      end
      if s > 1.5
        let s = 1.5
      end
      let t = $ibb * exp(ln($target / $icb) / s)
      set iba = $ibb
      set ica = $icb
      set ibb = "$&t"
      alter ib dc = $ibb
      op
      let t = -i(vc)
      set icb = "$&t"
    end
  end

  let ic = -i(vc)
  let ib = @q.x1.qnpn13g2[ib]
  let ie = @q.x1.qnpn13g2[ie]
  let vb = v(b)
  let vbei = @q.x1.qnpn13g2[vbe]
  let gm = @q.x1.qnpn13g2[gm]
  let dtemp = v(x1.t)
  wrdata op.dat {" ".join(OP_COLUMNS)}

  ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}
  let h21 = -i(vc)
  let h11 = v(b)
  wrdata ac.dat h21 h11
  destroy all
end
echo npn_tables_done
.endc

.end
"""
    path = folder / "deck.cir"
    path.write_text(deck)
    return path


def log_errors(log):
    return [line for line in log.splitlines() if ERROR_PATTERNS.search(line)]


def run_ngspice(folder, deck, pdk_root):
    for name in ("op.dat", "ac.dat"):
        (folder / name).unlink(missing_ok=True)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise TableError("%s: ngspice exit code %d" % (folder.name,
                                                      result.returncode))
    bad = log_errors(log)
    if bad:
        raise TableError("%s: ngspice reports '%s'" % (folder.name, bad[0]))
    if "npn_tables_done" not in result.stdout:
        raise TableError("%s: ngspice stopped before the end" % folder.name)
    return log


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

def _blocks(text, names):
    """Split appended wrdata output into blocks of float rows."""
    blocks = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[-len(names):] == list(names):
            blocks.append([])
            continue
        if not blocks:
            raise TableError("wrdata output starts without a header")
        try:
            blocks[-1].append([float(x) for x in fields])
        except ValueError:
            raise TableError("garbled wrdata line '%s'" % line) from None
    return blocks


def parse_op(text, count):
    """Operating points as a dict of arrays, one value per current."""
    blocks = _blocks(text, OP_COLUMNS)
    if len(blocks) != count:
        raise TableError("expected %d operating points, found %d"
                         % (count, len(blocks)))
    rows = []
    for block in blocks:
        if len(block) != 1 or len(block[0]) != len(OP_COLUMNS) + 1:
            raise TableError("operating point block has the wrong shape")
        rows.append(block[0][1:])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError("operating point holds non-finite values")
    return {name: data[:, k] for k, name in enumerate(OP_COLUMNS)}


def parse_ac(text, count):
    """Frequency, h21 and h11 (per ampere of AC base current)."""
    blocks = _blocks(text, AC_COLUMNS)
    if len(blocks) != count:
        raise TableError("expected %d AC sweeps, found %d"
                         % (count, len(blocks)))
    arrays = []
    for block in blocks:
        if any(len(row) != len(AC_COLUMNS) for row in block):
            raise TableError("AC block has the wrong number of columns")
        arrays.append(np.array(block))
    if len({a.shape for a in arrays}) != 1 or arrays[0].shape[0] < 5:
        raise TableError("AC sweeps differ in length or are too short")
    data = np.stack(arrays)
    freq = data[0, :, 0]
    if not np.allclose(data[:, :, 0], freq):
        raise TableError("AC sweeps use different frequencies")
    h21 = data[:, :, 1] + 1j * data[:, :, 2]
    h11 = data[:, :, 3] + 1j * data[:, :, 4]
    return freq, h21, h11


def read_file(path):
    if not path.is_file():
        raise TableError("missing ngspice output %s" % path)
    return path.read_text()


# ---------------------------------------------------------------------------
# One run per Nx and temperature
# ---------------------------------------------------------------------------

def simulate(nx, temp, build, pdk_root):
    currents = current_grid(nx)
    folder = build / ("nx%d_t%s" % (nx, temperature_tag(temp)))
    folder.mkdir(parents=True, exist_ok=True)
    model_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    deck = write_deck(folder, nx, temp, currents, model_dir)
    start = time.monotonic()
    log = run_ngspice(folder, deck, pdk_root)
    seconds = time.monotonic() - start

    op = parse_op(read_file(folder / "op.dat"), len(currents))
    freq, h21, h11 = parse_ac(read_file(folder / "ac.dat"), len(currents))
    return evaluate(nx, temp, currents, op, freq, h21, h11,
                    seconds, log.count("Starting dynamic gmin"))


def evaluate(nx, temp, currents, op, freq, h21, h11, seconds=0.0,
             fallbacks=0):
    """Table rows for one run, after the operating-point checks."""
    name = "Nx=%d at %g C" % (nx, temp)
    ic, ib, ie = op["ic"], op["ib"], -op["ie"]
    if np.any(ib <= 0) or np.any(ic <= 0):
        raise TableError("%s: non-positive terminal current" % name)

    # bias point matches the requested current
    miss = np.max(np.abs(ic / currents - 1))
    if miss > IC_TOLERANCE:
        raise TableError("%s: collector current off target by %.2g"
                         % (name, miss))

    # self-heating is on and settled
    power = ic * VCE + ib * op["vb"]
    expected = power * thermal_resistance(nx)
    if np.any(np.abs(op["dtemp"] - expected) > RTH_TOLERANCE * expected + 1e-3):
        raise TableError("%s: junction rise does not match the dissipation"
                         % name)

    beta = ic / ib
    gm = op["gm"]
    re_ohm = (op["vb"] - op["vbei"]) / ie
    ft = np.array([extract_ft(freq, h) for h in h21])

    # fT must peak inside the sweep and fall clearly after it
    peak = int(np.argmax(ft))
    if peak in (0, len(ft) - 1) or ft[-1] > PEAK_FALL * ft[peak]:
        raise TableError("%s: fT has not clearly passed its peak" % name)

    # re cross-check where the AC sweep resolves it, up to the fT peak
    for k in range(peak + 1):
        if ft[k] < 30 * RE_CHECK_FREQ or re_ohm[k] * gm[k] < 0.02:
            continue
        measured = emitter_resistance_ac(freq, h11[k], h21[k], gm[k])
        if abs(measured - re_ohm[k]) > RE_TOLERANCE * re_ohm[k]:
            raise TableError("%s: re %.3g ohm from AC disagrees with %.3g ohm"
                             " at %.3g A" % (name, measured, re_ohm[k], ic[k]))

    return {
        "nx": nx, "temp": temp, "ic": ic, "vbe": op["vb"], "beta": beta,
        "gm": gm, "re": re_ohm, "ft": ft, "dtemp": op["dtemp"],
        "seconds": seconds, "fallbacks": fallbacks,
    }


def ft_peak(table):
    """Current and value of the fT peak, from a parabola in log Ic."""
    ft, ic = table["ft"], table["ic"]
    k = int(np.argmax(ft))
    x = np.log(ic[k - 1:k + 2])
    a, b, c = np.polyfit(x, ft[k - 1:k + 2], 2)
    if a >= 0:
        return ic[k], ft[k]
    x_peak = -b / (2 * a)
    return math.exp(x_peak), c - b * b / (4 * a)


def value_at(table, key, ic):
    index = np.nonzero(np.isclose(table["ic"], ic, rtol=IC_TOLERANCE))[0]
    if len(index) != 1:
        raise TableError("no table row at %.3g A" % ic)
    return table[key][index[0]]


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

def sections_text():
    return ", ".join("%s %s" % pair for pair in KIT_SECTIONS)


def write_csv(path, tables):
    lines = ["# generated by tools/npn_tables.py from the IHP SG13G2 kit"
             " sections %s, VCE = %g V" % (sections_text(), VCE),
             "nx,temp_c,ic_a,vbe_v,beta,gm_s,re_ohm,ft_ghz"]
    for table in tables:
        for k in range(len(table["ic"])):
            lines.append("%d,%g,%.5e,%.5f,%.2f,%.5e,%.4f,%.2f" % (
                table["nx"], table["temp"], table["ic"][k], table["vbe"][k],
                table["beta"][k], table["gm"][k], table["re"][k],
                table["ft"][k] / 1e9))
    path.write_text("\n".join(lines) + "\n")


def write_summary(path, tables, csv_name, png_path):
    rise = max(np.max(table["dtemp"]) for table in tables)
    image = os.path.relpath(png_path, path.parent)
    lines = [
        "# npn13G2 small-signal tables",
        "",
        "<!-- generated by tools/npn_tables.py, do not edit -->",
        "",
        "## 1 Conditions",
        "",
        "The npn13G2 is simulated with its emitter grounded, the collector"
        " held at VCE = %g V by a voltage source and the base fed by a current"
        " source that is trimmed until the collector current is on the grid."
        " Self-heating is on, so each point includes its own junction"
        " temperature rise. The kit sections are %s." % (VCE, sections_text()),
        "",
        "fT is extrapolated at -20 dB/decade from the frequency where the"
        " small-signal current gain |h21| = |ic/ib|, with the collector AC"
        " shorted, falls to %g, and the slope of |h21| must be -20 dB/decade"
        " there. Beta is the DC ratio Ic/Ib. gm is the intrinsic"
        " transconductance of the model, so the terminal transconductance is"
        " 1/(1/gm + re). re is the drop from the external to the intrinsic"
        " base-emitter voltage over the emitter current, which is the model's"
        " emitter resistance at the junction temperature plus rb/(beta+1). Up"
        " to the fT peak it agrees with Re(dVbe/dIc) - 1/gm from the AC run at"
        " %g MHz within %d%%." % (FT_GAIN, RE_CHECK_FREQ / 1e6,
                                   round(RE_TOLERANCE * 100)),
        "",
        "The full sweep (%g uA to %g times ikf) is in %s. At the sweep top the"
        " junction is up to %.0f K above ambient and the current is past the"
        " model's stated range (Ic under 3 mA times Nx, -40 to 125 C), so"
        " those rows only locate the fT roll-off."
        % (IC_START * 1e6, TOP_OVER_IKF, csv_name, rise),
        "",
        "## 2 Table",
        "",
        "The following table gives the fT peak of every size and temperature"
        " and the values at fixed collector currents.",
        "",
        "| Nx | T (C) | Ic (mA) | fT (GHz) | beta | gm (mS) | Vbe (V) | re (ohm) |",
        "|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for table in tables:
        nx, temp = table["nx"], table["temp"]
        ic_peak, ft_max = ft_peak(table)
        lines.append("| %d | %g | %.2f (fT peak) | %.0f | | | | |"
                     % (nx, temp, ic_peak * 1e3, ft_max / 1e9))
        for ic in SUMMARY_CURRENTS:
            lines.append("| %d | %g | %.2f | %.0f | %.0f | %.2f | %.4f | %.2f |"
                         % (nx, temp, ic * 1e3,
                            value_at(table, "ft", ic) / 1e9,
                            value_at(table, "beta", ic),
                            value_at(table, "gm", ic) * 1e3,
                            value_at(table, "vbe", ic),
                            value_at(table, "re", ic)))
    lines += [
        "",
        "## 3 fT at 27 C",
        "",
        "fT against collector current at 27 C is plotted below for every size.",
        "",
        "![fT of npn13G2 at 27 C](%s)" % image,
        "",
    ]
    path.write_text("\n".join(lines))


def write_plot(path, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for table in tables:
        if table["temp"] != 27.0:
            continue
        axes.semilogx(table["ic"] * 1e3, table["ft"] / 1e9,
                      label="Nx = %d" % table["nx"])
    axes.set_xlabel("collector current (mA)")
    axes.set_ylabel("fT (GHz)")
    axes.set_title("npn13G2 fT at VCE = %g V, 27 C, hbt_typ" % VCE)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="npn13G2 small-signal tables against collector current")
    parser.add_argument("--out", default="doc/devices")
    parser.add_argument("--img", default="doc/img")
    parser.add_argument("--build", default="build/npn_tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        print("npn_tables: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk_root = Path(os.environ["PDK_ROOT"])
    jobs = max(1, min(args.jobs, 2))
    out = REPO / args.out
    img = REPO / args.img
    build = REPO / args.build
    for folder in (out, img, build):
        folder.mkdir(parents=True, exist_ok=True)

    runs = [(nx, temp) for nx in NX_VALUES for temp in TEMPERATURES]
    start = time.monotonic()
    try:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = [pool.submit(simulate, nx, temp, build, pdk_root)
                       for nx, temp in runs]
            tables = [future.result() for future in futures]
    except (TableError, OSError) as error:
        print("npn_tables: %s" % error, file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    csv_path = out / "npn13g2_table.csv"
    png_path = img / "npn13g2_ft.png"
    write_csv(csv_path, tables)
    write_summary(out / "npn13g2_summary.md", tables, csv_path.name, png_path)
    write_plot(png_path, tables)

    for table in tables:
        print("Nx=%-2d %6g C  %3d points  %5.1f s  gmin fallbacks %3d  max rise %.1f K"
              % (table["nx"], table["temp"], len(table["ic"]),
                 table["seconds"], table["fallbacks"], np.max(table["dtemp"])))
    print("npn_tables: %d runs in %.1f s" % (len(tables), elapsed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
