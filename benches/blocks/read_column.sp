Read column at typical: one column with its reference
.include typical.inc
.include ../../cells/af_model.spice
.include ../../cells/otp_cell.spice
.include ../../cells/otp_column.spice
.include ../../cells/reference.spice
.include sg13g2_stdcell.spice

.param ron=50k roff=1e9
.csparam vdd={vdd}

* SUPPLIES
vvdd VDD 0 {vdd}
vgbm GBMSRC 0 1.8
rgbm GBMSRC VGBM 10k
* BM gates of the seven other columns
xcgbm VGBM 0 cparasitic c=600f

* IREF PIN
iiref IREF 0 12u
riref IREF 0 10meg

* COLUMN AND REFERENCE
xcol Q BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WP0 WP1
+ WP2 WP3 WP4 WP5 WP6 WP7 WP8 WP9 WP10 WP11 WP12 WP13 WP14 WP15 CH0 CH1 CH2 CH3 CH4 CH5
+ CH6 CH7 CH8 CH9 CH10 CH11 CH12 CH13 CH14 CH15 VGBM VCLAMP VNB VPB PRE_N VDD 0 otp_column
xref IREF VCLAMP VNB VPB IOK SAEN VDD 0 reference

* ANTIFUSE MODELS
* Row 0 is blank and every other row is programmed.
xaf0 WP0 CH0 af_model r={roff}
xaf1 WP1 CH1 af_model r={ron}
xaf2 WP2 CH2 af_model r={ron}
xaf3 WP3 CH3 af_model r={ron}
xaf4 WP4 CH4 af_model r={ron}
xaf5 WP5 CH5 af_model r={ron}
xaf6 WP6 CH6 af_model r={ron}
xaf7 WP7 CH7 af_model r={ron}
xaf8 WP8 CH8 af_model r={ron}
xaf9 WP9 CH9 af_model r={ron}
xaf10 WP10 CH10 af_model r={ron}
xaf11 WP11 CH11 af_model r={ron}
xaf12 WP12 CH12 af_model r={ron}
xaf13 WP13 CH13 af_model r={ron}
xaf14 WP14 CH14 af_model r={ron}
xaf15 WP15 CH15 af_model r={ron}

* GATE LINES
* Rows 0 and 1 take turns in the transient. The DC values set the sweeps.
vwp0 WPDRIVE0 0 dc 0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0 240n 0 240.2n {vdd} 300n {vdd} 300.2n 0)
vwp1 WPDRIVE1 0 dc 0 pwl(0 0 140n 0 140.2n {vdd} 200n {vdd} 200.2n 0)
rwp0 WPDRIVE0 WP0 200
rwp1 WPDRIVE1 WP1 200
rwp2 WP2 0 200
rwp3 WP3 0 200
rwp4 WP4 0 200
rwp5 WP5 0 200
rwp6 WP6 0 200
rwp7 WP7 0 200
rwp8 WP8 0 200
rwp9 WP9 0 200
rwp10 WP10 0 200
rwp11 WP11 0 200
rwp12 WP12 0 200
rwp13 WP13 0 200
rwp14 WP14 0 200
rwp15 WP15 0 200
xcwp0 WP0 0 cparasitic c=10f
xcwp1 WP1 0 cparasitic c=10f
xcwp2 WP2 0 cparasitic c=10f
xcwp3 WP3 0 cparasitic c=10f
xcwp4 WP4 0 cparasitic c=10f
xcwp5 WP5 0 cparasitic c=10f
xcwp6 WP6 0 cparasitic c=10f
xcwp7 WP7 0 cparasitic c=10f
xcwp8 WP8 0 cparasitic c=10f
xcwp9 WP9 0 cparasitic c=10f
xcwp10 WP10 0 cparasitic c=10f
xcwp11 WP11 0 cparasitic c=10f
xcwp12 WP12 0 cparasitic c=10f
xcwp13 WP13 0 cparasitic c=10f
xcwp14 WP14 0 cparasitic c=10f
xcwp15 WP15 0 cparasitic c=10f

* WORD LINES
vwlin0 WLIN0 0 dc {vdd} pwl(0 {vdd} 40n {vdd} 40.2n 0 100n 0 100.2n {vdd} 240n {vdd} 240.2n 0 300n 0 300.2n {vdd})
vwlin1 WLIN1 0 dc {vdd} pwl(0 {vdd} 140n {vdd} 140.2n 0 200n 0 200.2n {vdd})
xwl0 WL0 WLIN0 VDD 0 sg13g2_inv_4
xwl1 WL1 WLIN1 VDD 0 sg13g2_inv_4
xwl2 WL2 VDD VDD 0 sg13g2_inv_4
xwl3 WL3 VDD VDD 0 sg13g2_inv_4
xwl4 WL4 VDD VDD 0 sg13g2_inv_4
xwl5 WL5 VDD VDD 0 sg13g2_inv_4
xwl6 WL6 VDD VDD 0 sg13g2_inv_4
xwl7 WL7 VDD VDD 0 sg13g2_inv_4
xwl8 WL8 VDD VDD 0 sg13g2_inv_4
xwl9 WL9 VDD VDD 0 sg13g2_inv_4
xwl10 WL10 VDD VDD 0 sg13g2_inv_4
xwl11 WL11 VDD VDD 0 sg13g2_inv_4
xwl12 WL12 VDD VDD 0 sg13g2_inv_4
xwl13 WL13 VDD VDD 0 sg13g2_inv_4
xwl14 WL14 VDD VDD 0 sg13g2_inv_4
xwl15 WL15 VDD VDD 0 sg13g2_inv_4
* access gates and wire of the seven other columns
xcwl0 WL0 0 cparasitic c=16f
xcwl1 WL1 0 cparasitic c=16f
xcwl2 WL2 0 cparasitic c=16f
xcwl3 WL3 0 cparasitic c=16f
xcwl4 WL4 0 cparasitic c=16f
xcwl5 WL5 0 cparasitic c=16f
xcwl6 WL6 0 cparasitic c=16f
xcwl7 WL7 0 cparasitic c=16f
xcwl8 WL8 0 cparasitic c=16f
xcwl9 WL9 0 cparasitic c=16f
xcwl10 WL10 0 cparasitic c=16f
xcwl11 WL11 0 cparasitic c=16f
xcwl12 WL12 0 cparasitic c=16f
xcwl13 WL13 0 cparasitic c=16f
xcwl14 WL14 0 cparasitic c=16f
xcwl15 WL15 0 cparasitic c=16f

* PRECHARGE AND ENABLE
vprein PREIN 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0
+ 220n 0 220.2n {vdd} 240n {vdd} 240.2n 0)
vsaenin SAENIN 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xpre PRE_N PREIN VDD 0 sg13g2_inv_2
xsaen SAEN SAENIN VDD 0 sg13g2_inv_2

* BIAS LINE LOADS
* gates of the seven other columns plus 40 um of wire
xloadnb0 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb1 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb2 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb3 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb4 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb5 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadnb6 0 VNB 0 0 sg13_lv_nmos w=14u l=3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xloadclamp0 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp1 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp2 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp3 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp4 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp5 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadclamp6 0 VCLAMP 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xloadpb0 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb1 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb2 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb3 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb4 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb5 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xloadpb6 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xcnb VNB 0 cparasitic c=8f
xcclamp VCLAMP 0 cparasitic c=8f
xcpb VPB 0 cparasitic c=8f

* OUTPUT LOADS
xqload QB Q VDD 0 sg13g2_inv_1
xcq Q 0 cparasitic c=5f
xiokload IOKB IOK VDD 0 sg13g2_inv_1

* BITLINE TEST CURRENT
itest 0 TESTNODE dc 0
rtest TESTNODE BL 1k

.control
option noinit
save v(q) v(xcol.sn) v(bl) v(wl0) v(wl1) v(vnb) v(vpb) v(vclamp) v(iok) i(vwp0) i(vwp1) i(vvdd)
tran 10p 320n 0 50p
let half = vdd/2

* BLANK READ SOON AFTER SAEN
meas tran access_blank_first trig v(wl0) val=half rise=1 targ v(q) val=half fall=1
meas tran q_blank_first find v(q) at=80n

* PROGRAMMED READ
meas tran q_programmed_min min v(q) from=140n to=200n
meas tran q_programmed find v(q) at=180n
meas tran sn_programmed_min min v(xcol.sn) from=140n to=200n
meas tran bl_programmed avg v(bl) from=170n to=190n
meas tran cell_programmed avg i(vwp1) from=170n to=190n

* BLANK READ
meas tran access_blank trig v(wl0) val=half td=230n rise=1 targ v(q) val=half td=230n fall=1
meas tran q_blank find v(q) at=280n
meas tran bl_blank avg v(bl) from=270n to=290n
meas tran cell_blank avg i(vwp0) from=270n to=290n
meas tran bl_precharge avg v(bl) from=230n to=240n
meas tran vdd_current avg i(vvdd) from=120n to=320n
meas tran iok_final find v(iok) at=300n

* TRIP POINT, NO ROW SELECTED
alter vprein dc=0
alter vsaenin dc=0
dc itest 0 8u 10n
let half = vdd/2
meas dc trip when v(q)=half rise=1
meas dc bl_trip find v(bl) when v(q)=half rise=1
let trip_ua = trip*1e6
print trip_ua

* BLANK MARGIN, ROW 0 WITH 15 PROGRAMMED CELLS
alter vwlin0 dc=0
alter vwp0 dc=$&vdd
dc itest 0 8u 10n
let half = vdd/2
meas dc margin_blank when v(q)=half rise=1
let margin_blank_ua = margin_blank*1e6
print margin_blank_ua

* PROGRAMMED MARGIN, ROW 1
alter vwlin0 dc=$&vdd
alter vwp0 dc=0
alter vwlin1 dc=0
alter vwp1 dc=$&vdd
dc itest 0 -20u -10n
let half = vdd/2
meas dc margin_programmed when v(q)=half fall=1
meas dc cell_at_trip find i(vwp1) when v(q)=half fall=1
let margin_programmed_ua = -margin_programmed*1e6
let cell_at_trip_ua = -cell_at_trip*1e6
print margin_programmed_ua cell_at_trip_ua

* IREF PRESENT THRESHOLD, SAEN HIGH AND LOW
dc iiref 0 12u 20n
let half = vdd/2
meas dc iok_threshold_on when v(iok)=half rise=1
alter vsaenin dc=$&vdd
dc iiref 0 12u 20n
let half = vdd/2
meas dc iok_threshold_off when v(iok)=half rise=1
.endc

.end
