Finbrak column read: the drawn column alone, fed by the reference block, reads all 16 rows
.include sg13g2_stdcell.spice
.include ../cells/af_model.spice
.include ../cells/blocking_bias.spice
.include ../cells/otp_cell.spice
.include ../cells/otp_column.spice
.include ../cells/reference.spice

* The drawn column sits at column 0 of the array, so pattern 0 (checkerboard) programs the
* even rows and pattern 1 (its inverse) the odd rows, as in finbrak_array.
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source VDD 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source VPP 2

* BLOCKING BIAS
xbias VGBM VPP 0 blocking_bias
* BM gates of the seven other columns
xcgbm VGBM 0 cparasitic c=600f

* IREF PIN
iiref IREF 0 12u
riref IREF 0 10meg

* COLUMN AND REFERENCE
xcol Q BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WP0 WP1 WP2 WP3 WP4
+ WP5 WP6 WP7 WP8 WP9 WP10 WP11 WP12 WP13 WP14 WP15 CH0 CH1 CH2 CH3 CH4 CH5 CH6 CH7 CH8 CH9 CH10 CH11
+ CH12 CH13 CH14 CH15 VGBM VCLAMP VNB VPB PRE_N VDD 0 otp_column
xref IREF VCLAMP VNB VPB IOK SAEN VDD 0 reference

* ANTIFUSE MODELS
xaf0 WP0 CH0 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf1 WP1 CH1 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf2 WP2 CH2 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf3 WP3 CH3 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf4 WP4 CH4 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf5 WP5 CH5 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf6 WP6 CH6 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf7 WP7 CH7 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf8 WP8 CH8 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf9 WP9 CH9 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf10 WP10 CH10 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf11 WP11 CH11 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf12 WP12 CH12 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf13 WP13 CH13 af_model r={(pattern==2||pattern==1)?ron:1e9}
xaf14 WP14 CH14 af_model r={(pattern==2||pattern==0)?ron:1e9}
xaf15 WP15 CH15 af_model r={(pattern==2||pattern==1)?ron:1e9}

* WORD AND GATE LINES
* SAEN rises at 100 ns, 320 ns ahead of word 0. Word r precharges from 420 + 100r ns for 20 ns,
* and its word line and gate line are high from 440 + 100r ns for 40 ns.
vwlin0 WLIN0 0 pwl(0 {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd})
xwl0 WL0 WLIN0 VDD 0 sg13g2_inv_4
vwp0 WPDRIVE0 0 pwl(0 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0)
rwp0 WPDRIVE0 WP0 200
vwlin1 WLIN1 0 pwl(0 {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd})
xwl1 WL1 WLIN1 VDD 0 sg13g2_inv_4
vwp1 WPDRIVE1 0 pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0)
rwp1 WPDRIVE1 WP1 200
vwlin2 WLIN2 0 pwl(0 {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd})
xwl2 WL2 WLIN2 VDD 0 sg13g2_inv_4
vwp2 WPDRIVE2 0 pwl(0 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0)
rwp2 WPDRIVE2 WP2 200
vwlin3 WLIN3 0 pwl(0 {vdd} 740n {vdd} 740.1n 0 780n 0 780.1n {vdd})
xwl3 WL3 WLIN3 VDD 0 sg13g2_inv_4
vwp3 WPDRIVE3 0 pwl(0 0 740n 0 740.1n {vdd} 780n {vdd} 780.1n 0)
rwp3 WPDRIVE3 WP3 200
vwlin4 WLIN4 0 pwl(0 {vdd} 840n {vdd} 840.1n 0 880n 0 880.1n {vdd})
xwl4 WL4 WLIN4 VDD 0 sg13g2_inv_4
vwp4 WPDRIVE4 0 pwl(0 0 840n 0 840.1n {vdd} 880n {vdd} 880.1n 0)
rwp4 WPDRIVE4 WP4 200
vwlin5 WLIN5 0 pwl(0 {vdd} 940n {vdd} 940.1n 0 980n 0 980.1n {vdd})
xwl5 WL5 WLIN5 VDD 0 sg13g2_inv_4
vwp5 WPDRIVE5 0 pwl(0 0 940n 0 940.1n {vdd} 980n {vdd} 980.1n 0)
rwp5 WPDRIVE5 WP5 200
vwlin6 WLIN6 0 pwl(0 {vdd} 1040n {vdd} 1040.1n 0 1080n 0 1080.1n {vdd})
xwl6 WL6 WLIN6 VDD 0 sg13g2_inv_4
vwp6 WPDRIVE6 0 pwl(0 0 1040n 0 1040.1n {vdd} 1080n {vdd} 1080.1n 0)
rwp6 WPDRIVE6 WP6 200
vwlin7 WLIN7 0 pwl(0 {vdd} 1140n {vdd} 1140.1n 0 1180n 0 1180.1n {vdd})
xwl7 WL7 WLIN7 VDD 0 sg13g2_inv_4
vwp7 WPDRIVE7 0 pwl(0 0 1140n 0 1140.1n {vdd} 1180n {vdd} 1180.1n 0)
rwp7 WPDRIVE7 WP7 200
vwlin8 WLIN8 0 pwl(0 {vdd} 1240n {vdd} 1240.1n 0 1280n 0 1280.1n {vdd})
xwl8 WL8 WLIN8 VDD 0 sg13g2_inv_4
vwp8 WPDRIVE8 0 pwl(0 0 1240n 0 1240.1n {vdd} 1280n {vdd} 1280.1n 0)
rwp8 WPDRIVE8 WP8 200
vwlin9 WLIN9 0 pwl(0 {vdd} 1340n {vdd} 1340.1n 0 1380n 0 1380.1n {vdd})
xwl9 WL9 WLIN9 VDD 0 sg13g2_inv_4
vwp9 WPDRIVE9 0 pwl(0 0 1340n 0 1340.1n {vdd} 1380n {vdd} 1380.1n 0)
rwp9 WPDRIVE9 WP9 200
vwlin10 WLIN10 0 pwl(0 {vdd} 1440n {vdd} 1440.1n 0 1480n 0 1480.1n {vdd})
xwl10 WL10 WLIN10 VDD 0 sg13g2_inv_4
vwp10 WPDRIVE10 0 pwl(0 0 1440n 0 1440.1n {vdd} 1480n {vdd} 1480.1n 0)
rwp10 WPDRIVE10 WP10 200
vwlin11 WLIN11 0 pwl(0 {vdd} 1540n {vdd} 1540.1n 0 1580n 0 1580.1n {vdd})
xwl11 WL11 WLIN11 VDD 0 sg13g2_inv_4
vwp11 WPDRIVE11 0 pwl(0 0 1540n 0 1540.1n {vdd} 1580n {vdd} 1580.1n 0)
rwp11 WPDRIVE11 WP11 200
vwlin12 WLIN12 0 pwl(0 {vdd} 1640n {vdd} 1640.1n 0 1680n 0 1680.1n {vdd})
xwl12 WL12 WLIN12 VDD 0 sg13g2_inv_4
vwp12 WPDRIVE12 0 pwl(0 0 1640n 0 1640.1n {vdd} 1680n {vdd} 1680.1n 0)
rwp12 WPDRIVE12 WP12 200
vwlin13 WLIN13 0 pwl(0 {vdd} 1740n {vdd} 1740.1n 0 1780n 0 1780.1n {vdd})
xwl13 WL13 WLIN13 VDD 0 sg13g2_inv_4
vwp13 WPDRIVE13 0 pwl(0 0 1740n 0 1740.1n {vdd} 1780n {vdd} 1780.1n 0)
rwp13 WPDRIVE13 WP13 200
vwlin14 WLIN14 0 pwl(0 {vdd} 1840n {vdd} 1840.1n 0 1880n 0 1880.1n {vdd})
xwl14 WL14 WLIN14 VDD 0 sg13g2_inv_4
vwp14 WPDRIVE14 0 pwl(0 0 1840n 0 1840.1n {vdd} 1880n {vdd} 1880.1n 0)
rwp14 WPDRIVE14 WP14 200
vwlin15 WLIN15 0 pwl(0 {vdd} 1940n {vdd} 1940.1n 0 1980n 0 1980.1n {vdd})
xwl15 WL15 WLIN15 VDD 0 sg13g2_inv_4
vwp15 WPDRIVE15 0 pwl(0 0 1940n 0 1940.1n {vdd} 1980n {vdd} 1980.1n 0)
rwp15 WPDRIVE15 WP15 200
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
* antifuse gates of the seven other columns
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

* PRECHARGE AND ENABLE
* PRE_N is low while PREIN is high.
vprein PREIN 0 pwl(0 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n
+ 0 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0 720n 0 720.1n {vdd} 740n {vdd} 740.1n 0 820n 0 820.1n
+ {vdd} 840n {vdd} 840.1n 0 920n 0 920.1n {vdd} 940n {vdd} 940.1n 0 1020n 0 1020.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1120n 0 1120.1n {vdd} 1140n {vdd} 1140.1n 0 1220n 0 1220.1n {vdd} 1240n {vdd} 1240.1n 0 1320n 0
+ 1320.1n {vdd} 1340n {vdd} 1340.1n 0 1420n 0 1420.1n {vdd} 1440n {vdd} 1440.1n 0 1520n 0 1520.1n
+ {vdd} 1540n {vdd} 1540.1n 0 1620n 0 1620.1n {vdd} 1640n {vdd} 1640.1n 0 1720n 0 1720.1n {vdd} 1740n
+ {vdd} 1740.1n 0 1820n 0 1820.1n {vdd} 1840n {vdd} 1840.1n 0 1920n 0 1920.1n {vdd} 1940n {vdd}
+ 1940.1n 0)
vsaenin SAENIN 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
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
xloadpb0 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb1 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb2 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb3 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb4 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb5 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadpb6 VDD VPB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnb VNB 0 cparasitic c=8f
xcclamp VCLAMP 0 cparasitic c=8f
xcpb VPB 0 cparasitic c=8f

* OUTPUT LOAD
xqload Q_SEEN Q VDD 0 sg13g2_buf_1

* RUN AND CHECKS
* Q of row r is taken 40 ns after its word line rose and held against its own antifuse resistance.
.control
save v(q) v(vdd)
tran 0.1n 2.02u 0 2n
let run_end = time[length(time) - 1]
meas tran vdd_end find v(vdd) at=2.01u
let bit_errors = 0
let rows_read = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rise = 440e-9 + 100e-9 * $row
  let latch = rise + 40e-9
  meas tran q$row find v(q) at=$&latch
  set name = xaf$row
  let programmed = @r.{$name}.roxide[resistance] lt 1e6
  let bit_errors = bit_errors + (abs(q$row / vdd_end - programmed) gt 0.25)
  let rows_read = rows_read + 1 + 0 * q$row
end
* A run that stopped early, or a row whose measure failed, prints no figure.
if run_end lt 2.0195e-06
  echo "column: error: the run stopped at $&run_end s, before its end"
else
  if rows_read ne 16
    echo "column: error: only $&rows_read of 16 rows were measured"
  else
    echo "bit_errors = $&bit_errors"
  end
end
.endc

.end
