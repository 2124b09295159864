.subckt vpp_clamp HOLD VDD VPP VSS

* VDD SENSE
* The long pull-up sets the trip near 0.85 V of VDD on the narrow sense device.
xsup sense VSS VPP VPP sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsdn sense VDD VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HYSTERESIS
xhdn sense VDD hys VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhen hys good VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xgp good sense VPP VPP sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn good sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RELEASE DELAY
* The switch sits at VPP and the long source drains into the delay capacitor. With the long device's
* drain on a small floating node, its channel charge drove that node to -17 V as VPP ramped.
xdsw dsrc sense VPP VPP sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdsrc delay VSS dsrc VPP sg13_hv_pmos w=0.3u l=80u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdclr delay sense VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdcap VSS delay VSS VSS sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* OUTPUT
xo1p out1 delay VPP VPP sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1n out1 delay VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2p out2 out1 VPP VPP sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2n out2 out1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo3p HOLD out2 VPP VPP sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xo3n HOLD out2 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
