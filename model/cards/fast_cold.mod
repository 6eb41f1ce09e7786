* deserfront model card at fast_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = fast_cold
.model deserfront_model deserfront
+ zt=1689.53 f0=1.17718e+10 q=0.787451 in_rms=1.63021e-06
+ offset0=-0.00360376 lsb=-0.00488689
+ zt_low=346.47 f0_low=1.20233e+10 q_low=0.825698 in_rms_low=9.55934e-06
+ offset0_low=-0.0039193 lsb_low=-0.00531582
+ vin=1.39336 rin=20.1597 vcm_drop=0.826399
