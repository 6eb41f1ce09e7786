* deserfront model card at slow_hot, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = slow_hot
.model deserfront_model deserfront
+ zt=1821.96 f0=7.07034e+09 q=0.813061 in_rms=1.75639e-06
+ offset0=-0.00343705 lsb=-0.00467655
+ zt_low=383.043 f0_low=7.21071e+09 q_low=0.808863 in_rms_low=8.58425e-06
+ offset0_low=-0.00454531 lsb_low=-0.00622449
+ vin=0.930096 rin=37.8912 vcm_drop=0.947321
