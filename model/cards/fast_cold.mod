* deserfront model card at fast_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = fast_cold
.model deserfront_model deserfront
+ zt=1688.85 f0=1.17776e+10 q=0.787493 in_rms=1.6303e-06
+ offset0=-0.00361029 lsb=-0.00489598
+ zt_low=346.329 f0_low=1.203e+10 q_low=0.825713 in_rms_low=9.55987e-06
+ offset0_low=-0.00392632 lsb_low=-0.00532566
+ vin=1.39336 rin=20.1597 vcm_drop=0.783422
