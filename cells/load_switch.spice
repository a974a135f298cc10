* Load switch

.subckt load_switch STORE VSS EN VLOAD

* Buffer EN
* EN comes from nanoamp stages with microsecond edges. The long first inverter
* limits the crossing current while EN passes mid-rail, and the second restores the edge.
* The gates below use L = 0.3 um, which keeps the drivers near 2 nA of leakage at tt
* and still switches in nanoseconds at ss and 0.8 V.
XMP1 enb EN STORE STORE sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the crossing current while EN is mid-rail
XMN1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP1
XMP2 eni enb STORE STORE sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L = 0.3 um for low leakage, twice the NMOS for balanced edges
XMN2 eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L = 0.3 um for low leakage

* Drive the discharge gate (NOR of EN and hon)
* The discharge can turn on only after the header gate has risen (hon low).
XMP3 nor_mid eni STORE STORE sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the NMOS width
XMP4 vd hon nor_mid STORE sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMP3
XMN3 vd eni VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L = 0.3 um for low leakage
XMN4 vd hon VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMN3

* Flag the discharge off
* Skewed low so that doff rises only once vd is near VSS and the discharge is off.
XMP5 doff vd STORE STORE sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so doff rises only once vd is low
XMN5 doff vd VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-down for the skew

* Drive the header gate (NAND of EN and doff)
* The header can turn on only after the discharge gate has fallen (doff high).
* The pull-down pair is sized to swing the header gate (about 0.1 pF) in tens of ns at ss.
XMP6 vg eni STORE STORE sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, L = 0.3 um for low leakage
XMP7 vg doff STORE STORE sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMP6
XMN6 vg eni nand_mid VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair swings the header gate in tens of ns at ss
XMN7 nand_mid doff VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMN6

* Flag the header on
* Skewed high so that hon falls only once vg is near STORE and the header is off.
XMP8 hon vg STORE STORE sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong pull-up for the skew
XMN8 hon vg VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so hon falls only once vg is near STORE

* Switch the load rail
* 40 um at the shortest hv length gives 32 uA at |Vgs| = 0.80 V, ss, 0 C, and 2 kOhm
* in triode, against 20 uA and 25 kOhm needed. Off leakage is 0.2 nA at ff, 70 C, 1.4 V.
XMH VLOAD vg STORE STORE sg13_hv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ sized by current at ss, 0 C (see above)

* Discharge the load rail
* Holds VLOAD against header leakage and the header drain junction current on a
* STORE ramp, and empties 100 pF in about a microsecond once the header is off.
XMD VLOAD vd VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties 100 pF in about a microsecond

* Add wire loads
XCW1 EN VSS cparasitic c=3f
XCW2 enb VSS cparasitic c=1f
XCW3 eni VSS cparasitic c=2f
XCW4 vd VSS cparasitic c=3f
XCW5 doff VSS cparasitic c=1f
XCW6 vg VSS cparasitic c=5f
XCW7 hon VSS cparasitic c=1f
XCW8 VLOAD VSS cparasitic c=10f
XCW9 nor_mid VSS cparasitic c=0.5f    $ stack nodes: a few um of Metal1 each
XCW10 nand_mid VSS cparasitic c=0.5f

.ends load_switch
