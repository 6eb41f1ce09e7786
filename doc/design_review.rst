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
The table below gives each failing case, its severity, the fix and the bench
or recorded run that covers it. Recorded figures are from the schematic with
estimated wire loads, and section 2 gives the command that made each.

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
       is 0.85 V, and the base network's sink is a thick-oxide nMOS.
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
     - the supply-ripple run of the two input networks (2.6)
   * - C1
     - A tester that holds TRIM_START high until TRIM_DONE would start a
       second search one clock after the first ends, and the code would
       change while it is read.
     - medium
     - A search starts only on a low-to-high change of TRIM_START sampled by
       CLK, and TRIM_DONE and CODE hold until the next such change or reset.
     - logic bench, held-high case (logic_bench row)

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
   (schematic). A ripple on VCC leaves the output differentially 23.9 dB
   under the ripple at 1 GHz and 8.4 dB under at 10 GHz.
