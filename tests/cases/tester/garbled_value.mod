* deserfront model card at typ whose lsb is not a number
* corner = typ
.model deserfront_model deserfront
+ offset0=-0.0304 lsb=-4.56mV/code
+ offset0_low=0.0152 lsb_low=-0.0019
