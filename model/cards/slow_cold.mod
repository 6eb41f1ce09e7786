* deserfront model card at slow_cold, written by benches/model.py from the
* transistors' ac, .noise and operating points at this corner, with GAIN
* high and with GAIN low; do not edit
* corner = slow_cold
.model deserfront_model deserfront
+ zt=1932.34 f0=8.85208e+09 q=0.840189 in_rms=1.63802e-06
+ offset0=-0.00382672 lsb=-0.00518024
+ zt_low=423.075 f0_low=9.15876e+09 q_low=0.869571 in_rms_low=9.23888e-06
+ offset0_low=-0.00526687 lsb_low=-0.00718244
+ vin=1.04089 rin=25.7306 vcm_drop=0.992284
