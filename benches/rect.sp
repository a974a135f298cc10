* Rectifier output at 350 mV peak

.param peak_target=0.34825
.control
let peak_low = 0.3465
let peak_high = 0.35
.endc

.include rect.inc
.end
