* deserfront model card at slow_hot, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = slow_hot
.model deserfront_model deserfront
+ zt=1635.68 f0=7.53315e+09 q=0.773979 in_rms=1.6652e-06
+ offset0=-0.00305168 lsb=-0.00411487
+ vin=0.926392 rin=37.8999 vcm_drop=0.838852
