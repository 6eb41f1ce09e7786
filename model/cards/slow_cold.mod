* deserfront model card at slow_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = slow_cold
.model deserfront_model deserfront
+ zt=1706.26 f0=9.26677e+09 q=0.781207 in_rms=1.53269e-06
+ offset0=-0.00340554 lsb=-0.00459837
+ vin=1.0307 rin=25.393 vcm_drop=0.767712
