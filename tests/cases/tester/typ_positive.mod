* deserfront model card at typ for the tester tests, offset above zero
* corner = typ
.model deserfront_model deserfront
+ offset0=0.0304 lsb=-0.00456
+ offset0_low=-0.0145 lsb_low=-0.0019
