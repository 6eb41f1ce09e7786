.. ---------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reading it against the
specification and the locked limits, by hand calculation from the kit's
model cards, with no simulation. A second review of the plan added case C1.
A third review read the first circuit as netlists and runs, with the plan
for trim centring, the model, the layout and the logic, and added R9 to R16.
A fourth review probed the complete macro in a receiver's surroundings with
short runs on copies of its decks and added R17 to R22, and its reading of
the overload mode added R23 to R27. A fifth review probed the landed
surroundings work with short runs (other trim codes, ripple on the ground,
the loop broken at its mirror gate, every power-up state of the start
chain) and added R28 to R40. A probe of the reference held low and
starting late added R41.
The table below gives each failing case, its severity, the fix and the bench
or recorded run that covers it. Section 2 gives the command that made each
recorded figure, and says whether it is from the schematic with estimated
wire loads or from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-instance comparator pair has 3.7 mV sigma at 27 C and 4.6 mV
       at 95 C. The output settles at the comparator's offset after trim, so
       the trimmed offset and the code against the model fail on some of the
       ten samples.
     - high
     - The comparator senses through a cross switch, the search runs twice
       with the inputs exchanged, and the code is the rounded mean.
     - trim bench, ten samples at four corners (offset_after_mv); the
       comparator trip-point run (2.1)
   * - R2
     - With the kit's 10 % area draw for each npn13G2 instance, the
       untrimmed offset is 12 to 29 uA sigma at the input, so a 31.5 uA range
       leaves edge samples untrimmable.
     - high
     - Matched HBTs are arrays of separate instances, CB sinks are nMOS,
       one code is 1.25 uA and the range 39.4 uA. The trim run (2.2) then
       measured 31 mV sigma at the output, about 20 uA at the input, so the
       code was doubled to 2.5 uA (range 79 uA).
     - trim bench offset_before_mv over all samples; 2.2
   * - R3
     - The RE || CE zero brings a companion pole at D times the zero, and the
       CB input resistance includes re. With both, slow_hot reaches only 6.0
       to 7.2 GHz.
     - high
     - D of 2 or more in the gain pair, a second RE || CE zero in the CML on
       rppd and MIM, and a gain-pair load on rppd so the gain falls where
       rsil rises.
     - ac bench at slow_hot (8.1 GHz); the pole-zero run (2.3)
   * - R4
     - The CML common-mode drop on rsil shrinks at fast_cold, giving VCE of
       1.47 V dark and 1.57 V at 100 uA at 2.625 V, and the CB base network
       would put an npn13G2 at 1.7 to 2.0 V.
     - high
     - CML loads and the common-mode resistor are rppd, the common-mode drop
       is 0.85 V, and the base network's sink is a thick-oxide nMOS. A pMOS
       diode has since taken the resistor's place (R41).
     - op bench at 2.625 V, dark and at 100 uA (vce_max_v, 1.36 V worst)
   * - R5
     - Self-heating makes the DC transimpedance differ from the 100 MHz one,
       leaves a tail on every trial step and on the eye's baseline, and makes
       a model LSB from the ac run wrong.
     - medium
     - Zt is read at 100 MHz and the 1 MHz shelf is printed, the strobe comes
       15 ns after each trial, the eye starts from the mean photocurrent after
       10 ns of preroll, and the model's LSB and offset come from DC points at
       codes 16, 32 and 48.
     - ac bench thermal_shelf_db; the settling run (2.4); eye bench
       shift_mv. The shelf is 0.67 dB and the strobe error 0.22 LSB, over
       the plan's 0.5 dB and 0.1 LSB, and both stand on the pending list.
   * - R6
     - Vx followed rsil so far that the photodiode anode fell to 0.67 V at
       slow_hot and the CB sink saturated.
     - medium
     - Vx is 1.1 times the CB load drop, and the sink keeps 0.2 V of rppd
       degeneration.
     - the headroom run at slow_hot's own supply (2.5)
   * - R7
     - A trim run simulates at least three times the eye's time, and a fault
       on a trim row would rerun it at every corner and sample.
     - medium
     - One trim run was timed first, circuit faults aim at the op, ac or
       noise rows.
     - the wall time of the whole sign-off run, in the README
   * - R8
     - Without its 50 ohm the dummy's pole sat near 44 GHz and the two inputs
       differed.
     - low
     - The dummy is 150 fF of cap_cmim in series with 50 ohm of rsil.
     - the supply-ripple run of the two input networks (2.6), now the
       supply bench's psr_vpd row
   * - C1
     - A tester that holds TRIM_START high until TRIM_DONE would start a
       second search one clock after the first ends, and the code would
       change while it is read.
     - medium
     - A search starts only on a low-to-high change of TRIM_START sampled by
       CLK, and TRIM_DONE and CODE hold until the next such change or reset.
     - logic bench, held-high case (logic_bench row)
   * - R9
     - Each search pass kept the highest code whose trial read positive, so
       the trimmed residual was one-sided, +0.5 code on average and up to a
       whole code. At slow_hot all ten samples ended positive.
     - medium
     - A 0.625 uA half cell sits on the other input during the first pass,
       so its trials run half a code low, and on the final side from the
       second pass on.
     - logic bench fine-step cases (bound 0.5 code without comparator
       offset, 0.75 code with it); trim bench residual_lsb before and after
       (2.10)
   * - R10
     - On a new machine ``make test`` stopped for want of pytest, and
       ``make sim`` worked only where numpy happened to be installed.
     - low
     - Both targets make the project's environment in build/venv from
       requirements.txt when it is missing, and .ci/run uses the same target.
     - ``make sim`` and ``make test`` in a fresh clone with an empty HOME
       (2.13)
   * - R11
     - Running both passes half a code low gains nothing once the comparator
       has an offset, and a bench demanding the nearest code would fail.
     - medium
     - Only the first pass is shifted, and the bench's bound is 0.75 code,
       because a sign comparator cannot tell on which side of a half-code
       point the null lies when the passes differ.
     - the logic bench cases of R9
   * - R12
     - A model fitted through the photodiode and driven through it again
       counts the photodiode pole twice.
     - high
     - The model takes the bare photocurrent.
     - model bench bw_error_pct at every corner, the transistors driven
       through the photodiode and the model by the bare photocurrent of the
       same source (2.14)
   * - R13
     - ABAB fingers and side-by-side pairs are not common-centroid, and a
       0.05 K/um gradient moves a sink by about 0.6 code.
     - low
     - Sinks, tails and load strips in ABBA order, the CB pair split into
       two instances a side in ABBA order, the gain pair ABBA BAAB.
     - layout picture and LVS of the core (tia_core configuration); trim
       bench offset_before_mv with the extracted core (2.10)
   * - R14
     - About 7.5 fF more on each CB collector takes slow_hot to 7.0 GHz, and
       coupling between CP and CN counts twice.
     - medium
     - CP and CN wiring within the 10 fF estimate and at least 0.6 um apart.
     - extracted wiring against the estimates (2.11); bandwidth and
       core_bandwidth at slow_hot on the extracted core
   * - R15
     - The circuit fault gain_pair_ce patched the core's schematic, which the
       extracted netlist no longer follows.
     - low
     - The fault now patches the layout script and the schematic alike, so
       LVS still matches and the extracted core carries the wrong CE.
     - the faults check of the sign-off run (spec:peaking)
   * - R16
     - The trim transient is noiseless, but the comparator decides on the
       dark output's noise.
     - medium
     - The trim figures carry an estimate from .noise of that noise, and the
       controller's bench draws a seeded decision noise of that size.
     - the comparator noise run (2.7); logic bench cases with decision
       noise, every case within 1.25 codes and the share past 0.75 code
       printed
   * - R17
     - The dummy returned to VCC while the board biases the cathode
       elsewhere, so 1 V of VCC ripple reached EN alone and gave +20.4 dB of
       differential output at 10 GHz (typ, extracted core).
     - high
     - The dummy returns to the new pin VPD, tied on the board to the
       cathode's bias, and the CB base capacitor returns to GND.
     - supply bench, psr_vcc row at every corner; record
       supply_dummy_on_vcc
   * - R18
     - Returned to VPD, the dummy cannot track the photodiode at high
       frequency, because the kit moves cap_cmim by 10 % over its corners.
     - high
     - VPD ripple is held to -30 dB up to 100 MHz, and the datasheet gives
       the board's limit above that.
     - supply bench, psr_vpd row at every corner; the datasheet's VPD
       ripple limit from the bench's curve
   * - R19
     - At 2.375 V the CML tails sat 0.055 V over their saturation voltage
       and lost 14 % of their current (slow_cold), which raised the CML's
       VCE to 1.478 V at 200 uA, a case the vce_max row at 2.625 V never
       sees.
     - medium
     - Thick-oxide tails set by a replica that runs at the tails' own drain
       voltage, so the tail current no longer falls with VCC.
     - op bench, tail_margin and vce_max_all rows at every corner, at both
       supply ends; stress bench, cml_bias_step row for the loop; record
       headroom_before_replica_loop
   * - R20
     - With IREF at zero or 10 uA the sinks turn off and their drains
       follow the signal path towards VCC, putting 1.8 to 2.2 V on thin
       oxide, and 5.6 V under light. The CB sinks saw 1.37 to 1.41 V even
       with IREF present at fast_cold.
     - medium
     - Every device on the VBN line and the CML and comparator tails are
       thick oxide.
     - stress bench, lv_stress row at every corner at 2.625 V; record
       stress_before_thick_oxide
   * - R21
     - A part is trimmed once at the tester's temperature and its code
       fused. Of ten typ samples trimmed at 27 C and held, one moved from
       2.33 mV to 6.28 mV at -40 C.
     - medium
     - The trim bench holds each sample's code at -40 C and 95 C by DC
       points and judges the larger offset.
     - trim bench, offset_held row at every corner and sample
   * - R22
     - The raw TRIM_START drove seven registers through logic, so a change
       within the setup and hold window could start a search with the half
       cell on its final side or leave TRIM_DONE high (20 of 200 seeded
       phase cases), and the flow timed the inputs 2 ns after the edge
       where the tester gives 6 and 7 ns.
     - medium
     - Two-flop synchronisers on TRIM_START and on the release of RST_N,
       the tester's input delays in the flow, and setup and hold in the
       datasheet.
     - logic bench with seeded input phases; flow slack rows; record
       logic_phases_before_synchronisers

   * - R23
     - With the specification's gain the mean photocurrent moves the output
       1.7 mV/uA, so at a 3 dB extinction ratio the CML leaves its linear
       range above about 73 uA peak to peak (-5.6 dBm). At 1 mA of DC the
       follower VCE reached 1.571 V and the gain pair's base-collector
       junction was forward at 0.5 mA.
     - medium
     - The pin GAIN selects a low-gain mode. An input divider of four times
       the CB pair's area a side, its collectors on VCC, takes four fifths
       of each input's current with GAIN low, so the transimpedance falls
       by 13.0 to 13.8 dB before the gain pair.
     - ac bench, bandwidth_low, peaking_low and transimpedance_low rows;
       eye_low bench at 267 to 533 uA, eye_low_height and eye_low_width
       rows; op bench, vce_max_low row up to 1 mA at both supply ends;
       power_low row; make overload (doc/dynamic_range.rst)
   * - R24
     - A switch across part of the gain pair's RE || CE peaks the low-gain
       response 4.7 to 5.7 dB even when ideal.
     - high
     - No switch in the emitter network. The gain falls at the input, so
       the gain pair, its RE || CE zero and the CML zero see the same poles
       in both modes.
     - peaking_low row at every corner
   * - R25
     - No switch width serves both modes, and a grounded switch gate puts
       1.41 V on thin oxide.
     - high
     - The input divider and a steered second pair were each run once at
       slow_hot in both modes (section 2.18). The steered pair's off devices
       load the collector nodes and took the high-gain mode to 6.43 GHz;
       the divider kept 7.92 GHz with a flat low-gain response, and was
       chosen. Its mode switches act on bias lines only (VBD, the DAC's
       output selector), all thick oxide.
     - bandwidth row at slow_hot with GAIN high; stress bench, lv_stress row
       in both modes; record overload_candidates (section 2.18)
   * - R26
     - The high-gain code leaves up to 17 mV of offset with GAIN low. With
       the divider the low-gain offset at code 32 spreads much further,
       55 to 70 mV sigma at typ, because the split of each input's current
       rests on the area draws of the CB and divider devices, and the
       unchanged DAC at the emitters reaches only about +-27 mV.
     - high
     - A second search and fused code for GAIN low (FUSE_CODE_LOW). With
       GAIN low the DAC's output selector steers its current to the
       divider bases through 150 ohm, where a code moves the output by 4.6
       to 7.5 mV over the corners, a range of +-145 to +-236 mV (section
       2.19).
     - trim_low bench, offset_trimmed_low row on every sample at slow_hot
       and fast_cold; typ and slow_cold in make overload; logic bench in
       both modes; tools/tester.py with both codes
   * - R27
     - The low-gain searches and eyes would have added about 110 CPU
       minutes to a run of 205.
     - medium
     - The search transient runs on KLU with the transient tolerance of 7
       that the XSPICE bridges otherwise lower to 1, and a 1 ns step limit
       between breakpoints (185 to 65 CPU s at slow_hot, same codes and
       offsets within 0.1 uV); the eyes run on KLU with 5 ps steps (243 to
       107 CPU s, height within 0.003 mV, width within 0.001 UI). The
       low-gain search runs at two corners.
     - wall and CPU time of the clean-clone run in the README
   * - R28
     - psr_vcc was met only at code 32, the supply bench's code. At code 31
       the extracted core gave -15.6 dB at fast_cold, because the DAC's
       switch gates are driven from VCC, and a trimmed part lands on any
       code.
     - high
     - The drivers take VCC through 5 kOhm and 3.2 pF (13.1). The supply
       bench runs at codes 0, 31, 32 and 63 with the output nulled by an
       input offset current, as a trimmed part is; unnulled, code 0 sits
       0.14 V off and its CML stage turns common-mode ripple into a
       differential one. The emitter selectors grew to 6 um, because at
       code 0 the 1.2 um ones left cell 5's cascode in triode at slow_hot
       (design failures 9.14).
     - supply bench, psr_vcc at four codes (met at every corner); record
       supply_codes_before_driver_filter
   * - R29
     - The ground port was named GND, which ngspice joins to node 0 in
       every subcircuit, so no bench could put ripple on it. Renamed, the
       CB base capacitor on it let ground ripple reach the output.
     - high
     - The port is VSS in every cell, the core's layout label and every
       bench; the CB base capacitor and the divider's base capacitor return
       to VPD; the supply bench puts 1 V between VSS and the board and
       holds it to -30 dB to 100 MHz, with the limit above 100 MHz printed.
     - supply bench, psr_gnd and gnd_ripple_limit; record
       supply_ground_before_base_cap; psr_gnd at slow_hot codes 0 and 63
       is on the pending list
   * - R30
     - The four flops of the start chain had no reset, and the datasheet
       released RST_N before CLK ran. With CLK stopped through the reset,
       4 of the chain's 16 power-up states started a whole search that no
       TRIM_START asked for, so a tester would reject a good part. Icarus
       starts every flop at x, which hid it.
     - high
     - RST_N sets the chain as if TRIM_START had long been high. The
       datasheet's power-up runs CLK before the release, with TRIM_START
       low, and gives TRIM_START's shortest high and low times.
     - logic bench, start_chain_failures over every state of the chain
       deposited before RST_N falls, with CLK stopped and running;
       tests/cases/logic/start_chain_unreset.patch
   * - R31
     - offset_held is the production case only at typ. At the other corners
       it holds a code found at -40 C or 95 C over 135 K, which no fused
       part sees, and its misses (9.03 mV at fast_cold, 8.12 mV at
       slow_cold) are that case. A trim at 27 C on the ss or ff models was
       never run.
     - medium
     - offset_held stays as it is. A second row holds the codes on either
       side of each sample's null at 27 C, found by DC points on the same
       sample, at -40 C and 95 C. The drift was traced to the gain pair,
       CML and follower area draws by group (benches/records/held_drift.py),
       and the followers (four a side) and CML stage (six a side) average
       theirs, which brings both rows to 7.75 mV worst (design failures
       9.18, doc/attempts/offset_held_1.rst to _3.rst).
     - trim bench, offset_held and offset_fused rows at every corner and
       sample
   * - R32
     - input_wiring carried out_of_reach as three sentences, which signoff
       cannot open, so the row could not stand at a release.
     - medium
     - Each attempt is a record file that the row names (9).
     - doc/attempts/input_wiring_1.rst to _3.rst
   * - R33
     - tail_margin was judged at each corner's own supply only, so typ and
       fast_cold never met 2.375 V, and the replica loop's stability rested
       on one filtered IREF step at 2.625 V read over 200 ns. Loop-gain runs
       at 24 cases found 22 to 26 dB, 21 to 29 MHz and 86 to 89 degrees of
       phase margin, so the loop is sound but was not shown.
     - low
     - Every op run takes the tail headroom at 2.375 V and at 2.625 V,
       whatever its own supply, and breaks the replica loop at the gate of
       XMRN2 to print its gain, unity-gain frequency and phase margin at
       both ends, held to 60 degrees. The IREF step is read over 1 us
       (13.2).
     - op bench, tail_margin and loop_phase_margin at both supply ends;
       stress bench, cml_bias_step
   * - R34
     - The fixture's photodiode has no junction, so with IREF absent under
       light the anode rises to 5.6 V and the sinks' drains follow, where a
       real photodiode clamps near VPD + 0.5 V.
     - low
     - The fixture's photodiode carries its junction diode (13.3).
     - stress bench with light, lv_stress and lv_stress_vddl
   * - R35
     - Most of the CI run's CPU time went to the 40 trim searches, and the
       low-gain searches add 20 more, so the 30-minute aim could not hold
       by shortening the eyes alone.
     - medium
     - The search's own statistics showed its steps crowded after the
       breakpoints of each edge. Its time step now follows the edges with
       a 5 ns limit, its clock crosses the bridge threshold at a vertex,
       and it stops 45 ns after TRIM_DONE. On eleven runs at typ and
       slow_hot in both modes the Newton iterations fell by 55 % and the
       search CPU from 659 to 298 s, with the same codes and the offsets
       within 0.005 code (design failures 9.17).
     - search_cpu_s and bench_cpu_s printed by the trim bench; wall and CPU
       time of the clean-clone run in the README
   * - R36
     - With the low-gain searches and eyes, the search transients and the
       eyes would cost about 317 CPU minutes, so a cut by half leaves 158
       before anything else runs.
     - medium
     - A budget of 180 CPU minutes, with the search transients and the eyes
       under 45 % of their cost, about 145 minutes. The searches now take
       45 % of their former CPU time (R35). The eyes need a cut of their
       own.
     - CPU time of the clean-clone run
   * - R37
     - The first offset_fused held only the code nearest the null at 27 C,
       while the controller's search fuses the farther neighbour in 12 % of
       cases with a 0.7-code comparator offset (16 % with the decision
       noise), which with sample 9's drift reaches 7.2 mV at -40 C against
       6.1 mV for the nearest code.
     - medium
     - Both codes on either side of the null are held at -40 C and 95 C,
       and the largest offset is judged. A null beyond the DAC's range
       holds the end code alone.
     - trim bench, offset_fused row; tests/test_trim.py
   * - R38
     - The first DAC-driver filter returned to VSS, and the plan moved it
       to VPD so that the on gates follow the inputs' own reference; the
       drivers draw about 3 uA during a search, which an 80 kOhm filter
       would drop by 0.2 V.
     - medium
     - The filter is 5 kOhm (15 mV at 3 uA). Returned to VPD it gave
       -24.1 dB of VPD ripple and -23.5 dB of ground ripple at slow_hot
       code 0 near 100 MHz, and returned to VSS -26.2 and -25.7 dB with the
       output nulled, so it returns to VSS, against the plan (design
       failures 9.14).
     - supply bench at four codes with ripple on VCC, VPD and VSS; trim
       rows; psr_vpd and psr_gnd at slow_hot codes 0 and 63 are on the
       pending list
   * - R39
     - A start chain cleared to zero reads a TRIM_START held high through
       a reset as an edge, so a search starts a few clocks after the
       release, and a tester that then sets GAIN and raises its own start
       reads a stale TRIM_DONE.
     - medium
     - The reset sets the chain to its high state and clears the pulse, so
       only a rising edge after the release starts a search.
     - logic bench, start_chain_failures with TRIM_START held high through
       a reset from every state of the chain and in the middle of a search;
       tests/cases/logic/start_chain_cleared.patch
   * - R40
     - Section 11's table asked for eight Nx=4 devices a side in the CML
       stage, which has four, and for mirrored followers, which with two
       devices a side leave each side's pair on one side of the axis, where
       a 1 K gradient moves the output by about 3 mV after trim. Once the
       CML stage is drawn, the replica loop's mirror gate is an inner net
       that no deck can break.
     - low
     - Four a side in ABBA BAAB and the followers in a cross-quad (11).
       The held-offset fix (R31) has since made the CML stage six and the
       followers four instances a side, so the drawn stage needs a six-a-side
       common-centroid row and the followers two cross-quads. The
       schematic breaks the loop with the zero-volt source VLOOP at the
       gate of XMRN2, and once the stage is drawn the loop-gain run takes
       that schematic and says so (13.2).
     - LVS of each block; op bench, loop_phase_margin
   * - R41
     - IREF held at 2 to 35 uA, or late at power-up, starves the CML
       loads, and the CML VCE reaches two cold Vbe, 1.69 V at slow_cold.
     - high
     - A pMOS diode sets the output common mode.
     - reference bench, vce_reference

2 Recorded runs
---------------

Each run below was made once with the command given, from the project root.
"Schematic" means every block as transistors with estimated wire loads.

2.1 Comparator trip point
   ``python3 tools/comparator_trip.py`` runs the comparator alone at typ
   over ten mismatch seeds, with SWAP low and then high (schematic). A single
   trip point has 3.0 mV sigma and reaches 5.0 mV, and the mean of the two
   SWAP states lies within 0.03 mV of zero on every seed, so the chopped
   search cancels the comparator's offset. Seeds 11 to 20
   (``--seeds 11 12 13 14 15 16 17 18 19 20``) give 1.98 mV sigma, and the
   twenty seeds together 2.6 mV.

2.2 Untrimmed offset
   ``signoff sim signoff/deserfront.toml trim --corner typ`` with the DAC
   at 0.625 uA a unit gave offsets before trim from -26.6 to +61.0 mV over
   the ten samples, 31 mV sigma (schematic). After the change to 1.25 uA a
   unit the trim bench reports the figures in the README.

2.3 Gain-pair pole and zero
   ``signoff sim signoff/deserfront.toml gain_pair_pz --corner typ`` and
   ``--corner slow_hot`` (schematic). The CB collector pole is at 6.30 GHz
   at typ and 4.79 GHz at slow_hot. The gain pair's response is 3 dB over
   its low-frequency gain at 10.9 and 6.6 GHz, with 3.4 and 4.0 dB of boost.

2.4 Trial step settling
   ``signoff sim signoff/deserfront.toml settling --corner typ`` and
   ``--corner slow_hot`` (schematic). After a 16-code step the output at the
   strobe, 15 ns later, differs from its value 65 ns later by 0.22 LSB at
   typ and 0.18 LSB at slow_hot.

2.5 Headroom at slow_hot
   ``signoff sim signoff/deserfront.toml op --corner slow_hot --at vdd=2.375``
   (schematic). With the supply at its own 2.375 V the photodiode anode sits
   at 0.93 V, the CB sink keeps 0.69 V across its drain and source above its
   0.2 V of degeneration, and the CB collector sits 43 mV above its base. The
   same run at slow_cold leaves 0.24 V on the CML tails, just under the
   0.25 V the plan gives them.

2.6 Input networks
   ``signoff sim signoff/deserfront.toml dummy_ac --corner typ``
   (schematic), with the photodiode's cathode on VCC. A ripple on VCC left
   the output differentially 23.9 dB under the ripple at 1 GHz and 8.4 dB
   under at 10 GHz. The supply bench took the deck's place when the cathode
   moved to a bias of its own (R17, R18), and the deck was removed.

2.7 Decision noise of the comparator
   ``signoff sim signoff/deserfront.toml comparator_noise --corner typ``,
   ``--corner slow_hot`` and ``--corner fast_cold`` (extracted core, the
   other blocks on their schematics). The run is .noise on the dark
   receiver with the latch in reset, integrated from 1 MHz to 20 GHz at the
   preamplifier output and divided by the preamplifier's gain from
   OUTP - OUTN. It gives 0.84, 0.83 and 0.92 mV rms at the receiver output
   (gains 12.0, 8.9 and 15.3). With the trim bench's 4.6, 4.2 and 4.9 mV a
   code this is 0.18, 0.20 and 0.19 code. This is an estimate from .noise,
   because the transient of the trim bench is noiseless. The controller's
   bench draws a seeded decision noise of 0.20 code rms, the worst of the
   three.

2.8 Long runs of identical bits
   ``signoff sim signoff/deserfront.toml long_run --corner typ`` (extracted
   core). From the 50 uA mean the photocurrent steps to 100 uA for 2000
   bits, then to zero for 2000 bits. Between 1 ns and 200 ns after each
   step the output moves by +5.2 mV during the ones and by -12.8 mV during
   the zeros, against a 155.8 mV swing, as the gain pair and CML devices
   heat and cool. The PRBS7 eye, with at most seven equal bits, cannot show
   this drift.

2.9 Larger degeneration of the CB sinks
   A working copy of the schematic, not kept, fed the CB sinks from a gate
   line of their own with 0.3 V and 0.4 V of rppd degeneration in place of
   0.2 V, and ran ``signoff sim signoff/deserfront.toml noise op --corner
   slow_hot``, ``noise --corner typ`` and ``op --corner typ --samples 10``
   (schematic with estimated wire loads). Input noise went from 1.637 to
   1.593 and 1.563 uA at typ, and from 1.648 to 1.611 and 1.588 uA at
   slow_hot. The sink's drain-source voltage at slow_hot and 2.625 V went
   from 0.90 to 0.80 and 0.70 V, and the untrimmed offset at typ from 31.0
   to 29.6 mV sigma over ten samples (0.4 V). A noise summary showed why
   the gain is small: the two CB loads give 34 % of the output noise and
   stay, and the sink's own share fell by only 14 %. The change needs a
   bias line and a pin of its own on the core and costs 0.2 V of headroom
   for 4.5 % of noise, so the sinks keep 0.2 V.

2.10 Trimmed residual before and after the half cell
   ``signoff sim signoff/deserfront.toml trim --corner C`` at the four
   corners, ten samples each, on commit 17e0ff5 before the half cell (core on
   its schematic with estimated wire loads), and the trim bench of the
   clean-clone sign-off run of commit 9613bff after it (extracted core).
   Each figure is the sample's offset_after_signed_mv over its fitted LSB,
   as residual_lsb now prints it, and positive where OUTP - OUTN is.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Search
        - Samples 1 to 10, code
        - Mean, code
      * - typ
        - before
        - -0.39 +0.63 +0.06 +0.51 -0.06 -0.39 +0.61 -0.12 -0.34 +0.01
        - +0.05
      * -
        - after
        - +0.27 +0.00 +0.24 -0.39 +0.71 +0.37 +0.15 -0.30 +0.12 -0.26
        - +0.09
      * - slow_hot
        - before
        - +0.42 +0.47 +0.18 +0.72 +0.68 +0.13 +0.23 +0.48 +0.48 +0.50
        - +0.43
      * -
        - after
        - +0.61 +0.19 -0.13 +0.44 -0.12 +0.14 +0.08 -0.17 +0.00 -0.10
        - +0.09
      * - slow_cold
        - before
        - -0.22 +0.70 -0.08 +0.04 +0.77 +0.34 +0.10 +0.35 +0.40 +0.49
        - +0.29
      * -
        - after
        - -0.26 +0.23 +0.31 +0.51 -0.24 +0.03 -0.48 -0.08 +0.31 -0.17
        - +0.01
      * - fast_cold
        - before
        - +0.30 +0.92 -0.10 +0.32 +0.22 +0.44 +0.32 +0.39 -0.06 +0.42
        - +0.32
      * -
        - after
        - -0.25 -0.38 -0.36 -0.32 -0.14 -0.43 +0.20 -0.47 +0.23 -0.27
        - -0.22

   Before, the residual leant positive (+0.27 code over the 40 samples,
   every slow_hot sample positive, +0.92 code at fast_cold sample 2). After,
   the mean is -0.01 code and the largest 0.71 code, within the 0.75 code
   that the search allows with a comparator offset. The samples' mismatch
   draws differ between the two sets, because the core's devices were split
   into separate instances for the layout.

2.11 Extracted wiring of the core
   ``signoff run signoff/tia_core.toml`` writes the extraction, and the
   wiring of each net is the sum of the extracted capacitances that touch
   it, to ground and to other nets.

   .. list-table::
      :header-rows: 1

      * - Net
        - Extracted, fF
        - Schematic estimate, fF
      * - CP
        - 7.88
        - 10
      * - CN
        - 8.70
        - 10
      * - IN
        - 9.67
        - 8
      * - EN
        - 10.74
        - 8
      * - GEP
        - 24.99
        - 6
      * - GEN
        - 24.78
        - 6

   CP and CN couple by 1.13 fF and come no closer than 0.675 um on Metal1.
   IN and EN exceed their estimate, because the metal of the Nx=2 emitters
   and the sink drains alone is about 5.7 fF of each. GEP and GEN carry the
   plates' own parasitics of CE and 8.1 fF of coupling between their buses,
   about 1.5 % of CE, which the RE || CE zero absorbs. The core is 72.3 by
   78.1 um (5645 um2).

2.12 Bandwidth at slow_hot
   With the core drawn, ``signoff sim signoff/deserfront.toml ac --corner
   slow_hot`` gave 8.16 GHz on the first extraction and 8.17 GHz once the
   CP and CN buses were moved apart. Working copies of the schematic, not
   kept, with 15 fF on each collector in place of 10 fF to stand in for the
   extraction, then tried the zeros, the CB load and the CB current (ac,
   noise and op benches at the four corners, through ``signoff sim``).
   From 7.60 GHz there, a gain-pair CE of 0.80 pF gave 8.03 GHz with
   0.99 dB of peaking, a CML CE of 1.95 pF 7.90 GHz with 0.56 dB, a CB load
   of 270 ohm 8.15 GHz at 63.3 dBohm, and a CB current of 1.8 mA with a
   CML CE of 1.95 pF 8.95 to 9.00 GHz at 0.96 dB of peaking, 62.6 dBohm,
   1.90 uA of input noise and 61.0 mW. Every variant past 9.0 GHz peaked
   1.02 to 1.42 dB. On the extracted core a CML CE of 1.95 pF gives 8.45 GHz
   with 0.79 dB of peaking at slow_cold, and 2.3 pF gives 8.66 GHz with
   1.16 dB. The design takes 1.95 pF. The 9 GHz variant is not taken,
   because it gives up 15 % of input noise, which sets the sensitivity, and
   1.5 dB of transimpedance for a stretch figure, so the stretch bandwidth
   stays missed. The crossed corners of section 2.16 later took the CML CE
   to 1.5 pF.

2.13 A new machine
   In a fresh clone, with HOME empty and no build folder, ``make sim``
   made build/venv from requirements.txt, built the core's GDS and ran the
   ac and eye benches at typ (5 min 36 s), and ``make pytest`` then passed
   50 tests. ``make test`` is what .ci/run calls after the same target.
   Again in a fresh clone of commit 5311259, with HOME empty, ``make sim``
   passed in 4 min 24 s.

2.14 Model against the transistors
   The model bench (``signoff sim signoff/deserfront.toml model --corner
   C``, extracted core) fits the model at each corner and runs its ac, its
   .noise and a 2^15-bit PRBS15 eye, with the transistors driven through
   the photodiode model and the model by the bare photocurrent of the same
   source. In the clean-clone .ci/run of commit 5311259 the model's
   bandwidth lies within 0.05 to 1.61 % of the transistors' (slow_hot the
   largest), the fitted Q is 0.75 to 0.78 and f0 7.53 to 12.60 GHz. The
   eye's Q factor is 21.9 to 25.9, set by the rms output noise from .noise
   (an estimate, 3.1 to 3.7 mV from 1 MHz to 50 GHz) rather than by the
   eye's own spread (under 1 mV). The model leaves out the thermal shelf (0.53 to 0.88 dB)
   and the transistors' DC swing at 100 uA, which lies 0.67 to 1.57 dB over
   the 1 MHz small-signal gain, both printed by the bench beside the
   model's figures. The same run's trim bench ran the search on each
   sample's model as well: 38 of the 40 samples end on the transistors'
   code and two one code away.

2.15 Comparator decision time
   The flow times the comparator's decision with 2 ns of input delay after
   the falling clock edge. The comparator unit bench
   (benches/blocks/comparator_func.sp, copies with the corner's model
   sections, schematic) decides in at most 0.55 ns at typ, 0.91 ns at
   slow_hot and 1.07 ns at slow_cold (1.08 V, -40 C), for inputs of 0.5 mV
   and more. Smaller inputs take longer, and the search then takes the
   decision that the latch holds at the sampling edge, as with any
   comparator near its threshold.

2.16 Crossed corners
   The locked corners move every device group together. The shortest
   bench of each block was run once, outside CI, at seven crossings that
   the specification's ranges allow, with the configuration
   benches/records/crossed_corners.toml (ac, noise and op through
   ``signoff sim``, extracted core) and copies of the trim DAC and
   comparator unit decks with the crossing's model sections (schematic).
   The crossings and the ac figures with the CML CE at 1.95 pF, as first
   run, are listed below.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - MOS, HBT, passives, temperature, VCC / VDDL
        - Zt, dBohm
        - Bandwidth, GHz
        - Peaking, dB
        - Noise, uA
      * - slow_cold_split
        - ss, wcs, wcs, -40 C, 2.625 / 1.08 V
        - 65.05
        - 10.77
        - 0.88
        - 1.62
      * - fast_hot_low
        - ff, bcs, bcs, 95 C, 2.375 / 1.08 V
        - 63.26
        - 10.72
        - 0.35
        - 1.76
      * - slow_hot_fast_rc
        - ss, wcs, bcs, 95 C, 2.375 / 1.08 V
        - 61.36
        - 8.54
        - 0.05
        - 1.74
      * - slow_cold_fast_rc
        - ss, wcs, bcs, -40 C, 2.375 / 1.08 V
        - 61.60
        - 10.73
        - 0.10
        - 1.64
      * - fast_cold_slow_rc
        - ff, bcs, wcs, -40 C, 2.625 / 1.32 V
        - 67.13
        - 13.69
        - 1.80
        - 1.66
      * - fast_hot_slow_rc
        - ff, bcs, wcs, 95 C, 2.625 / 1.32 V
        - 66.49
        - 10.70
        - 1.53
        - 1.84
      * - slow_mos_fast_hbt_hot
        - ss, bcs, bcs, 95 C, 2.625 / 1.32 V
        - 63.45
        - 10.86
        - 0.38
        - 1.76

   Every operating point converged, and the largest VCE at 2.625 V was
   1.41 V. At 2.375 V and slow_cold_fast_rc the lit-side CML device reaches
   1.495 V, because its tail keeps only 0.29 V and carries 5.2 mA instead
   of 6 mA; the vce_max row is judged at 2.625 V, where that crossing gives
   1.41 V, and the locked slow_cold at its own 2.375 V already gives
   1.46 V. The trim DAC stayed monotonic at every crossing (smallest step
   0.97 LSB) and the comparator made no wrong decision in 13 strobes at
   each, deciding within 0.96 ns, also with its inputs at the chain's own
   common mode.

   Peaking missed at the two crossings of fast HBTs with wcs passives
   (failures, section 1.11). Split runs at ff, bcs HBTs, -40 C and 2.625 V
   gave 1.17 dB with typ passives, 1.36 dB with wcs resistors alone, 1.58 dB
   with wcs MIM alone and 1.80 dB with both. A sweep of the CML RE and CE on
   a working copy (ac at the four locked corners and the three crossings
   that bound bandwidth and peaking) gave the following, with CE in pF.

   .. list-table::
      :header-rows: 1

      * - CML CE
        - slow_hot, GHz
        - slow_hot_fast_rc, GHz
        - fast_cold_slow_rc peaking, dB
        - fast_hot_slow_rc peaking, dB
      * - 1.95
        - 8.45
        - 8.54
        - 1.80
        - 1.53
      * - 1.6
        - 8.13
        - 8.17
        - 1.24
        - 1.16
      * - 1.5
        - 8.02
        - 8.06
        - 1.08
        - 1.06
      * - 1.4
        - 7.91
        - 7.94
        - 0.92
        - 0.96
      * - 1.2
        - 7.65
        - 7.69
        - 0.63
        - 0.78

   A shorter RE gained nothing over a smaller CE, and a longer one gained
   about 0.2 GHz at equal peaking for 0.3 to 0.8 dB of transimpedance. The
   design takes 1.5 pF. With it every crossing holds 61.36 dBohm or more,
   8.06 GHz or more, 1.08 dB of peaking or less and 1.75 uA of noise or
   less, and at slow_hot the eye is 154.2 mV and 0.954 UI and the noise
   1.665 uA.

2.17 Crossed corners with thick-oxide CML tails
   ``signoff sim benches/records/crossed_corners.toml ac --corner
   fast_cold_slow_rc`` and ``--corner fast_hot_slow_rc`` (extracted core)
   on commit bbaeaaf. The thick-oxide CML tails of R20 add about 0.6 pF
   per side, mostly gate-drain overlap, and peaking at these two crossings
   rose from 1.08 and 1.06 dB to 1.35 and 1.28 dB, under the 1.5 dB limit.
   A CE of 1.2 pF would take about 0.3 dB off at a cost of 0.34 GHz at
   slow_hot (schematic runs during the fix), and bandwidth at slow_hot is
   the tighter locked row, so CE stays at 1.5 pF.

2.18 Overload candidates
   ``python3 benches/records/overload_candidates.py`` on an ac run folder
   of commit 90b1501 at slow_hot (extracted core, the candidate's devices
   added to a copy of the deck with their mode bias from ideal sources),
   as the script's own lines give. The input divider (four Nx=4 a side,
   base 0.5 V under VBCB with GAIN high) gave 7.92 GHz and 0.60 dB with
   GAIN high and 7.88 GHz, 0.56 dB and 50.7 dBohm with GAIN low. A steered
   second pair of two Nx=1 a side with 355 ohm of degeneration, on the
   gain pair's loads, gave 6.43 GHz with GAIN high and 8.43 GHz, 51.3
   dBohm with GAIN low. One device a side gave 7.19 GHz, and two a side
   under a cascode 7.40 GHz, both under the 7.5 GHz that the high-gain
   mode must keep at slow_hot. The divider was chosen.

2.19 Low-gain offset spread and the DAC's reach
   DC points at codes 16, 32 and 48 in both modes on ten typ samples
   (schematic, a working command bench in the form of the trim bench's
   points). With the divider, and the DAC at the emitters with half of
   its reference units switched out by GAIN low, the offset at code 32
   with GAIN low spread from -44 to +120 mV (55 mV sigma) against -35 to
   +47 mV with GAIN high. A code moved the output 1.6 to 2.4 mV with GAIN
   low, a range of about +-60 mV, and half that with the DAC unchanged,
   so the doubled unit was not kept. With the DAC's
   buses on the divider bases through 150 ohm the spread was -76 to
   +125 mV (70 mV sigma, a different draw of the enlarged circuit) and a
   code 5.7 to 6.7 mV, a range of about +-190 mV, 2.7 sigma. A wider
   range with the same six bits would leave a residual of more than 6 mV,
   so the range and the 8 mV limit on the trimmed offset are balanced
   there; the spread itself comes from the divider's and CB pair's area
   draws, two and four instances a side.

