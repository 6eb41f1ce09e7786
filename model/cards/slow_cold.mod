* deserfront model card at slow_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = slow_cold
.model deserfront_model deserfront
+ zt=1777.29 f0=8.99984e+09 q=0.825808 in_rms=1.54576e-06
+ offset0=-0.00364683 lsb=-0.00491265
+ vin=1.04003 rin=25.7004 vcm_drop=0.906832
