* Rectifier output at 250 mV peak

* Six passes: at typ and slow_cold the start lies above the settled output,
* and ten passes gave no figure there in CI; fast_hot settles in three

.param peak_target=0.24875 start_level=1.15 check_vdd=0 max_passes=6
.control
let rf_low = 0.2475
let rf_high = 0.25
.endc

.include rect.inc
.end
