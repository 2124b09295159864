Power-up with VPP ahead of VDD: vpp_clamp holding the gate supply and the rows, and a pulse before READY
.include typical.inc
.include sg13g2_stdcell.spice
.include ../../cells/vpp_clamp.spice
.include ../../cells/gate_supply.spice
.include ../../cells/gate_driver.spice
.include ../../cells/supply_monitor.spice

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

* VPP SIDE
* Clamp, monitor, gate supply and the 16 row drivers as the macro connects them, with the
* gate line of row 5, the row programmed. IOK comes from an inverter, as the reference gives
* it once IREF is present.
.subckt vpp_side READY HOLD FIRE VWPHI VWP WP5
+ ROWON0 ROWON1 ROWON2 ROWON3 ROWON4 ROWON5 ROWON6 ROWON7
+ ROWON8 ROWON9 ROWON10 ROWON11 ROWON12 ROWON13 ROWON14 ROWON15
+ VPP VDD VSS
xclamp HOLD VDD VPP VSS vpp_clamp
xiok IOK VSS VDD VSS sg13g2_inv_1
xmonitor READY IOK HOLD VPP VDD VSS supply_monitor
xsupply VWP VWPHI FIRE HOLD VPP VDD VSS gate_supply
xrail VWP VSS cparasitic c=150f
xdrv0 WP0 ROWON0 HOLD VWP VPP VDD VSS gate_driver
xdrv1 WP1 ROWON1 HOLD VWP VPP VDD VSS gate_driver
xdrv2 WP2 ROWON2 HOLD VWP VPP VDD VSS gate_driver
xdrv3 WP3 ROWON3 HOLD VWP VPP VDD VSS gate_driver
xdrv4 WP4 ROWON4 HOLD VWP VPP VDD VSS gate_driver
xdrv5 WP5 ROWON5 HOLD VWP VPP VDD VSS gate_driver
xdrv6 WP6 ROWON6 HOLD VWP VPP VDD VSS gate_driver
xdrv7 WP7 ROWON7 HOLD VWP VPP VDD VSS gate_driver
xdrv8 WP8 ROWON8 HOLD VWP VPP VDD VSS gate_driver
xdrv9 WP9 ROWON9 HOLD VWP VPP VDD VSS gate_driver
xdrv10 WP10 ROWON10 HOLD VWP VPP VDD VSS gate_driver
xdrv11 WP11 ROWON11 HOLD VWP VPP VDD VSS gate_driver
xdrv12 WP12 ROWON12 HOLD VWP VPP VDD VSS gate_driver
xdrv13 WP13 ROWON13 HOLD VWP VPP VDD VSS gate_driver
xdrv14 WP14 ROWON14 HOLD VWP VPP VDD VSS gate_driver
xdrv15 WP15 ROWON15 HOLD VWP VPP VDD VSS gate_driver
xline5 WP5 VSS gate_line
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

* VDD STEP
* VPP is up and VDD steps on in 10 ns. A tester that does not wait for READY applies PGM,
* WLEN, word 5, bit 3 and an 11 us STROBE 0.1 us later.
.param step=15u pins={step+0.1u} strobe_end={pins+11u}
vstep vdd_step 0 pwl(0 0 {step} 0 {step+10n} {vdd})

* FIRE AND ROW SELECT
* They stand in for the decoder. FIRE rises 0.22 us after the pins, the earliest that the
* decoder's interlock raises it, so the pulse loses the most, and falls with STROBE. Row 5
* is selected with the pins and stays selected until 0.2 us after STROBE.
.param fire_start={pins+0.22u}
vfire fire_in 0 pwl(0 0 {fire_start} 0 {fire_start+1n} {vdd} {strobe_end} {vdd} {strobe_end+1n} 0)
xinv_fire fire_n fire_in vdd_step 0 sg13g2_inv_1
xbuf_fire early_fire fire_n vdd_step 0 sg13g2_inv_2
vrow5 row5_in 0 pwl(0 0 {pins} 0 {pins+1n} {vdd} {strobe_end+0.2u} {vdd} {strobe_end+0.201u} 0)
xinv_row5 row5_n row5_in vdd_step 0 sg13g2_inv_1
xbuf_row5 rowon5 row5_n vdd_step 0 sg13g2_inv_2

* PULSE BEFORE READY
xearly early_ready early_hold early_fire early_vwphi early_vwp early_wp
+ 0 0 0 0 0 rowon5 0 0 0 0 0 0 0 0 0 0 vpp vdd_step 0 vpp_side

* PULSE AT READY
* A second VPP side takes FIRE only once its own READY is high, so that its pulse starts at
* READY.
xgate gated_fire early_fire gated_ready vdd_step 0 sg13g2_and2_1
xgated gated_ready gated_hold gated_fire gated_vwphi gated_vwp gated_wp
+ 0 0 0 0 0 rowon5 0 0 0 0 0 0 0 0 0 0 vpp vdd_step 0 vpp_side

.save v(vdd) v(vpp) v(hold) v(vwp) v(wp0) v(wp1) v(xclamp.good) v(xclamp.sense)
.save v(vdd_step) v(early_fire) v(early_ready) v(early_hold) v(early_vwp) v(early_wp)
.save v(gated_fire) v(gated_ready) v(gated_hold) v(gated_vwp) v(gated_wp)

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

* PULSE BEFORE READY
* Times are from VDD at half its level. A gate line within 50 mV of VPP counts as at VPP.
.meas tran step_time when v(vdd_step)={vdd/2} rise=1
.meas tran early_hold_time when v(early_hold)={vpp/2} fall=1
.meas tran early_ready_time when v(early_ready)={vdd/2} rise=1
.meas tran early_fire_time when v(early_fire)={vdd/2} rise=1
.meas tran early_vwp_time when v(early_vwp)={vpp-0.05} rise=1
.meas tran early_wp_time when v(early_wp)={vpp-0.05} rise=1
.meas tran early_wp_end_time when v(early_wp)={vpp-0.05} fall=1
* VWP and the gate line while HOLD is high
.meas tran held_vwp_fire find v(early_vwp) when v(early_fire)={vdd/2} rise=1
.meas tran held_wp_fire find v(early_wp) when v(early_fire)={vdd/2} rise=1
.meas tran held_vwp_release find v(early_vwp) when v(early_hold)={0.9*vpp} fall=1
.meas tran held_wp_release find v(early_wp) when v(early_hold)={0.9*vpp} fall=1
.meas tran early_hold_release param='early_hold_time-step_time'
.meas tran early_ready param='early_ready_time-step_time'
.meas tran early_fire param='early_fire_time-step_time'
.meas tran early_vwp_high param='early_vwp_time-step_time'
.meas tran early_wp_high param='early_wp_time-step_time'
.meas tran early_wp_after_hold param='early_wp_time-early_hold_time'
.meas tran early_wp_after_ready param='early_wp_time-early_ready_time'
.meas tran early_wp_after_fire param='early_wp_time-early_fire_time'
.meas tran early_wp_width param='early_wp_end_time-early_wp_time'

* PULSE AT READY
.meas tran gated_hold_time when v(gated_hold)={vpp/2} fall=1
.meas tran gated_ready_time when v(gated_ready)={vdd/2} rise=1
.meas tran gated_fire_time when v(gated_fire)={vdd/2} rise=1
.meas tran gated_wp_time when v(gated_wp)={vpp-0.05} rise=1
.meas tran gated_hold_release param='gated_hold_time-step_time'
.meas tran gated_ready param='gated_ready_time-step_time'
.meas tran gated_ready_after_hold param='gated_ready_time-gated_hold_time'
.meas tran gated_wp_high param='gated_wp_time-step_time'
.meas tran gated_wp_after_fire param='gated_wp_time-gated_fire_time'
.meas tran early_pulse_lost param='early_wp_after_fire-gated_wp_after_fire'

.end
