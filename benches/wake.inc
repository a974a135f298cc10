* Wake-path fixture
.include ../cells/skov_harvest.spice
.include board.inc
.include match.inc

* trim code and STORE source, changed between runs by alterparam
.param b0=0 b1=0 b2=0 b3=1
.param s0=0.6 t1=700u s1=1.3 t2=1400u s2=0.6 dt3=1u ds3=0 rsrc=1k ic_store=0.6
.param iload=1u force_code=-1 rf_amp=0
.csparam vdd_level = {vdd}

* The comparator's release is a regenerative edge inside slow ramps. With
* ngspice's default truncation tolerance the step runs into it too long and
* Newton fails ('timestep too small'); a tighter tolerance follows the edge.
.option trtol=1
.csparam force_code = {force_code}
.save v(STORE) v(VLOAD) v(xdut.out) v(xdut.hystb) v(xdut.vref) v(xdut.ready) i(Vsrc)

* STORE from a Thevenin source, with the board's storage capacitor. The
* fourth point lies dt3 after t2 and ds3 above s2; a bench that moves it
* puts it back to 1 us and 0 V.
Vsrc src 0 PWL(0 {s0} {t1} {s1} {t2} {s2} {t2 + dt3} {s2 + ds3})
Rsrc src STORE {rsrc}
Cstore STORE 0 1n
.ic v(STORE)={ic_store}

* macro, fed from the 50 ohm source and the L-match
Xdut rf STORE VLOAD T0 T1 T2 T3 0 skov_harvest
Rsource rf_open rf_feed 50
Xmatch rf_feed rf 0 lmatch


* RF source at 915 MHz whose amplitude is the node rf_level, so that the top
* bench can move it during a run (alter vrf_level)
Vrf_level rf_level 0 dc {rf_amp}
Brf rf_open 0 V = V(rf_level) * sin(2 * pi * 915e6 * time)

* Start state of every run: the ladder at its share of STORE, the comparator's
* first and second stage, its outputs and the load rail all at "below threshold".
* The top bench replaces the ladder's share with a settled profile.
.param lad0={0.1 * ic_store} lad1={0.2 * ic_store} lad2={0.3 * ic_store}
.param lad3={0.4 * ic_store} lad4={0.5 * ic_store} lad5={0.6 * ic_store}
.param lad6={0.7 * ic_store} lad7={0.8 * ic_store} lad8={0.9 * ic_store}
.ic v(xdut.xrect.p1)={lad0} v(xdut.xrect.n1)={lad1}
+ v(xdut.xrect.p2)={lad2} v(xdut.xrect.n2)={lad3}
+ v(xdut.xrect.p3)={lad4} v(xdut.xrect.n3)={lad5}
+ v(xdut.xrect.p4)={lad6} v(xdut.xrect.n4)={lad7}
+ v(xdut.xrect.p5)={lad8}
+ v(xdut.xcmp.o1)={ic_store} v(xdut.xcmp.o2)=0
+ v(xdut.out)=0 v(xdut.hystb)={ic_store} v(VLOAD)=0

* sensor core on the load rail
Xcore VLOAD 0 sensor_core iload={iload}

* trim straps: a pin is tied to STORE for a one and to VSS for a zero
RT0H T0 STORE {b0 > 0.5 ? 1 : 1e12}
RT0L T0 0 {b0 > 0.5 ? 1e12 : 1}
RT1H T1 STORE {b1 > 0.5 ? 1 : 1e12}
RT1L T1 0 {b1 > 0.5 ? 1e12 : 1}
RT2H T2 STORE {b2 > 0.5 ? 1 : 1e12}
RT2L T2 0 {b2 > 0.5 ? 1e12 : 1}
RT3H T3 STORE {b3 > 0.5 ? 1 : 1e12}
RT3L T3 0 {b3 > 0.5 ? 1e12 : 1}
