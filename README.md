# Deserfront

Deserfront is a hard macro in IHP SG13G2: a DC-coupled pseudo-differential
photodiode front end for a 10 Gb/s NRZ optical link. The photodiode anode
drives a common-base npn13G2 stage, and an identical stage sees an on-chip
dummy of 150 fF cap_cmim and 50 ohm rsil. A degenerated gain pair, emitter
followers and a back-terminated CML stage deliver the difference into
100 ohm differential. Two RE || CE zeros shape the response: the gain pair's
(rsil and MIM) follows the rsil collector pole of the common-base stage over
process and temperature, and the CML stage's (rppd and MIM) cancels the
photodiode pole. The dummy returns to the pin VPD, which the board ties to
the photodiode's cathode bias, so that ripple on VCC or on that bias reaches
both inputs alike. A six-bit current-steering DAC at the two common-base
emitters trims the dark output offset, run by a two-pass
successive-approximation controller through an HBT-input latched comparator
and a cross switch, so that the comparator's own offset cancels. The pin
GAIN selects an overload mode for mean optical powers up to 0 dBm: an input
divider of four times the common-base pair's area a side takes four fifths
of each input's current, so the transimpedance falls by about 13.5 dB
before the gain pair, and the mode has its own trim code.

```
  VPD ─┬─ PD cathode (board bias)                             VCC
       │      │                                                │ 50 ohm rppd
       │  [photodiode] ─ IN ─► [CB p] ──┐                      │
       │                                ├─► [gain pair] ─► [EF] ─► [CML] ─► OUTP/OUTN ─► 100 ohm
       └ [150 fF + 50 ohm dummy] ► [CB n] ┘  RE || CE      [EF]    RE || CE
                          │   │                                  │
          [input divider, on with GAIN low] ◄─ VBD ◄─ [bias] ◄─ GAIN
                              ▲                                  │
                 [trim DAC, 6 bit] ◄─ D[5:0] ─ [trim_ctrl] ◄─ [comparator, cross switch]
                              ▲                    ▲ CLK 100 MHz
   IREF 100 uA ─► [bias] ─────┴── bias lines to every block
```

## Results

Every figure below comes from one whole sign-off, `.ci/run` on a clean
clone of commit 16a08e2, which ran `signoff run signoff/tia_core.toml`
(SIGNOFF PASS) and `signoff run signoff/deserfront.toml` (SIGNOFF OPEN).
The core (the common-base pair, the dummy and the gain pair) is drawn, and
every transistor row is simulated with its extraction (capacitance only)
and the other blocks on their schematics with estimated wire loads;
"extracted" below means exactly that. Worst means the worst of the four
corners, and of the ten fixed-seed mismatch samples at each corner where
the row has samples. The datasheet (doc/datasheet.rst, section 4) gives
every row with its source.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transimpedance into 100 ohm differential | at least 60 dBohm | 64.0 dBohm | fast_cold | met, extracted |
| -3 dB bandwidth | at least 7 GHz | 8.08 GHz | slow_hot | met, extracted |
| peaking over the 100 MHz transimpedance | at most 1.5 dB | 0.69 dB | slow_cold | met, extracted |
| bandwidth, stretch | at least 9 GHz | 8.08 GHz | slow_hot | missed, extracted |
| core bandwidth (analog configuration of the core) | at least 7 GHz | 8.08 GHz | slow_hot | met, extracted |
| PRBS7 eye height at 100 uA peak to peak | at least 60 mV | 152.1 mV | fast_cold | met, extracted |
| PRBS7 eye width about its own crossing | at least 0.65 UI | 0.954 UI | slow_hot | met, extracted |
| output shift from the mean photocurrent | printed | 84.9 to 92.4 mV | all | extracted |
| eye opens at typical | open | open | typ | met, extracted |
| input-referred noise, 1 MHz to 7 GHz | at most 3 uA | 1.67 uA | slow_hot | met, extracted |
| input-referred noise, stretch | at most 2 uA | 1.67 uA | slow_hot | met, extracted |
| largest VCE of any npn13G2 at 2.625 V | at most 1.5 V | 1.36 V | fast_cold | met, extracted |
| power at typical | at most 70 mW | 59.8 mW | typ | met, extracted |
| dark offset after trim | at most 8 mV | 3.61 mV | typ sample 3 | met, extracted |
| dark offset before trim | printed | -27.7 to +32.4 mV | all | extracted |
| search code against the model's code | at most 1 LSB | 1 LSB | typ sample 3 | met, extracted and model |
| model bandwidth against the transistors | at most 10 % | 1.96 % | slow_hot | met, model and extracted |
| Q factor of the model's PRBS15 eye | printed | 21.7 to 25.2 | all | model |
| controller testbench failures, seeded input phases included | 0 | 0 | | met, RTL |
| controller outputs unknown after reset | 0 | 0 | | met, RTL |
| searches from a TRIM_START held high | 0 | 0 | | met, RTL |
| setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.483 ns | slow | met, routed |
| hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.109 ns | fast | met, routed |
| router violations | 0 | 0 | | met, routed |
| VCC ripple to differential output, 1 MHz to 10 GHz | at most -20 dB | -21.8 dB | slow_cold | met, extracted |
| VPD ripple to differential output, 1 MHz to 100 MHz | at most -30 dB | -35.5 dB | slow_cold | met, extracted |
| VPD ripple above 100 MHz for 2 mV at the output | printed | 1.20 to 3.63 mV | all | extracted |
| CML tail and sink margin over saturation | at least 0.05 V | 0.068 V | slow_cold | met, extracted |
| largest VCE, dark to 200 uA, at 2.375 and 2.625 V | at most 1.5 V | 1.41 V | fast_cold, 2.375 V | met, extracted |
| thin oxide, IREF ramped through 0, 10 and 100 uA | at most 1.32 V | 1.32 V | fast_cold | met, extracted |
| CML tail overshoot after a 10 % IREF step | at most 10 % | 0.25 % | slow_cold | met, extracted |
| offset with the code held at -40 C and 95 C | at most 8 mV | 9.03 mV | fast_cold sample 1 | missed, extracted |
| thermal shelf, 1 MHz against 100 MHz (plan) | within 0.5 dB | -0.90 dB | fast_cold | missed, extracted |
| large-signal gain at DC against 100 MHz | printed | +0.20 to +0.69 dB | all | extracted |
| wiring on IN or EN (plan) | at most 8 fF | 11.8 fF | | missed, extracted |

The table above has not been redrawn since the overload mode was added.
The clean-clone `.ci/run` of commit a85906d, with the divider and every
row of the overload mode, gave the figures below (every block but the core
on its schematic, the core extracted). One trim sample, typ sample 7, gave
no value in that run, because its search's operating point settled in a
state with no output offset; commit 76d2b5a mends the operating point's
last resort, and `signoff sim signoff/deserfront.toml trim --corner typ`
on it gave 3.53 mV worst after trim, at most one code from the model and
4.97 mV held, over the ten typ samples. Of that run's high-gain figures,
these moved from the table above: 7.93 GHz at slow_hot, -20.14 dB of VCC
ripple at slow_cold, 61.7 mW, 0.067 V of tail margin and 1.46 V of VCE
(the divider's, off, at slow_hot and 2.625 V), all met, and the held
offset, now 13.1 mV at slow_hot sample 4 (pending).

| Row, GAIN low | Limit | Worst | Where | Status |
|---|---|---|---|---|
| -3 dB bandwidth | at least 7 GHz | 7.90 GHz | slow_hot | met, extracted |
| peaking | at most 1.5 dB | 0.81 dB | slow_cold | met, extracted |
| transimpedance at 100 MHz | printed | 50.4 to 51.9 dBohm | all | extracted |
| PRBS7 eye height at 267 to 533 uA | at least 60 mV | 79.9 mV | fast_cold | met, extracted |
| PRBS7 eye width at 267 to 533 uA | at least 0.65 UI | 0.944 UI | slow_hot | met, extracted |
| largest VCE, dark to 1 mA, both supply ends | at most 1.5 V | 1.41 V | fast_cold, 2.375 V | met, extracted |
| power at typical, 400 uA mean | at most 70 mW | 60.2 mW | typ | met, extracted |
| dark offset after the low-gain search | at most 8 mV | 2.93 mV | slow_hot sample 5 | met, extracted |
| dark offset before the low-gain search | printed | -81.3 to +103.1 mV | slow_hot, fast_cold | extracted |
| input-referred noise, 1 MHz to 7 GHz | printed | 8.5 to 9.5 uA | all | extracted |
| model bandwidth against the transistors, worse mode | at most 10 % | 2.26 % | slow_hot | met, model and extracted |
| Q factor, transistors' noise to 50 GHz | printed | 14.8 to 18.9 | all | model and extracted |

The dynamic range of the two modes, their overlap and the switching point
are in doc/dynamic_range.rst, written by `make overload` on commit
fb294d1: the high-gain mode receives 35 to 200 uA of mean photocurrent
(-10.6 to -3.0 dBm at 0.4 A/W) and the low-gain mode 193 uA to at least
800 uA (-3.2 to +3.0 dBm) at typ, so the modes overlap by 7 uA at typ and
22 uA at slow_hot. The whole of that `.ci/run` took 1376 s of wall time
and 134 CPU minutes (user time) on eight cores.

Three rows are missed and stand in `signoff/pending` with their reasons:
the held offset, where one sample's own drift over 135 K is about 6 mV
and no temperature coefficient of the DAC reaches it (doc/failures.rst,
8.9), and the plan's own budgets for the thermal shelf and the input
wiring, the latter with three recorded attempts. The thin-oxide figure of
1.32 V at fast_cold is VDDL itself on the logic devices of the DAC and the
latch, printed to 1 mV, because the latch's kickback moves those nodes by
tens of microvolts. The four planted faults are caught: gain_pair_ce (a CE
drawn large in the core, by peaking), cml_re_long (a CML RE drawn ten
times long, by the model's bandwidth), layout_ce_width (by LVS of the
core) and logic_round_down (by the controller's testbench).

The macro holds in a receiver's surroundings as well as on the
specification's benches. The photodiode's cathode sits on a board bias of
its own, and the on-chip dummy returns to the pin VPD, which the board ties
to that bias. The CML tails keep their current at both supply ends through
a replica loop, every device that can see more than 1.32 V with the
reference absent is thick oxide, and TRIM_START and RST_N pass two-flop
synchronisers, so the tester may change them at any phase of CLK (setup
and hold in the datasheet, section 6). The failing case of each review
finding was run before its fix and is kept in doc/records.rst, which
`make records` writes with the runs of the benches that no row uses.

The Verilog-A model (model/deserfront.va) carries transimpedance, two
poles, a white input noise current and the offset against the six-bit code
and the half cell. The model bench fits it at every corner from the
transistors and writes its card (model/cards). Its bandwidth lies within
0.75 to 1.96 % of the transistors', and its 2^15-bit eye has a Q factor of
22 to 25 with the output noise from .noise, which is an estimate. The trim
bench runs the same RTL search on each sample's model, whose code is at
most one code from the transistors'. `tools/tester.py` runs the
datasheet's trim procedure on a model card and logs it as a production
tester would.

The transient of the trim bench is noiseless, but the comparator decides
on the output's noise, which an estimate from .noise puts at 0.71 to
0.91 mV rms, about 0.2 code (comparator_noise record of commit d764579,
extracted core,
doc/records.rst). The controller's testbench draws a decision noise of
0.20 code rms.

The whole of .ci/run took 1812 s of wall time on eight cores on a clean
clone of commit 3a80ece, with the same figures as on 16a08e2 (2083 s),
over the 30-minute aim; 1634 s of it is the sign-off's rows, and the 40
trim searches are the longest part. The open items are listed in
`signoff/pending`.

![Transimpedance over corners](doc/img/transimpedance.png)

![Eye at the worst corner](doc/img/eye_worst.png)

![Model against the transistors](doc/img/model.png)

![Layout of the core](doc/img/tia_core_layout.png)

The curves come from the same run, drawn by `make docs`, and the layout
from its GDS by `python3 tools/layout_png.py`. The datasheet has the noise
density and the trimmed residuals too.

## Architecture

The signal path and its budgets follow the project's architecture. The
blocks are listed below, one file each.

| Block | File | Contents |
|---|---|---|
| tia_core | cells/tia_core.spice, layout/tia_core.py | common-base pair with nMOS sinks, the photodiode dummy, gain pair with RE || CE; drawn |
| followers | cells/followers.spice | emitter followers and their sinks |
| cml_driver | cells/cml_driver.spice | CML pair with RE || CE, rppd back-termination and common-mode resistor |
| bias | cells/bias.spice | IREF mirror, bias lines, common-base base voltage, the divider's base line VBD switched by GAIN |
| divider | cells/divider.spice | overload-mode input divider on IN and EN, and its base resistors, on with GAIN low |
| trim_dac | cells/trim_dac.spice | six binary cells and a half cell of cascoded sinks, steering switches, level-shifting drivers, and the output selector that feeds the divider bases with GAIN low |
| comparator | cells/comparator.spice | cross switch, HBT preamplifier, latch at VDDL levels |
| trim_ctrl | rtl/trim_ctrl.sv, flow/ | two-pass successive-approximation controller with the fuse multiplexer, and its OpenROAD flow |
| deserfront | cells/deserfront.spice | top subcircuit, included by the decks |
| model | model/deserfront.va, model/cards/ | Verilog-A model for link simulation, and its fitted cards |

The trim bench runs the controller's RTL in Icarus through ngspice's
d_cosim, with 50 ps bridges that drive the DAC's and the comparator's own
CMOS drivers. In the sign-off run above, with eight samples running at
once on eight cores, one trim sample (operating points at three codes, a
430 ns search, the found code held at -40 C and 95 C, then the same search
on the sample's model) took 219 to 401 (median 289) s.

Every HBT is sized from the npn13G2 tables in `doc/devices`, made by
`python3 tools/npn_tables.py`. The design review and its recorded runs are
in `doc/design_review.rst`, the design failures met on the way in
`doc/failures.rst`, and the datasheet with the pins, the trim procedure
and the model in `doc/datasheet.rst`.

## Commands

`make sim` runs the main job at typical: the ac bench (transimpedance,
bandwidth, peaking) and the PRBS7 eye, with the extracted core, and prints
their figures. `make test` passes the tests: the measurement tests, then
`signoff run` of signoff/tia_core.toml and signoff/deserfront.toml, whole.
Both make the project's Python environment in build/venv from
requirements.txt when it is missing, build the core's GDS into build/gds
with `make gds`, and `make test` compiles the model with `make model`.
`make docs RUN="..."` redraws the datasheet's tables, model cards and
curves from the last sign-off run, and refuses an empty RUN. `make records`
reruns the recorded benches that no row uses (benches/records/cases.toml)
and writes doc/records.rst with the commit, corner and figures of each
run, keeping the runs made before a fix. `make overload` runs the eyes of
both modes over the mean photocurrent at typ and slow_hot, their noise and
the DC photocurrent that thin oxide survives, and the low-gain search at
typ and slow_cold, and writes the datasheet's dynamic range
(doc/dynamic_range.rst).

The project needs the machine's sign-off command `signoff`, with ngspice 45
(XSPICE and d_cosim), Icarus Verilog 13, OpenVAF for the model,
OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD for the
controller, KLayout's Python module in `PYTHON_EXE` for the kit's PCells,
Magic and Netgen for extraction and LVS, and the IHP SG13G2 kit under
`PDK_ROOT`. Only a last line of SIGNOFF PASS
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
| measure/ | eye, noise, trim, model-fit, wiring and flow-report measurements, and the PRBS source generator |
| model/ | Verilog-A model and its cards |
| flow/ | OpenROAD flow script, configuration and constraints of the controller |
| layout/ | gdstk script of the drawn core |
| tools/ | production tester script, npn13G2 device tables, datasheet tables and curves, layout picture |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, device tables |
| tests/ | tests of the measurements, tables and tester script, their inputs in cases/, and the planted faults |
