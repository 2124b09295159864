.subckt otp_cell BL WL WP CH VGBM VSS

xaf CH WP CH VSS sg13_lv_nmos w=0.5u l=0.2u as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
* Narrow, so its channel takes little of the boost of an unselected channel node
xbm CH VGBM MID VSS sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
xat MID WL BL VSS sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u

.ends otp_cell
