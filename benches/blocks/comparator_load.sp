comparator unit testbench, input load and supply current
* ---------------------------------------------------------------------------
* comparator_load.sp    comparator input capacitance and supply current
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
IBIAS  vcc ibias 20u

* INP driven for ac, INN held at the common mode until the control block
* drives it too
VINP   inp 0 dc {vdd - cm_drop} ac 1
VINN   inn 0 dc {vdd - cm_drop} ac 0

* STROBE at the controller's cadence, 10 ns high in every 25 ns
VSTRB  strobe 0 pulse(0 {vdd_logic} 15n 50p 50p 9.95n 25n)
VSWAP  swap   0 dc 0

CCOMP  out 0 5f

* logic supply as a vector for .control
.csparam logic_supply = {vdd_logic}

XDUT   inp inn swap strobe out ibias vcc vddl 0  comparator

* Reference 20 fF on a source of its own; it goes through the same formula
* as INP and must read 20 fF
VREFC  refc 0 dc 0 ac 1
CREF   refc 0 20f

* Reference 10 kohm on a source at VCC; the supply formula must read vdd
* over 10 kohm, 250 uA at typ
VREFR  refr 0 dc {vdd}
RREF   refr 0 10k

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
set num_threads=1
option method=gear reltol=1e-4 noinit

* results made in the constant plot, to outlive the analyses
let cin_ff        = 0
let cin_swap1_ff  = 0
let cin_diff_ff   = 0
let cin_1g_ff     = 0
let cin_5g_ff     = 0
let cref_check_ff = 0
let straight_gate = 0
let preamp_gain = 0

* Input capacitance, latch in reset, first with INN held, then in the other
* swap state, then with INN driven in antiphase as by the macro's signal. A
* source's current flows into its plus node, so the input current is
* -i(VINP). Above about 0.5 GHz the switch resistance hides the pair, so the
* figure falls with frequency; the 10 MHz value is the whole capacitance.
* drive 0 single, 1 swapped, 2 differential
foreach drive 0 1 2
  if $drive eq 1
    alter vswap dc = $&logic_supply
  end
  if $drive eq 2
    alter vswap dc = 0
    alter @vinn[acmag] = 1
    alter @vinn[acphase] = 180
  end
  op
  let straight_gate = v(xdut.gstraight)
  ac dec 20 1meg 10g
  let c_inp = imag(-i(vinp))/(2*pi*frequency)*1e15
  let c_ref = imag(-i(vrefc))/(2*pi*frequency)*1e15
  meas ac c_10m find c_inp at=10e6
  meas ac c_1g  find c_inp at=1e9
  meas ac c_5g  find c_inp at=5e9
  meas ac c_ref_10m find c_ref at=10e6
  echo "drive $drive  straight_gate $&straight_gate  cin_10m_ff $&c_10m  cin_1g_ff $&c_1g  cin_5g_ff $&c_5g"
  if $drive eq 0
    let cin_ff        = c_10m
    let cin_1g_ff     = c_1g
    let cin_5g_ff     = c_5g
    let cref_check_ff = c_ref_10m
  end
  if $drive eq 1
    let cin_swap1_ff = c_10m
  end
  if $drive eq 2
    let cin_diff_ff = c_10m
    let gain = mag(v(xdut.prep) - v(xdut.pren))/mag(v(inp) - v(inn))
    meas ac gain_10m find gain at=10e6
    let preamp_gain = gain_10m
  end
end

* supply current from a transient, idle over the first 15 ns and over a
* whole strobe period after that; VCC includes the 20 uA of IBIAS, which
* the bias block draws from VCC for this block
alter vswap dc = 0
tran 5p 65n
meas tran ivcc_idle  avg i(vcc)   from=5n  to=15n
meas tran ivddl_idle avg i(vddl)  from=5n  to=15n
meas tran ivcc_run   avg i(vcc)   from=40n to=65n
meas tran ivddl_run  avg i(vddl)  from=40n to=65n
meas tran iref_run   avg i(vrefr) from=40n to=65n
meas tran iinp_dc    avg i(vinp)  from=5n  to=15n
let icc_idle_ua   = -ivcc_idle*1e6
let iddl_idle_ua  = -ivddl_idle*1e6
let icc_ua        = -ivcc_run*1e6
let iddl_ua       = -ivddl_run*1e6
let iref_check_ua = -iref_run*1e6
let iinp_na       = -iinp_dc*1e9
* known answers: 20 fF and vdd over 10 kohm
let check_errors = (abs(cref_check_ff - 20) gt 0.2) + (abs(iref_check_ua*1e-6*10k/v(vcc)[0] - 1) gt 0.01)
print check_errors
print cref_check_ff cin_ff cin_swap1_ff cin_diff_ff cin_1g_ff cin_5g_ff preamp_gain
print icc_idle_ua iddl_idle_ua icc_ua iddl_ua iref_check_ua iinp_na
.endc
.end
