comparator unit testbench, trip points in both swap states
* ---------------------------------------------------------------------------
* comparator_trip.sp    comparator trip points by binary search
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

* preset_mv is the input of the trial before the one searched, so the held
* decision is known; inject_mv adds a known offset at INP for the self-test
.param cm_drop   = 0.75
.param preset_mv = -10
.param inject_mv = 0

VCC    vcc  0 {vdd}
VDDL   vddl 0 {vdd_logic}
IBIAS  vcc ibias 20u

* One trial at preset_mv, STROBE high from 1 ns to 4 ns, then the searched
* trial from 4 ns, with STROBE rising 15 ns later and OUT read 5 ns after.
VTEST  test  0 dc 0
VSTEP  step  0 pwl(0 0 4n 0 4.05n 1)
BDIFF  diff  0 v = {preset_mv/1000}*(1 - v(step)) + v(test)*v(step)
BINP   inps  0 v = {vdd - cm_drop + inject_mv/1000} + v(diff)/2
BINN   inns  0 v = {vdd - cm_drop} - v(diff)/2
RINP   inps  inp 25
RINN   inns  inn 25

VSTRB  strobe 0 pwl(0 0 1n 0 1.05n {vdd_logic} 4n {vdd_logic} 4.05n 0
+                   19n 0 19.05n {vdd_logic})
VSWAP  swap   0 dc 0

CCOMP  out 0 5f

* logic supply as a vector for .control
.csparam logic_supply = {vdd_logic}

XDUT   inp inn swap strobe out ibias vcc vddl 0  comparator

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------

.control
set num_threads=1
option method=gear reltol=1e-4 noinit
save v(out) v(vddl)

* OUT is read at 24 ns. Each search brackets the trip point between -8 mV
* and +8 mV and halves the bracket twelve times, to 4 uV. A read that is not
* within 10% of a rail counts as unclean, and a bracket whose ends give the
* same decision fails the search.
let bound    = 8m
let halvings = 12
let unclean  = 0
let failures = 0
let trips    = vector(2)

* Vectors made after a tran belong to its plot and vanish with the next,
* so every loop vector is made here, in the constant plot, first.
let lo = 0
let hi = 0
let mid = 0
let n = 0
let vl = 0
let read = 0
let read_lo = 0
let read_hi = 0
let above = 0
let above_lo = 0
let above_hi = 0
let swap_level = 0

let swap_state = 0
while swap_state lt 2
  let swap_level = swap_state*logic_supply
  alter vswap dc = $&swap_level
  let lo = -bound
  let hi = bound

  * bracket ends; "above" means the decision for INP above INN
  alter vtest dc = $&lo
  tran 5p 24.5n
  let vl = v(vddl)[0]
  meas tran read_lo find v(out) at=24n
  alter vtest dc = $&hi
  tran 5p 24.5n
  meas tran read_hi find v(out) at=24n
  let above_lo = (read_lo gt vl/2) ne swap_state
  let above_hi = (read_hi gt vl/2) ne swap_state
  if above_lo or (not above_hi)
    let failures = failures + 1
  end

  let n = 0
  while n lt halvings
    let mid = (lo + hi)/2
    alter vtest dc = $&mid
    tran 5p 24.5n
    let read = -1
    meas tran read find v(out) at=24n
    if (read gt 0.1*vl) and (read lt 0.9*vl)
      let unclean = unclean + 1
    end
    if read lt 0
      let failures = failures + 1
    end
    let above = (read gt vl/2) ne swap_state
    if above
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let trips[swap_state] = (lo + hi)/2
  let swap_state = swap_state + 1
end

let trip_swap0_mv = trips[0]*1000
let trip_swap1_mv = trips[1]*1000
let trip_mean_mv  = (trip_swap0_mv + trip_swap1_mv)/2
print trip_swap0_mv trip_swap1_mv trip_mean_mv unclean failures
.endc
.end
