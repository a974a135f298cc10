* Reference loop gain at the mirror gate

* Supply and comparator loads
* STORE ramps up for the start-up run and holds the corner level for the operating point.
Vstore store 0 dc {vdd} pwl(0 0 100u {vdd})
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

* Start the operating point search in the running state
* The levels are taken from a start-up run at the same corner, because the mirror gate sits
* 0.18 to 0.34 V below STORE over the corners, and a fixed guess sent ngspice into its
* transient fallback, whose end is not a DC solution.
.param pg=0 nb=0 vr=0 rdy=0 d2=0 s2=0 vb=0 pd=0 x=0 a=0 b=0 bs=0 rg=0
.nodeset v(xref.pg)={pg} v(nbias)={nb} v(vref)={vr} v(ready)={rdy}
+ v(xref.d2)={d2} v(xref.s2)={s2} v(xref.vb)={vb} v(xref.pd)={pd}
+ v(xref.x)={x} v(xref.a)={a} v(xref.b)={b} v(xref.bs)={bs} v(xref.rg)={rg}
+ v(nbias_b)={nb} v(vref_b)={vr} v(ready_b)={rdy}
+ v(xbrk.d2)={d2} v(xbrk.s2)={s2} v(xbrk.vb)={vb} v(xbrk.pd)={pd}
+ v(xbrk.x)={x} v(xbrk.a)={a} v(xbrk.b)={b} v(xbrk.bs)={bs} v(xbrk.rg)={rg}
+ v(vref_l)={vr} v(ready_l)={rdy}
+ v(xld.d2)={d2} v(xld.s2)={s2} v(xld.vb)={vb} v(xld.pd)={pd}
+ v(xld.x)={x} v(xld.a)={a} v(xld.b)={b} v(xld.bs)={bs} v(xld.rg)={rg}

.control
* start the reference from STORE = 0
tran 0.5u 300u
let last = length(time) - 1
let ready_up = v(ready)[last] / v(store)[last]
if ready_up lt 0.5
  echo Error: READY is low 200 us after the STORE ramp, so the start-up run gives no running state
end
let start_pg = v(xref.pg)[last]
let start_nbias = v(nbias)[last]
let start_vref = v(vref)[last]
let start_ready = v(ready)[last]
let start_d2 = v(xref.d2)[last]
let start_s2 = v(xref.s2)[last]
let start_vb = v(xref.vb)[last]
let start_pd = v(xref.pd)[last]
let start_x = v(xref.x)[last]
let start_a = v(xref.a)[last]
let start_b = v(xref.b)[last]
let start_bs = v(xref.bs)[last]
let start_rg = v(xref.rg)[last]

* set the nodesets to the start-up levels
alterparam pg = $&start_pg
alterparam nb = $&start_nbias
alterparam vr = $&start_vref
alterparam rdy = $&start_ready
alterparam d2 = $&start_d2
alterparam s2 = $&start_s2
alterparam vb = $&start_vb
alterparam pd = $&start_pd
alterparam x = $&start_x
alterparam a = $&start_a
alterparam b = $&start_b
alterparam bs = $&start_bs
alterparam rg = $&start_rg
reset

* check the operating point
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
if (vref_v lt 0.35) or (vref_v gt 0.55)
  echo Error: the operating point is not the running state (VREF $&vref_v V), so the loop gain would be taken at the wrong point
end
let dc_match_mv = 1000 * abs(v(vref_b) - v(vref))
echo "dc_match_mv = $&dc_match_mv"

* loop gain
ac dec 20 1 100meg
let loop = 1 - i(vtest_b) / i(vtest_l)
let loop_mag = mag(loop)
meas ac peak max loop_mag
echo "t_mag = $&peak"
.endc
.end
