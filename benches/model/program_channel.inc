* Unselected channel node on the programmed row: the drawn otp_column with row 5's word line on and its
* bitline driven to VDD by its column_driver, blocking_bias, and the gate line ramped to VPP
.include cells.inc
.param vdd=1.2 vpp=3.3

* SUPPLIES
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vlow low 0 0

* ROW 5
* WL and the gate line rise to VDD at 10 ns, and the gate line ramps to VPP in 60 ns (VWP's rise at
* typical) 200 ns later, which is under the least ARM delay of any corner (217 ns).
vwl wl 0 pwl(0 0 10n 0 11n {vdd})
vwp wp 0 pwl(0 0 10n 0 11n {vdd} 211n {vdd} 271n {vpp})

* COLUMN
* The sense is off as PGM leaves it. The antifuse is blank.
xbias vgbm vpp 0 blocking_bias
xcolumn q bl low low low low low wl low low low low low low low low low low
+ low low low low low wp low low low low low low low low low low
+ ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15
+ vgbm low low vdd vdd vdd 0 otp_column
xdriver bl low vdd vdd 0 column_driver
xaf wp ch5 af_model r=1e9

.csparam vdd_level={vdd}
.csparam vpp_level={vpp}

.control
save wp ch5 bl
tran 1n 320n 0 5n

* PRECHARGE AND BOOST
* Levels 10 mV inside the gate line's swing mark the ramp's ends.
let ramp_start = vdd_level + 0.01
let ramp_end = vpp_level - 0.01
meas tran channel_precharged find v(ch5) when v(wp)=$&ramp_start rise=1
meas tran channel_boosted find v(ch5) when v(wp)=$&ramp_end rise=1
let oxide = v(wp) - v(ch5)
meas tran unselected_oxide_peak max oxide from=200n to=320n
echo "ramp_start_v = $&ramp_start"
echo "ramp_end_v = $&ramp_end"
.endc
