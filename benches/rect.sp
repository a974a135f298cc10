* Rectifier output at 350 mV peak

.param peak_target=0.34825 check_vdd=1 max_passes=3
.control
let rf_low = 0.3465
let rf_high = 0.35
.endc

.include rect.inc
.end
