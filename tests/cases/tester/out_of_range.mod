* deserfront model card at typ with an offset beyond the trim range
* corner = typ
.model deserfront_model deserfront
+ offset0=0.2 lsb=-0.00456
+ offset0_low=0.0145 lsb_low=-0.0019
