* deserfront model card at typ, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = typ
.model deserfront_model deserfront
+ zt=1782.48 f0=9.06083e+09 q=0.800742 in_rms=1.70076e-06
+ offset0=-0.00357657 lsb=-0.00483848
+ zt_low=358.494 f0_low=9.20898e+09 q_low=0.827267 in_rms_low=9.29922e-06
+ offset0_low=-0.0042382 lsb_low=-0.00574787
+ vin=1.17424 rin=27.6828 vcm_drop=0.886824
