* ---------------------------------------------------------------------------
* stress.sp    thin-oxide voltages while the reference ramps
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

* The run starts from the 100 uA operating point, because one with every
* current off stalls the HBT self-heating. The fixture's source is zeroed in
* the control block and this ramp takes its place: off for 20 us, since the
* reference pin then decays only by the diode's subthreshold current, then
* 10 uA, then back to 100 uA.
IRAMP  0 IREF pwl(0 100u  0.2u 100u  0.4u 0  20.4u 0  20.6u 10u  23.6u 10u  23.8u 100u  26u 100u)

* a 10% step of the reference at 30 us, for the CML tail loop's step response
ISTEP  0 IREF pulse(0 10u 30u 1n 1n 1 2)

* nodes of every thin-oxide device, the logic supply and the CML tail current
.include stress_saves.spice
.save v(vddls)
.save @n.xdut.xout.xmtp.nsg13_hv_nmos[ids]

.control
alter IREFS dc=0

* dark, with the step response read over 1 us
tran 1n 31u 0 20n
write stress_dark.raw
let tail = @n.xdut.xout.xmtp.nsg13_hv_nmos[ids]
let tail_before = 0
let tail_after = 0
let tail_peak = 0
let tail_middle = 0
meas tran tail_before avg tail from=29.9u to=30u
meas tran tail_middle avg tail from=30.45u to=30.5u
meas tran tail_after avg tail from=30.95u to=31u
meas tran tail_peak max tail from=30u to=31u
if tail_after - tail_before < 0.3m
  echo "error: the tail current did not follow the reference step"
else
  let cml_bias_overshoot_pct = (tail_peak - tail_after) / (tail_after - tail_before) * 100
  let cml_bias_step_ma = (tail_after - tail_before) * 1000
  let cml_bias_drift_pct = (tail_after - tail_middle) / (tail_after - tail_before) * 100
  print cml_bias_overshoot_pct cml_bias_step_ma cml_bias_drift_pct
end

* at 100 uA
alter IPH dc=100u
tran 1n 31u 0 20n
write stress_light.raw

* low-gain mode, dark and at 1 mA; reset takes the sources back to the
* netlist, so the fixture's reference is zeroed again
alterparam gain=0
reset
alter IREFS dc=0
tran 1n 31u 0 20n
write stress_dark_low.raw
alter IPH dc=1m
tran 1n 31u 0 20n
write stress_light_low.raw
.endc
.end
