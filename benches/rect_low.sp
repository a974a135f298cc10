* Rectifier output at 250 mV peak

.param peak_target=0.24875 check_vdd=0 max_passes=3
.control
let rf_low = 0.2475
let rf_high = 0.25
.endc

.include rect.inc
.end
