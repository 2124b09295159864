.subckt gate_driver WP ROWON HOLD VWP VPP VDD VSS

* INPUT AND HOLD INVERTERS
xrip rowon_n ROWON VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrin rowon_n ROWON VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhip hold_n HOLD VPP VPP sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhin hold_n HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL SHIFTER
* The input pull-downs are wide because they see only VDD of drive, and at slow
* -40 C and 1.08 V they must still overpower a fully-on pMOS.
xlpa row_off row_on VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb row_on row_off VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlna row_off ROWON set VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=2.04p ad=2.04p ps=14.7u pd=14.7u
xlns set hold_n VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=2.04p ad=2.04p ps=14.7u pd=14.7u
xlnb row_on rowon_n VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xlnh row_on HOLD VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Weak keepers hold the low side at VSS while the other side falls (see gate_supply).
xlka row_off row_on VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlkb row_on row_off VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFERS
xbpp pgate row_on VPP VPP sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbpn pgate row_on VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbnp ngate row_off VPP VPP sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbnn ngate row_off VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT STAGE
* The nMOS pass device carries the read current, since its gate sits at VPP
* while the pMOS has only VDD of drive at VWP = VDD.
xopp WP pgate VWP VWP sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u
xopn VWP ngate WP VSS sg13_hv_nmos w=30u l=0.45u ng=4 as=5.1p ad=5.1p ps=40.7u pd=40.7u
xodn WP pgate VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
