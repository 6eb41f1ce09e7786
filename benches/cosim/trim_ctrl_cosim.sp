trim_ctrl d_cosim smoke test
* ---------------------------------------------------------------------------
* trim_ctrl_cosim.sp    trim controller RTL in ngspice through d_cosim
* ---------------------------------------------------------------------------

.param vddl       = 1.2
.param comp_level = 1.2

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Clock rising edges at 5 ns + n * 10 ns
Vclk   clk        0  pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
Vrst   rst_n      0  pwl(0 0 22n 0 22.05n {vddl})
Vstart trim_start 0  pwl(0 0 41n 0 41.05n {vddl})
Vcomp  comp       0  dc {comp_level}

* trim_start stays high to the end, as a tester that waits for trim_done
* holds it, so exactly one search must run.

* fuse_sel is pulsed between clock edges of the first pass, with fuse_code
* at 0 and then at 38 (100110), which reads 25 with the bits reversed.
Vfsel  fuse_sel   0  pwl(0 0 122n 0 122.05n {vddl} 148n {vddl} 148.05n 0)
Vfc5   fuse_code5 0  pwl(0 0 130n 0 130.05n {vddl} 160n {vddl} 160.05n 0)
Vfc2   fuse_code2 0  pwl(0 0 130n 0 130.05n {vddl} 160n {vddl} 160.05n 0)
Vfc1   fuse_code1 0  pwl(0 0 130n 0 130.05n {vddl} 160n {vddl} 160.05n 0)
Vfc4   fuse_code4 0  dc 0
Vfc3   fuse_code3 0  dc 0
Vfc0   fuse_code0 0  dc 0

* fuse_code_low holds 21 (010101). gain falls for 3 ns while fuse_sel is
* high, which puts 21 on dac, and for 20 ns in the first pass, which must
* leave the search alone.
Vfcl5  fuse_code_low5 0  dc 0
Vfcl4  fuse_code_low4 0  dc {vddl}
Vfcl3  fuse_code_low3 0  dc 0
Vfcl2  fuse_code_low2 0  dc {vddl}
Vfcl1  fuse_code_low1 0  dc 0
Vfcl0  fuse_code_low0 0  dc {vddl}
Vgain  gain           0  pwl(0 {vddl} 144n {vddl} 144.05n 0 147n 0 147.05n {vddl}
+                            165n {vddl} 165.05n 0 185n 0 185.05n {vddl})

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------

* Thresholds are equal because a band between them yields unknown, and
* Icarus treats 0 to x and x to 1 as two rising clock edges.
Ain  [clk rst_n trim_start comp fuse_sel
+     fuse_code5 fuse_code4 fuse_code3 fuse_code2 fuse_code1 fuse_code0
+     fuse_code_low5 fuse_code_low4 fuse_code_low3 fuse_code_low2 fuse_code_low1 fuse_code_low0
+     gain]
+    [clk_d rst_n_d trim_start_d comp_d fuse_sel_d
+     fuse_code5_d fuse_code4_d fuse_code3_d fuse_code2_d fuse_code1_d fuse_code0_d
+     fuse_code_low5_d fuse_code_low4_d fuse_code_low3_d fuse_code_low2_d fuse_code_low1_d
+     fuse_code_low0_d gain_d] to_logic
.model to_logic adc_bridge(in_low={vddl/2} in_high={vddl/2}
+                          rise_delay=50p fall_delay=50p)

* d_cosim takes one input and one output vector, each in Verilog port
* order with buses MSB first.
Actrl [clk_d rst_n_d trim_start_d comp_d fuse_sel_d
+      fuse_code5_d fuse_code4_d fuse_code3_d fuse_code2_d fuse_code1_d fuse_code0_d
+      fuse_code_low5_d fuse_code_low4_d fuse_code_low3_d fuse_code_low2_d fuse_code_low1_d
+      fuse_code_low0_d gain_d]
+     [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d trim_done_d
+      code5_d code4_d code3_d code2_d code1_d code0_d] trim_ctrl
.model trim_ctrl d_cosim(simulation="ivlng" sim_args=["build/cosim/trim_ctrl.vvp"]
+                        delay=50p)

Aout [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d half_d swap_d strobe_d trim_done_d
+     code5_d code4_d code3_d code2_d code1_d code0_d]
+    [dac5 dac4 dac3 dac2 dac1 dac0 half swap strobe trim_done
+     code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+                           t_rise=50p t_fall=50p)

* Codes as voltages for the measurements (1 V per LSB)
Bdac  dac_value  0 v = (32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2)
+                      + 2*v(dac1) + v(dac0)) / {vddl}
Bcode code_value 0 v = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2)
+                      + 2*v(code1) + v(code0)) / {vddl}

.control
set num_threads=1
save clk rst_n trim_start fuse_sel dac4 dac_value code_value half swap strobe trim_done
tran 10p 400n

* trim_start is first sampled at 45 ns and passes the synchroniser and the
* edge detector, so the search starts at 75 ns. First decision at 95 ns,
* second pass from 195 ns, done at 315 ns on the 28th rising edge after
* trim_start rose. With comp high every trial is kept, so the fused codes
* on dac leave the search alone.
meas tran dac_reset        find v(dac_value)  at=20n
meas tran half_reset       find v(half)       at=20n
meas tran half_fall        when v(half)=0.6   fall=1
meas tran half_pass1       avg  v(half)       from=76n  to=121n
meas tran half_fuse_rise   when v(half)=0.6   rise=2
meas tran dac_fuse_zero    find v(dac_value)  at=127n
meas tran half_fused       find v(half)       at=127n
meas tran dac_fuse_code    find v(dac_value)  at=142n
meas tran code_fused       find v(code_value) at=142n
meas tran dac_fuse_low     find v(dac_value)  at=146n
meas tran dac_released     find v(dac_value)  at=152n
meas tran half_released    avg  v(half)       from=149n to=194n
meas tran dac_first_change when v(dac4)=0.6   rise=1
meas tran dac_pass1_end    find v(dac_value)  at=190n
* rst_n is low from the start and has no falling edge, so half takes its
* reset value at the first clock edge, and rises with fuse_sel and again
* with the second pass.
meas tran half_rise        when v(half)=0.6   rise=3
meas tran swap_rise        when v(swap)=0.6   rise=1
meas tran swap_pass2       find v(swap)       at=230n
meas tran half_pass2       min  v(half)       from=196n to=400n
meas tran dac_pass2_end    find v(dac_value)  at=310n
meas tran strobe_first     when v(strobe)=0.6 rise=1
meas tran strobe_last      when v(strobe)=0.6 rise=12
meas tran strobe_high      avg  v(strobe)     from=330n to=400n
meas tran done_time        when v(trim_done)=0.6 rise=1
meas tran code_final       find v(code_value) at=395n
meas tran dac_final        find v(dac_value)  at=395n
meas tran half_final       find v(half)       at=395n
meas tran swap_final       find v(swap)       at=395n
meas tran done_final       find v(trim_done)  at=395n
.endc

.end
