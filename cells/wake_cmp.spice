* Wake-up comparator
.subckt wake_cmp STORE VSS INP INN NBIAS READY OUT HYSTB

* Input pair and tail
XMIN D1 INN T VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 um2 for matching; VGS near NBIAS leaves the tail 0.25 V at 0.70 V STORE
XMIP O1 INP T VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMIN
XMT T NBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four reference units, about 25 nA at typ

* Mirror load
XMLD D1 D1 STORE STORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate on O1 keeps the lag near 1 mV at the input
XMLM O1 D1 STORE STORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMLD

* Second stage
XMS O2 O1 STORE STORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the load; twice XMK's current at zero input, about -0.6 mV of systematic offset that the trim removes
XMK1 O2 NBIAS K1 VSS sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units, doubled in length: a quarter of the tail, less DIBL at O2 = STORE
XMK2 K1 NBIAS VSS VSS sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as above

* Hold while READY is low
* O1 is forced high, the first stage's own "below threshold" level, so no decision taken before
* the reference runs survives READY.
XMH1 H1 READY STORE STORE sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series keep the leak into O1 low when off
XMH2 O1 READY H1 STORE sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMH3 O2 READYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears O2, which has no bias before NBIAS exists
XMRN READYB READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMRP READYB READY STORE STORE sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* Outputs, HYSTB = NAND(O2, READY)
XMNA HYSTB O2 NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one small divider gate
XMNB NA READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as above
XMPA HYSTB O2 STORE STORE sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as above
XMPB HYSTB READY STORE STORE sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as above
XMON OUT HYSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the load switch's input inverter
XMOP OUT HYSTB STORE STORE sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges

* Wire loads
XCW1 O1 VSS cparasitic c=2f
XCW2 O2 VSS cparasitic c=2f
XCW3 HYSTB VSS cparasitic c=2f
XCW4 OUT VSS cparasitic c=2f
XCW5 T VSS cparasitic c=1f
XCW6 D1 VSS cparasitic c=1f
XCW7 K1 VSS cparasitic c=0.5f
XCW8 H1 VSS cparasitic c=0.5f    $ stack nodes: a few um of Metal1 each
XCW9 NA VSS cparasitic c=0.5f
.ends wake_cmp
