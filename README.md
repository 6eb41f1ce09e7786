# Deserfront

Deserfront is a hard macro in IHP SG13G2: a DC-coupled pseudo-differential
photodiode front end for a 10 Gb/s NRZ optical link. The photodiode anode
drives a common-base npn13G2 stage, and an identical stage sees an on-chip
dummy of 150 fF cap_cmim and 50 ohm rsil. A degenerated gain pair, emitter
followers and a back-terminated CML stage deliver the difference into
100 ohm differential. Two RE || CE zeros shape the response: the gain pair's
(rsil and MIM) follows the rsil collector pole of the common-base stage over
process and temperature, and the CML stage's (rppd and MIM) cancels the
photodiode pole. A six-bit current-steering DAC at the two common-base
emitters trims the dark output offset, run by a two-pass
successive-approximation controller through an HBT-input latched comparator
and a cross switch, so that the comparator's own offset cancels.

```
  VCC ── PD cathode                                           VCC
          │                                                    │ 50 ohm rppd
      [photodiode] ─ IN ─► [CB p] ──┐                          │
                                    ├─► [gain pair] ─► [EF] ─► [CML] ─► OUTP/OUTN ─► 100 ohm
 [150 fF + 50 ohm dummy] ─► [CB n] ─┘    RE || CE       [EF]    RE || CE
                              ▲                                  │
                 [trim DAC, 6 bit] ◄─ D[5:0] ─ [trim_ctrl] ◄─ [comparator, cross switch]
                              ▲                    ▲ CLK 100 MHz
   IREF 100 uA ─► [bias] ─────┴── bias lines to every block
```

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean
clone of commit 9613bff, which ran `signoff run signoff/tia_core.toml`
(SIGNOFF PASS) and `signoff run signoff/deserfront.toml` (SIGNOFF OPEN).
The core (the common-base pair, the dummy and the gain pair) is drawn, and
every row is simulated with its extraction (capacitance only) and the other
blocks on their schematics with estimated wire loads; "extracted" below
means exactly that. No figure comes from a model, which is not built yet.
Worst means the worst of the four corners, and of the ten fixed-seed
mismatch samples at each corner where the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transimpedance into 100 ohm differential | at least 60 dBohm | 64.3 dBohm | fast_cold | met, extracted |
| -3 dB bandwidth | at least 7 GHz | 8.45 GHz | slow_hot | met, extracted |
| peaking over the 100 MHz transimpedance | at most 1.5 dB | 0.79 dB | slow_cold | met, extracted |
| bandwidth, stretch | at least 9 GHz | 8.45 GHz | slow_hot | missed, extracted |
| core bandwidth (analog configuration of the core) | at least 7 GHz | 8.45 GHz | slow_hot | met, extracted |
| PRBS7 eye height at 100 uA peak to peak | at least 60 mV | 154.2 mV | slow_hot | met, extracted |
| PRBS7 eye width about its own crossing | at least 0.65 UI | 0.950 UI | slow_hot | met, extracted |
| output shift from the mean photocurrent | printed | 82.2 to 87.5 mV | all | extracted |
| eye opens at typical | open | open | typ | met, extracted |
| input-referred noise, 1 MHz to 7 GHz | at most 3 uA | 1.73 uA | slow_hot | met, extracted |
| input-referred noise, stretch | at most 2 uA | 1.73 uA | slow_hot | met, extracted |
| largest VCE of any npn13G2 at 2.625 V | at most 1.5 V | 1.36 V | slow_cold | met, extracted |
| power at typical | at most 70 mW | 59.5 mW | typ | met, extracted |
| dark offset after trim | at most 8 mV | 3.24 mV | typ sample 5 | met, extracted |
| dark offset before trim | printed | -35.1 to +49.8 mV | all | extracted |
| search code against the model's code | at most 1 LSB | not measured | | pending, no model |
| model bandwidth against the transistors | at most 10 % | not measured | | pending, no model |
| controller testbench failures | 0 | 0 | | met |
| controller outputs unknown after reset | 0 | 0 | | met |
| controller slack and routing | | not measured | | pending, no flow |
| searches from a TRIM_START held high | 0 | 0 | | met |

The drawn core passes the kit's KLayout DRC with no violation and LVS with
44 devices and 8 ports matched, in 72.3 by 78.1 um. Its extracted wiring is
7.9 and 8.7 fF on the collector nodes CP and CN (10 fF estimated) and 9.7
and 10.7 fF on the inputs IN and EN (8 fF planned, on the pending list).

The trim search now runs its first pass half a code low through a 0.625 uA
half cell, so the residual is centred. The trim bench prints it signed, in
codes of each sample's fitted LSB (residual_lsb). Over the same run's 40
samples it lies from -0.48 to +0.71 code, with means of +0.09, +0.09, +0.01
and -0.22 code at typ, slow_hot, slow_cold and fast_cold. Before the change
the 40 samples lay from -0.39 to +0.92 code with a mean of +0.27 code
(design review, section 2.10). The transient of the trim bench is
noiseless, but the comparator decides on the output's noise. An estimate
from .noise puts that noise at 0.83 to 0.92 mV rms at the output, 0.18 to
0.20 code (comparator_noise runs, extracted core). It is an estimate, not a
transient figure. The controller's testbench draws a decision noise of
0.20 code rms, with which 0.66 % of its cases end past three quarters of a
code, and none more than a code from the range ends past one and a quarter.

Over a run of 2000 equal bits at typ the output drifts by +5.2 mV during
ones and -12.8 mV during zeros against a 155.8 mV swing, from the gain pair
and CML self-heating, which the PRBS7 eye cannot show (long_run record).

The whole of .ci/run took 1189 s of wall time on eight cores. A second
run, on the commit that added these figures to the documents and with the
locked limits beside the clone, gave the same table and took 1356 s. The
open items are listed in `signoff/pending`.

![Transimpedance over corners](doc/img/transimpedance.png)

![Eye at typical](doc/img/eye_typ.png)

![Layout of the core](doc/img/tia_core_layout.png)

The curves come from the same run, drawn by `python3 tools/plots.py --runs
build/signoff/deserfront/spec`, and the layout from its GDS by
`python3 tools/layout_png.py`.

## Architecture

The signal path and its budgets follow the project's architecture. The
blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| tia_core | cells/tia_core.spice, layout/tia_core.py | common-base pair with nMOS sinks, the photodiode dummy, gain pair with RE || CE; drawn |
| followers | cells/followers.spice | emitter followers and their sinks |
| cml_driver | cells/cml_driver.spice | CML pair with RE || CE, rppd back-termination and common-mode resistor |
| bias | cells/bias.spice | IREF mirror, bias lines, common-base base voltage |
| trim_dac | cells/trim_dac.spice | six binary cells and a half cell of cascoded sinks, steering switches and level-shifting drivers |
| comparator | cells/comparator.spice | cross switch, HBT preamplifier, latch at VDDL levels |
| trim_ctrl | rtl/trim_ctrl.sv | two-pass successive-approximation controller |
| deserfront | cells/deserfront.spice | top subcircuit, included by the decks |

The trim bench runs the controller's RTL in Icarus through ngspice's
d_cosim, with 50 ps bridges that drive the DAC's and the comparator's own
CMOS drivers. In the sign-off run above, with eight samples running at
once on eight cores, one trim sample (operating points at three codes, then
a 400 ns search) took 123 to 241 (median 171) s.

Every HBT is sized from the npn13G2 tables in `doc/devices`, made by
`python3 tools/npn_tables.py`. The design review and its recorded runs are
in `doc/design_review.rst`, the design failures met on the way in
`doc/failures.rst`, and the pins and trim procedure in `doc/datasheet.rst`.

## Commands

`make sim` runs the main job at typical: the ac bench (transimpedance,
bandwidth, peaking) and the PRBS7 eye, with the extracted core, and prints
their figures. `make test` passes the tests: the measurement tests, then
`signoff run` of signoff/tia_core.toml and signoff/deserfront.toml, whole.
Both make the project's Python environment in build/venv from
requirements.txt when it is missing, and build the core's GDS into
build/gds with `make gds`.

The project needs the machine's sign-off command `signoff`, with ngspice 45
(XSPICE and d_cosim), Icarus Verilog 13, KLayout's Python module in
`PYTHON_EXE` for the kit's PCells, Magic and Netgen for extraction and LVS,
and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. `.ci/run` installs the system packages, makes the same
environment and runs `make test`.

## Layout of the project

The following table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top subcircuit deserfront.spice |
| rtl/, tb/ | trim controller and its self-checking testbench |
| benches/ | ngspice decks and command benches of the sign-off, records/ for recorded runs, blocks/ for unit decks |
| measure/ | eye, noise and trim measurements, and the PRBS7 source generator |
| layout/ | gdstk script of the drawn core |
| tools/ | npn13G2 device tables, datasheet curves, layout picture |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, device tables |
| tests/ | tests of the measurements and tables, and the planted faults |
