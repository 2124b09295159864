Finbrak program bench: one bit at row 5, column 2 of a checkerboard array
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* Checkerboard: row 5 has programmed cells at odd columns, column 2 at even rows
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* A tight truncation-error tolerance, because the default stops with a too small time step
* as the gate line falls through the VWPHI threshold.
.option trtol=1

* SUPPLIES
* Both supplies ramp up in 100 ns and the pins wait 2 us for the VPP clamp to release.
vvdd vdd_source 0 pwl(0 0 100n {vdd})
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 pwl(0 0 100n {vpp})
rvpp vpp_source vpp 2
vtester tester 0 pwl(0 0 100n {vdd})

* REFERENCE CURRENT
* 12 uA drawn by the chip, with its own output resistance
iiref iref 0 12u
riref iref 0 10meg

* PIN DRIVERS
* A = 5 and D = 0x04 settle first; WLEN leads STROBE by 0.5 us and outlasts it by 0.5 us.
va0 a0_in 0 pwl(0 0 2.1u 0 2.101u {vdd} 15u {vdd} 15.001u 0)
va2 a2_in 0 pwl(0 0 2.1u 0 2.101u {vdd} 15u {vdd} 15.001u 0)
vd2 d2_in 0 pwl(0 0 2.1u 0 2.101u {vdd} 15u {vdd} 15.001u 0)
vpgm pgm_in 0 pwl(0 0 2.2u 0 2.201u {vdd} 14.8u {vdd} 14.801u 0)
vwlen wlen_in 0 pwl(0 0 2.5u 0 2.501u {vdd} 14.5u {vdd} 14.501u 0)
vstrobe strobe_in 0 pwl(0 0 3u 0 3.001u {vdd} 14u {vdd} 14.001u 0)
xba0 a0 a0_in tester 0 sg13g2_buf_4
xba2 a2 a2_in tester 0 sg13g2_buf_4
xbd2 d2 d2_in tester 0 sg13g2_buf_4
xbpgm pgm pgm_in tester 0 sg13g2_buf_4
xbwlen wlen wlen_in tester 0 sg13g2_buf_4
xbstrobe strobe strobe_in tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo
xtiehigh one tester 0 sg13g2_tiehi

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
tran 0.5n 15.3u 0 20n uic
write prog.raw
meas tran vwp_max max v(xdut.xarray.vwp) from=3u to=14u
meas tran selected_channel_max max v(xdut.xarray.ch5_2) from=3.5u to=13.5u
.endc
.end
