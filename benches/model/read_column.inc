.include cells.inc
.include sg13g2_stdcell.spice
.param vdd=1.2 vpp=3.3 ron=50e3 roff=1e9
.csparam ron={ron}
.csparam roff={roff}

* SUPPLIES
* The column has a supply of its own, so that its current can be read apart from the reference's.
vvdd vdd 0 {vdd}
vcolumn column_vdd 0 {vdd}
vvpp vpp 0 {vpp}
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* PINS
* Precharge from 2 ns to 40 ns; row 0 from 60 ns until an analysis moves it. The DC values set the
* operating points.
vprecharge precharge_source 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})
xbufprecharge pre_n precharge_source tester 0 sg13g2_buf_4
xbufsaen saen tester tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo
vrow row_source 0 dc 0 pwl(0 0 60n 0 60.1n {vdd})
xbufwl wl0 row_source tester 0 sg13g2_buf_2
xbufrowon rowon0 row_source tester 0 sg13g2_buf_1

* BIAS, GATE LINE AND COLUMN DRIVER
xbias vgbm vpp 0 blocking_bias
xreference iref vclamp vnb vpb iok saen vdd 0 reference
xsupply vwp vwphi zero zero vpp vdd 0 gate_supply
xgate wp0 rowon0 zero vwp vpp vdd 0 gate_driver
xdriver bl zero zero vdd 0 column_driver

* COLUMN
* The bias pins are reached through 0 V sources: their currents are the column's coupling into the
* shared lines, their levels shift a pin for the gain measurements, and their AC drive the pin.
vclamp_pin vclamp clamp_pin dc 0 ac 0
vsource_pin vpb source_pin dc 0 ac 0
vsink_pin vnb sink_pin dc 0 ac 0
xcolumn q bl wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wp0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15
+ vgbm clamp_pin sink_pin source_pin pre_n column_vdd 0 otp_column
xqload q_seen q tester 0 sg13g2_buf_1
* Row 1 is programmed for its leakage at V_BL, the others are blank.
xaf0 wp0 ch0 af_model r={roff}
xaf1 0 ch1 af_model r={ron}
xaf2 0 ch2 af_model r={roff}
xaf3 0 ch3 af_model r={roff}
xaf4 0 ch4 af_model r={roff}
xaf5 0 ch5 af_model r={roff}
xaf6 0 ch6 af_model r={roff}
xaf7 0 ch7 af_model r={roff}
xaf8 0 ch8 af_model r={roff}
xaf9 0 ch9 af_model r={roff}
xaf10 0 ch10 af_model r={roff}
xaf11 0 ch11 af_model r={roff}
xaf12 0 ch12 af_model r={roff}
xaf13 0 ch13 af_model r={roff}
xaf14 0 ch14 af_model r={roff}
xaf15 0 ch15 af_model r={roff}

* SEVEN OTHER COLUMNS
* Each column's sense amplifier without its cells, precharged, as in benches/model/read_reference.inc,
* and row 0's cells on the word line and the gate line.
vsense_load sense_load 0 {vdd}
xclampload sense_load vclamp bitline_load 0 sg13_lv_nmos w=8u l=1u ng=4 m=7
xsinkload bitline_load vnb 0 0 sg13_lv_nmos w=14u l=3u ng=7 m=7
xsourceload sense_load vpb vdd vdd sg13_lv_pmos w=2u l=2u m=7
xbitlineload bitline_load 0 cparasitic c=350f
xwirenb vnb 0 cparasitic c=69f
xwireclamp vclamp 0 cparasitic c=20f
xwirepb vpb 0 cparasitic c=9f
xatload mid_load wl0 bitline_load 0 sg13_lv_nmos w=1u l=0.13u m=7
xbmload channel_load vgbm mid_load 0 sg13_hv_nmos w=1u l=0.45u m=7
xafload channel_load wp0 channel_load 0 sg13_lv_nmos w=0.5u l=0.2u m=7

* FORCING
* Each forcing source reaches its node through a resistor of 1 TOhm, which an analysis lowers to
* 1 Ohm to hold the node.
rsense_switch xcolumn.sn sense_force 1e12
vsense sense_force 0 dc {vdd} ac 0
rbitline_switch bl bitline_force 1e12
vbitline bitline_force 0 dc 0.2 ac 0 pwl(0 0.2)
itrip 0 bl dc 0
iwp_load wp0 0 dc 0

.control
* Vectors belong to the plot of their analysis, so each figure is kept in a variable. Every AC
* analysis runs at 1 MHz, and a capacitance is the imaginary part of a current over omega.

* PRECHARGED OPERATING POINT
alter vprecharge dc = 0
op
let half = v(vdd) / 2
set half = $&half
set supply = $&v(vdd)
let sink_current = -i(vcolumn)
set sink_current = $&sink_current
set precharge_level = $&v(xcolumn.sn)
set bitline_level = $&v(bl)
let leakage = abs(@r.xaf1.roxide[i])
set leakage = $&leakage
alter vprecharge dc = $supply

* TRIP POINT, NO ROW SELECTED
dc itrip 0 8u 20n
meas dc trip when v(q)=$half rise=1
set trip = $&trip

* SOURCE, CLAMP AND INVERTER, SENSE NODE HELD
* The held node's current is the source's less the clamp's, and the clamp's is the sink's at any
* level above the knee, so the source's current is the change from its value at VDD.
alter @rsense_switch[resistance] = 1
dc vsense $supply 0.1 -5m
meas dc threshold when v(q)=$half fall=1
meas dc held_top find i(vsense) at=$supply
let near_level = $supply - 0.1
set near_level = $&near_level
meas dc held_near find i(vsense) at=$near_level
meas dc held_threshold find i(vsense) at=$&threshold
meas dc bitline_threshold find v(bl) at=$&threshold
let knee_bitline = bitline_threshold - 0.02
meas dc knee when v(bl)=$&knee_bitline fall=1
let source_near = held_near - held_top
let source_threshold = held_threshold - held_top
set threshold = $&threshold
set bitline_threshold = $&bitline_threshold
set knee = $&knee
set source_near = $&source_near
set source_threshold = $&source_threshold

* source gain: the column's VPB pin 10 mV low, sense node at the threshold
alter vsense dc = $threshold
op
let held_nominal = i(vsense)
set held_nominal = $&held_nominal
alter vsource_pin dc = 0.01
op
let source_gain = (i(vsense) - $held_nominal) / $source_threshold / 0.01
set source_gain = $&source_gain
alter vsource_pin dc = 0

* SENSE NODE COUPLING
* At the precharge level, where the source is in triode, and at a middle level 0.1 V above the
* threshold, below the source's saturation and above the output inverter's gain: the sense node's
* capacitance and its coupling into each bias line, driving the sense node, then each line's coupling
* into the sense node, driving the line's pin. The two directions differ, since a MOS device's
* charges are not reciprocal.
let middle_level = $threshold + 0.1
set middle_level = $&middle_level
alter vsense dc = $precharge_level
alter vsense acmag = 1
ac lin 1 1e6 1e6
let sense = -imag(i(vsense)) / (2 * pi * 1e6)
let source = -imag(i(vsource_pin)) / (2 * pi * 1e6)
let clamp = -imag(i(vclamp_pin)) / (2 * pi * 1e6)
set sense_top = $&sense
set source_top = $&source
set clamp_top = $&clamp
alter vsense acmag = 0
alter vsource_pin acmag = 1
ac lin 1 1e6 1e6
let coupling = -imag(i(vsense)) / (2 * pi * 1e6)
set source_sense_top = $&coupling
alter vsource_pin acmag = 0
alter vsink_pin acmag = 1
ac lin 1 1e6 1e6
let coupling = imag(i(vsense)) / (2 * pi * 1e6)
set sink_sense_top = $&coupling
alter vsink_pin acmag = 0

alter vsense dc = $middle_level
alter vsense acmag = 1
ac lin 1 1e6 1e6
let sense = -imag(i(vsense)) / (2 * pi * 1e6)
let source = -imag(i(vsource_pin)) / (2 * pi * 1e6)
let clamp = -imag(i(vclamp_pin)) / (2 * pi * 1e6)
set sense_middle = $&sense
set source_middle = $&source
set clamp_middle = $&clamp
alter vsense acmag = 0
alter vsource_pin acmag = 1
ac lin 1 1e6 1e6
let coupling = -imag(i(vsense)) / (2 * pi * 1e6)
set source_sense_middle = $&coupling
alter vsource_pin acmag = 0
alter vsink_pin acmag = 1
ac lin 1 1e6 1e6
let coupling = imag(i(vsense)) / (2 * pi * 1e6)
set sink_sense_middle = $&coupling
alter vsink_pin acmag = 0

alter vclamp_pin acmag = 1
ac lin 1 1e6 1e6
let coupling = imag(i(vsense)) / (2 * pi * 1e6)
set clamp_follow = $&coupling
alter vclamp_pin acmag = 0
alter @rsense_switch[resistance] = 1e12

* CLAMP, PRECHARGED AND BITLINE HELD 5 mV ABOVE AND BELOW V_BL
alter vprecharge dc = 0
alter @rbitline_switch[resistance] = 1
let bitline_low = $bitline_level - 0.005
alter vbitline dc = $&bitline_low
op
let held_low = i(vbitline)
set held_low = $&held_low
let bitline_high = $bitline_level + 0.005
alter vbitline dc = $&bitline_high
op
let clamp_transconductance = ($held_low - i(vbitline)) / 0.01
set clamp_transconductance = $&clamp_transconductance
alter vprecharge dc = $supply

* SINK AND BITLINE, CLAMP OFF AND BITLINE HELD
* The bitline's capacitance with row 0 off and on, then the sink's gain from VNB and from its drain.
alter vclamp_pin dc = 1
alter vbitline dc = $bitline_level
op
let sink_nominal = i(vbitline)
set sink_nominal = $&sink_nominal
alter vbitline acmag = 1
ac lin 1 1e6 1e6
let capacitance = -imag(i(vbitline)) / (2 * pi * 1e6)
set bitline_capacitance = $&capacitance
alter vrow dc = $supply
ac lin 1 1e6 1e6
let capacitance = -imag(i(vbitline)) / (2 * pi * 1e6) - $bitline_capacitance
set cell_capacitance = $&capacitance
alter vrow dc = 0
alter vbitline acmag = 0
alter vsink_pin dc = -0.005
op
let sink_gain = (i(vbitline) - $sink_nominal) / $sink_nominal / 0.005
set sink_gain = $&sink_gain
alter vsink_pin dc = 0
let raised_level = $bitline_level + 0.3
alter vbitline dc = $&raised_level
op
let sink_conductance = (i(vbitline) - $sink_nominal) / $sink_nominal / 0.3
set sink_conductance = $&sink_conductance

* PROGRAMMED CELL
* Held at V_BL with the clamp off, then free, where the bitline rises until the cell current meets
* the sink's.
alter vbitline dc = $bitline_level
alter @r.xaf0.roxide[resistance] = $&ron
alter vrow dc = $supply
op
let cell_current = abs(@r.xaf0.roxide[i])
set cell_current = $&cell_current
set gate_level = $&v(wp0)
alter vclamp_pin dc = 0
alter @rbitline_switch[resistance] = 1e12
op
let cell_settled = abs(@r.xaf0.roxide[i])
set cell_settled = $&cell_settled
set bitline_settled = $&v(bl)
set gate_settled = $&v(wp0)
alter iwp_load dc = 50u
op
let gate_resistance = ($gate_settled - v(wp0)) / (50u + abs(@r.xaf0.roxide[i]) - $cell_settled)
set gate_resistance = $&gate_resistance
alter iwp_load dc = 0
alter @r.xaf0.roxide[resistance] = $&roff
alter vrow dc = 0

* PRECHARGE AND RELEASE, NO ROW
* The output stage's charge is what the sense node loses from the middle level until the first
* inverter's output crosses VDD/2, at the current it carries through the middle level; its delay is
* from there to Q crossing VDD/2.
tran 10p 50n 0 50p
meas tran precharge_start when v(pre_n)=$half fall=1
meas tran charged when v(xcolumn.sn)=$half rise=1
meas tran clamp_charge integ i(vclamp_pin) from=1n to=39n
meas tran source_charge integ i(vsource_pin) from=1n to=39n
meas tran sink_charge integ i(vsink_pin) from=1n to=39n
meas tran bottom_level find v(xcolumn.sn) at=1n
meas tran kick_peak max v(xcolumn.sn) from=40n to=41n
let above = $middle_level + 0.01
let below = $middle_level - 0.01
meas tran middle_above when v(xcolumn.sn)=$&above fall=1
meas tran middle when v(xcolumn.sn)=$middle_level fall=1
meas tran middle_below when v(xcolumn.sn)=$&below fall=1
meas tran inverted when v(xcolumn.sb)=$half rise=1
meas tran output when v(q)=$half fall=1
let precharge_time = charged - precharge_start
let release_kick = kick_peak - $precharge_level
let output_charge = $sense_middle * 0.02 / (middle_below - middle_above) * (inverted - middle)
let output_delay = output - inverted
set bottom_level = $&bottom_level
set precharge_time = $&precharge_time
set clamp_charge = $&clamp_charge
set source_charge = $&source_charge
set sink_charge = $&sink_charge
set release_kick = $&release_kick
set output_charge = $&output_charge
set output_delay = $&output_delay

* PROGRAMMED READ
* Row 0 rises as the precharge ends. The charges into the bias pins over the read are the bitline's
* rise from V_BL to its settled level, since the sense node ends where it started.
alter @r.xaf0.roxide[resistance] = $&ron
alter @vrow[pwl] = [ 0 0 40n 0 40.1n $supply ]
tran 10p 75n 30n 50p
meas tran bitline_clamp_charge integ i(vclamp_pin) from=39.5n to=75n
meas tran bitline_sink_charge integ i(vsink_pin) from=39.5n to=75n
set bitline_clamp_charge = $&bitline_clamp_charge
set bitline_sink_charge = $&bitline_sink_charge
alter @r.xaf0.roxide[resistance] = $&roff

* ROW SELECTION, BITLINE HELD
* The clamp is off, so the sense node stays at VDD and the bias lines stay still. The bitline rests at
* the bottom level until 1 ns, as between the reads of an array, since the unselected cells' nodes
* settle towards it by leakage when hot. The charge into the bitline is split midway between the
* word line's and the gate line's rise, and the gate line's share is taken 0.5 ns after its rise,
* before the selected cell's nodes follow the bitline.
alter vclamp_pin dc = 1
alter @rbitline_switch[resistance] = 1
alter @vbitline[pwl] = [ 0 $bottom_level 1n $bottom_level 1.1n $bitline_level ]
alter @vrow[pwl] = [ 0 0 3n 0 3.1n $supply ]
tran 10p 6n 0 20p
meas tran row_rise when v(wl0)=$half rise=1
meas tran gate_rise when v(wp0)=$half rise=1
let split = (row_rise + gate_rise) / 2
let gate_end = gate_rise + 0.5n
meas tran held_before avg i(vbitline) from=2n to=2.9n
meas tran held_select integ i(vbitline) from=2.9n to=$&split
meas tran held_gate integ i(vbitline) from=$&split to=$&gate_end
let gate_line_delay = gate_rise - row_rise
let select_charge = held_select - held_before * (split - 2.9n)
let gate_line_charge = held_gate - held_before * (gate_end - split)
set gate_line_delay = $&gate_line_delay
set select_charge = $&select_charge
set gate_line_charge = $&gate_line_charge

echo "read_supply = $supply"
echo "read_near_level = $near_level"
echo "read_middle_level = $middle_level"
echo "read_cell_resistance = $&ron"
echo "read_sink_current = $sink_current"
echo "read_precharge_level = $precharge_level"
echo "read_bitline_level = $bitline_level"
echo "read_bitline_threshold = $bitline_threshold"
echo "read_bottom_level = $bottom_level"
echo "read_leakage = $leakage"
echo "read_trip = $trip"
echo "read_threshold = $threshold"
echo "read_knee = $knee"
echo "read_source_near = $source_near"
echo "read_source_threshold = $source_threshold"
echo "read_source_gain = $source_gain"
echo "read_sense_top = $sense_top"
echo "read_sense_middle = $sense_middle"
echo "read_source_top = $source_top"
echo "read_source_middle = $source_middle"
echo "read_clamp_top = $clamp_top"
echo "read_clamp_middle = $clamp_middle"
echo "read_source_sense_top = $source_sense_top"
echo "read_source_sense_middle = $source_sense_middle"
echo "read_sink_sense_top = $sink_sense_top"
echo "read_sink_sense_middle = $sink_sense_middle"
echo "read_clamp_follow = $clamp_follow"
echo "read_clamp_transconductance = $clamp_transconductance"
echo "read_bitline_capacitance = $bitline_capacitance"
echo "read_cell_capacitance = $cell_capacitance"
echo "read_sink_gain = $sink_gain"
echo "read_sink_conductance = $sink_conductance"
echo "read_cell_current = $cell_current"
echo "read_cell_settled = $cell_settled"
echo "read_bitline_settled = $bitline_settled"
echo "read_gate_level = $gate_level"
echo "read_gate_settled = $gate_settled"
echo "read_gate_resistance = $gate_resistance"
echo "read_gate_line_delay = $gate_line_delay"
echo "read_select_charge = $select_charge"
echo "read_gate_line_charge = $gate_line_charge"
echo "read_precharge_time = $precharge_time"
echo "read_clamp_charge = $clamp_charge"
echo "read_source_charge = $source_charge"
echo "read_sink_charge = $sink_charge"
echo "read_bitline_clamp_charge = $bitline_clamp_charge"
echo "read_bitline_sink_charge = $bitline_sink_charge"
echo "read_release_kick = $release_kick"
echo "read_output_charge = $output_charge"
echo "read_output_delay = $output_delay"
.endc
