* deserfront model card at typ, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = typ
.model deserfront_model deserfront
+ zt=1665.5 f0=9.61851e+09 q=0.76297 in_rms=1.63234e-06
+ offset0=-0.00342348 lsb=-0.00461009
+ vin=1.15229 rin=27.3171 vcm_drop=0.8366
