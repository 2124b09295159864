Finbrak read at the lowest VPP that asserts READY: words 5 and 6 of the checkerboard
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* PIN DRIVERS
* The sense stays enabled from the start, so its bias lines begin at their operating points.
* Each word has 20 ns of address and precharge, 40 ns of word line and 40 ns of recovery.
vsaen saen_in 0 {vdd}
vpre_n pre_n_in 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd})
vwlen wlen_in 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
va0 a0_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
va1 a1_in 0 pwl(0 0 100n 0 100.1n {vdd})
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

* READY THRESHOLD
* VPP sweeps up from below the release threshold, so READY leaves its low branch where it asserts.
dc vvpp 2.0 3.2 5m
let half = vdd_level / 2
let threshold = -1
meas dc threshold find v(vpp) when v(ready)=$&half rise=1
if threshold < 0
  echo "Error: READY does not assert below 3.2 V of VPP"
  quit
end
echo "vpp_ready_v = $&threshold"

* READ AT THAT VPP
alter @vvpp[dc] = $&threshold
tran 0.1n 200n 0 2n
let done = time[length(time) - 1]
if done < 199n
  echo "Error: the read stopped at $&done s"
  quit
end
let bit_errors = 0
foreach word 5 6
  if $word eq 6
    let sample = 160n
  else
    let sample = 60n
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
