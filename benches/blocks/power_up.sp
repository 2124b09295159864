Power-up with VPP ahead of VDD: vpp_clamp holding the gate supply and two rows
.include typical.inc
.include sg13g2_stdcell.spice
.include ../../cells/vpp_clamp.spice
.include ../../cells/gate_supply.spice
.include ../../cells/gate_driver.spice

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
* VPP is up in 10 us. VDD then ramps over 1 ms, holds, and drops over 50 us.
vpp vpp 0 pwl(0 0 10u {vpp})
vdd vdd 0 pwl(0 0 20u 0 1.02m {vdd} 1.2m {vdd} 1.25m 0 1.3m 0)

* CONTROL INPUTS
* Row 0 is selected for 2 us once VDD is settled, to show that the rows work
* after the hold is released.
vrow0 row0_s 0 pwl(0 0 1.1m 0 1.1002m {vdd} 1.102m {vdd} 1.1022m 0)
xirow0a row0_b row0_s vdd 0 sg13g2_inv_1
xirow0 rowon0 row0_b vdd 0 sg13g2_inv_1
xirow1 rowon1 vdd vdd 0 sg13g2_inv_1
xifire fire vdd vdd 0 sg13g2_inv_1

* BLOCKS
xclamp hold vdd vpp 0 vpp_clamp
xsupply vwp vwphi fire hold vpp vdd 0 gate_supply
xrail vwp 0 cparasitic c=150f
xdrv0 wp0 rowon0 hold vwp vpp vdd 0 gate_driver
xdrv1 wp1 rowon1 hold vwp vpp vdd 0 gate_driver
xline0 wp0 0 gate_line
xline1 wp1 0 gate_line

.save v(vdd) v(vpp) v(hold) v(vwp) v(wp0) v(wp1) v(xclamp.good) v(xclamp.sense)

.options noinit
.tran 10n 1.3m 0 0.5u

* MEASUREMENTS
.meas tran vdd_release find v(vdd) when v(hold)={vpp/2} fall=1
.meas tran t_good trig v(xclamp.good) val={vpp/2} rise=1 targ v(hold) val={vpp/2} fall=1
.meas tran vdd_assert find v(vdd) when v(hold)={vpp/2} rise=1 td=1.15m
.meas tran wp0_max max v(wp0) from=0 to=1.1m
.meas tran wp1_max max v(wp1) from=0 to=1.3m
.meas tran vwp_over max par('v(vwp)-v(vdd)') from=0 to=1.3m
.meas tran wp0_selected find v(wp0) at=1.101m
.meas tran hold_min_early min v(hold) from=10u to=100u

.end
