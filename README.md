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

Every figure below comes from one whole sign-off, `.ci/run` on a fresh
clone of commit 5db52ba with an empty HOME, which ran `signoff run
signoff/tia_core.toml` (SIGNOFF PASS) and `signoff run
signoff/deserfront.toml` (SIGNOFF OPEN: everything that failed stands in
`signoff/pending`). The datasheet's tables and curves are drawn from the
same run.
The core (the common-base pair, the dummy and the gain pair) is drawn, and every transistor row is simulated
with its extraction (capacitance only) and the other blocks on their
schematics with estimated wire loads ("extracted" below means exactly
that; "model" is the Verilog-A model, "RTL" the controller in Icarus and
"routed" the controller after the flow). Worst means the worst of the four
corners, and of the ten fixed-seed mismatch samples at each corner where
the row has samples. Rows are with GAIN high unless they say GAIN low.
The datasheet (doc/datasheet.rst, section 4) gives every row with its
source.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| transimpedance into 100 ohm differential | at least 60 dBOhm | 64.6 dBOhm | fast_cold | met, extracted |
| -3 dB bandwidth | at least 7 GHz | 7.84 GHz | slow_hot | met, extracted |
| peaking over the 100 MHz transimpedance | at most 1.5 dB | 0.726 dB | slow_cold | met, extracted |
| PRBS7 eye height at 100 uA peak to peak | at least 60 mV | 161.3 mV | fast_cold | met, extracted |
| PRBS7 eye width about its own crossing | at least 0.65 UI | 0.948 UI | slow_hot | met, extracted |
| eye opens at typical | at least 1 | 1 | | met, extracted |
| input-referred noise, 1 MHz to 7 GHz | at most 3 uA | 1.76 uA | slow_hot | met, extracted |
| largest VCE of any npn13G2 at 2.625 V | at most 1.5 V | 1.46 V | slow_hot, 2.625 V | met, extracted |
| power at typical | at most 70 mW | 62.4 mW | typ | met, extracted |
| dark offset after trim | at most 8 mV | 3.19 mV | slow_cold sample 8 | met, extracted |
| search code against the model's code | at most 1 LSB | 1 LSB | typ sample 3 | met, model and extracted |
| model bandwidth against the transistors, worse mode | at most 10 % | 1.98 % | slow_hot | met, model and extracted |
| controller testbench failures, both modes | at most 0 | 0 | | met, RTL |
| controller outputs unknown after reset | at most 0 | 0 | | met, RTL |
| setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.511 ns | | met, routed |
| hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.111 ns | | met, routed |
| router violations | at most 0 | 0 | | met, routed |
| searches from a TRIM_START held high | at most 0 | 0 | | met, RTL |
| start chain cases from every power-up state | at most 0 | 0 | | met, RTL |
| VCC ripple to output, 1 MHz to 10 GHz, four codes | at most -20 dB | -19.2 dB | slow_cold | missed, extracted |
| VPD ripple to output, 1 MHz to 100 MHz, four codes | at most -30 dB | -26.4 dB | slow_hot | missed, extracted |
| VSS ripple to output, 1 MHz to 100 MHz, four codes | at most -30 dB | -25.7 dB | slow_hot | missed, extracted |
| offset with the code held at -40 C and 95 C | at most 8 mV | 6.39 mV | slow_cold sample 4 | met, extracted |
| offset with a code fused at 27 C, held at -40 C and 95 C | at most 8 mV | 6.42 mV | fast_cold sample 1 | met, extracted |
| CML tail and sink margin, both supply ends | at least 0.05 V | 0.108 V | slow_cold | met, extracted |
| replica loop phase margin, both supply ends | at least 60 deg | 85.5 deg | slow_hot | met, extracted |
| largest VCE, dark to 200 uA, both supply ends | at most 1.5 V | 1.46 V | slow_hot, 2.625 V | met, extracted |
| thin oxide not tied to VDDL, IREF at 0, 10 and 100 uA | at most 1.32 V | 1.29 V | slow_hot, 2.625 V | met, extracted |
| logic devices' margin under VDDL, same runs | at least 0 mV | -212.6 mV | slow_hot, 2.625 V | missed, extracted |
| largest VCE, IREF held from 100 uA to 0 and late at power-up, both modes | at most 1.5 V | 1.46 V | slow_hot, 2.625 V | met, extracted |
| thin oxide not tied to VDDL, same runs | at most 1.32 V | 1.30 V | slow_hot, 2.625 V | met, extracted |
| CML tail overshoot after a 10 % IREF step | at most 10 % | 0.305 % | slow_cold, 2.625 V | met, extracted |
| -3 dB bandwidth, GAIN low | at least 7 GHz | 7.92 GHz | slow_hot | met, extracted |
| peaking, GAIN low | at most 1.5 dB | 0.917 dB | slow_cold | met, extracted |
| PRBS7 eye height at 267 to 533 uA, GAIN low | at least 60 mV | 82.9 mV | fast_cold | met, extracted |
| PRBS7 eye width at 267 to 533 uA, GAIN low | at least 0.65 UI | 0.940 UI | slow_hot | met, extracted |
| largest VCE, dark to 1 mA, both supply ends, GAIN low | at most 1.5 V | 1.38 V | slow_hot, 2.625 V | met, extracted |
| power at typical, 400 uA mean, GAIN low | at most 70 mW | 60.3 mW | typ | met, extracted |
| dark offset after the low-gain search | at most 8 mV | 4.42 mV | fast_cold sample 1 | met, extracted |
| thermal shelf, 1 MHz against 100 MHz (plan) | at least -0.5 dB, at most 0.5 dB | -0.761 dB | fast_cold | missed, extracted |
| wiring on IN or EN (plan) | at most 8 fF | 11.8 fF | typ | missed, extracted |

The core's own analog configuration gives 7.85 GHz at slow_hot with the
core extracted (core_bandwidth, at least 7 GHz). Of the rows above, the
locked rows of the specification are all met. Six rows are missed, and
each stands in `signoff/pending` with its figures and attempts:

- psr_vcc, 0.8 dB over at 9.9 GHz at slow_cold since the followers and
  the CML stage grew for the held offset (design failures 9.19);
- psr_vpd and psr_gnd, at slow_hot and the DAC's range ends only, with
  three attempts (design failures 9.14);
- lv_stress_vddl, the comparator latch's tail above VDDL with IREF
  absent, no thin-oxide device above 1.32 V (design failures 10.1);
- the plan's budgets for the thermal shelf and the input wiring, each with
  three recorded attempts that the row carries as out_of_reach
  (doc/attempts).

The stretch rows are printed and never gate: the 9 GHz bandwidth is missed
(7.84 GHz at slow_hot), and the 2 uA input noise is met (1.76 uA). The
other printed figures are the output shift from the mean photocurrent
(87.8 to 97.6 mV), the untrimmed offset (-40.0 to +29.0 mV, and -95.3 to
+104.7 mV with GAIN low), the low-gain transimpedance (50.8 to 52.5 dBohm)
and input noise (8.6 to 9.6 uA), the Q factor of the model's eye (14.7 to
19.3), the large-signal gain (+0.02 to +0.45 dB) and the board's ripple
limits above 100 MHz (VPD 1.79 to 4.00 mV, VSS 1.73 to 3.95 mV). The
pending list also holds the blocks still to be drawn (followers, CML
stage, trim DAC and the input divider). The five planted faults are
caught: gain_pair_ce (by peaking), cml_re_long (by the model's
bandwidth), layout_ce_width (by LVS of the core), logic_round_down (by
the controller's testbench) and start_chain_unreset (by the start chain
cases).

The whole of that `.ci/run` took 765 s of wall time on eight cores. A
later clean-clone run with an empty HOME, of commit 854745b, which
changed only documents, model cards, records, tests, comments and the
stress script's structure, gave every row the same figure in 747 s of wall
time and 73.8 CPU minutes (user time). `make sim` took 1 min 58 s in a
fresh clone with an empty HOME. The 60 trim searches took 42.4 CPU
minutes in the run of 5db52ba (1877 s with GAIN high, 666 s with GAIN
low, as the bench prints them) and the eight eyes about 8 (50 to 70 s
each), against the 145 minutes that the budget allows them.

The macro holds in a receiver's surroundings as well as on the
specification's benches. The photodiode's cathode sits on a board bias of
its own, and the on-chip dummy and the common-base base capacitor return
to the pin VPD, which the board ties to that bias. The ground is the pin
VSS, and the supply bench puts ripple on VCC, on VPD and between VSS and
the board, at trim codes 0, 31, 32 and 63 with the output nulled as in a
trimmed part. The CML tails keep their current at both supply ends
through a replica loop with 85 degrees of phase margin, and every device
that can see more than 1.32 V with the reference absent is thick oxide.
The CML output common mode hangs from a pMOS diode, whose drop holds when
the tails starve, so that no npn13G2 passes 1.5 V of VCE with IREF held
low or starting after the supplies. TRIM_START and RST_N pass
synchronisers whose chain the reset sets, so the
tester may change them at any phase of CLK. A trim code fused at 27 C
holds 6.42 mV at -40 C and 95 C on every sample.

The records of the benches that no row uses are in doc/records.rst, which
`make records` writes. The ones rerun on commit 5db52ba are
comparator_decision, comparator_noise, gain_pair_pz, long_run and
settling. Seven record failing cases before their fixes and are never rerun:
headroom_before_replica_loop, logic_phases_before_synchronisers,
reference_before_common_mode_diode, stress_before_thick_oxide,
supply_dummy_on_vcc, supply_ground_before_base_cap and
supply_codes_before_driver_filter. The
other review findings are covered by rows or by planted faults, not by
records. The transient of the trim bench is noiseless, but the comparator
decides on the output's noise, which comparator_noise puts at 0.76 to 0.94
mV rms. The settling record leaves a 16-code trial 0.21 LSB from
its final value at the strobe.

The Verilog-A model (model/deserfront.va) carries both modes, each with
transimpedance, two poles, a white input noise current and the offset
against the six-bit code and the half cell. The model bench fits it at
every corner from the transistors and writes its card (model/cards). Its
bandwidth lies within 1.98 % of the transistors' in the worse mode, and
its Q factor takes the transistors' own output noise to 50 GHz. The trim
bench runs the same RTL search on each sample's model, whose code is at
most one code from the transistors'. `tools/tester.py` runs the
datasheet's trim procedure in both modes on a model card and logs it as a
production tester would.

The dynamic range of the two modes is in doc/dynamic_range.rst, written
by `make overload` on commit a212b8e: the high-gain mode
receives 35.7 to 200 uA of mean photocurrent (-10.5 to -3.0 dBm at
0.4 A/W) and the low-gain mode 195 uA to at least 800 uA (-3.1 to
+3.0 dBm) at typ, so the modes overlap by only 4.7 uA at typ and 19.7 uA
at slow_hot, and the switch to GAIN low sits near 198 uA.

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
| cml_driver | cells/cml_driver.spice | CML pair with RE || CE, rppd back-termination under a pMOS common-mode diode, tail replica loop |
| bias | cells/bias.spice | IREF mirror, bias lines, common-base base voltage, the divider's base line VBD switched by GAIN |
| divider | cells/divider.spice | overload-mode input divider on IN and EN, and its base resistors, on with GAIN low |
| trim_dac | cells/trim_dac.spice | six binary cells and a half cell of cascoded sinks, steering switches, level-shifting drivers, and the output selector that feeds the divider bases with GAIN low |
| comparator | cells/comparator.spice | cross switch, HBT preamplifier, latch at VDDL levels |
| trim_ctrl | rtl/trim_ctrl.sv, flow/ | two-pass successive-approximation controller with the fuse multiplexer, and its OpenROAD flow |
| deserfront | cells/deserfront.spice | top subcircuit, included by the decks |
| model | model/deserfront.va, model/cards/ | Verilog-A model for link simulation, and its fitted cards |

The trim bench runs the controller's RTL in Icarus through ngspice's
d_cosim, with 50 ps bridges that drive the DAC's and the comparator's own
CMOS drivers. In the sign-off run above one trim sample (DC points at
three codes, the null at 27 C, a search, the found and fused codes held at
-40 C and 95 C, then the same search on the sample's model) took 64 CPU s
on average, of which the search took 30 s.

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
