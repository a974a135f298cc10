* Wake-up divider

.subckt wake_div STORE VSS TAP T0 T1 T2 T3 HYSTB

* Every segment is built from one unit rhigh (w=0.5u l=79.8u, 258.7 kOhm at typ) so
* that ratios track over corners, temperature and mismatch. Code 8 with HYSTB high
* puts 85 units (22.0 MOhm) in the string and 40 of them below TAP.

* Build the hysteresis segment (13 units)
XRH1 STORE hyst_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit, 258.7 kOhm at typ; minimum rhigh width (Rhi.a), 85 units make the 22 MOhm string
XRH2 hyst_1 hyst_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH3 hyst_2 hyst_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH4 hyst_3 hyst_4 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH5 hyst_4 hyst_5 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH6 hyst_5 hyst_6 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH7 hyst_6 hyst_7 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH8 hyst_7 hyst_8 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH9 hyst_8 hyst_9 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH10 hyst_9 hyst_10 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH11 hyst_10 hyst_11 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH12 hyst_11 hyst_12 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRH13 hyst_12 seg3 VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build trim segment 3 (16 units)
XR3_1 seg3 trim3_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_2 trim3_1 trim3_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_3 trim3_2 trim3_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_4 trim3_3 trim3_4 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_5 trim3_4 trim3_5 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_6 trim3_5 trim3_6 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_7 trim3_6 trim3_7 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_8 trim3_7 trim3_8 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_9 trim3_8 trim3_9 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_10 trim3_9 trim3_10 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_11 trim3_10 trim3_11 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_12 trim3_11 trim3_12 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_13 trim3_12 trim3_13 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_14 trim3_13 trim3_14 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_15 trim3_14 trim3_15 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR3_16 trim3_15 seg2 VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build trim segment 2 (8 units)
XR2_1 seg2 trim2_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_2 trim2_1 trim2_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_3 trim2_2 trim2_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_4 trim2_3 trim2_4 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_5 trim2_4 trim2_5 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_6 trim2_5 trim2_6 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_7 trim2_6 trim2_7 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR2_8 trim2_7 seg1 VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build trim segment 1 (4 units)
XR1_1 seg1 trim1_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR1_2 trim1_1 trim1_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR1_3 trim1_2 trim1_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR1_4 trim1_3 seg0 VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build trim segment 0 (2 units)
XR0_1 seg0 trim0_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XR0_2 trim0_1 fixed VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build the fixed upper segment (16 units)
XRF1 fixed fixed_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF2 fixed_1 fixed_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF3 fixed_2 fixed_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF4 fixed_3 fixed_4 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF5 fixed_4 fixed_5 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF6 fixed_5 fixed_6 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF7 fixed_6 fixed_7 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF8 fixed_7 fixed_8 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF9 fixed_8 fixed_9 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF10 fixed_9 fixed_10 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF11 fixed_10 fixed_11 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF12 fixed_11 fixed_12 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF13 fixed_12 fixed_13 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF14 fixed_13 fixed_14 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF15 fixed_14 fixed_15 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRF16 fixed_15 TAP VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Build the lower leg (40 units)
XRL1 TAP lower_1 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL2 lower_1 lower_2 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL3 lower_2 lower_3 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL4 lower_3 lower_4 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL5 lower_4 lower_5 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL6 lower_5 lower_6 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL7 lower_6 lower_7 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL8 lower_7 lower_8 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL9 lower_8 lower_9 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL10 lower_9 lower_10 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL11 lower_10 lower_11 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL12 lower_11 lower_12 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL13 lower_12 lower_13 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL14 lower_13 lower_14 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL15 lower_14 lower_15 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL16 lower_15 lower_16 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL17 lower_16 lower_17 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL18 lower_17 lower_18 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL19 lower_18 lower_19 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL20 lower_19 lower_20 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL21 lower_20 lower_21 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL22 lower_21 lower_22 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL23 lower_22 lower_23 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL24 lower_23 lower_24 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL25 lower_24 lower_25 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL26 lower_25 lower_26 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL27 lower_26 lower_27 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL28 lower_27 lower_28 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL29 lower_28 lower_29 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL30 lower_29 lower_30 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL31 lower_30 lower_31 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL32 lower_31 lower_32 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL33 lower_32 lower_33 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL34 lower_33 lower_34 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL35 lower_34 lower_35 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL36 lower_35 lower_36 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL37 lower_36 lower_37 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL38 lower_37 lower_38 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL39 lower_38 lower_39 VSS rhigh w=0.5u l=79.8u b=0 $ unit
XRL40 lower_39 VSS VSS rhigh w=0.5u l=79.8u b=0 $ unit

* Short the trim segments
* At a decision TAP equals VREF, so the lowest trim switch sits at 1.4 VREF or more,
* with up to 0.5 V of body bias. 6u/0.2u gives about 7 kOhm there at ss, 0 C. Keep
* the trim switches short, because an on switch's gate current (about 60 pA/um2 at
* ff, 70 C) leaves the string and shifts the ratio as much as its on-resistance.
XM3 seg2 T3 seg3 STORE sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 7 kOhm on at ss, 0 C, against 517 kOhm for one code step
XM2 seg1 T2 seg2 STORE sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XM3
XM1 seg0 T1 seg1 STORE sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XM3
XM0 fixed T0 seg0 STORE sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XM3

* Short the hysteresis segment
* It is off at Vgs = 0 while the release level is judged, so it is long and narrow
* for low leakage. With its source on STORE it still gives 57 kOhm at ss, 0 C and
* 0.69 V, 1.4 % of the segment.
XMH seg3 HYSTB STORE STORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for low leakage while open

* Add wire loads
XCW1 TAP VSS cparasitic c=5f
XCW2 HYSTB VSS cparasitic c=3f
XCW3 seg3 VSS cparasitic c=1f
XCW4 seg2 VSS cparasitic c=1f
XCW5 seg1 VSS cparasitic c=1f
XCW6 seg0 VSS cparasitic c=1f
XCW7 fixed VSS cparasitic c=1f

.ends wake_div
