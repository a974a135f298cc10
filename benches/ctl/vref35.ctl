* measure VREF at code 8 and 35 C, STORE held at the corner level
setplot const
let trial = 8
.include setcode.ctl
alterparam s0 = 0
alterparam t1 = 50u
alterparam s1 = $&vdd_level
alterparam t2 = 100u
alterparam s2 = $&vdd_level
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
alterparam rf_amp = 0
reset
option temp=35
tran 0.2u 100u 0 0.2u
let vref_code8 = 0
meas tran vref_code8 find v(xdut.vref) at=99u
let const.vref35[const.nvref] = vref_code8
let const.nvref = const.nvref + 1
destroy $curplot
