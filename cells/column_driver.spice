.subckt column_driver BL PD PU VDD VSS

* CONTROL
xpdp pd_n PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn pd_n PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The cascode and pull-up gates move slowly, because a fast edge couples through
* their gate-drain capacitance and kicks the bitline past VDD or below VSS. Each is
* slowed by an rppd against the gate it drives, not by a long-channel inverter, whose
* own gate capacitance passed the fast input edge on to the weak output.
xpbp pd_fast pd_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpbn pd_fast pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 100 kOhm against the cascode gate, about 2 ns
xrpb pd_fast pd_on VSS rppd w=0.5u l=190u
xpup pu_fast PU VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpun pu_fast PU VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 100 kOhm against the pull-up gate and 14 fF, about 2 ns
xrpu pu_fast pu_n VSS rppd w=0.5u l=190u
xcpu pu_n VSS cap_cmim w=3u l=3u

* LIMIT REFERENCE
xref top pd_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrref top bias VSS rppd w=0.5u l=120u
xdiode bias bias VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A weak clamp, so the sink gate decays over nanoseconds when PD falls. A fast
* release coupled the sink's drain, and through the cascode the bitline, below VSS.
xbclr bias pd_n VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PULL-DOWN
* The cascode is thick oxide because the bitline can sit above VDD in a read.
xsink mid bias VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=27u pd=27u
xcasc BL pd_on mid VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* PULL-UP
* Thick oxide for its higher threshold: with the bitline 0.2 V above VDD in a
* read, a thin-oxide pMOS leaks about 1 uA at fast 125 C.
xpull BL pu_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
