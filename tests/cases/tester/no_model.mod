* deserfront model card at typ that names another device type
* corner = typ
.model deserfront_model npn
+ offset0=-0.0304 lsb=-0.00456
+ offset0_low=0.0152 lsb_low=-0.0019
