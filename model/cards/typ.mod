* deserfront model card at typ, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = typ
.model deserfront_model deserfront
+ zt=1665.6 f0=9.32207e+09 q=0.798523 in_rms=1.63393e-06
+ offset0=-0.0034505 lsb=-0.00464487
+ vin=1.17338 rin=27.6464 vcm_drop=0.858421
