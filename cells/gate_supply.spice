.subckt gate_supply VWP VWPHI FIRE HOLD VPP VDD VSS

* HOLD INVERTER
xhip hold_n HOLD VPP VPP sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhin hold_n HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL-SHIFTER INPUT TIMING
* Each pull-down lets go of its side only a delay after the other pull-down has
* taken hold, so a side never floats while the other swings. A floating side was
* kicked 0.4 V below VSS by the released nMOS and the falling cross-coupled gate.
xslp fire_delay_n FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsln fire_delay_n FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 100 kOhm and 24 fF, about 1.5 ns
xrdl fire_delay_n fire_ramp_n VSS rppd w=0.5u l=190u
xcdl fire_ramp_n VSS cap_cmim w=4u l=4u
xlatep fire_late fire_ramp_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlaten fire_late fire_ramp_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull_a = FIRE or fire_late
xanp0 any_n FIRE any_s VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanp1 any_s fire_late VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xann0 any_n FIRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xann1 any_n fire_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpap pull_a any_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan pull_a any_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull_b = not (FIRE and fire_late)
xbop0 pull_b FIRE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbop1 pull_b fire_late VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbon0 pull_b FIRE both_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbon1 both_s fire_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFTER
xlpa fire_off fire_on VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb fire_on fire_off VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlna fire_off pull_a set VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlns set hold_n VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlnb fire_on pull_b VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlnh fire_on HOLD VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCH GATE DRIVE
* Each slow gate is fed a limited current and held on a plateau by its Miller
* capacitor while VWP moves, so the slope is about that current over 300 fF.
* The pMOS gate is released twice as fast as the nMOS gate is raised, so a heavy
* load sets the falling slope through the pMOS and the two switches never fight.
xref slope slope VPP VPP sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrref slope VSS VSS rppd w=0.5u l=390u

xpgm prise slope VPP VPP sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpgu pgate fire_on prise VPP sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpgd pfall fire_on VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpg pgate pfall VSS rppd w=0.5u l=430u
xcpg VWP pgate cap_cmim w=14u l=14u

xngm nrise slope VPP VPP sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xngu ngate fire_on nrise VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngd ngate fire_on VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcng VWP ngate cap_cmim w=14u l=14u

* The mirror is dead while VPP ramps, so HOLD lifts both switch gates directly
* to keep VWP on VDD through power-up.
xpgh pgate hold_n VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngh ngate hold_n VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RAIL SWITCHES
* 120 um: a whole word of read current with only VPP - VDD of gate drive
xswn VWP ngate VDD VSS sg13_hv_nmos w=120u l=0.45u ng=12 as=20.4p ad=20.4p ps=160u pd=160u
xswp VWP pgate VPP VPP sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=53.6u pd=53.6u

* RAIL DECOUPLING
* Returned to VDD, not VSS, so the Miller capacitors cannot lift VWP above VDD
* while VPP is still too low for any switch to conduct.
xdec VWP VDD cap_cmim w=40u l=40u

* VWP DETECTOR
xdet sense VDD VWP VWP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsk sense VDD VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdgn high_n sense VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdgp high_n VSS VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdop VWPHI high_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdon VWPHI high_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
