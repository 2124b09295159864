* Read of all 16 words by the sequencer under d_cosim; the including deck may override pattern, ron, r_R_C and vpp_delay
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* pattern 0 checkerboard, 1 its inverse, 2 every bit programmed, 3 none
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
* Both supplies ramp up in 100 ns, and the sequencer leaves reset at 2 us, after the VPP clamp has released.
* vpp_delay holds VPP off for a late-supply run.
.param vpp_delay=0
vvdd vdd_source 0 pwl(0 0 100n {vdd})
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 pwl(0 0 {vpp_delay+1n} 0 {vpp_delay+101n} {vpp})
rvpp vpp_source vpp 2
vtester tester 0 pwl(0 0 100n {vdd})

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* CLOCK AND RESET
* 50 MHz from a kit inverter, from 1.9 us on. Reset falls at 150 ns, so the sequencer sees an edge.
vclock clock_source 0 pulse(0 {vdd} 1.905u 100p 100p 9.9n 20n)
xclock clk clock_source tester 0 sg13g2_inv_4
vreset reset_source 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 2u 0 2.0001u {vdd})
xreset rst_n reset_source tester 0 sg13g2_buf_4

* PROGRAM PINS
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 a1 a2 a3 wlen pre_n saen zero zero zero zero zero zero zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak


* SAVED NODES
.save vdd q0 q1 q2 q3 q4 q5 q6 q7 done i(vvdd) i(vvpp) xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5
+ xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15

.include sequencer.inc
