Finbrak read at the lowest VPP that asserts READY: words 5 and 6 of the checkerboard
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
* The DC sweep of vsweep takes VPP from 3.2 V down to 2.0 V and back, so READY releases and then
* asserts on its own branch, and every point starts from the last. An operating point at 2.0 V
* alone does not converge at slow -40 C. For the read, vsweep holds VPP at the threshold and
* vapproach brings VPP down to it from the corner's level in the first 100 ns.
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vsweep sweep 0 0
vapproach approach 0 dc 0 pwl(0 1 100n 0)
bvpp vpp_source 0 v=2+abs(v(sweep)-1.2)+v(approach)*({vpp}-2-abs(v(sweep)-1.2))
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* PIN DRIVERS
* The sense stays enabled from the start, so its bias lines begin at their operating points. The
* first word line waits 200 ns after VPP reaches the threshold, for the blocking bias to follow.
* Each word has 20 ns of address and precharge, 40 ns of word line and 40 ns of recovery.
vsaen saen_in 0 {vdd}
vpre_n pre_n_in 0 pwl(0 0 320n 0 320.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd})
vwlen wlen_in 0 pwl(0 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0)
va0 a0_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
va1 a1_in 0 pwl(0 0 400n 0 400.1n {vdd})
va2 a2_in 0 {vdd}
xbsaen saen saen_in tester 0 sg13g2_buf_4
xbpre_n pre_n pre_n_in tester 0 sg13g2_buf_4
xbwlen wlen wlen_in tester 0 sg13g2_buf_4
xba0 a0 a0_in tester 0 sg13g2_buf_4
xba1 a1 a1_in tester 0 sg13g2_buf_4
xba2 a2 a2_in tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 a1 a2 zero wlen pre_n saen zero zero zero zero zero zero zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak

* OUTPUT LOADS
xqload0 q0_seen q0 tester 0 sg13g2_buf_1
xqload1 q1_seen q1 tester 0 sg13g2_buf_1
xqload2 q2_seen q2 tester 0 sg13g2_buf_1
xqload3 q3_seen q3 tester 0 sg13g2_buf_1
xqload4 q4_seen q4 tester 0 sg13g2_buf_1
xqload5 q5_seen q5 tester 0 sg13g2_buf_1
xqload6 q6_seen q6 tester 0 sg13g2_buf_1
xqload7 q7_seen q7 tester 0 sg13g2_buf_1
xreadyload ready_seen ready tester 0 sg13g2_buf_1

.save vdd vpp ready q0 q1 q2 q3 q4 q5 q6 q7
.csparam vdd_level={vdd}

.control
set filetype=binary

* READY THRESHOLDS
dc vsweep 0 2.4 5m
let half = vdd_level / 2
let threshold = -1
let release = -1
meas dc release find v(vpp) when v(ready)=$&half fall=1
meas dc threshold find v(vpp) when v(ready)=$&half rise=1
if threshold < 0 or release < 0
  echo "Error: READY does not release and assert again between 2.0 and 3.2 V of VPP"
  quit
end
echo "vpp_release_v = $&release"
echo "vpp_ready_v = $&threshold"

* READ AT THAT VPP
let base = threshold - 0.8
alter @vsweep[dc] = $&base
tran 0.1n 500n 0 2n
let done = time[length(time) - 1]
if done < 499n
  echo "Error: the read stopped at $&done s"
  quit
end
let bit_errors = 0
foreach word 5 6
  if $word eq 6
    let sample = 460n
  else
    let sample = 360n
  end
  foreach column 0 1 2 3 4 5 6 7
    set name = xaf{$word}_{$column}
    let level = -1
    meas tran level find v(q$column) at=$&sample
    let programmed = @r.xdut.xarray.{$name}.roxide[resistance] lt 1e6
    let bit_errors = bit_errors + (abs(level / vdd_level - programmed) gt 0.25)
  end
end
echo "bit_errors = $&bit_errors"
.endc
.end
