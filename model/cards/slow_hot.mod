* deserfront model card at slow_hot, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = slow_hot
.model deserfront_model deserfront
+ zt=1694.39 f0=7.36197e+09 q=0.806917 in_rms=1.66753e-06
+ offset0=-0.00330216 lsb=-0.00445472
+ vin=0.928798 rin=37.8419 vcm_drop=0.932557
