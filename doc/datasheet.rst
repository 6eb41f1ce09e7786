.. ---------------------------------------------------------------------------
.. datasheet.rst    pins, operation and trim procedure of the macro
.. ---------------------------------------------------------------------------

Deserfront receiver front end
=============================

1 Description
-------------

Deserfront is a DC-coupled pseudo-differential transimpedance front end for
a 10 Gb/s NRZ optical receiver in IHP SG13G2. It takes a photodiode anode at
IN and drives a CML output into 100 ohm differential. A six-bit offset trim
is found by an on-chip search with the photodiode dark and presented on pins
for fusing. The measured figures are in the README's table of results.

2 Pins
------

The macro has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - IN
     - VCC
     - input
     - photodiode anode; the cathode is biased at VCC outside the macro
   * - OUTP, OUTN
     - VCC
     - output
     - CML output into 100 ohm differential, common mode 0.88 V under VCC
       (op bench at 2.625 V, typ, extracted core); OUTP rises with light
   * - IREF
     - VCC
     - input
     - 100 uA reference current into the pin
   * - VCC
     -
     - supply
     - 2.5 V, 2.375 to 2.625 V
   * - VDDL
     -
     - supply
     - 1.2 V, 1.08 to 1.32 V, for the trim logic and the comparator latch
   * - GND
     -
     - ground
     -
   * - CLK
     - VDDL
     - input
     - tester clock, 100 MHz
   * - RST_N
     - VDDL
     - input
     - asynchronous reset, active low
   * - TRIM_START
     - VDDL
     - input
     - a low-to-high change sampled by CLK starts a search
   * - TRIM_DONE
     - VDDL
     - output
     - search finished, CODE valid
   * - CODE[5:0]
     - VDDL
     - output
     - trim code for fusing

FUSE_CODE[5:0] and FUSE_SEL, which will apply a fused code, are not built
yet.

3 Operation
-----------

The photocurrent enters the emitter of a common-base npn13G2 stage biased
at 1.5 mA. The second common-base stage sees an on-chip dummy of 150 fF and
50 ohm, so both inputs carry the same network to VCC. The collector
difference drives a gain pair whose RE || CE zero sits above the collector
pole and follows it with rsil. Emitter followers drive a CML stage with its
own RE || CE zero on rppd and MIM, back-terminated by 50 ohm a side. Every
bias current is a copy of IREF, and the common-base base voltage is an
IREF-derived drop on rsil, 1.1 times the collector load drop.

4 Offset trim
-------------

Code c of the trim DAC sinks (2c - 63) times 1.25 uA differentially at the
two common-base emitters, so one code is 2.5 uA at the input and the range
is 79 uA either way. A higher code lowers OUTP - OUTN. A half cell of
0.625 uA sits on the same side as a set bit, except during the first pass
of a search. The controller runs a successive-approximation search with the
comparator's inputs straight and the half cell on the other side, so that
its trials run half a code low, then again with the inputs exchanged, its
decisions inverted and the half cell back on its final side. It takes the
rounded mean of the two codes, so that the comparator's own offset cancels
and the final code lies within three quarters of a code of the null (half
a code when the comparator has no offset). Each trial is applied on a
rising CLK edge and judged on the falling edge of the next clock, 15 ns
later.

The tester trims each part as follows.

1. Apply VCC, VDDL and the 100 uA IREF, and keep the photodiode dark.
2. Hold RST_N low, then release it. CODE reads 32 and the DAC runs at 32.
3. Run CLK at 100 MHz.
4. Raise TRIM_START, launched from CLK. It may stay high until TRIM_DONE.
5. Wait for TRIM_DONE, at most 28 clocks after the edge that sampled
   TRIM_START high.
6. Read CODE[5:0] and fuse it. The DAC holds the code, so the trimmed
   offset can be measured at OUTP and OUTN.
7. Lower TRIM_START before any further search.
