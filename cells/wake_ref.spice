* Wake-up nanoamp reference
.subckt wake_ref STORE VSS VREF NBIAS READY

* PMOS mirror, 1:1:3
XMPD PG PG STORE STORE sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit; 8 um2 keeps the 3:1 copy error near 3 %
XMPN NBIAS PG STORE STORE sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, feeds the loop diode
XMPV VREF PG STORE STORE sg13_lv_pmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ three units, so R2 carries 3x the loop current

* Beta multiplier, K = 8
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long unit, deep weak inversion, sets NBIAS
XMN2 D2 NBIAS S2 VSS sg13_lv_nmos w=8u l=10u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ eight units; 80 um2 keeps the pair mismatch near 1.3 mV
XMNC PG VREF D2 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode on VREF; small, since its gate-drain charge lands on VREF

* Ramp compensation
* While STORE ramps, PG follows it and its charge to VSS is drawn through XMPD and copied three times
* into VREF. This capacitor supplies that charge to D2 instead, so VREF stays within 5 mV of its settled
* value at STORE = 0.80 V. A MOS gate capacitor stays in depletion at ss and 0 C (5.5 fF from an hv PMOS
* gate against 8 fF needed), and a thin-oxide gate leaks into D2 at fast_hot, so it is a MIM capacitor.
XCR D2 STORE cap_cmim w=2.3u l=2.3u $ about 8 fF at every corner; bottom plate on STORE keeps its substrate capacitance off D2

* R1, 12 % of it in rppd
* The rppd part tilts the R2/R1 ratio by about -300 ppm/K to take 0.1 mV/K off the positive drift of VREF.
XR1_1 S2 R1_1 VSS rhigh w=0.5u l=25u b=9 $ unit, 757 kOhm
XR1_2 R1_1 R1_2 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_3 R1_2 R1_3 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_4 R1_3 R1_4 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_5 R1_4 R1_5 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_6 R1_5 R1_6 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_7 R1_6 R1_7 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_8 R1_7 R1_8 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_9 R1_8 R1_9 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_10 R1_9 R1_10 VSS rhigh w=0.5u l=25u b=9 $ unit
XR1_11 R1_10 R1_11 VSS rppd w=0.5u l=50u b=9 $ 260 kOhm, TC +170 ppm/K
XR1_12 R1_11 R1_12 VSS rppd w=0.5u l=50u b=9 $ as above
XR1_13 R1_12 R1_13 VSS rppd w=0.5u l=50u b=9 $ as above
XR1_14 R1_13 VSS VSS rppd w=0.5u l=50u b=9 $ as above

* VREF branch: diode plus R2
XMNV VB VB VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ L = 1 um gives a higher, steeper VGS, so less PTAT is needed
XR2_1 VREF R2_1 VSS rhigh w=0.5u l=25u b=9 $ unit, same as R1 for ratio matching
XR2_2 R2_1 R2_2 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_3 R2_2 R2_3 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_4 R2_3 R2_4 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_5 R2_4 R2_5 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_6 R2_5 R2_6 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_7 R2_6 R2_7 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_8 R2_7 R2_8 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_9 R2_8 R2_9 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_10 R2_9 R2_10 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_11 R2_10 R2_11 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_12 R2_11 R2_12 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_13 R2_12 R2_13 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_14 R2_13 R2_14 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_15 R2_14 R2_15 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_16 R2_15 R2_16 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_17 R2_16 R2_17 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_18 R2_17 R2_18 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_19 R2_18 R2_19 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_20 R2_19 R2_20 VSS rhigh w=0.5u l=25u b=9 $ unit
XR2_21 R2_20 VB VSS rhigh w=0.5u l=19u b=9 $ 580 kOhm, centres VREF near 0.46 V at 35 C

* Current detector
* X is pulled up by a copy of XMN2 (source on S2) and down by a copy of XMN1 (source on VSS). Their
* unit currents are equal at zero current and differ by K = 8 at the operating point, so X falls only
* once the loop current is up, whatever the corner.
XMDN1 PD NBIAS MDN_1 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of XMN2, three in series
XMDN2 MDN_1 NBIAS MDN_2 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMDN3 MDN_2 NBIAS S2 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMDP PD PD STORE STORE sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ detector mirror unit
XMDX1 X PD STORE STORE sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two units up, ratio 2/3 against 1/5 at zero current
XMDX2 X PD STORE STORE sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as above
XMDM1 X NBIAS MDM_1 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of XMN1, five in series; margin 3.3x at zero current, 2.4x at full current
XMDM2 MDM_1 NBIAS MDM_2 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMDM3 MDM_2 NBIAS MDM_3 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMDM4 MDM_3 NBIAS MDM_4 VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMDM5 MDM_4 NBIAS VSS VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above

* Hold X up while STORE ramps
* X couples to STORE through this gate, so a fast ramp leaves it high (not ready) until the detector pulls it down.
XMXC STORE X STORE STORE sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 8 fF to STORE

* Buffers
* The first stage and the start-up driver switch slowly on purpose. Fast edges in the start-up loop
* stopped ngspice with 'timestep too small' in about 5 % of corner and seed runs.
XMI1N A X VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow; small gate keeps tunnelling off X
XMI1P A X STORE STORE sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow
XMI2N B A VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short, high VT: stays off at low STORE
XMI2P B A STORE STORE sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, low VT: B rises from STORE = 0.35 V at slow_cold
XMI3N READY B VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ low VT, holds READY low at low STORE
XMI3P READY B RG STORE sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-up, fed through XMRG
XMRG RG PG STORE STORE sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror unit: READY can only rise while the mirror conducts
XMI4N BS A VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow start-up release
XMI4P BS A STORE STORE sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the start-up gates

* Start-up, static
* Eight long narrow devices in series limit the pull on PG to tens of nA at 0.5 V and keep the
* off-state leakage into the loop near 0.1 nA at fast_hot.
XMS1 PG BS MS_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ current limit
XMS2 MS_1 BS MS_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS3 MS_2 BS MS_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS4 MS_3 BS MS_4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS5 MS_4 BS MS_5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS6 MS_5 BS MS_6 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS7 MS_6 BS MS_7 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above
XMS8 MS_7 BS VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as above

* Wire loads
XCW1 PG VSS cparasitic c=2f
XCW2 NBIAS VSS cparasitic c=2f
XCW3 VREF VSS cparasitic c=2f
XCW4 S2 VSS cparasitic c=2f
XCW5 D2 VSS cparasitic c=2f
XCW6 VB VSS cparasitic c=2f
XCW7 PD VSS cparasitic c=2f
XCW8 X VSS cparasitic c=2f
XCW9 A VSS cparasitic c=2f
XCW10 B VSS cparasitic c=2f
XCW11 BS VSS cparasitic c=2f
XCW12 READY VSS cparasitic c=2f

* Stack nodes
* Without these the stacks' inner nodes are almost floating and transient runs lost convergence.
XCW13 MDN_1 VSS cparasitic c=0.5f
XCW14 MDN_2 VSS cparasitic c=0.5f
XCW15 MDM_1 VSS cparasitic c=0.5f
XCW16 MDM_2 VSS cparasitic c=0.5f
XCW17 MDM_3 VSS cparasitic c=0.5f
XCW18 MDM_4 VSS cparasitic c=0.5f
XCW19 MS_1 VSS cparasitic c=0.5f
XCW20 MS_2 VSS cparasitic c=0.5f
XCW21 MS_3 VSS cparasitic c=0.5f
XCW22 MS_4 VSS cparasitic c=0.5f
XCW23 MS_5 VSS cparasitic c=0.5f
XCW24 MS_6 VSS cparasitic c=0.5f
XCW25 MS_7 VSS cparasitic c=0.5f
.ends wake_ref
