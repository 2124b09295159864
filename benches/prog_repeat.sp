Finbrak program bench: a pulse right after a read and a pulse 100 ns after a discharge, at row 5, column 2 of a checkerboard array
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3
.param gap=100n

* A tight truncation-error tolerance, as in the program bench
.option trtol=1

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
* A = 5 and D = 0x04 throughout. WLEN rises first for a read, then PGM and STROBE rise
* together at 1.0 us for pulse 1, and pulse 2 follows a gap (100 ns) after pulse 1 ends,
* with WLEN and PGM held.
va0 a0_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 5u {vdd} 5.001u 0)
va2 a2_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 5u {vdd} 5.001u 0)
vd2 d2_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 5u {vdd} 5.001u 0)
vwlen wlen_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 4.6u {vdd} 4.601u 0)
vpgm pgm_in 0 pwl(0 0 1u 0 1.001u {vdd} 4.8u {vdd} 4.801u 0)
vstrobe strobe_in 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0 {2.5u+gap} 0 {2.501u+gap} {vdd}
+ {4u+gap} {vdd} {4.001u+gap} 0)
xba0 a0 a0_in tester 0 sg13g2_buf_4
xba2 a2 a2_in tester 0 sg13g2_buf_4
xbd2 d2 d2_in tester 0 sg13g2_buf_4
xbpgm pgm pgm_in tester 0 sg13g2_buf_4
xbwlen wlen wlen_in tester 0 sg13g2_buf_4
xbstrobe strobe strobe_in tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo
xtiehigh one tester 0 sg13g2_tiehi

* STRESS WINDOW
* tools/stress.py takes its window from one pulse of at least 10.5 us, so this marker rises
* with pulse 1 and falls 10.6 us later, and the row figures cover both pulses, their ramps
* and their discharges. It drives nothing. selected_min_v spans the gaps between the
* pulses and judges nothing here.
vwindow window 0 pwl(0 0 1u 0 1.001u {vdd} 11.6u {vdd} 11.601u 0)

* MACRO
xdut vdd vpp 0 a0 zero a2 zero wlen one zero pgm strobe zero zero d2 zero zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak

* OUTPUT LOADS
xload0 load0 q0 tester 0 sg13g2_buf_1
xload1 load1 q1 tester 0 sg13g2_buf_1
xload2 load2 q2 tester 0 sg13g2_buf_1
xload3 load3 q3 tester 0 sg13g2_buf_1
xload4 load4 q4 tester 0 sg13g2_buf_1
xload5 load5 q5 tester 0 sg13g2_buf_1
xload6 load6 q6 tester 0 sg13g2_buf_1
xload7 load7 q7 tester 0 sg13g2_buf_1
xloadready loadready ready tester 0 sg13g2_buf_1

.control
set filetype=binary
* 100 ns largest step, as in the program bench
tran 0.5n 12.2u 0 100n
write prog_repeat.raw

* FIRE AND PRECHARGE
* FIRE's delay after PGM and STROBE rise together and after the second STROBE, and an
* unselected channel node of row 5 as FIRE rises for each pulse
let vh = v(tester)[length(v(tester)) - 1]
let half = vh / 2
meas tran fire_after_read trig v(pgm) val=$&half rise=1 targ v(xdut.fire) val=$&half rise=1
meas tran fire_after_discharge trig v(strobe) val=$&half rise=2 targ v(xdut.fire) val=$&half rise=2
meas tran channel_pulse1 find v(xdut.xarray.ch5_0) when v(xdut.fire)=$&half rise=1
meas tran channel_pulse2 find v(xdut.xarray.ch5_0) when v(xdut.fire)=$&half rise=2
.endc
.end
