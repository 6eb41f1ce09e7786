* deserfront model card at slow_hot, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = slow_hot
.model deserfront_model deserfront
+ zt=1821.81 f0=7.07218e+09 q=0.813098 in_rms=1.75655e-06
+ offset0=-0.00343824 lsb=-0.00467823
+ zt_low=383.013 f0_low=7.21282e+09 q_low=0.808894 in_rms_low=8.58483e-06
+ offset0_low=-0.00454681 lsb_low=-0.00622668
+ vin=0.930096 rin=37.8912 vcm_drop=0.935694
