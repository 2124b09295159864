* Selected cell's path during a pulse, in DC: gate_supply with FIRE high, row 5's gate_driver, the drawn
* otp_column with row 5 selected and its column_driver pulling the bitline low, and blocking_bias
.include cells.inc
.param vdd=1.2 vpp=3.3 ron=50e3
* deep in the column pull-down's current limit, as a rupture of a few kOhm
.param rlimit=5e3

* SUPPLIES AND CONTROL
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vhold hold 0 0
vlow low 0 0

* GATE SUPPLY AND ROW DRIVER
xsupply vwp vwphi vdd hold vpp vdd 0 gate_supply
xgate wp vdd hold vwp vpp vdd 0 gate_driver

* COLUMN
* The sense is off as PGM leaves it: clamp, sink and source gates off and no precharge.
xbias vgbm vpp 0 blocking_bias
xcolumn q bl low low low low low vdd low low low low low low low low low low
+ low low low low low wp low low low low low low low low low low
+ ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15
+ vgbm low low vdd vdd vdd 0 otp_column
xdriver bl vdd low vdd 0 column_driver

* SELECTED ANTIFUSE
* bcell conducts as many siemens as vconductance has volts, beside the blank oxide, so that one DC
* sweep takes the cell from blank through R_ON into the current limit, each point starting from the
* last. An operating point of its own at R_ON failed gmin and source stepping at sf.
xaf wp ch5 af_model r=1e9
vconductance conductance 0 0
bcell wp ch5 i=v(conductance)*v(wp,ch5)

.csparam vdd_level={vdd}
.csparam vpp_level={vpp}
.csparam ron_ohms={ron}
.csparam limit_ohms={rlimit}

.control
* The 1 TOhm shunts give the nodes that only reverse junctions touch a path to ground. Without them a
* point of the sweep failed gmin and source stepping at slow, with the matrix singular at the blocking
* bias.
option rshunt=1e12

* PATH LEVELS
let ron_conductance = 1 / ron_ohms - 1e-9
let limit_conductance = 1 / limit_ohms - 1e-9
let sweep_end = 1.01 * limit_conductance
let sweep_step = sweep_end / 200
dc vconductance 0 $&sweep_end $&sweep_step
meas dc blank_vwp find v(vwp) at=0
meas dc blank_wp find v(wp) at=0
meas dc blank_ch find v(ch5) at=0
echo "blank_ohms = 1e9"
foreach case ron limit
  let at = {$case}_conductance
  meas dc {$case}_vwp find v(vwp) at=$&at
  meas dc {$case}_wp find v(wp) at=$&at
  meas dc {$case}_ch find v(ch5) at=$&at
  let ohms = 1 / (at + 1e-9)
  echo "{$case}_ohms = $&ohms"
end

* VWPHI THRESHOLD
* VPP falls from the corner's level with FIRE high and the cell blank, and VWP follows it until
* VWPHI falls.
alter vconductance dc=0
dc vvpp $&vpp_level 1.3 -5m
let half = vdd_level / 2
meas dc vwphi_threshold find v(vwp) when v(vwphi)=$&half fall=1
.endc
