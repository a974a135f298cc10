* Quasi-diode eta at the ten ladder positions

* Tap k of the ten-diode ladder sits at k/10 of STORE, STORE at vdd. Odd
* positions are each stage's first diode (well on its cathode), even
* positions its second (well on the stage's IN, two taps below).
.param tap={vdd/10} swing=0.1

* one position: the same diode forward and reverse around its cathode
.subckt position K W
Xforward af K W qdiode
Vforward af K {swing}
Xreverse ar K W qdiode
Vreverse ar K {-swing}
.ends position

* ladder taps
Vtap1 n1 0 {1*tap}
Vtap2 n2 0 {2*tap}
Vtap3 n3 0 {3*tap}
Vtap4 n4 0 {4*tap}
Vtap5 n5 0 {5*tap}
Vtap6 n6 0 {6*tap}
Vtap7 n7 0 {7*tap}
Vtap8 n8 0 {8*tap}
Vtap9 n9 0 {9*tap}
Vtap10 n10 0 {10*tap}

* positions
Xp1 n1 n1 position
Xp2 n2 0 position
Xp3 n3 n3 position
Xp4 n4 n2 position
Xp5 n5 n5 position
Xp6 n6 n4 position
Xp7 n7 n7 position
Xp8 n8 n6 position
Xp9 n9 n9 position
Xp10 n10 n8 position

.control
op

* print eta for every position
foreach k 1 2 3 4 5 6 7 8 9 10
  let forward = -1e9 * i(v.xp{$k}.vforward)
  let reverse = 1e9 * abs(i(v.xp{$k}.vreverse))
  let eta = 100 * forward / (forward + reverse)
  echo forward_na_$k = $&forward
  echo reverse_na_$k = $&reverse
  echo eta_pct = $&eta
end
.endc
.end
