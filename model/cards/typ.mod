* deserfront model card at typ, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = typ
.model deserfront_model deserfront
+ zt=1782.11 f0=9.06459e+09 q=0.800781 in_rms=1.70089e-06
+ offset0=-0.00357989 lsb=-0.0048431
+ zt_low=358.419 f0_low=9.21302e+09 q_low=0.827309 in_rms_low=9.29979e-06
+ offset0_low=-0.00424204 lsb_low=-0.00575331
+ vin=1.17424 rin=27.6828 vcm_drop=0.860476
