* deserfront model card at slow_hot for the tester tests
* corner = slow_hot
.model deserfront_model deserfront
+ offset0=-0.0304 lsb=-0.00456
+ offset0_low=0.0152 lsb_low=-0.0019
