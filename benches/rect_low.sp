* Rectifier output at 250 mV peak

.param peak_target=0.24875
.control
let peak_low = 0.2475
let peak_high = 0.25
.endc

.include rect.inc
.end
