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

RESULTS_TABLE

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
