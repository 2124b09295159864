* Interlock and gate supply through one program pulse: row_decoder, gate_supply and row 5's gate
* driver as the macro connects them, with row 5 and column 2 selected
.param vdd=1.2 vpp=3.3

* GATE LINE LOAD
* the eight antifuse gates of a row and its metal
.subckt interlock_gate_line WP VSS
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
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vhold hold 0 0

* PIN DRIVERS
* A = 5, D = 0x04 and PGM are set at the operating point, WLEN rises at 10 ns and STROBE 10 ns later,
* so FIRE rises when the ARM delay ends. STROBE falls at 0.6 us, about 0.1 us after VWP has reached
* VPP at slow, the latest of the five corners, and PGM falls 101 ns later as in the main bench's
* read-back. SAEN is high throughout, so SAEN_ON shows the sense's release.
va0 a0 0 {vdd}
va2 a2 0 {vdd}
vd2 d2 0 {vdd}
vpgm pgm 0 pwl(0 {vdd} 701n {vdd} 702n 0)
vwlen wlen 0 pwl(0 0 10n 0 11n {vdd})
vstrobe strobe 0 pwl(0 0 20n 0 21n {vdd} 600n {vdd} 601n 0)
vsaen saen 0 {vdd}
vpre_n pre_n 0 {vdd}
vlow low 0 0

* DECODER
xdec wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rowon0 rowon1 rowon2 rowon3 rowon4 rowon5 rowon6 rowon7 rowon8 rowon9 rowon10 rowon11 rowon12 rowon13 rowon14 rowon15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 fire a0 low a2 low wlen pgm strobe
+ low low d2 low low low low low vwphi saen pre_n saen_on pre_n_on vdd 0 row_decoder
xcsaen_on saen_on 0 cparasitic c=5f
xcpre_n_on pre_n_on 0 cparasitic c=30f

* GATE SUPPLY AND ROW DRIVER
* Only row 5's driver is placed. The other 15 load VWP by their drains alone, and placing them moved
* VWP's ramp times by under 0.5 % and its delays by under 1.5 % at typical.
xsupply vwp vwphi fire hold vpp vdd 0 gate_supply
xrail vwp 0 cparasitic c=150f
xgate5 wp5 rowon5 hold vwp vpp vdd 0 gate_driver
xline5 wp5 0 interlock_gate_line

.csparam vdd_level={vdd}
.csparam vpp_level={vpp}

.control
save fire wlen strobe pgm vwp vwphi saen_on xdec.pa xdec.dis

* PULSE
* Against the project's tolerances and a 0.5 ns step, a relative tolerance of 1e-3, currents taken as
* converged within 100 pA and a 2 ns largest step moved the release by 1.4 % at typical and 0.2 % at
* slow, in half the CPU time; with a 5 ns step the discharge came 4 ns early at slow. The run stopped
* on its time step as FIRE rose, at typical without the 1 TOhm shunts and at sf with the default
* current tolerance.
option reltol=1e-3 abstol=1e-10 rshunt=1e12
tran 0.5n 0.9u 0 2n
let half = vdd_level / 2
let swing = vpp_level - vdd_level
let low10 = vdd_level + 0.1 * swing
let mid50 = vdd_level + 0.5 * swing
let high90 = vdd_level + 0.9 * swing
meas tran arm_delay trig v(wlen) val=$&half rise=1 targ v(fire) val=$&half rise=1
meas tran strobe_delay trig v(strobe) val=$&half fall=1 targ v(fire) val=$&half fall=1
meas tran vwp_rise_delay trig v(fire) val=$&half rise=1 targ v(vwp) val=$&mid50 rise=1
meas tran vwp_rise_time trig v(vwp) val=$&low10 rise=1 targ v(vwp) val=$&high90 rise=1
meas tran vwp_fall_delay trig v(fire) val=$&half fall=1 targ v(vwp) val=$&mid50 fall=1
meas tran vwp_fall_time trig v(vwp) val=$&high90 fall=1 targ v(vwp) val=$&low10 fall=1
meas tran vwphi_fall_level find v(vwp) when v(vwphi)=$&half fall=1
meas tran discharge_delay trig v(xdec.pa) val=$&half fall=1 targ v(xdec.dis) val=$&half fall=1
meas tran release trig v(strobe) val=$&half fall=1 targ v(saen_on) val=$&half rise=1
.endc
