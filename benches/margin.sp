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
* 1 uA per volt of each vsweep on its own bitline; positive pulls current out of the bitline.
vsweep0 sweep0 0 0
vsweep1 sweep1 0 0
vsweep2 sweep2 0 0
vsweep3 sweep3 0 0
vsweep4 sweep4 0 0
vsweep5 sweep5 0 0
vsweep6 sweep6 0 0
vsweep7 sweep7 0 0
gtest0 xdut.bl0 0 sweep0 0 1u
gtest1 xdut.bl1 0 sweep1 0 1u
gtest2 xdut.bl2 0 sweep2 0 1u
gtest3 xdut.bl3 0 sweep3 0 1u
gtest4 xdut.bl4 0 sweep4 0 1u
gtest5 xdut.bl5 0 sweep5 0 1u
gtest6 xdut.bl6 0 sweep6 0 1u
gtest7 xdut.bl7 0 sweep7 0 1u

* Point counter of the stepped DC analysis; it drives nothing
vpoint point 0 0

.control
* Skip the first direct iteration, which never converges here, and let a transient of 1 us settle
* the operating point when gmin and source stepping fail. They fail in about one run in a hundred
* at -40 C: near a gmin of 2.5 uS the stepped shunt pulls the gate supply's FIRE delay node low
* through its delay resistor, and the FIRE latch flips. A transient of 10 us gives the same figures.
optran 0 1 1 1n 1u 0
* Save only what the search reads; with every node saved the plot costs more than the solve.
save half q0 q1 q2 q3 q4 q5 q6 q7 @r.xdut.xaf5_0.roxide[i] @r.xdut.xaf5_1.roxide[i] @r.xdut.xaf5_2.roxide[i] @r.xdut.xaf5_3.roxide[i] @r.xdut.xaf5_4.roxide[i] @r.xdut.xaf5_5.roxide[i] @r.xdut.xaf5_6.roxide[i] @r.xdut.xaf5_7.roxide[i]

* FIRST POINT
* One DC analysis serves the whole search. It pauses after every point, the bitline currents are
* altered, and step solves the next point from the last one instead of a new operating point.
* The first pause reports too many iterations, left over from gmin stepping; the point converged.
stop after 1
dc vpoint 0 1000 1
let points = 1
let failed = 0
let error = vector(8)
let cell = vector(8)
let error[0] = v(q0) - v(half)
let error[1] = v(q1) - v(half)
let error[2] = v(q2) - v(half)
let error[3] = v(q3) - v(half)
let error[4] = v(q4) - v(half)
let error[5] = v(q5) - v(half)
let error[6] = v(q6) - v(half)
let error[7] = v(q7) - v(half)
let cell[0] = @r.xdut.xaf5_0.roxide[i]
let cell[1] = @r.xdut.xaf5_1.roxide[i]
let cell[2] = @r.xdut.xaf5_2.roxide[i]
let cell[3] = @r.xdut.xaf5_3.roxide[i]
let cell[4] = @r.xdut.xaf5_4.roxide[i]
let cell[5] = @r.xdut.xaf5_5.roxide[i]
let cell[6] = @r.xdut.xaf5_6.roxide[i]
let cell[7] = @r.xdut.xaf5_7.roxide[i]

* programmed side: current pulled out, 0 to 30 uA
let start = vector(8) * 0
let side = 1
let stride = 1
let lowest = 0
let highest = 30

* PROGRAMMED, THEN BLANK
* near is a current where q is as at zero current (high when programmed, low when blank), far one
* where q has switched.
repeat 2
  let same = error * side gt 0
  let near = start
  let nearerror = error * side * same
  let nearcell = cell
  let hasnear = same
  let far = start
  let farerror = error * side * (1 - same)
  let hasfar = 1 - same
  let width = abs(stride)

  * Stride until q switches, then halve the bracket to 16 nA
  while width gt 0.016
    * next current
    let both = hasnear * hasfar
    let middle = both * (near + far) / 2 + hasnear * (1 - hasfar) * (near + stride) + (1 - hasnear) * (far - stride)
    if (vecmin(middle) lt lowest) or (vecmax(middle) gt highest)
      let failed = failed + 1
      break
    end
    alter vsweep0 dc = middle[0]
    alter vsweep1 dc = middle[1]
    alter vsweep2 dc = middle[2]
    alter vsweep3 dc = middle[3]
    alter vsweep4 dc = middle[4]
    alter vsweep5 dc = middle[5]
    alter vsweep6 dc = middle[6]
    alter vsweep7 dc = middle[7]

    * solve and read
    step
    let points = points + 1
    if length(v(half)) ne points
      let failed = failed + 1
      break
    end
    let last = points - 1
    let error[0] = v(q0)[last] - v(half)[last]
    let error[1] = v(q1)[last] - v(half)[last]
    let error[2] = v(q2)[last] - v(half)[last]
    let error[3] = v(q3)[last] - v(half)[last]
    let error[4] = v(q4)[last] - v(half)[last]
    let error[5] = v(q5)[last] - v(half)[last]
    let error[6] = v(q6)[last] - v(half)[last]
    let error[7] = v(q7)[last] - v(half)[last]
    let cell[0] = @r.xdut.xaf5_0.roxide[i][last]
    let cell[1] = @r.xdut.xaf5_1.roxide[i][last]
    let cell[2] = @r.xdut.xaf5_2.roxide[i][last]
    let cell[3] = @r.xdut.xaf5_3.roxide[i][last]
    let cell[4] = @r.xdut.xaf5_4.roxide[i][last]
    let cell[5] = @r.xdut.xaf5_5.roxide[i][last]
    let cell[6] = @r.xdut.xaf5_6.roxide[i][last]
    let cell[7] = @r.xdut.xaf5_7.roxide[i][last]

    * bracket update
    let same = error * side gt 0
    let near = same * middle + (1 - same) * near
    let nearerror = same * error * side + (1 - same) * nearerror
    let nearcell = same * cell + (1 - same) * nearcell
    let hasnear = same + (1 - same) * hasnear
    let far = same * far + (1 - same) * middle
    let farerror = same * farerror + (1 - same) * error * side
    let hasfar = (1 - same) + same * hasfar
    let width = vecmax(hasnear * hasfar * abs(far - near) + (1 - hasnear * hasfar) * abs(stride))
  end
  let crossing = near + (far - near) * nearerror / (nearerror - farerror)

  if side gt 0
    let programmed = crossing

    * Row 5 blanked in place, so the same mismatch sample serves both sides. The cell current
    * of the last unswitched point comes off the test current at the same time, which keeps the
    * bitline where it was; a blank jump from zero current does not converge at -40 C.
    let start = near - nearcell * 1e6
    let start = start * (start le 0) * (start ge -15) - 15 * (start lt -15)
    alter vsweep0 dc = start[0]
    alter vsweep1 dc = start[1]
    alter vsweep2 dc = start[2]
    alter vsweep3 dc = start[3]
    alter vsweep4 dc = start[4]
    alter vsweep5 dc = start[5]
    alter vsweep6 dc = start[6]
    alter vsweep7 dc = start[7]
    alter @r.xdut.xaf5_0.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_1.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_2.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_3.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_4.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_5.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_6.roxide[resistance] = 1e9
    alter @r.xdut.xaf5_7.roxide[resistance] = 1e9
    step
    let points = points + 1
    if length(v(half)) ne points
      let failed = failed + 1
      break
    end
    let last = points - 1
    let error[0] = v(q0)[last] - v(half)[last]
    let error[1] = v(q1)[last] - v(half)[last]
    let error[2] = v(q2)[last] - v(half)[last]
    let error[3] = v(q3)[last] - v(half)[last]
    let error[4] = v(q4)[last] - v(half)[last]
    let error[5] = v(q5)[last] - v(half)[last]
    let error[6] = v(q6)[last] - v(half)[last]
    let error[7] = v(q7)[last] - v(half)[last]
    let cell[0] = @r.xdut.xaf5_0.roxide[i][last]
    let cell[1] = @r.xdut.xaf5_1.roxide[i][last]
    let cell[2] = @r.xdut.xaf5_2.roxide[i][last]
    let cell[3] = @r.xdut.xaf5_3.roxide[i][last]
    let cell[4] = @r.xdut.xaf5_4.roxide[i][last]
    let cell[5] = @r.xdut.xaf5_5.roxide[i][last]
    let cell[6] = @r.xdut.xaf5_6.roxide[i][last]
    let cell[7] = @r.xdut.xaf5_7.roxide[i][last]

    * blank side: current pushed in, 0 to 15 uA
    let side = -1
    let stride = -0.25
    let lowest = -15
    let highest = 0
  end
end
let blank = -crossing

* FIGURES
* Left undefined when a search failed, so that each echo stops the run with an ngspice error
if failed eq 0
  let programmed_ua0 = programmed[0]
  let programmed_ua1 = programmed[1]
  let programmed_ua2 = programmed[2]
  let programmed_ua3 = programmed[3]
  let programmed_ua4 = programmed[4]
  let programmed_ua5 = programmed[5]
  let programmed_ua6 = programmed[6]
  let programmed_ua7 = programmed[7]
  let blank_ua0 = blank[0]
  let blank_ua1 = blank[1]
  let blank_ua2 = blank[2]
  let blank_ua3 = blank[3]
  let blank_ua4 = blank[4]
  let blank_ua5 = blank[5]
  let blank_ua6 = blank[6]
  let blank_ua7 = blank[7]
end
echo "programmed_ua = $&programmed_ua0"
echo "programmed_ua = $&programmed_ua1"
echo "programmed_ua = $&programmed_ua2"
echo "programmed_ua = $&programmed_ua3"
echo "programmed_ua = $&programmed_ua4"
echo "programmed_ua = $&programmed_ua5"
echo "programmed_ua = $&programmed_ua6"
echo "programmed_ua = $&programmed_ua7"
echo "blank_ua = $&blank_ua0"
echo "blank_ua = $&blank_ua1"
echo "blank_ua = $&blank_ua2"
echo "blank_ua = $&blank_ua3"
echo "blank_ua = $&blank_ua4"
echo "blank_ua = $&blank_ua5"
echo "blank_ua = $&blank_ua6"
echo "blank_ua = $&blank_ua7"

.endc
.end
