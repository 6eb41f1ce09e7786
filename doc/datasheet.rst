.. ---------------------------------------------------------------------------
.. datasheet.rst    datasheet of the Deserfront receiver front end
.. ---------------------------------------------------------------------------

Deserfront receiver front end
=============================

1 Description
-------------

Deserfront is a hard macro in IHP SG13G2: a DC-coupled pseudo-differential
transimpedance front end for a 10 Gb/s NRZ optical receiver. The photodiode
anode drives the emitter of a common-base npn13G2 stage, and an identical
stage sees an on-chip dummy of 150 fF and 50 ohm, so both inputs carry the
same network. The dummy returns to the pin VPD, which the board ties to
the photodiode's cathode bias, so that supply ripple reaches both inputs
alike. A degenerated gain pair, emitter followers and a
back-terminated CML stage deliver the difference into 100 ohm differential.
A six-bit current-steering DAC nulls the dark output offset. Its code is
found on the tester by an on-chip two-pass successive-approximation search
and is then fused and applied through FUSE_CODE and FUSE_SEL. The pin GAIN
selects an overload mode with about 13.5 dB less transimpedance for mean
optical powers up to 0 dBm, which has a trim code of its own,
FUSE_CODE_LOW.

The block diagram below shows the signal path and the trim loop.

::

    VPD -+- PD cathode (board bias)                             VCC
         |       |                                               | 50 ohm rppd
         |   [photodiode] - IN -> [CB p] --+                     |
         |                   |             +-> [gain pair] -> [EF] -> [CML] -> OUTP/OUTN -> 100 ohm
         +- [150 fF + 50 ohm dummy] -> [CB n] -+  RE || CE   [EF]    RE || CE
                             |   |                                 |
                 [input divider, on with GAIN low] <- VBD <- [bias] <- GAIN
                                 ^                                 |
                 [trim DAC, 6 bit + half cell] <- D[5:0], DH - [trim_ctrl] <- [comparator, cross switch]
                                 ^                      ^   ^
                                 |              CLK 100 MHz  FUSE_CODE[5:0], FUSE_SEL
      IREF 100 uA -> [bias] -----+-- bias lines to every block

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
     - photodiode anode
   * - VPD
     -
     - input
     - return of the on-chip dummy; tie it on the board to the photodiode's
       cathode bias, routed beside the IN trace
   * - OUTP, OUTN
     - VCC
     - output
     - CML output into 100 ohm differential, common mode 0.89 V under VCC
       at typ and 0.82 to 1.00 V over the corners and supply ends (op
       bench, extracted core, clean-clone sign-off run of commit 5db52ba); OUTP rises
       with light
   * - IREF
     - VCC
     - input
     - 100 uA reference current into the pin
   * - VCC
     -
     - supply
     - 2.5 V analog supply
   * - VDDL
     -
     - supply
     - 1.2 V supply of the trim logic and the comparator latch
   * - VSS
     -
     - ground
     - substrate and every return except the photodiode's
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
   * - FUSE_CODE[5:0]
     - VDDL
     - input
     - fused trim code
   * - FUSE_CODE_LOW[5:0]
     - VDDL
     - input
     - fused trim code of the low-gain mode
   * - FUSE_SEL
     - VDDL
     - input
     - high: the DAC takes FUSE_CODE with GAIN high and FUSE_CODE_LOW with
       GAIN low, with no clock needed
   * - GAIN
     - VDDL
     - input
     - static mode select: high for the high-gain mode of the
       specification, low for the overload mode

3 Operating conditions
----------------------

The macro is specified over the following conditions. The figures of
section 4 are the worst of the four sign-off corners given below the
table, not of every combination of supply, temperature and process in the
range.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VCC
     - 2.375 V
     - 2.5 V
     - 2.625 V
   * - VDDL
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 95 C
   * - IREF
     -
     - 100 uA
     -
   * - Photocurrent, GAIN high
     - 0
     -
     - 100 uA
   * - Photocurrent, GAIN low
     - 0
     -
     - 1 mA
   * - CLK, during trim only
     -
     - 100 MHz
     -

The photodiode is the specification's bench model: 0.4 A/W, 150 fF and
50 ohm. Its cathode and VPD sit on a board bias of their own at the VCC
value, through 1 ohm. The load is 100 ohm differential with 50 fF a side.
The four sign-off corners are typ (tt, 2.5 V, 27 C), slow_hot (ss with wcs
passives and HBT, 2.375 V, 95 C), slow_cold (the same at -40 C) and
fast_cold (ff with bcs, 2.625 V, -40 C).

4 Performance
-------------

.. include:: results.rst

5 Operation
-----------

The photocurrent enters the emitter of a common-base npn13G2 stage biased
at 1.5 mA. The collector difference drives a gain pair whose RE || CE zero
(rsil and MIM) sits on the collector pole and follows it with rsil over
process and temperature. Emitter followers drive a CML stage whose own
RE || CE zero (rppd and MIM) cancels the photodiode pole, back-terminated by
50 ohm a side. Every bias current is a copy of IREF, and the common-base
base voltage is an IREF-derived drop on rsil, 34 to 51 mV more than the
collector load drop, so the collector-base junction stays reverse biased. The CML tails are set by a replica tail that runs at their own drain
voltage, so their current holds at both supply ends. Every sink and tail
whose drain can rise when IREF is absent or low is thick oxide, so no
thin-oxide device sees more than 1.32 V in any state of the reference.
The CML output common mode hangs from a pMOS diode rather than a resistor,
because its drop holds near a threshold when the tails starve. No npn13G2
then passes 1.5 V of VCE with IREF held anywhere from 0 to 100 uA, or with
IREF starting after a supply ramp of 100 ns (vce_reference in section 4),
so the reference may come up after the supplies or fail in service.

The response is linear up to the full 100 uA. HBT self-heating moves the
low-frequency gain away from the 100 MHz transimpedance in two ways, both
given in section 4 against that transimpedance with their signs. The
small-signal gain at 1 MHz lies below it (thermal_shelf, negative), while
the large-signal gain at DC, the output's move from dark to 100 uA over
100 uA, lies above it (large_signal, positive). The output settles onto
them with a thermal time constant of about 7.7 ns, so long runs of equal
bits drift by a few mV (long_run record, typ, extracted core, doc/records.rst).

The dummy returns to VPD, so a ripple on VCC reaches both inputs alike and
leaves the output as common mode, and a ripple on the cathode bias, which
the board also puts on VPD, reaches both inputs through their matched
networks. The common-base and divider base capacitors return to VPD as
well, so the bases, the photodiode and the dummy share one reference, and
a ripple between VSS and the board is the same case as a ripple on VPD.
The trim DAC's switch drivers take VCC through a 5 kOhm and 3.2 pF filter,
because the on switches' gates would otherwise couple VCC ripple into one
input at every code but those near 32. The dummy's MIM moves by 10 % over
the kit's corners while the photodiode does not, so the two networks part
above about 100 MHz. Section 4 gives the rejection of VCC ripple up to
10 GHz and of VPD and ground ripple up to 100 MHz, each the worst of codes
0, 31, 32 and 63 with the output nulled as in a trimmed part. Above
100 MHz the board must keep the ripple on the cathode bias and VPD under
vpd_ripple_limit, and the ripple between VSS and the board under
gnd_ripple_limit, the amplitudes that leave 2 mV of differential output,
under the output's own noise, at the worst frequency up to 10 GHz.
Ordinary decoupling of the photodiode bias and a solid ground meet them.
Section 10 draws the three transfers at the four corners.

5.1 Overload mode
~~~~~~~~~~~~~~~~~

In the high-gain mode the mean photocurrent moves the output by about
1.7 mV/uA, and at a 3 dB extinction ratio the top of the signal sits at
twice the peak-to-peak current, so the CML stage leaves its linear range
near 73 uA peak to peak. With GAIN low an input divider takes four fifths
of each input's current: four Nx=4 npn13G2 a side, emitters on IN and EN,
collectors on VCC, bases on a line VBD that the bias block sets equal to
the common-base base voltage. The common-base stage then carries a fifth
of the signal, and the transimpedance falls by 13.2 to 13.9 dB, while the
input's total transconductance, and with it the input pole that the CML
zero cancels, stays as it is. With GAIN high VBD sits 0.36 V (slow_cold)
to 0.53 V (slow_hot) under the common-base base, so the divider is off,
with no reverse bias on its emitters (ac and op benches, extracted core,
clean-clone sign-off run of 5db52ba). GAIN switches only bias lines: the sink that
lowers VBD and the trim DAC's output selector of section 6.1.

GAIN is static. Switch it with the photodiode at any level, then wait for
the VBD line to settle (its rsil and 4 pF put the corner near 40 MHz) and
apply the mode's own trim code through FUSE_SEL.

.. include:: dynamic_range.rst

6 Offset trim
-------------

6.1 Search
~~~~~~~~~~

Code c of the trim DAC sinks (2c - 63) times 1.25 uA differentially at the
two common-base emitters, so one code is 2.5 uA at the input, 4.7 to
5.2 mV at the output at the four corners (model cards), and the range is
79 uA either way. With GAIN low an output selector steers the same
currents to the divider bases, each through 150 ohm from VBD, where a code
moves the split of each input's current. A code is then 4.2 to 7.7 mV at
the output over the four corners (trim_low bench at slow_hot and fast_cold
in the clean-clone sign-off run of 5db52ba, make overload at typ and
slow_cold on a212b8e, both with the core extracted), because the divider's own area draws spread the low-gain offset
about twice as far as the high-gain one (design review R26). Each mode is
searched and fused on its own. The code is found at 27 C and fused, and
section 4 gives the offset with either code beside the null held at
-40 C and 95 C (offset_fused), and with a code found at a corner's own
temperature held over the range (offset_held). A higher
code lowers OUTP - OUTN. A half cell of 0.625 uA (DH) sits on its final side
except during the first pass of a search.

The controller runs a successive-approximation search with the
comparator's inputs straight and the half cell on the other side, so that
its trials run half a code low, then again with the inputs exchanged, its
decisions inverted and the half cell back on its final side. It takes the
rounded mean of the two codes, so that the comparator's own offset cancels
and the final code lies within three quarters of a code of the null (half
a code when the comparator has no offset). Near the ends of the range one
pass can stop at code 0 or 63 while the other does not, and the bound then
widens by half the codes that the pass could not reach, to 1.375 codes at
most. Each trial is applied on a rising CLK edge and judged on the falling
edge of the next clock, 15 ns later.

TRIM_START and RST_N may change at any phase of CLK. TRIM_START passes a
two-flop synchroniser and a registered edge detector, and RST_N resets the
controller at once and is released through a two-flop synchroniser.
TRIM_DONE rises on the 28th rising CLK edge after TRIM_START rises,
counting the first edge after the rise as one, or on the 27th or 29th when
TRIM_START changes within its setup and hold window. The table below gives
that window against the rising edge of CLK, from the routed controller at
its slow and fast Liberty corners, worst of both (flow bench, clean-clone
sign-off run of commit 5db52ba).

.. list-table::
   :header-rows: 1

   * - Input, against the rising edge of CLK
     - Setup
     - Hold
   * - TRIM_START
     - 0.18 ns
     - 0.29 ns
   * - RST_N, release
     - 0.36 ns
     - 0.04 ns

RST_N sets the synchroniser and the edge detector as if TRIM_START had
long been high, so only a rising edge of TRIM_START after the release
starts a search, and a TRIM_START held high through a reset starts none.
Each level of TRIM_START must last one clock period plus its setup and
hold, so that a rising edge of CLK takes it cleanly. TRIM_START must be
low when RST_N is released, and stay low after the release for one period
plus the release's setup and TRIM_START's hold. The table below gives
these times at 100 MHz.

.. list-table::
   :header-rows: 1

   * - TRIM_START
     - Minimum
   * - high
     - 10.47 ns
   * - low
     - 10.47 ns
   * - low after the release of RST_N
     - 10.65 ns

With FUSE_SEL high the DAC takes FUSE_CODE with GAIN high and
FUSE_CODE_LOW with GAIN low, through gates alone, and the half cell stays
on its final side, whatever CLK, RST_N and the search are doing, so a
fused part needs no clock.

6.2 Procedure
~~~~~~~~~~~~~

The tester trims each part as follows.

1. Apply VCC, VDDL and the 100 uA IREF, keep the photodiode dark, and hold
   FUSE_SEL low.
2. Run CLK at 100 MHz.
3. Hold RST_N low with TRIM_START low, then release RST_N. CODE reads 32
   and the DAC runs at 32.
4. Set GAIN high. Raise TRIM_START at any phase of CLK, no sooner after
   the release than section 6.1 allows. It may stay high until TRIM_DONE.
5. Wait for TRIM_DONE, at most 30 clocks after TRIM_START rose. A part
   whose TRIM_DONE stays low is rejected.
6. Read CODE[5:0], and check that it holds for some clocks. A part whose
   code moves after TRIM_DONE is rejected.
7. Set GAIN low, lower TRIM_START, reset and release RST_N, and repeat
   steps 4 to 6 with GAIN low for the low-gain code.
8. Stop CLK, drive FUSE_CODE and FUSE_CODE_LOW with the two codes read,
   and raise FUSE_SEL.
9. Measure the dark offset OUTP - OUTN in each mode, with RST_N low and
   high. A part over 8 mV in either mode is rejected.
10. Fuse both codes, with FUSE_SEL tied high in the application.

``tools/tester.py --model CARD --corner CORNER`` runs these steps on the
model of section 7 with the controller's RTL in ngspice (d_cosim) and an
ideal comparator, at the supplies of the corner that it is given, and logs
each step as a production tester would. It stops with an error for a
missing, garbled or wrong-corner model card, a TRIM_DONE that never rises,
a code that moves after TRIM_DONE, a vvp or d_cosim load message, or a
failed simulation. A run on the typ card of section 7 gave the following
log.

.. code-block:: text

   device            model typ.mod at typ
   supplies          VCC 2.500 V, VDDL 1.200 V at typ                              pass
   reset             RST_N high at 22.0 ns, CODE 32, TRIM_DONE 0                   pass
   clock             CLK period 10.00 ns (100.0 MHz)                               pass
   trim start        TRIM_START high at 41.0 ns, 6.0 ns after a CLK edge           pass
   wait TRIM_DONE    TRIM_DONE high 28 clocks after TRIM_START (limit 30)          pass
   read CODE         CODE[5:0] 011111 (31)                                         pass
   hold CODE         CODE 31 and TRIM_DONE held 10 clocks                          pass
   fuse              CLK stopped, FUSE_CODE 011111, FUSE_SEL high, RST_N low       pass
   fused reset       RST_N fell at 5 ns, outputs known, CODE 32, TRIM_DONE 0       pass
   trimmed offset    +1.194 mV with RST_N low, +1.194 mV high (limit 8 mV)         pass
   PASS  code 31, trimmed offset +1.194 mV

7 Behavioural model
-------------------

7.1 Equations
~~~~~~~~~~~~~

model/deserfront.va is the macro's Verilog-A model for link simulation,
compiled by ``make model`` with OpenVAF into build/model/deserfront.osdi
(ngspice: ``pre_osdi`` in .control). Its module is ``deserfront`` with the
pins IN, OUTP, OUTN, D5 to D0, DH, GAIN, VCC, VDDL and VSS. It obeys the
following equations, in which zt, f0, q, in_rms, offset0 and lsb take
their values of the mode that GAIN, read against VDDL/2, selects (the low
values carry the suffix _low).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - input
     - IN sits at vin behind rin; i_in is the current into IN
   * - signal
     - v(OUTP) - v(OUTN) = zt H(s) (i_in - idark + i_n) + v_off into 100 ohm
   * - response
     - H(s) = 1 / (1 + s/(q w0) + s^2/w0^2), w0 = 2 pi f0
   * - offset
     - v_off = offset0 + lsb (c - 32 - (1 - h)/2), with c from D5 to D0 and
       h from DH, each read against VDDL/2
   * - noise
     - white input current i_n of in_rms / sqrt(7 GHz - 1 MHz) per root Hz
   * - output
     - VCC - vcm_drop common mode, rout (50 ohm) a side

The fitted response already holds the photodiode's 150 fF and 50 ohm and
the CML zero that cancels them. Drive the model's IN with the bare
photocurrent, from VCC into IN, and never through a photodiode model, which
would count that pole twice. Hold DH at VDDL in a link simulation: that is
the half cell's final side, where a fused part holds it and where offset0
is taken. The model is linear, so it carries neither
the thermal shelf nor the compression of the CML stage, and it draws no
supply current.

7.2 Parameters
~~~~~~~~~~~~~~

Every parameter is fitted per corner by the model bench from the
transistors with the extracted core: zt from the ac run at 100 MHz, f0 and
q to |Zt| from 100 MHz to 1.5 times the bandwidth, in_rms from .noise over
1 MHz to 7 GHz, offset0 and lsb from operating points at codes 16, 32 and
48, and vin, rin and vcm_drop from operating points dark and at 100 uA,
in each mode. The Q factor of section 4 combines the model's 2^15-bit
PRBS15 eye (100 uA peak to peak with GAIN high, 267 to 533 uA with GAIN
low) with the transistors' own rms output noise from .noise integrated
from 1 MHz to 50 GHz; the model's own white noise gives a higher Q, which
the model bench prints beside it.
The cards are model/cards/CORNER.mod, copied from the sign-off run of
section 4 by ``make docs``.

.. include:: model_parameters.rst

offset0 and the offset figures of section 4 belong to the nominal circuit;
a part's own offset is trimmed away by the search. The model against the
transistors is drawn in section 10.

8 Trim controller
-----------------

rtl/trim_ctrl.sv is synthesised and routed through the kit's stock
OpenROAD flow by ``flow/flow.sh``, with a 10 ns clock, the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate,
in the flow bench of the sign-off run of section 4. TRIM_START and RST_N
are timed 6 and 7 ns after the rising clock edge, as the trim bench and the
tester script present them. The comparator's decision is timed from the
falling clock edge with 2 ns of input delay, and the comparator alone
decides in at most 1.01 ns at slow_cold (1.08 V, -40 C) for 0.5 mV of
input (comparator_decision record, schematic, doc/records.rst). The routed controller
is the following (flow bench and its reports, clean-clone sign-off run of
commit 5db52ba).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, slow corner
     - 0.511 ns
   * - worst hold slack, fast corner
     - 0.111 ns
   * - router violations
     - 0
   * - cells after synthesis
     - 224, of which 33 flip-flops
   * - design area after routing
     - 3859 um2, 42 % of the core
   * - die
     - 133.5 by 133.5 um

9 Layout
--------

The core (the two common-base stages, the dummy and the gain pair) is
drawn by layout/tia_core.py and extracted, capacitance only. It is 73.3 by
78.1 um, passes the kit's KLayout DRC with no violation and LVS with 44
devices and 9 ports. Its gain pair is one ABBA BAAB row, its common-base
pair two instances a side in ABBA order, and its thick-oxide sinks and
tails and its load strips ABBA with end dummies. The dummy's top plate
runs on TopMetal1 to the VPD pin, which rises at the left edge beside IN.
IN and EN carry buses of equal span. The extracted wiring is 7.9 and
8.7 fF on the collector nodes CP and CN and 11.8 fF on each of IN and EN
(model bench, clean-clone sign-off run of commit 5db52ba).

.. image:: img/tia_core_layout.png

10 Curves
---------

The curves are drawn from the sign-off run of section 4 by ``make docs``.

.. image:: img/transimpedance.png

.. image:: img/eye_worst.png

.. image:: img/eye_low_worst.png

.. image:: img/input_noise.png

.. image:: img/trim_residuals.png

.. image:: img/model.png

.. image:: img/supply_rejection.png
