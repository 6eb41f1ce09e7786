* deserfront model card at fast_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner; do not edit
* corner = fast_cold
.model deserfront_model deserfront
+ zt=1634.92 f0=1.26005e+10 q=0.747297 in_rms=1.57717e-06
+ offset0=-0.0036406 lsb=-0.0049099
+ vin=1.37194 rin=19.6067 vcm_drop=0.815163
