Finbrak program bench: one bit at row 5, column 2 of a checkerboard array
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* Checkerboard: row 5 has programmed cells at odd columns, column 2 at even rows
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3
* sense_on = 1 holds SAEN high and PRE_N low through the pulse, which the macro must ignore
.param sense_on=0

* A tight truncation-error tolerance, because the default stops with a too small time step
* as the gate line falls through the VWPHI threshold. A relative tolerance of 1e-3 halved the run
* at typical, but stopped at sf where VWP falls back, so the project's 1e-4 stays.
.option trtol=1

* SUPPLIES
* The run starts at the operating point with both supplies on, where the VPP clamp has released.
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* REFERENCE CURRENT
* 12 uA drawn by the chip, with its own output resistance
iiref iref 0 12u
riref iref 0 10meg

* PIN DRIVERS
* A = 5 and D = 0x04 settle first; WLEN leads STROBE by 0.5 us and outlasts it by 0.5 us.
va0 a0_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 13u {vdd} 13.001u 0)
va2 a2_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 13u {vdd} 13.001u 0)
vd2 d2_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 13u {vdd} 13.001u 0)
vpgm pgm_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 12.8u {vdd} 12.801u 0)
vwlen wlen_in 0 pwl(0 0 0.5u 0 0.501u {vdd} 12.5u {vdd} 12.501u 0)
vstrobe strobe_in 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0)
xba0 a0 a0_in tester 0 sg13g2_buf_4
xba2 a2 a2_in tester 0 sg13g2_buf_4
xbd2 d2 d2_in tester 0 sg13g2_buf_4
xbpgm pgm pgm_in tester 0 sg13g2_buf_4
xbwlen wlen wlen_in tester 0 sg13g2_buf_4
xbstrobe strobe strobe_in tester 0 sg13g2_buf_4
* With sense_on the sense pins turn on at 50 ns, before PGM, so the operating point is the usual one.
vpre_n pre_n_in 0 pwl(0 {vdd} 50n {vdd} 51n {(1-sense_on)*vdd})
vsaen saen_in 0 pwl(0 0 50n 0 51n {sense_on*vdd})
xbpre_n pre_n pre_n_in tester 0 sg13g2_buf_4
xbsaen saen saen_in tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 zero a2 zero wlen pre_n saen pgm strobe zero zero d2 zero zero zero zero zero iref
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
* A 100 ns largest step on the plateau took 14 % of the time points off and moved the row figures by
* under 0.4 mV against 20 ns (typical).
tran 0.5n 13.3u 0 100n
write prog.raw
meas tran vwp_max max v(xdut.xarray.vwp) from=1u to=12u
meas tran selected_channel_max max v(xdut.xarray.ch5_2) from=1.5u to=11.5u
.endc
.end
