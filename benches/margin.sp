Finbrak sense margin bench: row 5 of the array read in DC, with a test current on every bitline
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* Every cell programmed, so the selected row returns eight cell currents through its gate line
* and 15 programmed unselected cells leak on each bitline.
.param pattern=2 ron=50e3
.param vdd=1.2 vpp=3.3

* A 1 TOhm shunt on every node (at most 4 pA) lets the operating point converge at -40 C, where
* the nodes between off devices float and gmin stepping took minutes.
.option rshunt=1e12

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vtester tester 0 {vdd}
rhalf1 vdd half 100k
rhalf2 half 0 100k

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* ROW SELECT
* Word line and row driver of row 5 from kit buffers, as the decoder drives them in a read
xtielow low tester 0 sg13g2_tielo
xtiehigh high tester 0 sg13g2_tiehi
xwl0 wl0 low tester 0 sg13g2_buf_4
xwl1 wl1 low tester 0 sg13g2_buf_4
xwl2 wl2 low tester 0 sg13g2_buf_4
xwl3 wl3 low tester 0 sg13g2_buf_4
xwl4 wl4 low tester 0 sg13g2_buf_4
xwl5 wl5 high tester 0 sg13g2_buf_4
xwl6 wl6 low tester 0 sg13g2_buf_4
xwl7 wl7 low tester 0 sg13g2_buf_4
xwl8 wl8 low tester 0 sg13g2_buf_4
xwl9 wl9 low tester 0 sg13g2_buf_4
xwl10 wl10 low tester 0 sg13g2_buf_4
xwl11 wl11 low tester 0 sg13g2_buf_4
xwl12 wl12 low tester 0 sg13g2_buf_4
xwl13 wl13 low tester 0 sg13g2_buf_4
xwl14 wl14 low tester 0 sg13g2_buf_4
xwl15 wl15 low tester 0 sg13g2_buf_4

* ARRAY
* Read mode: FIRE, HOLD, PD and PU low, PRE_N and SAEN high
xdut vdd vpp 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 low low low low low low low low low low low low low low low low low low high high iref
+ q0 q1 q2 q3 q4 q5 q6 q7 iok vwphi finbrak_array

* OUTPUT LOADS
xload0 load0 q0 tester 0 sg13g2_buf_1
xload1 load1 q1 tester 0 sg13g2_buf_1
xload2 load2 q2 tester 0 sg13g2_buf_1
xload3 load3 q3 tester 0 sg13g2_buf_1
xload4 load4 q4 tester 0 sg13g2_buf_1
xload5 load5 q5 tester 0 sg13g2_buf_1
xload6 load6 q6 tester 0 sg13g2_buf_1
xload7 load7 q7 tester 0 sg13g2_buf_1

* TEST CURRENT
* 1 uA per volt of vsweep on every bitline; positive pulls current out of the bitline.
vsweep sweep 0 0
gtest0 xdut.bl0 0 sweep 0 1u
gtest1 xdut.bl1 0 sweep 0 1u
gtest2 xdut.bl2 0 sweep 0 1u
gtest3 xdut.bl3 0 sweep 0 1u
gtest4 xdut.bl4 0 sweep 0 1u
gtest5 xdut.bl5 0 sweep 0 1u
gtest6 xdut.bl6 0 sweep 0 1u
gtest7 xdut.bl7 0 sweep 0 1u

.control
* PROGRAMMED: current pulled out until each output falls
dc vsweep 0 30 1.5
meas dc programmedcoarse0 when v(q0)=v(half) fall=1
meas dc programmedcoarse1 when v(q1)=v(half) fall=1
meas dc programmedcoarse2 when v(q2)=v(half) fall=1
meas dc programmedcoarse3 when v(q3)=v(half) fall=1
meas dc programmedcoarse4 when v(q4)=v(half) fall=1
meas dc programmedcoarse5 when v(q5)=v(half) fall=1
meas dc programmedcoarse6 when v(q6)=v(half) fall=1
meas dc programmedcoarse7 when v(q7)=v(half) fall=1
let first = programmedcoarse0
let last = programmedcoarse0
if programmedcoarse1 < first
  let first = programmedcoarse1
end
if programmedcoarse1 > last
  let last = programmedcoarse1
end
if programmedcoarse2 < first
  let first = programmedcoarse2
end
if programmedcoarse2 > last
  let last = programmedcoarse2
end
if programmedcoarse3 < first
  let first = programmedcoarse3
end
if programmedcoarse3 > last
  let last = programmedcoarse3
end
if programmedcoarse4 < first
  let first = programmedcoarse4
end
if programmedcoarse4 > last
  let last = programmedcoarse4
end
if programmedcoarse5 < first
  let first = programmedcoarse5
end
if programmedcoarse5 > last
  let last = programmedcoarse5
end
if programmedcoarse6 < first
  let first = programmedcoarse6
end
if programmedcoarse6 > last
  let last = programmedcoarse6
end
if programmedcoarse7 < first
  let first = programmedcoarse7
end
if programmedcoarse7 > last
  let last = programmedcoarse7
end
let first = first - 1
let last = last + 1
dc vsweep $&first $&last 0.05
meas dc programmed0 when v(q0)=v(half) fall=1
meas dc programmed1 when v(q1)=v(half) fall=1
meas dc programmed2 when v(q2)=v(half) fall=1
meas dc programmed3 when v(q3)=v(half) fall=1
meas dc programmed4 when v(q4)=v(half) fall=1
meas dc programmed5 when v(q5)=v(half) fall=1
meas dc programmed6 when v(q6)=v(half) fall=1
meas dc programmed7 when v(q7)=v(half) fall=1
echo "programmed_ua = $&programmed0"
echo "programmed_ua = $&programmed1"
echo "programmed_ua = $&programmed2"
echo "programmed_ua = $&programmed3"
echo "programmed_ua = $&programmed4"
echo "programmed_ua = $&programmed5"
echo "programmed_ua = $&programmed6"
echo "programmed_ua = $&programmed7"

* BLANK: current pushed in until each output rises
* Row 5 blanked in place, so the same mismatch sample serves both sides and nothing is parsed again
alter @r.xdut.xaf5_0.roxide[resistance] = 1e9
alter @r.xdut.xaf5_1.roxide[resistance] = 1e9
alter @r.xdut.xaf5_2.roxide[resistance] = 1e9
alter @r.xdut.xaf5_3.roxide[resistance] = 1e9
alter @r.xdut.xaf5_4.roxide[resistance] = 1e9
alter @r.xdut.xaf5_5.roxide[resistance] = 1e9
alter @r.xdut.xaf5_6.roxide[resistance] = 1e9
alter @r.xdut.xaf5_7.roxide[resistance] = 1e9
dc vsweep 0 -15 -1
meas dc blankcoarse0 when v(q0)=v(half) rise=1
meas dc blankcoarse1 when v(q1)=v(half) rise=1
meas dc blankcoarse2 when v(q2)=v(half) rise=1
meas dc blankcoarse3 when v(q3)=v(half) rise=1
meas dc blankcoarse4 when v(q4)=v(half) rise=1
meas dc blankcoarse5 when v(q5)=v(half) rise=1
meas dc blankcoarse6 when v(q6)=v(half) rise=1
meas dc blankcoarse7 when v(q7)=v(half) rise=1
let first = blankcoarse0
let last = blankcoarse0
if blankcoarse1 > first
  let first = blankcoarse1
end
if blankcoarse1 < last
  let last = blankcoarse1
end
if blankcoarse2 > first
  let first = blankcoarse2
end
if blankcoarse2 < last
  let last = blankcoarse2
end
if blankcoarse3 > first
  let first = blankcoarse3
end
if blankcoarse3 < last
  let last = blankcoarse3
end
if blankcoarse4 > first
  let first = blankcoarse4
end
if blankcoarse4 < last
  let last = blankcoarse4
end
if blankcoarse5 > first
  let first = blankcoarse5
end
if blankcoarse5 < last
  let last = blankcoarse5
end
if blankcoarse6 > first
  let first = blankcoarse6
end
if blankcoarse6 < last
  let last = blankcoarse6
end
if blankcoarse7 > first
  let first = blankcoarse7
end
if blankcoarse7 < last
  let last = blankcoarse7
end
let first = first - -1
let last = last + -1
dc vsweep $&first $&last -0.05
meas dc blank0 when v(q0)=v(half) rise=1
meas dc blank1 when v(q1)=v(half) rise=1
meas dc blank2 when v(q2)=v(half) rise=1
meas dc blank3 when v(q3)=v(half) rise=1
meas dc blank4 when v(q4)=v(half) rise=1
meas dc blank5 when v(q5)=v(half) rise=1
meas dc blank6 when v(q6)=v(half) rise=1
meas dc blank7 when v(q7)=v(half) rise=1
let blank_ua0 = -blank0
echo "blank_ua = $&blank_ua0"
let blank_ua1 = -blank1
echo "blank_ua = $&blank_ua1"
let blank_ua2 = -blank2
echo "blank_ua = $&blank_ua2"
let blank_ua3 = -blank3
echo "blank_ua = $&blank_ua3"
let blank_ua4 = -blank4
echo "blank_ua = $&blank_ua4"
let blank_ua5 = -blank5
echo "blank_ua = $&blank_ua5"
let blank_ua6 = -blank6
echo "blank_ua = $&blank_ua6"
let blank_ua7 = -blank7
echo "blank_ua = $&blank_ua7"

.endc
.end
