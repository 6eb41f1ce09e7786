trim_dac step testbench
* ---------------------------------------------------------------------------
* trim_dac_step.sp    trim DAC settling across the MSB transition
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Models and corner, for hand runs (typ)
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=2.5 vdd_logic=1.2

.include ../../cells/trim_dac.spice

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------

VCC  vcc  0 {vdd}
VDDL vddl 0 {vdd_logic}

* bias current through a pMOS mirror, as from the bias block
IREF pbias 0 10u
XPR  pbias pbias vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO  ibias pbias vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-base emitters at typical
VSP sinkp 0 1.09
VSN sinkn 0 1.09

* code 31 to 32 at 5 ns and back at 25 ns, 50 ps edges as from the bridges
.param up=5n down=25n edge=50p
VD5 d5 0 pwl(0 0 {up} 0 {up+edge} {vdd_logic} {down} {vdd_logic} {down+edge} 0)
VD4 d4 0 pwl(0 {vdd_logic} {up} {vdd_logic} {up+edge} 0 {down} 0 {down+edge} {vdd_logic})
VD3 d3 0 pwl(0 {vdd_logic} {up} {vdd_logic} {up+edge} 0 {down} 0 {down+edge} {vdd_logic})
VD2 d2 0 pwl(0 {vdd_logic} {up} {vdd_logic} {up+edge} 0 {down} 0 {down+edge} {vdd_logic})
VD1 d1 0 pwl(0 {vdd_logic} {up} {vdd_logic} {up+edge} 0 {down} 0 {down+edge} {vdd_logic})
VD0 d0 0 pwl(0 {vdd_logic} {up} {vdd_logic} {up+edge} 0 {down} 0 {down+edge} {vdd_logic})

* half cell on its final side
VDH dh 0 {vdd_logic}

XDUT sinkp sinkn basep basen d5 d4 d3 d2 d1 d0 dh ibias vddl vcc vcc vddl 0 trim_dac
RBP  basep vcc 1meg
RBN  basen vcc 1meg

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(VSP) i(VSN)
tran 5p 45n

* differential output in LSB of 1.25 uA, and the total current
let diff = (i(VSN) - i(VSP))/1.25u
let total = -(i(VSP) + i(VSN))*1e6
meas tran settled31 avg diff from=3n to=5n
meas tran settled32 avg diff from=23n to=25n
let errup = abs(diff - settled32)
let errdown = abs(diff - settled31)
meas tran at_strobe_up find errup at=20n
meas tran at_strobe_down find errdown at=40n
meas tran within_up when errup=0.1 cross=last from=5n to=25n
meas tran within_down when errdown=0.1 cross=last from=25n to=45n
meas tran total_min min total from=4n to=45n
meas tran total_max max total from=4n to=45n

let step = settled32 - settled31
let settle_up = (within_up - 5n)*1e9
let settle_down = (within_down - 25n)*1e9
echo step_31_32_lsb = $&step
echo error_15ns_up_lsb = $&at_strobe_up
echo error_15ns_down_lsb = $&at_strobe_down
echo settle_up_ns = $&settle_up
echo settle_down_ns = $&settle_down
echo total_min_ua = $&total_min
echo total_max_ua = $&total_max
.endc

.end
