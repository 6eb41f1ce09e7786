* deserfront model card at slow_hot for the tester tests
* corner = slow_hot
.model deserfront_model deserfront
+ offset0=-0.0304 lsb=-0.00456
