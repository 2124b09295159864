.subckt reference IREF VCLAMP VNB VPB IOK SAEN VDD VSS

* ENABLE
xsaenn SAEN_N SAEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsaenp SAEN_N SAEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IREF DIODE
* The mirror gates stay on the diode and SAEN switches the drains, because
* IREF alone would take over 20 ns to slew the gate bus.
xdiode IREF IREF VDD VDD sg13_lv_pmos w=12u l=2u ng=10 as=2.64p ad=2.28p ps=18.8u pd=15.8u

* CLAMP REPLICA
* Two replicas at twice I_B speed up VCLAMP after SAEN rises.
xreplicasource RD IREF VDD VDD sg13_lv_pmos w=16.8u l=2u ng=14 as=3.552p ad=3.192p ps=25.12u pd=22.12u
xreplicaswitch VCLAMP SAEN_N RD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreplica0 VCLAMP VCLAMP RS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xreplica1 VCLAMP VCLAMP RS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 11.9 kOhm: 0.2 V at twice I_B
xrreplica RS VSS VSS rppd w=1u l=45.5u
xclampoff VCLAMP SAEN_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SINK REFERENCE
* Four sink copies at four times I_B, with VNB taken from the cascode drain.
* The cascode runs at the clamp's current density at the trip point (I_P), so
* the sink copies sit at the bitline level of a read near the trip point.
xsinksource SD IREF VDD VDD sg13_lv_pmos w=33.6u l=2u ng=28 as=6.744p ad=6.384p ps=47.24u pd=44.24u
xsinkswitch VNB SAEN_N SD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsinkcascode VNB VCLAMP XB VSS sg13_lv_nmos w=56u l=1u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u
xsinkdiode0 XB VNB VSS VSS sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xsinkdiode1 XB VNB VSS VSS sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xsinkdiode2 XB VNB VSS VSS sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xsinkdiode3 XB VNB VSS VSS sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xsinkoff VNB SAEN_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SOURCE REFERENCE
* Four source copies at four times I_P from VNB, cascoded like the sink copies
xsourcecascode VPB VCLAMP XP VSS sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsourcemirror XP VNB VSS VSS sg13_lv_nmos w=32u l=3u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsourcediode0 VPB VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsourcediode1 VPB VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsourcediode2 VPB VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsourcediode3 VPB VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsourceoff VPB SAEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IREF PRESENT FLAG
* Half of IREF into 208 kOhm crosses the inverter threshold near IREF = 6 uA.
xokcopy OKS IREF VDD VDD sg13_lv_pmos w=6u l=2u ng=5 as=1.32p ad=1.32p ps=9.4u pd=9.4u
xrok OKS VSS VSS rppd w=0.5u l=400u
xokn1 OKB OKS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp1 OKB OKS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn2 IOK OKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp2 IOK OKB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends reference
