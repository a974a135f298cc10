* check that the mismatch sample persisted through the run
.include vref35.ctl
setplot const
let vref_shift_uv = abs(vref35[1] - vref35[0]) * 1e6
print vref35[0] vref_shift_uv
if vref_shift_uv > 1
  echo Error: VREF at code 8 and 35 C moved by $&vref_shift_uv uV during the run, so the mismatch sample did not persist
end
