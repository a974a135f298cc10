* Quasi-diode eta at the ten ladder positions

* Tap k of the ten-diode ladder sits at k/10 of STORE. Odd positions are each
* stage's first diode (well on its cathode, P), even positions its second
* (well on the stage's input, two taps down, VSS in stage 1). Stage 1's first
* diode has its anode on VSS in the pump, so position 1 holds its anode there
* and moves its cathode with its well.
* The ladder is set for STORE at 1.2 V and at 1.4 V whatever the corner's vdd,
* because the pump holds its ladder there, and at the corner's vdd as well.
.param swing=0.1

* Vertical PNP under each p+ region: the region's drawn area and perimeter as
* the emitter, the well as the base, the substrate as the collector. The MOS
* model has no such path, so the bench adds it. The collector area is set so
* that each PNP's collector junction holds half the capacitance that the kit's
* n-well diode (ddnwpsub) gives the drawn well of 1552 um2 and 158 um, 144 fF.
.param anode_area=285p anode_perimeter=1557u drain_area=294p drain_perimeter=1618.8u
.param well_half_area=74p well_half_perimeter=79u

* one diode with its anode, cathode and well currents sensed
.subckt sensed A K W SUB
Xdiode anode cathode well qdiode
Vanode A anode 0
Vcathode cathode K 0
Vwell well W 0
Xpnp_anode SUB well anode pnpMPA a={anode_area} p={anode_perimeter} ac={well_half_area} pc={well_half_perimeter}
Xpnp_cathode SUB well cathode pnpMPA a={drain_area} p={drain_perimeter} ac={well_half_area} pc={well_half_perimeter}
.ends sensed

* one position: the diode forward, reversed and at rest around its cathode
.subckt position K W
Vforward af K {swing}
Xforward af K W sub_forward sensed
Vsub_forward sub_forward 0 0
Vreverse ar K {-swing}
Xreverse ar K W sub_reverse sensed
Vsub_reverse sub_reverse 0 0
Xrest K K W sub_rest sensed
Vsub_rest sub_rest 0 0
.ends position

* position 1: anode on VSS, the cathode and its well below and above it
.subckt grounded_position
Vforward kf 0 {-swing}
Xforward 0 kf kf sub_forward sensed
Vsub_forward sub_forward 0 0
Vreverse kr 0 {swing}
Xreverse 0 kr kr sub_reverse sensed
Vsub_reverse sub_reverse 0 0
Xrest 0 0 0 sub_rest sensed
Vsub_rest sub_rest 0 0
.ends grounded_position

* one ladder at a STORE level
.subckt ladder level=1.2
Vtap1 n1 0 {0.1 * level}
Vtap2 n2 0 {0.2 * level}
Vtap3 n3 0 {0.3 * level}
Vtap4 n4 0 {0.4 * level}
Vtap5 n5 0 {0.5 * level}
Vtap6 n6 0 {0.6 * level}
Vtap7 n7 0 {0.7 * level}
Vtap8 n8 0 {0.8 * level}
Vtap9 n9 0 {0.9 * level}
Vtap10 n10 0 {level}
Xp1 grounded_position
Xp2 n2 0 position
Xp3 n3 n3 position
Xp4 n4 n2 position
Xp5 n5 n5 position
Xp6 n6 n4 position
Xp7 n7 n7 position
Xp8 n8 n6 position
Xp9 n9 n9 position
Xp10 n10 n8 position
.ends ladder

Xl12 ladder level=1.2
Xl14 ladder level=1.4
Xlvdd ladder level={vdd}

.control
op

* print eta, well and substrate currents for every position
foreach ladder l12 l14 lvdd
  foreach k 1 2 3 4 5 6 7 8 9 10
    let anode_forward = i(v.x{$ladder}.xp{$k}.xforward.vanode)
    let cathode_forward = i(v.x{$ladder}.xp{$k}.xforward.vcathode)
    let anode_reverse = abs(i(v.x{$ladder}.xp{$k}.xreverse.vanode))
    let cathode_reverse = abs(i(v.x{$ladder}.xp{$k}.xreverse.vcathode))
    let eta_anode = 100 * anode_forward / (anode_forward + anode_reverse)
    let eta_cathode = 100 * cathode_forward / (cathode_forward + cathode_reverse)
    let eta = eta_anode
    if eta_cathode lt eta_anode
      let eta = eta_cathode
    end
    let forward_na = 1e9 * cathode_forward
    let reverse_na = 1e9 * cathode_reverse
    let well_na = 1e9 * i(v.x{$ladder}.xp{$k}.xrest.vwell)
    let sub_na = 1e9 * i(v.x{$ladder}.xp{$k}.vsub_rest)
    let sub_forward_na = 1e9 * i(v.x{$ladder}.xp{$k}.vsub_forward)
    echo {$ladder} position {$k}: forward $&forward_na nA, reverse $&reverse_na nA, eta at anode $&eta_anode %, at cathode $&eta_cathode %
    echo eta_pct = $&eta
    echo i_well_na = $&well_na
    echo i_sub_na = $&sub_na
    echo i_sub_forward_na = $&sub_forward_na
  end
end
.endc
.end
