.subckt otp_column Q BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+ WL15 WP0 WP1 WP2 WP3 WP4 WP5 WP6 WP7 WP8 WP9 WP10 WP11 WP12 WP13 WP14 WP15 CH0 CH1 CH2
+ CH3 CH4 CH5 CH6 CH7 CH8 CH9 CH10 CH11 CH12 CH13 CH14 CH15 VGBM VCLAMP VNB VPB PRE_N VDD
+ VSS

* CELLS
xcell0 BL WL0 WP0 CH0 VGBM VSS otp_cell
xcell1 BL WL1 WP1 CH1 VGBM VSS otp_cell
xcell2 BL WL2 WP2 CH2 VGBM VSS otp_cell
xcell3 BL WL3 WP3 CH3 VGBM VSS otp_cell
xcell4 BL WL4 WP4 CH4 VGBM VSS otp_cell
xcell5 BL WL5 WP5 CH5 VGBM VSS otp_cell
xcell6 BL WL6 WP6 CH6 VGBM VSS otp_cell
xcell7 BL WL7 WP7 CH7 VGBM VSS otp_cell
xcell8 BL WL8 WP8 CH8 VGBM VSS otp_cell
xcell9 BL WL9 WP9 CH9 VGBM VSS otp_cell
xcell10 BL WL10 WP10 CH10 VGBM VSS otp_cell
xcell11 BL WL11 WP11 CH11 VGBM VSS otp_cell
xcell12 BL WL12 WP12 CH12 VGBM VSS otp_cell
xcell13 BL WL13 WP13 CH13 VGBM VSS otp_cell
xcell14 BL WL14 WP14 CH14 VGBM VSS otp_cell
xcell15 BL WL15 WP15 CH15 VGBM VSS otp_cell

* SINK AND CLAMP
* The sink, clamp and source match their reference copies finger for finger,
* because the kit model's current per micron changes with finger width.
* The layout adds a dummy finger tied to VSS at each end of the sink and the
* clamp, and LVS drops them.
* 42 um2: 0.25 uA offset at 3 sigma against the reference
xsink BL VNB VSS VSS sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xclamp SN VCLAMP BL VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* REFERENCE SOURCE AND PRECHARGE
* 4 um2: 0.2 uA offset at 3 sigma against the reference
xsource SN VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprecharge SN PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT STAGE
* first inverter at minimum size, to keep the sense node light
xn1 SB SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 SB SN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 Q SB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 Q SB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends otp_column
