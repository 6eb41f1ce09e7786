.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry names the failure as it was seen, its cause and the fix. Figures
are from the schematic with estimated wire loads. Where an entry names a
bench or a run, the figure is that bench's at the corner given, through
``signoff sim``; the other figures come from working decks run while the
block was designed, which are not kept, and are not reproduced by any
committed bench.

1 Signal path
-------------

1.1 Bandwidth 6.3 GHz at typ with eight gain-pair instances a side
   The CB collector carried about 130 fF, most of it the input and Miller
   capacitance of eight Nx=1 gain-pair devices, so its pole sat at 3.7 GHz.
   Fix: four instances a side at 0.63 mA each, which brought the pole to
   6.3 GHz (gain_pair_pz run, typ).

1.2 Output polarity inverted
   The dark and 50 uA operating points showed OUTP falling with light. The
   follower on the lit side drove the OUTN collector of the CML pair. Fix:
   the CML collectors were exchanged, and light now raises OUTP.

1.3 Transimpedance spread of 4.3 dB over corners, slow_hot at 6.1 GHz
   With every load on rsil, the transimpedance followed rsil's 0.68 to 1.38
   spread. Fix: the gain-pair load moved to rppd while RE stays rsil, so the
   pair's gain falls where rsil rises. The transimpedance now spreads by
   0.5 dB, and the margin was spent on bandwidth by taking the CB load from
   400 to 300 ohm: slow_hot went from 6.1 to 8.1 GHz (ac bench).

1.4 CML tails in triode at typ
   The 200 um tail devices needed more than the 0.46 V left under the CML
   emitters, and the tail current fell to 4.9 mA. Fix: 400 um devices.

1.5 VCE of 1.46 V at slow_cold, 2.625 V and 100 uA
   The CML collectors sat 0.79 V under VCC. Fix: the common-mode resistor
   went from 37.5 to 45 ohm, and the largest VCE is 1.36 V (op bench).

1.6 IREF not connected to the reference diode
   The first bias netlist left the IREF pin apart from the diode, and VBN
   sat at 65 mV. Fix: the diode is on IREF, and VBN follows through an RC
   filter.

1.7 Supply ripple reached the output differentially
   A top-level wire load sat on the dummy-side emitter only, and the dummy
   resistor was 52 ohm against the photodiode's 50 ohm. A VCC ripple then
   gave a differential output 15.5 dB under the ripple at 1 GHz. Fix: equal
   wire loads on both emitters and a 50 ohm dummy resistor, which moved it
   to 23.9 dB under (dummy_ac run, typ, whole circuit).

1.8 Untrimmed offset of 31 mV sigma at the output
   The first trim run at typ gave an untrimmed sigma of 31 mV, about 20 uA at
   the input, against the plan's 9 uA. Operating points over six seeds with
   the mismatch of one device group at a time gave about 10 uA from the
   npn13G2 area draws (mostly the gain pair), 7 uA from the resistors and
   5 uA from the MOS, and the plan's figure assumed eight gain-pair
   instances and a 330 ohm load. At 1.25 uA a code the range of 39 uA was
   only two sigma. Fix: the DAC unit went to 1.25 uA (2.5 uA a code, range
   79 uA), which costs one LSB of 4 mV at the output against the 8 mV limit.

1.9 Larger zeros alone stop near 8.1 GHz at slow_hot
   With 15 fF on each collector to stand in for extraction, a CML CE of
   2.65 pF peaked 1.27 dB at slow_cold and fast_cold, and a gain-pair CE of
   0.94 pF peaked 1.41 dB at slow_hot, because the CML zero on rppd does
   not follow rsil and the gain-pair zero does. Above 10 GHz the slow_hot
   response falls at about 47 dB a decade whatever the collector load, so a
   lower load trades gain for bandwidth without moving those poles. Fix: the
   CML CE went from 1.6 to 1.95 pF only, which keeps peaking under 0.8 dB
   (section 2.12 of the design review).

1.10 A base network scaled for a 250 ohm load overstressed the sink
   Scaling the rsil of the CB base network with a 250 ohm collector load
   brought the collector-base voltage back to 0.05 V but raised the anode
   by 0.1 V, and put the thin-oxide sink drain at 1.22 V at fast_cold and
   2.625 V. The 250 ohm load was not adopted.

1.11 Peaking of 1.80 dB with fast HBTs and wcs passives
   The record run at crossed corners (design review, section 2.16) found
   1.80 dB of peaking with ff MOS, bcs HBTs and wcs resistors and MIM at
   -40 C and 2.625 V, and 1.53 dB at 95 C, against the limit of 1.5 dB. Both
   RE || CE zeros fall with wcs passives, while the poles that they cancel,
   the collector pole under fast HBTs and the photodiode's fixed pole, stay
   put. The locked corners never pair the two, so their worst was 0.79 dB.
   Fix: the CML CE went from 1.95 to 1.5 pF, which gives 1.08 and 1.06 dB
   there, at the cost of slow_hot going from 8.45 to 8.02 GHz.

2 Benches and measurements
--------------------------

2.1 Dark output read at the 50 uA point
   In the eye deck, op and a one-point dc sweep both took the PWL source's
   first value, 50 uA, rather than its dc value. Fix: the PWL starts dark for
   1 ns, and the dark output is read from the transient.

2.2 Noise spectrum short of 7 GHz
   40 points a decade from 1 MHz end at 6.68 GHz under 7 GHz. Fix: the sweep
   runs to 10 GHz and the integration stops at 7 GHz.

2.3 Eye sampled at the edge of a flat top
   The best-phase search took the first instant of the widest opening, so a
   clean eye was sampled 40 ps early. Fix: the middle of the plateau.

2.4 Trim operating points at the wrong codes
   One alterparam line with six parameters changed only the first, so the
   points at codes 16 and 48 were at codes 0 and 32. Fix: one alterparam a
   parameter.

2.5 Whole CI run of 34 minutes with the extracted core
   The first clean-clone run with the core drawn took 2034 s, over the
   30 minutes aimed at. The trim bench took 27 minutes of it, 278 to 421 s
   a sample with eight at once, while other runs shared the machine for
   part of the time. Its 20 ps step limit held the search in small steps
   between the edges. Fix: a 50 ps limit, which gave the same offsets and
   codes on two slow_hot samples in two thirds of the time.

3 Trim DAC
----------

3.1 Bogus first operating point with an ideal bias current
   An ideal 10 uA source into IBIAS let the first operating point converge
   with IBIAS at -6e16 V. Fix: the unit decks feed IBIAS from a pMOS mirror,
   as the bias block does.

3.2 DNL of -0.19 LSB
   The sinks sat at 0.30 V, in their knee, with 60 mV between cells. Fix: the
   cascode-gate resistor drop went to 0.51 V.

3.3 Output noise of 2.74 pA/sqrt(Hz)
   Noise on the cascode gates coupled through the sink drain capacitance.
   Fix: 1 pF on the cascode gate line, for 1.81 pA/sqrt(Hz).

3.4 Output capacitance of 36 fF
   Cascodes of 0.3 um a unit and a 2 um MSB switch. Fix: 0.15 um a unit,
   shared-drain fingers and a 1 um switch, for 23 fF.

3.5 No redraw of mismatch within one ngspice run
   mc_source, reset and setseed do not draw a new sample. Fix: one run a
   seed.

3.6 Half cell 2 to 3.5 % heavy as two units in series
   Two unit devices stacked gave 0.510 to 0.517 of a unit over the four
   corners, because the stacked pair does not act as one device of twice
   the length in the kit's model. Fix: one device of the unit's width at
   twice its length, 0.493 to 0.500 of a unit (trim_dac_dc unit deck).

3.7 Half-cell cascode with 97 mV across it
   A 0.3 by 0.5 um cascode at a quarter of the unit cascodes' current
   density left too little gate drive, so at slow_hot with the emitters at
   0.78 V it sat close to the edge of saturation. Fix: 0.3 by 1 um, the
   density of cell 0, for 141 mV.

4 Trim controller
-----------------

4.1 Unpacked array task ports in Icarus 13
   Not supported. Fix: the trial array is at module scope.

4.2 Part select in always_comb
   Icarus warned and did not support code_sum[6:1] there. Fix: a continuous
   assignment.

4.3 First strobe check at the wrong time
   The first trial, 32, repeats the reset code, so dac does not change. Fix:
   the testbench takes the start edge as that trial's time.

4.4 Unknown outputs counted modulo 2
   One-bit flags added and wrapped, so a synchronous-reset bug showed 0.
   Fix: the flags are cast to int.

4.5 Bridge thresholds with a band between them
   An adc_bridge with 0.3 and 0.9 V thresholds gives 0 to x to 1, which
   Icarus takes as two rising edges, and the search finished at 165 ns with
   wrong codes. Fix: both thresholds at half the supply.

4.6 A missing vvp hangs ngspice
   d_cosim opens sim_args from ngspice's working folder, and Icarus's error
   leaves ngspice waiting. Fix: the trim bench compiles the controller into
   its own run folder first and stops if that fails.

4.7 Unsigned result of $abs on an int in Icarus 13
   ``$abs(2 - 3)`` returned 4294967295, which raised 224 false failures of
   the distance to the ideal code. Fix: the difference is taken as a real
   before ``$abs``.

4.8 Half-cell output settled only at the first clock edge in d_cosim
   RST_N is low from time zero without a falling edge, so the registers take
   their reset values at the first clock edge and ``half`` rose at 5.15 ns.
   This happens only in simulation. Fix: the smoke deck measures the
   second-pass rise of ``half``.

4.9 Range-end bound of the centred search
   With a comparator offset one pass can stop at a range end while the
   other does not, so a null at 0.625 code with a comparator offset of
   +2 codes gives passes of 3 and 0 and a code of 2, neither the end code
   nor within 0.75 code. Fix: the testbench widens the bound by half the
   codes that the held pass could not reach, and prints the worst such case
   (1.375 code) on a line of its own.

5 Comparator
------------

5.1 Cross-switch pins in the wrong order
   Drain and gate of the switches were exchanged, which left the base node
   at 0.59 V. Fix: the kit's port order.

5.2 Bias mirror 40 % high
   Drain-voltage effects at 1 V spoiled the ratio. Fix: 0.2 V of rppd under
   every source.

5.3 Hysteresis at 0.5 mV
   The set-reset gates loaded the latch by state, so a 0.5 mV input was
   decided wrongly after an opposite decision. Fix: isolation inverters and
   a NOR set-reset latch.

5.4 Input capacitance of 29 fF
   2 um cross switches. Fix: 1 um switches, for 24.6 fF at typ.

5.5 Thin-oxide tail drain at 1.34 V
   At 2.625 V with the inputs far apart. Fix: 2.5 kohm in series.

5.6 Slow decision at slow_cold
   The latch input fell to 0.43 V and the decision took 2.3 ns. Fix: the
   follower sinks are mirrored from a current drawn from VCC through rppd,
   for 0.62 V and 1.07 ns.

5.7 MOS share of the comparator offset 0.70 mV
   Fix: larger latch devices and longer follower sinks, for 0.48 mV.

6 Layout
--------

6.1 pSD spacing in the gain row
   At a 6.8 um pitch the pSD rings of neighbouring npn13G2 cells were 0.1 um
   apart against the rule's 0.31 um. Fix: the cells abut at a 6.7 um pitch.

6.2 Minimum area of lone via pads
   Single 0.29 um pads on Metal2 to Metal4 were under 0.144 um2. Fix: pads
   under 0.15 um2 grow to 0.39 um.

6.3 Merged via cuts
   Two via stacks of one net 0.09 um apart fused into one oversized cut.
   Fix: the load tap between the gain devices and the outer CB devices moved
   to 22.5 um either side of the axis.

6.4 Metal1 spacing at the tail gate line and a resistor head
   The tail gate line at 0.4 um came within 0.13 um of the source and drain
   stripes, and an rppd head sat 0.17 um from the source bar. Fix: the gate
   line is drawn at the gate bar's 0.26 um, and the head hangs 0.35 um below
   the bar.

6.5 LVS shorts of VBN to VCC and of the tail nodes to GND
   The Metal2 sink gate line crossed the straps that tie the collector-load
   dummies to VCC, and a tap's via stack put its Metal3 pad on the TP line.
   Fix: the gate line moved to Metal3, and the tap moved.

6.6 LVS open on IN
   The IN bus lay below the end of the emitter strap. Fix: the IN and EN
   buses run between the CB row and the sink drain bar.

6.7 EXTB and Metal3 spacing
   The dummy's rsil blocking layer came within 0.31 um of the CB pSD, and a
   tap's via stack in the gain row fell between the GEP and GEN buses. Fix:
   the EN bus and that resistor's head moved down, and the tap moved above
   the buses.

6.8 IN and EN first extracted at 11.8 and 12.8 fF
   The emitter strap crossed the sink channel. Fix: the sink drains rise
   over a gate contacted at its side, IN and EN run on Metal5 2.6 to 4 um
   apart, and the sink gate line keeps away from EN, for 9.67 and 10.74 fF.
   That is still over the 8 fF kept in the plan, because the metal of the
   Nx=2 emitters and the sink drains alone is about 5.7 fF, and it stands
   on the pending list.

6.9 CP riser 0.55 um from a CN base stub
   Under the 0.6 um kept between the collector nodes. Fix: the riser moved
   0.5 um along its strip head, for 0.675 um.


7 Model, controller and tester
------------------------------

7.1 Model eye of five minutes a corner
   The 2^15-bit PRBS15 photocurrent as one PWL card took 5 min 35 s at
   typ, because ngspice searches a PWL card from its start at every time
   step. Fix: the model bench writes the current to a file, which an XSPICE
   file source reads through a unit transconductance, and the whole bench
   takes 47 s at typ. The eye's figures moved by under 1 %.

7.2 Model noise spectrum short of 50 GHz
   The first run stopped with the spectrum at 47.3 GHz, because a sweep of
   40 points a decade from 1 MHz has no point at 50 GHz. Fix: the model's
   .noise sweeps to 100 GHz and is integrated to 50 GHz.

7.3 No noise plot named noise1
   In a deck that runs operating points and ac before .noise, ngspice
   numbers its plots across the analyses, so ``setplot noise1`` found
   nothing. Fix: ``setplot previous`` right after the noise analysis.

7.4 Comparator of the model search rejected
   An adc_bridge on ``%vd(OUTP OUTN)`` stopped ngspice with "an array
   connection was expected". Fix: the bridge takes the pair in brackets.

7.5 A CML RE drawn long passed the fit
   A CML CE of four times its area, tried as the model fault, moved the
   bandwidth to 11.7 GHz at typ, but the two poles followed it within
   1.7 %, so bw_error_pct could not catch it. RE drawn ten times long puts
   the zero at 0.7 GHz under a shelf that two poles cannot follow (16 % at
   typ), which became the fault cml_re_long.

7.6 Final report of the flow stopped with STA-0562
   OpenROAD 26Q2 has no ``report_worst_slack -corner``, because corners are
   now scenes. Fix: flow/corner_slack.tcl reports each scene with
   ``report_checks -scenes``, and measure/flow.py takes the worst over both.

7.7 A d_cosim deck with too few inputs ran on
   ngspice only warns ("mismatched XSPICE/co-simulator input counts: 4/11")
   when a deck lists fewer inputs than the controller has, so a deck from
   before the fuse pins would have run with FUSE_SEL undriven. Fix: every
   deck lists all eleven inputs, with the fuse inputs grounded in the
   searches.

7.8 Test of an inverted eye
   The first test of q_factor asked for a negative Q from an inverted
   output, but the search over two UI of delay found a Q of 0.03 a UI late,
   where the PRBS correlates weakly with itself. Fix: the test holds an
   inverted eye under 0.5 against 10 for the upright one.


8 The macro in its surroundings
-------------------------------

8.1 VCC ripple at +20.4 dB with the cathode on a bias of its own
   With the photodiode's cathode on a quiet board bias and the dummy still
   returned to VCC, 1 V of ripple on VCC gave +20.4 dB of differential
   output at 10 GHz (supply bench, typ, extracted core, record
   supply_dummy_on_vcc). The ripple reached EN alone, through the dummy's
   150 fF. Fix: the dummy's top plate returns to the new pin VPD, which the
   board ties to the cathode.

8.2 VCC ripple still at -10 dB with the dummy on VPD
   The CB base capacitor ran from VBCB to VCC, so above 36 MHz both CB bases
   followed the ripple and drove the two input networks, which differ by
   the MIM's bottom-plate capacitance, unequally (supply bench, typ,
   schematic). Fix: the capacitor returns to GND, for -28.1 dB on the
   schematic and -21.3 to -24.6 dB over the corners with the extracted core.

8.3 Wiring on IN and EN over 8 fF, three attempts
   The redraw with VPD started at 9.53 fF on IN and 10.58 fF on EN. Each
   attempt was extracted with ``signoff extract signoff/tia_core.toml
   tia_core`` and measured with measure/wiring.py.

   1. Input buses at the Metal5 minimum width of 0.2 um instead of 0.3 um:
      9.44 and 10.49 fF. Kept.
   2. The EN pin moved 8 um in from the right edge, which leaves that part
      of its lead to the top level, and a dead-end stub on IN out to the
      last N emitter, so that both buses span the same length: 9.86 and
      9.97 fF. Kept, because equal wiring matters more to the ripple rows
      than 0.4 fF.
   3. Both buses moved so that each crosses only the other side's Metal2
      straps, not the emitters and sink drains: 9.79 and 10.26 fF, with the
      IN to EN coupling up from 0.76 to 1.21 fF. Reverted.

   In the extraction before the attempts, IN coupled 2.1 fF to the sink
   sources, 1.2 fF to the sink gate line, 0.8 fF to VBCB and 0.7 fF to the
   collector, inside the devices' own metal, and 3.4 fF to ground. About
   5.7 fF of each net is the metal of the Nx=2 emitters and the sink drains
   (6.8), and the ABBA row needs a bus of at least 45 um on EN, so 8 fF is
   out of reach without a smaller sink, which costs noise, or a new
   floorplan of the CB row, which moves the collector loads that set CP and
   CN. The thick-oxide sinks of 8.10 then took IN and EN to 11.76 and
   11.81 fF, equal within 0.05 fF. The row stays unmet on the pending list.

8.4 Search started with the half cell on its final side
   The raw TRIM_START drove the start edge and seven registers of the
   search. In the testbench with seeded input phases and a random capture
   of any register whose data moves within 0.5 ns of its edge, 20 of 200
   phase cases failed (record logic_phases_before_synchronisers): strobes
   with the half cell on its final side, strobes with TRIM_DONE high and
   searches not done within 30 clocks. Fix: TRIM_START passes a two-flop
   synchroniser and a registered edge detector, and RST_N is released
   through a two-flop synchroniser. The search now ends on the 28th clock.

8.5 Flow input delays unlike the tester's
   The constraints gave RST_N and TRIM_START 2 ns after the clock edge,
   while the trim bench and the tester script present them 7 and 6 ns after
   it. Fix: the constraints use 7 and 6 ns, and the flow writes the whole
   paths from both pins, from which the datasheet's setup and hold come.

8.6 Tester failed a good part in a folder with capitals
   ngspice lower-cases a .model line, so vvp could not open the absolute
   path given to d_cosim, every output stayed at 0, and ngspice sat idle
   for about ten minutes. Fix: every path in the tester's decks is relative
   to its run folder, and a vvp or d_cosim load message is a tester error,
   not a part failure.

8.7 Unknown outputs in the tester's fused run
   RST_N was low from time zero, so with the clock stopped it never had a
   falling edge and no register was reset. Fix: RST_N starts high and falls
   at 5 ns, and the run checks every output for a logic level.

8.8 Tester supplies fixed at typ
   The script applied 2.5 and 1.2 V at every corner. Fix: it reads the
   corner's supplies from the locked limits.

8.9 Held offset over 8 mV at fast_cold and slow_cold
   With the code found at -40 C held at 95 C, sample 1 ends at 9.03 mV at
   fast_cold and 8.12 mV at slow_cold (trim bench, clean-clone sign-off run
   of commit 16a08e2). Its untrimmed offset is only 7.0 to 8.3 mV and its
   code 33, so the DAC corrects almost nothing there, and the 5.5 to 6.0 mV
   move is the offset's own drift. A working deck, not kept, ran operating
   points of the ten typ samples at codes 16, 32 and 48 at -40, 27 and
   95 C. From -40 to 95 C the offset at code 32 fell 11.7 % on average
   (a fit of its change against its value), while the DAC's LSB fell 10 %
   (4.80 to 4.33 mV on average), so the DAC already follows the mean temperature
   coefficient of the offset that it corrects within 2 %. What remains is a
   drift of about 3.3 mV rms over that span that does not follow the offset
   at all, from sources whose temperature coefficients differ from sample
   to sample, and no coefficient of the DAC unit reaches it. The row stays
   unmet on the pending list.

8.10 Thin oxide over 1.32 V with IREF present
   The anode sits at 1.37 to 1.41 V at fast_cold and 2.625 V, so the
   thin-oxide CB sinks saw that from drain to bulk even in normal operation,
   and with IREF at zero or 10 uA every sink and tail on VBN turned off and
   let its drain follow the signal path up to VCC less a Vbe (1.8 to 2.2 V,
   and 5.6 V at the anode under light). Fix: every device on the VBN line,
   the CML tails and the comparator tail are thick oxide, for 1.20 to
   1.32 V over the corners (stress bench, schematic and extracted core
   alike), where 1.32 V is VDDL itself on
   the logic devices of the DAC and the latch.

8.11 Thick-oxide sinks 8 % under their ratio
   The heads of the short degeneration strips and drains 0.2 V under the
   reference's took 8 % off every sink (schematic). Fix: the reference and pMOS-line
   strips went from 7.6 to 8.7 um, and the pMOS-line copy lost its drain
   resistor, which had put it in triode at the thick-oxide gate voltage.

8.12 CB collector-base voltage up to 0.12 V
   The new bias currents moved the base line, taking 40 mV of anode
   headroom (schematic). Fix: XRX from 141 to 134 um.

8.13 CML tails 14 % low at 2.375 V
   Thick-oxide tails on a plain diode-fed mirror lost 14 % of their current
   at the low supply (schematic), and a resistor-shifted replica fixed the low end but
   gave 7.2 mA at 2.625 V. Fix: a replica tail, one finger of a tail's 144,
   runs under a replica CML device at the tails' own drain voltage, and a
   loop of two mirrors sets VBT where the replica carries 42 uA. The first loop failed
   its operating point at typ, because VBT was a high-impedance node (fix:
   a small diode on VBT); its replica npn saturated under a narrow pMOS
   mirror (fix: 20/1 um mirror); and its drain sat 60 to 100 mV above the
   tails' (fix: 1.4 kohm of emitter resistance and a one-finger replica).

8.14 Wider DAC switches cost psr_vcc
   Widening the DAC's switches to give its cascodes more headroom took
   psr_vcc at fast_cold to -20.08 dB (schematic), because their gates are driven from
   VCC. Reverted; the cascodes of cells 3 to 5 stay up to 0.11 V under
   their saturation voltage at slow_hot and 2.375 V, as before, and the
   units stay in saturation.

8.15 False failures from the first capture model
   The first random capture in the controller's testbench also randomised
   the search registers when TRIM_START fell, which the synchronised design
   never needs, and reported failures that no hardware would show. Fix: the
   capture applies only to registers that sample a raw pin, and the
   before-fix record was taken after the change.

8.16 Thick-oxide regions of the tails too close
   Redrawn with thick-oxide tails of eight fingers at the old 8 um pitch,
   the core failed DRC rule TGO.e, 0.86 um between ThickGateOx regions, at
   the middle of each side's pair. Fix: one ThickGateOx region spans both
   tails of a side.

8.17 Supply bench lost its first figure
   The VCC and VPD ripple runs are two ac analyses in one deck, and a
   measure of the first is gone once the second runs, so psr_vcc_db was
   not printed. Fix: each analysis prints its own figures at once.

8.18 Results tests missing from a clean clone
   .gitignore left out every spec/ folder, so the table inputs of the
   results tests under tests/cases/results were never committed and the
   first clean-clone run failed eight tests. Fix: only the spec/ folder at
   the project root, which signoff writes, is ignored.

8.19 Records tool rejected a figure printed once a trial
   The comparator's unit deck prints its measures once a trial, which
   signoff gives as a range, and tools/records.py read only single numbers.
   Fix: a range is kept as its least and greatest value, with tests.

8.20 Searches after a reset that no TRIM_START asked for
   The four flops of the start chain (start_meta, start_sync, start_last
   and start_pulse) had no reset, so with RST_N released while CLK was
   stopped they kept their power-up state. Icarus starts every flop at x,
   which hid this until the logic bench deposited each of the 16 states
   before RST_N fell. ``signoff sim signoff/deserfront.toml logic`` on
   commit 1e09be0, the new bench with the old controller, gave
   start_chain_failures = 16 and failures = 16. With CLK stopped through
   the reset, 4 of the 16 states started a whole search with TRIM_START
   low, and 12 with TRIM_START held high, while with CLK running no state
   failed. Fix: RST_N sets start_meta, start_sync and start_last and
   clears start_pulse, as if TRIM_START had long been high, and the same
   command on commit c9f4179 gives 0 and 0. The same command on working
   copies of c9f4179 tried two other resets. Cleared to zero, the chain
   read a TRIM_START held high through a reset as an edge, and 34 of the
   66 start chain cases failed. Released by the synchronised reset_n, it
   missed a TRIM_START that rose before its first edge out of reset, and
   399 of 400 phase cases failed, so the chain is released by RST_N
   itself. tests/cases/logic keeps the unreset and the cleared chain as
   patches.

9 Overload mode
---------------

9.1 Steered pair at 6.47 GHz
   A second, degenerated gain pair on the collector nodes, off with GAIN
   high, took the high-gain bandwidth at slow_hot from 8.08 to 6.43 GHz,
   because its off devices' collector junctions load CP and CN through the
   gain pair's Miller gain. One device a side gave 7.19 GHz and a cascode
   7.40 GHz (design review 2.18). Fix: the input divider, whose off devices
   sit on the low-impedance inputs, at 7.92 GHz.

9.2 Low-gain offset beyond the DAC's reach
   With the divider on, each input's current splits by the area draws of
   the CB and divider devices, and the low-gain offset at code 32 spread
   55 to 70 mV sigma over ten typ samples, against a range of about
   +-30 mV for the DAC at the emitters, of whose current only a fifth
   reaches the CB collector (design review 2.19). Doubling the DAC's unit
   with GAIN low reached +-60 mV. Fix: with GAIN low the DAC's buses feed
   the divider bases through 150 ohm, for 4.6 to 7.5 mV a code over the
   corners.

9.3 Low-gain operating point lost at 0.75 mA
   The op bench took each photocurrent's operating point afresh, and at
   slow_hot the one at 0.75 mA with GAIN low failed to converge. Fix: a DC
   sweep from dark to 1 mA, which starts each point from the last.

9.4 Gain step of 11.5 dB
   With the DAC's mean current of 40 uA a side on the 150 ohm base
   resistors the divider bases sat about 8 mV under VBCB, and the divider
   took less than its share: 11.5 to 11.9 dB instead of 13 to 14 dB (ac
   bench, schematic of the divider). Fix: the fixed sink of the VBD line
   carries 0.41 mA, so that with the DAC's current the bases sit at VBCB,
   for 13.0 to 13.8 dB.

9.5 Model eye stopped with timestep too small
   With w0 chosen by GAIN through an analog conditional, OpenVAF turned
   ddt(V(response))/w0 into an implicit equation, and the model's eye
   stopped at 1.85 ns. Fix: ddt(V(response)/w0), exact while w0 is fixed
   during a run, with a test that runs the model's eye source.

9.6 Tester fused run with GAIN undriven, then driven twice
   With GAIN on the model's pins the tester's fused run left it at 0 V, so
   the model ran in its low-gain mode and the fused offset read +29.4 mV.
   The fix was made twice, once with the field sources and once with the
   fuse pins, and the merged deck had two sources on GAIN and stopped on a
   singular matrix. Fix: the fuse pins strap GAIN once.

9.7 Noise sweep short of 50 GHz
   .noise from 1 MHz at 40 points a decade asked to stop at 50 GHz ends at
   47.3 GHz, where .ac ends at 50 GHz. Fix: the model bench's noise runs
   sweep to 100 GHz and integrate to 50 GHz.

9.8 Testbench stopped by its watchdog
   With every search case run in both modes the controller's testbench
   needed more than its 400,000-clock watchdog. Fix: 800,000 clocks, a
   bound on a hung run and not a design limit.

9.9 Search transient and eyes slower for a larger step
   With no step limit ngspice takes the print step as the limit and the
   search doubled its iterations; .option trtol=7 did nothing, because
   ngspice lowers trtol to 1 whenever XSPICE devices are present; a 10 ps
   eye step widened the crossing spread by 0.02 UI. Fix: a 1 ns limit with
   xtrtol=7 for the search, and 5 ps for the eyes.

9.10 Recorded testbench patch no longer applies
   The patch that keeps the testbench of the record
   logic_phases_before_synchronisers applies to the testbench before the
   controller took FUSE_CODE_LOW and GAIN, not to the present one. Fix:
   the record names that testbench's commit, 90b1501.

9.11 Thermal shelf, attempts 2 and 3
   ``signoff sim signoff/deserfront.toml ac --schematic`` at fast_cold and
   slow_hot on copies of the cells of commit fb294d1. With self-heating
   switched off (selft=0) in one stage at a time, the shelf at fast_cold
   went from -0.90 dB to -0.48 dB without the gain pair's and to -0.37 dB
   without the CML stage's, while the followers' heating moves it the
   other way by 0.05 dB and the CB stage's not at all. Attempt 2, eight
   gain-pair instances a side instead of four, gave -0.73 dB at fast_cold
   and took slow_hot from 8.72 to 5.85 GHz. Attempt 3, eight gain-pair
   and six CML instances a side, gave -0.59 dB and 5.65 GHz. With attempt
   1 (six CML instances, 0.56 dB and 0.6 GHz less at slow_hot, the figure
   that the pending list has carried since it was run, whose deck was not
   kept) no split of the hot devices that keeps the bandwidth
   reaches 0.5 dB, because halving each stage's share doubles the
   capacitance on the node that sets its pole. Not fixed; the row carries
   the three attempts as out_of_reach records (doc/attempts) and stays on
   the pending list, printed as unmet.

9.12 Operating points lost at slow_hot with the divider
   With the divider in place, single operating points and transients at
   slow_hot and typ stopped now and then with timestep too small on an
   npn13G2 of the core, each time in another run: the model bench's first
   operating point and the stress bench's transient after IREF returned
   with the DAC's emitter selectors at 2 um, then, with rshunt=1e12 added,
   the power bench's low-gain operating point and one trim search, and,
   with 1.2 um selectors, the op bench's point at 200 uA. Each failing run
   had ended in ngspice's transient operating point, whose nodes with no
   capacitance of their own stop its steps, and cshunt=1e-17 in the
   options moved the failure to a trim search at typ. Fix: the options
   keep cshunt=1e-17, 0.01 fF from every node to ground, and ngspice's
   last resort, the transient operating point, takes 10 ns steps for 30 us
   with the supplies ramped over 2 us (optran 1 1 1 10n 30u 2u in the
   sign-off's spice init) instead of 100 ns steps at full supply for
   10 us. Newton, gmin and source stepping still run first. With a ramp of
   1 us over 10 us the trim search of typ sample 7 settled in a state with
   no output offset at all, which the trim bench's check against its own
   operating point caught (0.00 against 23.16 mV); with 2 us over 30 us it
   reads 23.78 mV, and the ten typ samples pass. The emitter-side selectors are 1.2 um, for
   0.067 V of headroom on the cell 5 units at slow_hot (1 um left 0.047 V).

   Not yet fixed in full: in the clean-clone run of b5c19c2 every row's
   runs converged, but under the planted fault cml_re_long the model
   bench's first operating point at slow_hot stopped again, so the fault's
   row gave no value and the faults check failed. A defined standby
   current in the near-off divider is the next attempt (9.13).

9.13 Operating points lost on singular inner nodes
   The model bench's deck of the failed fault run (cml_re_long, slow_hot)
   was rerun on its own, with the extracted core as that run had it, and
   with one change at a time. Its
   operating point at code 48 failed in every run on ngspice's default
   sparse solver and options: the first Newton solve reported a singular
   matrix at a middle node of the extracted core's split loads, gmin and
   source stepping took about 4 min and failed, and the transient
   operating point stopped on a gain pair HBT. Raising XMDH so that the
   divider is off let that point converge, but the unfaulted circuit at
   code 32 then failed in its place. KLU converged all 18 points tried and
   joined the options, but the clean-clone run of 25be3d6 lost three more
   on it at slow_hot (the fault's code 48, a DC point of trim sample 8 and
   the start of a low-gain search), and with gmin=1e-9 the op bench's
   points at typ fell to the transient operating point. A transient
   operating point alone, with supply ramps of 2 us to 50 us and steps of
   0.1 ns to 10 ns, failed on the trim sample's deck at its first step:
   the matrix went singular at the inner noise node (NOI) of a PSP device
   and at r3_cmc inner nodes, and ngspice reported that the HBTs'
   temperature limiter received NaN, which is why every failure named a
   gain pair HBT, the first npn13G2 in the netlist. Fix: rshunt=1e9 puts
   1 Gohm from every node, inner ones included, to ground. With it (and
   KLU and gmin=1e-9) every one of the seven failing decks converged
   without gmin stepping, the noise deck on the sparse solver too, in 4 s
   to 50 s; it moves the offsets by about 1% (typ, code 32: -3.454 mV
   against -3.508 mV). ngspice runs .noise on the sparse solver only, so
   the noise bench became a command whose decks select it, and every
   command bench tries a failed deck again on the other solver or with
   other pivot limits, keeping each failed attempt's log. VBD is held well
   under VBCB with GAIN high (XMDH 150 um, XMDS 120 um), so the divider is
   off, under 1 nA a device, rather than carrying a few uA that moved with
   every corner and code.

9.14 Ripple at the DAC's range ends
   With the ground port renamed VSS (R29) and the supply bench run at
   codes 0, 31, 32 and 63, the CB and divider base capacitors still on
   VSS and the DAC drivers on VCC, ground ripple reached the output at
   -18.2 dB (fast_cold, code 63) and -15.8 dB (slow_hot, code 0), and VCC
   ripple at -12.3 dB (slow_hot, code 0); codes 31 and 32 held -34.8 dB
   or better (records supply_ground_before_base_cap and, with the base
   capacitors on VPD, supply_codes_before_driver_filter). Those records
   and the runs below are the supply bench (``signoff sim
   signoff/deserfront.toml supply``) with the core extracted and the other
   blocks on their schematics, on working copies between 25be3d6 and
   ae48cc9; the slow_hot code 0 figures of each variant came from that
   bench's deck with code 0 alone. Three causes were found. First, a nominal part at code 0 sits 0.14 V off at the
   output, and its CML stage turns its own common-mode ripple into a
   differential one; a trimmed part reaches code 0 only to cancel an
   offset of its own, so the bench now nulls the output at each code with
   a DC current at IN (80 uA at code 0) before the ripple runs. Second, at
   slow_hot the 1.2 um emitter selector dropped 0.35 V at code 0's full
   current, which pushed cell 5's cascode into triode, so the DAC current
   followed VCC and VSS below 10 MHz (-28.7 dB at 1 MHz); the selectors
   are now 6 um (70 mV). Third, the drivers' supply filter returned to VPD
   as planned let VPD and ground ripple reach the on gates above its
   corner, -24.1 and -23.5 dB at slow_hot code 0 near 100 MHz; returned
   to VSS it gave -26.2 and -25.7 dB, so it returns to VSS. With these,
   psr_vcc holds -20.2 dB or better at every corner and code, but at
   slow_hot codes 0 and 63 VPD and ground ripple still reach about -27
   dB near 100 MHz (12 um selectors gave -27.4 and -26.8 dB), rising
   20 dB a decade, where codes 31 and 32 give -41 dB. Both rows are on
   the pending list with these attempts.

9.15 DC points lost or off at slow_hot
   Once the trim bench compared the held DC point of the found code at the
   corner's own temperature with the end of the search, slow_hot sample 2
   failed: code 31 read 1.2228 mV at 95 C in the DC point and 1.4935 mV at
   the end of the search (the bench of commit 29ab3e1, ``signoff sim
   signoff/deserfront.toml trim --corner slow_hot --samples 3``). That
   point, taken afresh after the code was set, missed dynamic gmin, true
   gmin and source stepping and ended in the transient operating point,
   which left it short. The old bench printed it as offset_held_own_mv and
   judged offset_held on it. The points deck's operating points at codes
   16, 32 and 48 were lost the same way, with no value at all, at slow_hot
   sample 8 with GAIN high and sample 10 with GAIN low (``signoff sim
   signoff/deserfront.toml trim --corner typ,slow_hot`` and ``trim_low
   --corner slow_hot`` on commit 2897fa0, and the same samples in the CI
   run of 25be3d6). Fix: every DC point of the bench is swept in
   temperature from 27 C in 16 steps, each point starting from the last.
   Code 31 of slow_hot sample 2 then reads 1.4933 mV at 95 C, and sample
   10's points converge (a copy of its points deck with the sweeps, at
   offsets within 0.5 uV of the two points that had converged). A point
   at -40 C taken afresh and the same point reached by the sweep differ by
   up to 40 uV, which is the spread of the DC points under reltol=1e-4.
   The bench fails when the two readings of the found code differ by more
   than 0.1 mV.

9.16 Search without an operating point at slow_hot
   ``signoff sim signoff/deserfront.toml trim_low --corner slow_hot
   --samples 3`` on commit 7afd58a stopped at sample 3 with "Transient op
   failed, timestep too small" on an npn13G2 of the core, after dynamic
   gmin and source stepping, while the points deck of the same sample had
   converged at code 32. Started from the points deck's operating point at
   code 32 through .nodeset on every circuit node, the sample converged
   and ended at code 39 with -1.01 mV (commit 2897fa0), but with that
   start the high-gain search of slow_hot sample 5 lost its operating
   point in the same way. Fix: the search starts as before, and runs
   again from the operating point at code 32 only when its own first
   operating point is lost.

9.17 Search transient of 50 to 70 CPU s
   ngspice's statistics of the search (``rusage all``, added in commit
   7afd58a) gave about 13,500 Newton iterations over 3,100 accepted and
   750 rejected time points at typ and slow_hot, and matrix loading took
   80 % of the time, so the cost follows the iterations. The time points
   gathered after breakpoints: about 30 in each idle clock period, where
   a 1 ns limit needs 10, and 40 to 55 after each trial code and each
   strobe edge. ngspice cuts the step after every breakpoint, and each
   100 ps edge of the clock, the DAC bits and the strobe is two of them.
   Between edges the truncation error at xtrtol=7 kept the steps short.
   Fix, in three steps:

   * xtrtol=100 with a 5 ns limit lets the edges set the steps. Working
     decks on typ sample 1, with the 5 ns limit and the shorter run and
     not kept, cut the iterations by 36 % at xtrtol=30 and by 52 % at
     xtrtol=100, and the output at the falling clock edges, where the
     strobes rise, moved by at most 32 uV (0.007 code).
   * The clock that feeds the controller's input bridge crosses the
     threshold at a vertex, so each edge is one breakpoint with 2.5 ns on
     either side (11 % fewer iterations on slow_hot sample 1).
   * The run stops 45 ns after TRIM_DONE instead of 115 ns, and the
     trimmed offset is read from 335 to 355 ns instead of 400 to 425 ns,
     where it has settled to within 20 uV at slow_hot and 5 uV at typ.

   The table below gives each figure as before / after on the same
   samples. Before is the search deck of commits 7afd58a to 29ab3e1, that of
   25be3d6 with the statistics added, run by ``signoff sim
   signoff/deserfront.toml trim trim_low --corner typ,slow_hot --samples 3
   -j 2``. After is commit 2897fa0, run by the same command one corner at a
   time. CPU is the user and system time of the search's ngspice process,
   with other runs sharing the machine, so the iterations are the steadier
   measure.

   ======== ========== ========= ================= ============== =================
   Bench    Sample     Code      Offset (mV)       Search CPU (s) Newton iterations
   ======== ========== ========= ================= ============== =================
   trim     slow_hot 1 26 / 26   -1.0853 / -1.0651 65.1 / 26.9    13817 / 6281
   trim     slow_hot 2 31 / 31   1.4935 / 1.4972   48.7 / 26.3    13521 / 6238
   trim     slow_hot 3 31 / 31   -0.9268 / -0.9230 49.3 / 32.1    13372 / 6010
   trim     typ 1      27 / 27   -1.3197 / -1.3166 71.3 / 23.3    13811 / 5602
   trim     typ 2      31 / 31   0.5056 / 0.5101   69.7 / 23.3    13525 / 5487
   trim     typ 3      31 / 31   -2.0886 / -2.0841 59.0 / 20.7    13291 / 5475
   trim_low slow_hot 1 38 / 38   1.7827 / 1.7791   60.3 / 31.0    13228 / 6055
   trim_low slow_hot 2 26 / 26   -0.3271 / -0.3138 63.9 / 34.0    13312 / 6591
   trim_low slow_hot 3 none / 39 none / -1.0143    none / 32.3    (9.16) / 5795
   trim_low typ 1      39 / 39   -0.1682 / -0.1662 58.7 / 24.1    13390 / 6178
   trim_low typ 2      25 / 25   2.7291 / 2.7283   56.8 / 28.4    13549 / 6158
   trim_low typ 3      39 / 39   -0.7025 / -0.7019 56.0 / 27.8    12908 / 5726
   ======== ========== ========= ================= ============== =================

   Every code is the same, and the offsets differ by at most 0.005 code
   (20 uV at slow_hot sample 1). Over the eleven runs that both made, the
   searches took 659 CPU s before and 298 CPU s after (-55 %), and 147,724
   and 65,801 iterations (-55 %).

   On the final bench (commit f6d9dee, ``signoff sim
   signoff/deserfront.toml trim --corner typ,slow_hot`` and ``trim_low
   --corner slow_hot``, ten samples each) a search took 23 to 34 CPU s at
   typ, 24 to 31 CPU s at slow_hot and 25 to 37 CPU s with GAIN low at
   slow_hot, where sample 3 needed its second start (9.16). The
   whole bench took 44 to 75 CPU s a sample with GAIN high, with its DC
   points and the model's search, and 40 to 60 CPU s with GAIN low.

9.18 Held offset, attempts 1 to 3
   At commit 76e1d9e the held offset misses only on sample 4, by 9.37 mV
   at slow_hot and 8.23 mV at slow_cold (the same part, trimmed at either
   end), with an untrimmed offset of -4.07 mV and code 31, so the miss is
   the offset's own drift. benches/records/held_drift.py (commit 65b8bde)
   ran the sample's DC points with one device group's mismatch at a time,
   on copies of the kit's mismatch libraries that take every draw and
   scale it by a switch, because a device with mm_ok=0 takes no draw and
   moves every later device's. Of the 9.33 mV that a code found at 95 C
   leaves at -40 C, the gain pair holds 5.53 mV, the CML stage 1.95 mV,
   the followers 1.10 mV and the CB pair 0.73 mV. The gain pair's area
   draw moves Vbe by (VT + Ic re) times the draw, and the ohmic part does
   not grow with temperature as the DAC's code step does. Followers four
   a side gave 8.74 and 9.05 mV (7.80 to 8.14 GHz at slow_hot), CML six
   a side 10.69 and 9.14 mV (7.39 GHz), because the added devices' new
   draws move the sample as much as the averaging helps. Both together
   gave 6.62 and 6.59 mV and at most 3.80 mV on samples 1 to 3, at
   7.84 GHz, on four samples a corner only. Eight gain-pair
   devices at Nx=2, on the extracted netlist with the same draws, took the
   gain pair's part to 2.23 mV and the whole to 6.96 mV, but the schematic
   then fell to 5.79 GHz at slow_hot, and the core is drawn. The three
   attempts are recorded in doc/attempts/offset_held_1.rst to _3.rst. Fix:
   attempt 3 went into the followers and the CML stage, with the added
   instances last. On every sample of the four corners it holds offset_held
   and offset_fused to 7.75 mV (slow_hot sample 7), trimmed offsets to
   2.76 mV and the search within one code of the model (``signoff sim
   signoff/deserfront.toml trim --corner typ,slow_hot,slow_cold,fast_cold``
   on commit a556c4e), a narrow margin, because the new draws moved the
   other samples too.

9.19 VCC ripple at 9.9 GHz after the held-offset fix
   The clean-clone sign-off run of 4d9c985, with the followers at four and
   the CML stage at six instances a side (9.18), gave -19.2 dB of VCC
   ripple at the output at 9.9 GHz at slow_cold, at all four codes alike,
   against -20 dB; the run of ae48cc9 before that change gave -20.2 dB.
   The other corners hold -20.6 dB (fast_cold) or better. The transfer
   does not depend on the code, so the DAC is not its path; the larger
   follower and CML arrays move the output network's high-frequency
   balance. Not fixed: the change holds offset_held and offset_fused to
   7.75 mV on every sample, which a design review weighs above a 0.8 dB
   miss at the band's edge at one corner, and psr_vcc is on the pending
   list with no attempt of its own yet.

10 Supply ends and the reference
--------------------------------

10.1 Latch tail above VDDL with IREF absent
   With the logic devices held to their own supply, the stress bench found
   the comparator latch's tail node (the drain of XMLT) at 1.281 V against
   1.2 V of VDDL at typ, and 119.7 mV above VDDL at slow_cold, in the lit
   run with GAIN low shortly after IREF falls to zero. The latch inputs
   themselves reach 16.4 mV above VDDL at typ when IREF returns at 10 uA.
   The inputs are driven by the comparator's followers (XMFP, XMFN) from
   the VCC side, which rise when the reference's sinks turn off, and the
   idle latch's tail follows them less a threshold. No thin-oxide device
   exceeds 1.32 V (lv_stress). Not fixed: the comparator is to be changed
   so that its latch inputs stay under VDDL with IREF absent, and the row
   lv_stress_vddl is unmet until then (stress bench at commit 1872375,
   ``signoff sim signoff/deserfront.toml stress --corner
   fast_cold,typ,slow_cold``).

10.2 Logic devices 0.09 mV above VDDL at fast_cold
   In the same runs the latch's reset drains (DRAINP, DRAINN), held at VDDL
   by XMRDP and XMRDN, rise 26 to 90 uV above the 1.32 V supply at IREF's
   edges (0.36 to 0.40 us and 23.7 us), by kickback from the latch inputs.
   This is under the solver's tolerance at that level (reltol 1e-4), but
   printed to 0.1 mV it would read over the thin-oxide limit, which the
   former 1 mV print had hidden. Not fixed: lv_stress_vddl reads -0.090 mV
   at fast_cold.

10.3 CML VCE at two cold Vbe with IREF low or late
   With IREF held between about 2 and 35 uA every bias line starves, the
   gain pair's collectors rise nearly to VCC and the CML emitters sit two
   cold Vbe under it, while OUTP and OUTN rise to VCC because the
   back-termination and the 45 ohm common-mode resistor carry almost no
   current. The reference bench at commit b8a688d (extracted core, other
   blocks schematic, record reference_before_common_mode_diode) gave up to 1.608 V of CML VCE at
   slow_cold and 1.592 V at fast_cold with IREF held at 6 to 8 uA, and
   1.691 V (slow_cold), 1.652 V (fast_cold) and 1.522 V (typ) about 0.7 us
   into a power-up whose IREF ramps after the supplies. The op and stress
   benches had taken VCE only with IREF at 100 uA, so no row saw it. No
   resistor can cure it, because a drop that shrinks in proportion to the
   current leaves two Vbe that shrink only with its logarithm. Fix: a
   pMOS diode (sg13_lv_pmos, 1.1 mm in 110 fingers) replaces the
   resistor, and its drop stays near a threshold as the current falls.
   The same bench then gave at most 1.25 V of CML VCE with IREF held from
   0 to 35 uA and 1.370 V in the power-up (fast_cold; clean-clone sign-off
   run of 5db52ba, extracted core), and the output
   common mode moved down by 0.03 V (typ) to 0.08 V (slow_cold). The
   next device was the replica XQR, at 1.495 V at slow_cold 73 ns into
   the supply ramp with IREF still at zero: its collector PR rose with VCC
   through the pMOS diode's capacitance while the base filter held RB back
   on VSS. The filter now returns to VCC, which leaves the loop's small
   signal as it was (85.5 deg of phase margin, op bench), and the highest
   VCE of the power-up at slow_cold is then the divider's 1.344 V at
   100 uA. The row
   vce_reference holds every npn13G2 to 1.5 V in these runs, and
   lv_reference the thin-oxide devices, the new diode among them, to
   1.32 V. The diode draws its mismatch where the resistor drew its own,
   so every later device of the netlist draws anew and the ten samples a
   corner are other parts than before: in the clean-clone sign-off run of
   5db52ba the trimmed offset is 3.19 mV at worst (2.76 mV before) and
   offset_fused 6.42 mV (7.75 mV before).

10.4 Supply operating point lost with 100 fingers
   With the pMOS diode at 1 mm in 100 fingers of 10 um, the supply bench
   (extracted core, ``signoff sim``) lost an operating point at slow_hot,
   code 63, in the secant step to about 82 uA of IOFS: dynamic and true
   gmin stepping, source stepping and the transient last resort all
   failed. A copy of the deck that differed only in control lines
   converged on the same point, and so did 90 and 110 fingers of 10 um and
   50 fingers of 20 um, so the loss is the one of 9.13 and no fault of the
   device. Fifty fingers of 20 um are no cure either: the lv PSP card
   gives them nearly the drop of 500 um (0.656 V against 0.672 V at 12 mA,
   typ, in a deck of the lone device that is not kept), while 100 and 200
   fingers of 1 mm agree within 1 mV. The diode is 1.1 mm in 110 fingers
   of 10 um, with which every supply point converged at the four corners.

