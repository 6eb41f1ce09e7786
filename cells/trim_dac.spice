* ---------------------------------------------------------------------------
* trim_dac.spice    six-bit cascoded current-steering offset DAC
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Unit sink
* ---------------------------------------------------------------------------

* One LSB of 1.25 uA. The 15 um2 gate keeps the unit mismatch near 1.2 %, and
* the long channel keeps gm/Id near 6 for low noise. Each unit is a separate
* instance because copies made with m share one mismatch draw.
.subckt trim_dac_unit D G VSS
XM1 D G VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 15 um2 for matching, W/L 0.15 for low gm
.ends trim_dac_unit

* ---------------------------------------------------------------------------
* Half sink
* ---------------------------------------------------------------------------

* Half a unit, 0.625 uA, from the unit's width at twice its length. In the
* kit's model this holds half a unit within 1.4 % over the four corners, where
* two unit devices in series run 2 to 3.5 % high. The 30 um2 gate keeps its
* mismatch under a unit's.
.subckt trim_dac_half D G VSS
XM1 D G VSS VSS sg13_hv_nmos w=1.5u l=20u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 30 um2, half the unit's W/L
.ends trim_dac_half

* ---------------------------------------------------------------------------
* Switch driver
* ---------------------------------------------------------------------------

* Level shifter from VDDL to VCC. With VCC on their gates the switches stay in
* deep triode with SINKP/SINKN down to 0.93 V, where VDDL gates would leave no room
* for the cascode. The weak pull-ups turn each side on before the other turns
* off, and the cell current is never interrupted during a code change.
.subckt trim_dac_driver BIT GATEP GATEN VCC VDDL VSS

* input buffer
XMI1N bitn BIT  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, light load on the bridge
XMI1P bitn BIT  VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ twice the nMOS for a centred threshold
XMI2N bitp bitn VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum
XMI2P bitp bitn VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ twice the nMOS

* level shifter
XMLN1 hvn bitp VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ wide, must win at 1.08 V gate drive and -40 C
XMLN2 hv  bitn VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ same
XMLP1 hvn hv   VCC VCC sg13_hv_pmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak pull-up, loses to a 1.08 V pull-down at -40 C
XMLP2 hv  hvn  VCC VCC sg13_hv_pmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same

* gate buffers
XMBPN GATEP hvn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, drives a few fF
XMBPP GATEP hvn VCC VCC sg13_hv_pmos w=0.6u l=0.4u  as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ twice the nMOS
XMBNN GATEN hv  VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum
XMBNP GATEN hv  VCC VCC sg13_hv_pmos w=0.6u l=0.4u  as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ twice the nMOS

* wire load estimates
XCW1 bitn  VSS cparasitic c=0.5f   $ estimate
XCW2 bitp  VSS cparasitic c=0.5f   $ estimate
XCW3 hvn   VSS cparasitic c=1f     $ estimate
XCW4 hv    VSS cparasitic c=1f     $ estimate
XCW5 GATEP VSS cparasitic c=2f     $ estimate, route to the switch pair
XCW6 GATEN VSS cparasitic c=2f     $ estimate, route to the switch pair
.ends trim_dac_driver

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------

.subckt trim_dac SINKP SINKN BASEP BASEN D5 D4 D3 D2 D1 D0 DH IBIAS GAIN VCC VPD VDDL VSS

* bias reference
* IBIAS flows through XRB into a diode made of 8 units behind a cascode.
* The drop on XRB puts the cascode gates (on IBIAS) 0.51 V above the sink
* gates. This holds every sink drain near 0.5 V, in saturation at all
* corners. At slow_hot and 2.375 V SINKP sits at 0.93 V, and the cascodes of
* cells 3 to 5 keep only 0.17 to 0.21 V, up to 0.11 V under their saturation
* voltage. The saturated units still set the cell currents. Wider switches
* would restore the cascodes, but their gates, driven from VCC, then couple
* 3 dB more supply ripple into one input at fast_cold.
XRB   IBIAS gsink VSS rppd w=0.5u l=100u                                                             $ 51 kOhm, 0.51 V at 10 uA
XMCR  gsink IBIAS sref  VSS sg13_hv_nmos w=2.4u l=0.5u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u   $ 16 units of cascode, as cell 4
XMREF sref  gsink VSS   VSS sg13_hv_nmos w=1.5u l=10u m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ 8 units for 10 uA to 1.25 uA, sets only the full scale

* driver supply
* The on switches' gates follow their drivers' supply into IN and EN, and the
* two sides' on widths match only near code 32, so the drivers take VCC
* through a filter that returns to VPD like the inputs' own networks. The
* drivers draw about 3 uA on average during a search, 15 mV on XRDV.
XRDV  VCC VCCF VSS rppd w=1u l=19u                                                                  $ 5 kOhm, under 20 mV of drop for the cascodes' sake
XCDV  VCCF VSS cap_cmim w=46u l=46u                                                                  $ 3.2 pF, corner near 10 MHz

* cascode gate filter
* The 1 pF cuts the noise of XRB and of the incoming bias current on the
* cascode gates, which would otherwise reach the outputs through the
* capacitance of the sink drains (about 1 pA/sqrt(Hz) at 100 MHz).
XCF IBIAS VSS cap_cmim w=26u l=26u   $ 1.0 pF, corner at 3.1 MHz with XRB

* Cascodes are 0.15 um wide per unit at L = 0.5 um. Their drains load SINKP or
* SINKN through the closed switch, so they are kept narrow.

* output selector
* With GAIN high the buses feed the CB emitters. With GAIN low the input
* divider passes only a fifth of an emitter current to the CB collector, so
* the buses feed the divider bases instead, where a unit moves the CB
* collector current about seven times as far as at the emitter. The
* selectors carry up to 79 uA with VCC on the gate.
XSIP  SINKP gate_emitter outp VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=1.53p ad=1.02p ps=9.06u pd=6.68u  $ 0.9 kOhm, 70 mV at the full current of code 0 or 63; 1.2 um dropped 0.35 V there
XSIN  SINKN gate_emitter outn VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=1.53p ad=1.02p ps=9.06u pd=6.68u  $ same
XSBP  BASEP gate_base    outp VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ the bases sit near 1.9 V, so 16 mV is no loss
XSBN  BASEN gate_base    outn VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ same
XDG   GAIN gate_emitter gate_base VCCF VDDL VSS trim_dac_driver

* cell 0, 1 unit
XU0_0 sink0 gsink VSS trim_dac_unit
XMC0  steer0 IBIAS sink0 VSS sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum width
XMP0  outp   gatep0 steer0 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, for low output capacitance
XMN0  outn   gaten0 steer0 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same
XD0   D0 gatep0 gaten0 VCCF VDDL VSS trim_dac_driver

* half cell, half a unit
* DH high steers it to SINKP like a set bit. Moving it from one side to the
* other shifts the differential current by half a code.
XUH   sink_half gsink VSS trim_dac_half
XMCH  steer_half IBIAS sink_half VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ cell 0's current density, for the same cascode headroom
XMPH  outp  gatep_half steer_half VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, for low output capacitance
XMNH  outn  gaten_half steer_half VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same
XDH   DH gatep_half gaten_half VCCF VDDL VSS trim_dac_driver

* cell 1, 2 units
XU1_0 sink1 gsink VSS trim_dac_unit
XU1_1 sink1 gsink VSS trim_dac_unit
XMC1  steer1 IBIAS sink1 VSS sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 0.15 um per unit
XMP1  outp   gatep1 steer1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum
XMN1  outn   gaten1 steer1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same
XD1   D1 gatep1 gaten1 VCCF VDDL VSS trim_dac_driver

* cell 2, 4 units
XU2_0 sink2 gsink VSS trim_dac_unit
XU2_1 sink2 gsink VSS trim_dac_unit
XU2_2 sink2 gsink VSS trim_dac_unit
XU2_3 sink2 gsink VSS trim_dac_unit
XMC2  steer2 IBIAS sink2 VSS sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 0.15 um per unit
XMP2  outp   gatep2 steer2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum
XMN2  outn   gaten2 steer2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same
XD2   D2 gatep2 gaten2 VCCF VDDL VSS trim_dac_driver

* cell 3, 8 units
XU3_0 sink3 gsink VSS trim_dac_unit
XU3_1 sink3 gsink VSS trim_dac_unit
XU3_2 sink3 gsink VSS trim_dac_unit
XU3_3 sink3 gsink VSS trim_dac_unit
XU3_4 sink3 gsink VSS trim_dac_unit
XU3_5 sink3 gsink VSS trim_dac_unit
XU3_6 sink3 gsink VSS trim_dac_unit
XU3_7 sink3 gsink VSS trim_dac_unit
XMC3  steer3 IBIAS sink3 VSS sg13_hv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 0.15 um per unit
XMP3  outp   gatep3 steer3 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 0.18 V at 10 uA, slow_hot and 2.375 V
XMN3  outn   gaten3 steer3 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same
XD3   D3 gatep3 gaten3 VCCF VDDL VSS trim_dac_driver

* cell 4, 16 units
XU4_0  sink4 gsink VSS trim_dac_unit
XU4_1  sink4 gsink VSS trim_dac_unit
XU4_2  sink4 gsink VSS trim_dac_unit
XU4_3  sink4 gsink VSS trim_dac_unit
XU4_4  sink4 gsink VSS trim_dac_unit
XU4_5  sink4 gsink VSS trim_dac_unit
XU4_6  sink4 gsink VSS trim_dac_unit
XU4_7  sink4 gsink VSS trim_dac_unit
XU4_8  sink4 gsink VSS trim_dac_unit
XU4_9  sink4 gsink VSS trim_dac_unit
XU4_10 sink4 gsink VSS trim_dac_unit
XU4_11 sink4 gsink VSS trim_dac_unit
XU4_12 sink4 gsink VSS trim_dac_unit
XU4_13 sink4 gsink VSS trim_dac_unit
XU4_14 sink4 gsink VSS trim_dac_unit
XU4_15 sink4 gsink VSS trim_dac_unit
XMC4  steer4 IBIAS sink4 VSS sg13_hv_nmos w=2.4u l=0.5u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u   $ 0.15 um per unit, shared drain
XMP4  outp   gatep4 steer4 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ 0.19 V at 20 uA, slow_hot and 2.375 V
XMN4  outn   gaten4 steer4 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ same
XD4   D4 gatep4 gaten4 VCCF VDDL VSS trim_dac_driver

* cell 5, 32 units
XU5_0  sink5 gsink VSS trim_dac_unit
XU5_1  sink5 gsink VSS trim_dac_unit
XU5_2  sink5 gsink VSS trim_dac_unit
XU5_3  sink5 gsink VSS trim_dac_unit
XU5_4  sink5 gsink VSS trim_dac_unit
XU5_5  sink5 gsink VSS trim_dac_unit
XU5_6  sink5 gsink VSS trim_dac_unit
XU5_7  sink5 gsink VSS trim_dac_unit
XU5_8  sink5 gsink VSS trim_dac_unit
XU5_9  sink5 gsink VSS trim_dac_unit
XU5_10 sink5 gsink VSS trim_dac_unit
XU5_11 sink5 gsink VSS trim_dac_unit
XU5_12 sink5 gsink VSS trim_dac_unit
XU5_13 sink5 gsink VSS trim_dac_unit
XU5_14 sink5 gsink VSS trim_dac_unit
XU5_15 sink5 gsink VSS trim_dac_unit
XU5_16 sink5 gsink VSS trim_dac_unit
XU5_17 sink5 gsink VSS trim_dac_unit
XU5_18 sink5 gsink VSS trim_dac_unit
XU5_19 sink5 gsink VSS trim_dac_unit
XU5_20 sink5 gsink VSS trim_dac_unit
XU5_21 sink5 gsink VSS trim_dac_unit
XU5_22 sink5 gsink VSS trim_dac_unit
XU5_23 sink5 gsink VSS trim_dac_unit
XU5_24 sink5 gsink VSS trim_dac_unit
XU5_25 sink5 gsink VSS trim_dac_unit
XU5_26 sink5 gsink VSS trim_dac_unit
XU5_27 sink5 gsink VSS trim_dac_unit
XU5_28 sink5 gsink VSS trim_dac_unit
XU5_29 sink5 gsink VSS trim_dac_unit
XU5_30 sink5 gsink VSS trim_dac_unit
XU5_31 sink5 gsink VSS trim_dac_unit
XMC5  steer5 IBIAS sink5 VSS sg13_hv_nmos w=4.8u l=0.5u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   $ 0.15 um per unit, shared drain
XMP5  outp   gatep5 steer5 VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 0.22 V at 40 uA, slow_hot and 2.375 V
XMN5  outn   gaten5 steer5 VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ same
XD5   D5 gatep5 gaten5 VCCF VDDL VSS trim_dac_driver

* wire load estimates
XCW1  gsink      VSS cparasitic c=20f   $ estimate, gate line over the sink array
XCW0  VCCF       VSS cparasitic c=20f   $ estimate, driver supply line
XCW2  IBIAS      VSS cparasitic c=10f   $ estimate, cascode gate line
XCW3  sref       VSS cparasitic c=3f    $ estimate
XCW4  sink0      VSS cparasitic c=1f    $ estimate
XCW5  sink1      VSS cparasitic c=1f    $ estimate
XCW6  sink2      VSS cparasitic c=2f    $ estimate
XCW7  sink3      VSS cparasitic c=3f    $ estimate
XCW8  sink4      VSS cparasitic c=5f    $ estimate
XCW9  sink5      VSS cparasitic c=8f    $ estimate
XCW10 steer0     VSS cparasitic c=0.5f  $ estimate
XCW11 steer1     VSS cparasitic c=0.5f  $ estimate
XCW12 steer2     VSS cparasitic c=0.5f  $ estimate
XCW13 steer3     VSS cparasitic c=0.5f  $ estimate
XCW14 steer4     VSS cparasitic c=1f    $ estimate
XCW15 steer5     VSS cparasitic c=1f    $ estimate
XCW16 outp       VSS cparasitic c=3.5f  $ estimate, bus along the seven switch pairs
XCW17 outn       VSS cparasitic c=3.5f  $ estimate, bus along the seven switch pairs
XCW20 SINKP      VSS cparasitic c=1f    $ estimate, selector to the port
XCW21 SINKN      VSS cparasitic c=1f    $ estimate, selector to the port
XCW22 BASEP      VSS cparasitic c=1f    $ estimate, selector to the port
XCW23 BASEN      VSS cparasitic c=1f    $ estimate, selector to the port
XCW18 sink_half  VSS cparasitic c=1f    $ estimate
XCW19 steer_half VSS cparasitic c=0.5f  $ estimate
.ends trim_dac
