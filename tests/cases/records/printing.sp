* ---------------------------------------------------------------------------
* printing.sp    deck whose print commands name the recorded figures
* ---------------------------------------------------------------------------

.control
ac lin 1 100meg 100meg
let preamp_gain = 12
print preamp_gain
let preamp_noise_mv = 10
let output_noise_mv = preamp_noise_mv / preamp_gain
print preamp_noise_mv output_noise_mv
.endc
.end
