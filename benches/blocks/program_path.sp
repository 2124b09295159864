Program path: gate supply, gate drivers, blocking bias and column driver
.include typical.inc
.include sg13g2_stdcell.spice
.include ../../cells/gate_supply.spice
.include ../../cells/gate_driver.spice
.include ../../cells/column_driver.spice
.include ../../cells/blocking_bias.spice

* GATE LINE LOAD
.subckt gate_line WP VSS
xaf0 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf1 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf2 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf3 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf4 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf5 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf6 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaf7 VSS WP VSS VSS sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwire WP VSS cparasitic c=25f
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}

* CONTROL INPUTS
* Each stimulus is inverted by a kit inverter, so the sources hold the complement.
vfire fire_s 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0 4u 0 4.0002u {vdd} 6u {vdd} 6.0002u 0 8u 0 8.0002u {vdd})
vrow0 row0_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 5u 0 5.0002u {vdd})
vrow1 row1_s 0 pwl(0 {vdd} 5.5u {vdd} 5.5002u 0 9u 0 9.0002u {vdd})
vpd pd_s 0 pwl(0 {vdd} 9.5u {vdd} 9.5002u 0 10.5u 0 10.5002u {vdd})
vpu pu_s 0 pwl(0 {vdd} 11u {vdd} 11.0002u 0 12u 0 12.0002u {vdd})
xifire fire fire_s vdd 0 sg13g2_inv_1
xirow0 rowon0 row0_s vdd 0 sg13g2_inv_1
xirow1 rowon1 row1_s vdd 0 sg13g2_inv_1
xipd pd pd_s vdd 0 sg13g2_inv_1
xipu pu pu_s vdd 0 sg13g2_inv_1
xilow low vdd vdd 0 sg13g2_inv_1
rhold hold 0 1k

* GATE SUPPLY
xsupply vwp vwphi fire hold vpp vdd 0 gate_supply
xrail vwp 0 cparasitic c=150f

* ROW DRIVERS
xdrv0 wp0 rowon0 hold vwp vpp vdd 0 gate_driver
xdrv1 wp1 rowon1 hold vwp vpp vdd 0 gate_driver
xdrv2 wp2 low hold vwp vpp vdd 0 gate_driver
xdrv3 wp3 low hold vwp vpp vdd 0 gate_driver
xdrv4 wp4 low hold vwp vpp vdd 0 gate_driver
xdrv5 wp5 low hold vwp vpp vdd 0 gate_driver
xdrv6 wp6 low hold vwp vpp vdd 0 gate_driver
xdrv7 wp7 low hold vwp vpp vdd 0 gate_driver
xdrv8 wp8 low hold vwp vpp vdd 0 gate_driver
xdrv9 wp9 low hold vwp vpp vdd 0 gate_driver
xdrv10 wp10 low hold vwp vpp vdd 0 gate_driver
xdrv11 wp11 low hold vwp vpp vdd 0 gate_driver
xdrv12 wp12 low hold vwp vpp vdd 0 gate_driver
xdrv13 wp13 low hold vwp vpp vdd 0 gate_driver
xdrv14 wp14 low hold vwp vpp vdd 0 gate_driver
xdrv15 wp15 low hold vwp vpp vdd 0 gate_driver
xline0 wp0 0 gate_line
xline1 wp1 0 gate_line
xline2 wp2 0 gate_line
xline3 wp3 0 gate_line
xline4 wp4 0 gate_line
xline5 wp5 0 gate_line
xline6 wp6 0 gate_line
xline7 wp7 0 gate_line
xline8 wp8 0 gate_line
xline9 wp9 0 gate_line
xline10 wp10 0 gate_line
xline11 wp11 0 gate_line
xline12 wp12 0 gate_line
xline13 wp13 0 gate_line
xline14 wp14 0 gate_line
xline15 wp15 0 gate_line

* GATE LINE DRAW
* Row 0 carries a word of read current, then 5 uA through its pulse. Row 1
* carries 100 uA through its pulse, as a ruptured cell under the column limit.
iload0 wpl0 0 pwl(0 0 1u 0 1.01u 160u 1.5u 160u 1.51u 0 1.9u 0 1.91u 5u 4.4u 5u 4.41u 0)
rload0 wp0 wpl0 1k
iload1 wpl1 0 pwl(0 0 5.9u 0 5.91u 100u 8.4u 100u 8.41u 0)
rload1 wp1 wpl1 1k

* VWPHI THRESHOLDS
* A second gate supply holds FIRE high while its own VPP ramps slowly from 3.3 V
* to 1.3 V and back, so VWP follows and the detector trips at a static level.
vppramp vpp2 0 pwl(0 {vpp} 13u {vpp} 19u 1.3 25u {vpp})
xsupply2 vwp2 vwphi2 vdd hold vpp2 vdd 0 gate_supply
xrail2 vwp2 0 cparasitic c=150f

* BLOCKING BIAS
xbias vgbm vpp 0 blocking_bias
xgbm vgbm 0 cparasitic c=200f

* COLUMN DRIVERS
* Column 0 sees 5 uA from an unruptured cell. Column 1 is held by a bench
* source through 1 kOhm: 1.0 V while PD is high, VDD + 0.2 V while it is off.
xcol0 bl0 pd pu vdd 0 column_driver
xbl0 bl0 0 cparasitic c=60f
rcell0 vdd bl0 {vdd/5u}
xcol1 bl1 pd low vdd 0 column_driver
xbl1 bl1 0 cparasitic c=60f
vforce force1 0 pwl(0 {vdd+0.2} 9.4u {vdd+0.2} 9.41u 1.0 10.6u 1.0 10.61u {vdd+0.2})
rforce1 force1 bl1 1k

.save v(vwp) v(vpp) v(vdd) v(wp0) v(wp1) v(vwphi) v(vwp2) v(vwphi2) v(vgbm) v(bl0) v(bl1) i(vforce) i(vpp) i(vdd) v(rowon0)

.options noinit
.tran 1n 25u 0 4n

* MEASUREMENTS
.param vlo={vdd+0.1*(vpp-vdd)} vhi={vdd+0.9*(vpp-vdd)}
.meas tran vwp_rise1 trig v(vwp) val={vlo} rise=1 targ v(vwp) val={vhi} rise=1
.meas tran vwp_fall1 trig v(vwp) val={vhi} fall=1 targ v(vwp) val={vlo} fall=1
.meas tran vwp_rise2 trig v(vwp) val={vlo} rise=2 targ v(vwp) val={vhi} rise=2
.meas tran vwp_fall2 trig v(vwp) val={vhi} fall=2 targ v(vwp) val={vlo} fall=2
.meas tran drop_5u find par('v(vpp)-v(vwp)') at=3.9u
.meas tran drop_100u find par('v(vpp)-v(vwp)') at=7.9u
.meas tran wp1_max_pulse1 max v(wp1) from=2u to=5u
.meas tran wp0_max_pulse2 max v(wp0) from=5.6u to=9u
.meas tran r_driver find par('(v(vwp)-v(wp0))/160u') at=1.45u
.meas tran r_path find par('(v(vdd)-v(wp0))/160u') at=1.45u
.meas tran wp0_delay trig v(rowon0) val={vdd/2} rise=1 targ v(wp0) val={vdd/2} rise=1
.meas tran vwphi_fall find v(vwp2) when v(vwphi2)={vdd/2} fall=1
.meas tran vwphi_rise find v(vwp2) when v(vwphi2)={vdd/2} rise=1
.meas tran ivpp_fall1 min i(vpp) from=4u to=4.6u
.meas tran ivpp_fall2 min i(vpp) from=8u to=8.6u
.meas tran ivdd_back max i(vdd) from=2u to=9u
.meas tran vgbm find v(vgbm) at=12u
.meas tran ivpp_idle find i(vpp) at=12u
.meas tran bl_5u find v(bl0) at=10.4u
.meas tran bl_pullup find v(bl0) at=11.9u
.meas tran i_limit find i(vforce) at=10.4u
.meas tran bl_limit find v(bl1) at=10.4u
.meas tran i_off find i(vforce) at=12.5u

.end
