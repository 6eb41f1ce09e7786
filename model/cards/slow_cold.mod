* deserfront model card at slow_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = slow_cold
.model deserfront_model deserfront
+ zt=1931.19 f0=8.8641e+09 q=0.840143 in_rms=1.63827e-06
+ offset0=-0.00383757 lsb=-0.00519523
+ zt_low=422.824 f0_low=9.17197e+09 q_low=0.86956 in_rms_low=9.23972e-06
+ offset0_low=-0.00528101 lsb_low=-0.00720274
+ vin=1.04089 rin=25.7306 vcm_drop=0.910753
