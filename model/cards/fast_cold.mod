* deserfront model card at fast_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = fast_cold
.model deserfront_model deserfront
+ zt=1585.41 f0=1.20665e+10 q=0.783698 in_rms=1.58893e-06
+ offset0=-0.00351223 lsb=-0.00473844
+ vin=1.39284 rin=20.1338 vcm_drop=0.782107
