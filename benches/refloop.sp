* Reference loop gain at the mirror gate

* Supply and comparator loads
Vstore store 0 {vdd}
Vtap tap 0 {0.47*vdd}

* Closed loop, the operating point source
xref store 0 vref nbias ready wake_ref
xcmp store 0 tap vref nbias ready out hystb wake_cmp

* Loop broken at the mirror gate
* The mirror gate of each copy is forced to the closed loop's own DC level, so the copies sit at
* its operating point. xbrk returns the loop current into the test source, and xld has its NBIAS
* held as well, so its source current is the gate node's own admittance. T = 1 - i(xbrk)/i(xld).
Epg pgc 0 xref.pg 0 1
xbrk store 0 vref_b nbias_b ready_b wake_ref
xcmp_b store 0 tap vref_b nbias_b ready_b out_b hystb_b wake_cmp
Vtest_b xbrk.pg pgc dc 0 ac 1
xld store 0 vref_l nbias_l ready_l wake_ref
xcmp_l store 0 tap vref_l nbias_l ready_l out_l hystb_l wake_cmp
Vtest_l xld.pg pgc dc 0 ac 1
Enb nbias_l 0 nbias 0 1

* Start the operating point search in the running state, not at zero current
.nodeset v(nbias)=0.15 v(vref)=0.45 v(xref.pg)={vdd-0.40}

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
if (vref_v lt 0.35) or (vref_v gt 0.55)
  echo Error: the operating point is not the running state (VREF $&vref_v V), so the loop gain would be taken at the wrong point
end
let dc_match_mv = 1000 * abs(v(vref_b) - v(vref))
echo "dc_match_mv = $&dc_match_mv"
ac dec 20 1 100meg
let loop = 1 - i(vtest_b) / i(vtest_l)
let loop_mag = mag(loop)
meas ac peak max loop_mag
echo "t_mag = $&peak"
.endc
.end
