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

Every figure below comes from one whole sign-off run,
`signoff run signoff/deserfront.toml` through `.ci/run` on a clean clone
(SIGNOFF OPEN), with every block as transistors on its schematic and
estimated wire loads. No block is drawn yet, so no figure is extracted and
none comes from the model. Worst means the worst of the four corners, and of
the ten fixed-seed mismatch samples at each corner where the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transimpedance into 100 ohm differential | at least 60 dBohm | 64.1 dBohm | fast_cold | met, schematic |
| -3 dB bandwidth | at least 7 GHz | 7.99 GHz | slow_hot | met, schematic |
| peaking over the 100 MHz transimpedance | at most 1.5 dB | 0.39 dB | slow_cold | met, schematic |
| bandwidth, stretch | at least 9 GHz | 7.99 GHz | slow_hot | missed, schematic |
| PRBS7 eye height at 100 uA peak to peak | at least 60 mV | 152.8 mV | fast_cold | met, schematic |
| PRBS7 eye width about its own crossing | at least 0.65 UI | 0.953 UI | slow_hot | met, schematic |
| output shift from the mean photocurrent | printed | 83.0 to 87.6 mV | all | schematic |
| eye opens at typical | open | open | typ | met, schematic |
| input-referred noise, 1 MHz to 7 GHz | at most 3 uA | 1.66 uA | slow_hot | met, schematic |
| input-referred noise, stretch | at most 2 uA | 1.66 uA | slow_hot | met, schematic |
| largest VCE of any npn13G2 at 2.625 V | at most 1.5 V | 1.36 V | slow_cold | met, schematic |
| power at typical | at most 70 mW | 59.4 mW | typ | met, schematic |
| dark offset after trim | at most 8 mV | 4.48 mV | fast_cold sample 2 | met, schematic |
| dark offset before trim | printed | -27.7 to +65.2 mV | all | schematic |
| search code against the model's code | at most 1 LSB | not measured | | pending, no model |
| model bandwidth against the transistors | at most 10 % | not measured | | pending, no model |
| controller testbench failures | 0 | 0 | | met |
| controller outputs unknown after reset | 0 | 0 | | met |
| controller slack and routing | | not measured | | pending, no flow |
| searches from a TRIM_START held high | 0 | 0 | | met |

The same run's trim bench also prints the code of a linear model fitted at
codes 16, 32 and 48 on each sample. Over all 40 samples the transistor
search lands within one code of it. The whole of .ci/run took 875 s of wall time
on eight cores. The open items are listed in `signoff/pending`.

![Transimpedance over corners](doc/img/transimpedance.png)

![Eye at typical](doc/img/eye_typ.png)

The plots come from the same run, drawn by `python3 tools/plots.py --runs
build/signoff/deserfront/spec`.

## Architecture

The signal path and its budgets follow the project's architecture. The
blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| tia_core | cells/tia_core.spice | common-base pair with nMOS sinks, the photodiode dummy, gain pair with RE || CE |
| followers | cells/followers.spice | emitter followers and their sinks |
| cml_driver | cells/cml_driver.spice | CML pair with RE || CE, rppd back-termination and common-mode resistor |
| bias | cells/bias.spice | IREF mirror, bias lines, common-base base voltage |
| trim_dac | cells/trim_dac.spice | six binary cells of cascoded sinks, steering switches and level-shifting drivers |
| comparator | cells/comparator.spice | cross switch, HBT preamplifier, latch at VDDL levels |
| trim_ctrl | rtl/trim_ctrl.sv | two-pass successive-approximation controller |
| deserfront | cells/deserfront.spice | top subcircuit, included by the decks |

The trim bench runs the controller's RTL in Icarus through ngspice's
d_cosim, with 50 ps bridges that drive the DAC's and the comparator's own
CMOS drivers. One trim sample at slow_hot (operating points at three codes,
then a 400 ns search) took 117 s on one core (5 s and 112 s, from the decks
of the sign-off run above, rerun alone).

Every HBT is sized from the npn13G2 tables in `doc/devices`, made by
`python3 tools/npn_tables.py`. The design review and its recorded runs are
in `doc/design_review.rst`, the design failures met on the way in
`doc/failures.rst`, and the pins and trim procedure in `doc/datasheet.rst`.

## Commands

`make sim` runs the main job at typical: the ac bench (transimpedance,
bandwidth, peaking) and the PRBS7 eye, and prints their figures.
`make test` passes the tests: the measurement tests, then
`signoff run signoff/deserfront.toml`, whole.

The project needs the machine's sign-off command `signoff`, with ngspice 45
(XSPICE and d_cosim), Icarus Verilog 13 and the IHP SG13G2 kit under
`PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. `.ci/run`
installs the Python packages (numpy, scipy, matplotlib, pytest) in a
virtual environment and runs `make test`.

## Layout of the project

The following table lists where each part lives.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top subcircuit deserfront.spice |
| rtl/, tb/ | trim controller and its self-checking testbench |
| benches/ | ngspice decks and command benches of the sign-off, records/ for recorded runs, blocks/ for unit decks |
| measure/ | eye, noise and trim measurements, and the PRBS7 source generator |
| tools/ | npn13G2 device tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, device tables |
| tests/ | tests of the measurements and tables, and the planted faults |
