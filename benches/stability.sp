Finbrak gate supply stability: VWP through both ramps with its row drivers and a programmed row
.include ../cells/af_model.spice
.include ../cells/otp_cell.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 vpp=3.3 ron=50e3

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* CONTROL
* Three pulses of 0.6 us. Row 5 and the column drivers settle first.
vfire fire_in 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.1u {vdd} 1.101u 0 1.7u 0 1.701u {vdd} 2.3u {vdd} 2.301u 0
+ 3.3u 0 3.301u {vdd} 3.9u {vdd} 3.901u 0)
vrowon rowon_in 0 pwl(0 0 0.1u 0 0.101u {vdd})
vdrive drive_in 0 pwl(0 0 0.05u 0 0.051u {vdd})
xbfire fire fire_in tester 0 sg13g2_buf_4
xbrowon rowon5 rowon_in tester 0 sg13g2_buf_4
xbword wl5 rowon_in tester 0 sg13g2_buf_4
xbdrive drive drive_in tester 0 sg13g2_buf_4
xtielow low tester 0 sg13g2_tielo
rhold hold 0 1k

* LOAD STEP
* 100 uA from the selected gate line, as a ruptured cell under the column limit. The step follows
* VWP through the middle of its ramp, because the ramps start 25 to 100 ns after FIRE over the
* corners. Pulse 2 steps the load on in the rise and off in the fall; pulse 3 takes it off in the
* rise and puts it on again in the fall.
.param middle={(vdd+vpp)/2}
vsecond second 0 pwl(0 0 1.4u 0 1.401u 1 2.9u 1 2.901u 0)
vthird third 0 pwl(0 0 2.9u 0 2.901u 1)
bload load 0 i=100u*(v(second)*(1+tanh((v(vwp)-middle)/10m))/2+v(third)*(1+tanh((middle-v(vwp))/10m))/2)
rload wp5 load 1k

* GATE SUPPLY
xsupply vwp vwphi fire hold vpp vdd 0 gate_supply
xrail vwp 0 cparasitic c=150f

* ROW DRIVERS
xgate0 wp0 low hold vwp vpp vdd 0 gate_driver
xgate1 wp1 low hold vwp vpp vdd 0 gate_driver
xgate2 wp2 low hold vwp vpp vdd 0 gate_driver
xgate3 wp3 low hold vwp vpp vdd 0 gate_driver
xgate4 wp4 low hold vwp vpp vdd 0 gate_driver
xgate5 wp5 rowon5 hold vwp vpp vdd 0 gate_driver
xgate6 wp6 low hold vwp vpp vdd 0 gate_driver
xgate7 wp7 low hold vwp vpp vdd 0 gate_driver
xgate8 wp8 low hold vwp vpp vdd 0 gate_driver
xgate9 wp9 low hold vwp vpp vdd 0 gate_driver
xgate10 wp10 low hold vwp vpp vdd 0 gate_driver
xgate11 wp11 low hold vwp vpp vdd 0 gate_driver
xgate12 wp12 low hold vwp vpp vdd 0 gate_driver
xgate13 wp13 low hold vwp vpp vdd 0 gate_driver
xgate14 wp14 low hold vwp vpp vdd 0 gate_driver
xgate15 wp15 low hold vwp vpp vdd 0 gate_driver
xline0 wp0 0 cparasitic c=25f
xline1 wp1 0 cparasitic c=25f
xline2 wp2 0 cparasitic c=25f
xline3 wp3 0 cparasitic c=25f
xline4 wp4 0 cparasitic c=25f
xline5 wp5 0 cparasitic c=25f
xline6 wp6 0 cparasitic c=25f
xline7 wp7 0 cparasitic c=25f
xline8 wp8 0 cparasitic c=25f
xline9 wp9 0 cparasitic c=25f
xline10 wp10 0 cparasitic c=25f
xline11 wp11 0 cparasitic c=25f
xline12 wp12 0 cparasitic c=25f
xline13 wp13 0 cparasitic c=25f
xline14 wp14 0 cparasitic c=25f
xline15 wp15 0 cparasitic c=25f

* PROGRAMMED ROW
* Row 5 of the checkerboard: odd columns programmed, column 2 selected and still blank
xbias vgbm vpp 0 blocking_bias
xcell0 bl0 wl5 wp5 ch0 vgbm 0 otp_cell
xcell1 bl1 wl5 wp5 ch1 vgbm 0 otp_cell
xcell2 bl2 wl5 wp5 ch2 vgbm 0 otp_cell
xcell3 bl3 wl5 wp5 ch3 vgbm 0 otp_cell
xcell4 bl4 wl5 wp5 ch4 vgbm 0 otp_cell
xcell5 bl5 wl5 wp5 ch5 vgbm 0 otp_cell
xcell6 bl6 wl5 wp5 ch6 vgbm 0 otp_cell
xcell7 bl7 wl5 wp5 ch7 vgbm 0 otp_cell
xaf0 wp5 ch0 af_model r=1e9
xaf1 wp5 ch1 af_model r={ron}
xaf2 wp5 ch2 af_model r=1e9
xaf3 wp5 ch3 af_model r={ron}
xaf4 wp5 ch4 af_model r=1e9
xaf5 wp5 ch5 af_model r={ron}
xaf6 wp5 ch6 af_model r=1e9
xaf7 wp5 ch7 af_model r={ron}

* COLUMN DRIVERS
* Column 2 is pulled low and the others are driven to VDD, as in a pulse.
xdriver0 bl0 low drive vdd 0 column_driver
xdriver1 bl1 low drive vdd 0 column_driver
xdriver2 bl2 drive low vdd 0 column_driver
xdriver3 bl3 low drive vdd 0 column_driver
xdriver4 bl4 low drive vdd 0 column_driver
xdriver5 bl5 low drive vdd 0 column_driver
xdriver6 bl6 low drive vdd 0 column_driver
xdriver7 bl7 low drive vdd 0 column_driver
xwire0 bl0 0 cparasitic c=60f
xwire1 bl1 0 cparasitic c=60f
xwire2 bl2 0 cparasitic c=60f
xwire3 bl3 0 cparasitic c=60f
xwire4 bl4 0 cparasitic c=60f
xwire5 bl5 0 cparasitic c=60f
xwire6 bl6 0 cparasitic c=60f
xwire7 bl7 0 cparasitic c=60f

.save v(vwp) v(wp5) v(fire) v(vdd) v(vpp) v(load)
.csparam vdd_level={vdd}
.csparam vpp_level={vpp}

* RUN AND FIGURES
* Each window runs from a FIRE edge to 1 ns before the next edge or load change, and its last
* point is the settled level. A rise window takes the peak above it, a fall window the dip below it.
.control
set filetype=binary
tran 0.2n 4.5u 0 5n
write stability.raw

let ramp = vpp_level - vdd_level
let worst = 0
let failed = 0
compose rises values 0.5u 1.7u 3.3u
compose ends values 1.7u 2.9u 4.5u
foreach pulse 1 2 3
  let rise = rises[$pulse - 1]
  let fall = rise + 0.6u
  let rise_end = fall - 1n
  let fall_end = ends[$pulse - 1] - 1n

  * A failed measure keeps the value set here, so it fails the run instead of giving a figure.
  let high$pulse = 1e30
  let peak$pulse = 1e30
  let low$pulse = 1e30
  let dip$pulse = 1e30
  meas tran high$pulse find v(vwp) at=$&rise_end
  meas tran peak$pulse max v(vwp) from=$&rise to=$&rise_end
  meas tran low$pulse find v(vwp) at=$&fall_end
  meas tran dip$pulse min v(vwp) from=$&fall to=$&fall_end
  let high = high$pulse
  let peak = peak$pulse
  let low = low$pulse
  let dip = dip$pulse
  if high + peak + low + dip > 1e29
    let failed = 1
    let high = 0
    let peak = 0
    let low = 0
    let dip = 0
  end
  let over = (peak - high) / ramp * 100
  let under = (low - dip) / ramp * 100
  echo "stability: pulse $pulse settles at $&high V and $&low V, $&over % over after the rise and $&under % under after the fall"

  * A ramp that never completes would show no excursion, so the run fails instead.
  if abs(high - vpp_level) > 0.1 * ramp
    let failed = 1
  end
  if abs(low - vdd_level) > 0.1 * ramp
    let failed = 1
  end
  if over > worst
    let worst = over
  end
  if under > worst
    let worst = under
  end
end

if failed
  echo "Error: a measure failed, or VWP does not settle within 10 % of the ramp at VPP after each rise and at VDD after each fall"
else
  let overshoot_pct = worst
  echo "overshoot_pct = $&overshoot_pct"
end
.endc
.end
