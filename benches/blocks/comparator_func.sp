comparator unit testbench, decisions and delay
* ---------------------------------------------------------------------------
* comparator_func.sp    comparator decisions and delay per strobe
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Models and corner, for hand runs (typ)
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_logic=1.2

.include ../../cells/comparator.spice

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------

.param cm_drop = 0.75

VCC    vcc  0 {vdd}
VDDL   vddl 0 {vdd_logic}

* bias block's 20 uA source from VCC
IBIAS  vcc ibias 20u

* Differential input in volts, one level per trial. Each trial lasts 25 ns
* and starts when STROBE falls, as in the trim controller. The first trial
* sets OUT low, and every later one toggles it, so each strobe has a delay.
VDIFF  diff 0 pwl(
+    0n       -20m      25n     -20m
+   25.05n     0.5m     50n       0.5m
+   50.05n    -0.5m     75n      -0.5m
+   75.05n     2m      100n       2m
+  100.05n    -2m      125n      -2m
+  125.05n    20m      150n      20m
+  150.05n   -20m      175n     -20m
+  175.05n    -0.5m    200n      -0.5m
+  200.05n     0.5m    225n       0.5m
+  225.05n    -2m      250n      -2m
+  250.05n     2m      275n       2m
+  275.05n   -20m      300n     -20m
+  300.05n    20m      325n      20m )

* OUTP and OUTN as 25 ohm Thevenin sources at the output common mode
BINP   inps 0 v = {vdd - cm_drop} + v(diff)/2
BINN   inns 0 v = {vdd - cm_drop} - v(diff)/2
RINP   inps inp 25
RINN   inns inn 25

* strobe high from 15 ns to 25 ns of every trial; SWAP set for the last six
VSTRB  strobe 0 pulse(0 {vdd_logic} 15n 50p 50p 9.95n 25n)
VSWAP  swap   0 pwl(0 0 175n 0 175.05n {vdd_logic})

* controller input pin
CCOMP  out 0 5f

* STROBE delayed by exactly 1 ns; the delay measurement must read 1 ns on it
VREFD  strobe_late 0 pulse(0 {vdd_logic} 16n 50p 50p 9.95n 25n)

XDUT   inp inn swap strobe out ibias vcc vddl 0  comparator

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------

.control
set num_threads=1
option method=gear reltol=1e-4 noinit
save v(out) v(strobe) v(strobe_late) v(swap) v(diff) v(vddl)
tran 5p 325n

let half   = v(vddl)[0]/2
let high   = 0.9*v(vddl)[0]
let low    = 0.1*v(vddl)[0]
let trials = 13
let errors = 0
let delay_max = 0

* known answer for the delay measurement
let t_strobe = -1
let t_late   = -1
meas tran t_strobe when v(strobe)=$&half rise=1 from=14n
meas tran t_late   when v(strobe_late)=$&half rise=1 from=$&t_strobe
let delay_check_ns = (t_late - t_strobe)*1e9
if abs(delay_check_ns - 1) gt 0.001
  let errors = errors + 1
end

let k = 0
while k lt trials
  let t_rise   = 15n + 25n*k
  let t_check  = t_rise + 3n
  let t_sample = t_rise + 5n
  let t_from   = t_rise - 1n
  meas tran sampled  find v(out)  at=$&t_sample
  meas tran checked  find v(out)  at=$&t_check
  meas tran diff_now find v(diff) at=$&t_sample
  meas tran swap_now find v(swap) at=$&t_sample

  * expected decision: INP above INN, or the reverse with SWAP set
  let swapped  = swap_now gt half
  let expected = (diff_now gt 0) ne swapped
  let right_high = expected and (sampled gt high) and (checked gt high)
  let right_low  = (not expected) and (sampled lt low) and (checked lt low)
  let correct    = right_high or right_low

  * delay from STROBE to OUT, both at half swing; a crossing that is not
  * found leaves its preset and counts as an error
  let t_strobe = -1
  meas tran t_strobe when v(strobe)=$&half rise=1 from=$&t_from
  let delay = -1
  let delay_found = 0
  if k eq 0
    let delay_found = 1
  else
    let t_out = -1
    meas tran t_out when v(out)=$&half cross=1 from=$&t_strobe
    if (t_strobe gt 0) and (t_out gt t_strobe)
      let delay = t_out - t_strobe
      let delay_found = 1
    end
  end
  if (not correct) or (not delay_found) or (delay gt 3n)
    let errors = errors + 1
  end
  if delay gt delay_max
    let delay_max = delay
  end
  let diff_mv  = diff_now*1000
  let delay_ps = delay*1e12
  set shown = none
  if delay gt 0
    set shown = "$&delay_ps"
  end
  echo "strobe $&k  swap $&swapped  diff_mv $&diff_mv  expected $&expected  out $&sampled  correct $&correct  delay_ps $shown"
  let k = k + 1
end

let delay_max_ns = delay_max*1e9
print errors delay_max_ns delay_check_ns
.endc
.end
