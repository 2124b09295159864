.subckt supply_monitor READY IOK HOLD VPP VDD VSS

* VPP DIVIDER
* Both taps feed only a gate, so the tap ratio alone sets the thresholds.
xrtop0 VPP top1 VSS rppd w=0.5u l=494.6u
xrtop1 top1 top2 VSS rppd w=0.5u l=494.6u
xrtop2 top2 top3 VSS rppd w=0.5u l=494.6u
xrtop3 top3 top4 VSS rppd w=0.5u l=494.6u
xrtop4 top4 TAP_FALL VSS rppd w=0.5u l=494.6u
xrhys TAP_FALL TAP_RISE VSS rppd w=0.5u l=23u
xrbot0 TAP_RISE bot1 VSS rppd w=0.5u l=483.1u
xrbot1 bot1 VSS VSS rppd w=0.5u l=483.1u

* VDD DIVIDER
xrref0 VDD ref1 VSS rppd w=0.5u l=577u
xrref1 ref1 REF VSS rppd w=0.5u l=577u
xrref2 REF ref3 VSS rppd w=0.5u l=577u
xrref3 ref3 ref4 VSS rppd w=0.5u l=577u
xrref4 ref4 VSS VSS rppd w=0.5u l=577u

* TAP SELECT
* The lower tap is compared until VPP is good, then the upper one, which gives the hysteresis.
xtgrn TAP_RISE GOOD_N SENSE VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgrp TAP_RISE GOOD SENSE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgfn TAP_FALL GOOD SENSE VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgfp TAP_FALL GOOD_N SENSE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPARATOR
* Tail and second-stage sinks take their gate from REF, a few hundred nA each.
xtail TAIL REF VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinp OUT SENSE TAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinm MIRROR REF TAIL VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadm MIRROR MIRROR VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadp OUT MIRROR VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SECOND STAGE
xstagep STAGE OUT VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstagen STAGE REF VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT
xgoodnn GOOD_N STAGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgoodnp GOOD_N STAGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgoodn GOOD GOOD_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgoodp GOOD GOOD_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* CLAMP RELEASED
* HOLD is a VPP-level signal, so a thick-oxide nMOS turns it into a VDD-level
* flag, against a long pMOS that takes under 1 uA while HOLD is high.
xheldn released HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xheldp released VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* READY
xreadyn0 READY_N GOOD readys VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyn1 readys IOK readyr VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyn2 readyr released VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyp0 READY_N GOOD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyp1 READY_N IOK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadyp2 READY_N released VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadybn READY READY_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreadybp READY READY_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends supply_monitor
