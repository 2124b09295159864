.subckt blocking_bias VGBM VPP VSS

* DIVIDER
xrtop VPP VGBM VSS rppd w=0.5u l=125u
xrbot VGBM base VSS rppd w=0.5u l=120u

* THRESHOLD REPLICA
xdiode base base VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
