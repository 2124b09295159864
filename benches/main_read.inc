* Read of all 16 words by the sequencer under d_cosim, from the operating point with both supplies on.
* The including deck sets the antifuses written (r_R_C).
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice
.param pattern=3 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
* The run starts where the VPP clamp has released and READY is high, as do the write runs.
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* CLOCK AND RESET
* 50 MHz from a kit inverter. A sine drives it because a pulse source's corners each restart the time step.
* Reset falls at 20 ns, so the sequencer sees an edge, and is released at 100 ns.
vclock clock_source 0 sin({vdd/2} {vdd/2} 50meg 0 0 -90)
xclock clk clock_source tester 0 sg13g2_inv_4
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
xreset rst_n reset_source tester 0 sg13g2_buf_4

* PROGRAM PINS
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 a1 a2 a3 wlen pre_n saen zero zero zero zero zero zero zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak

* SAVED NODES
.save vdd q0 q1 q2 q3 q4 q5 q6 q7 done xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5
+ xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15

* RUN
* The pass starts two clock cycles after reset and DONE rises 2.1 us after the release.
.csparam power_up=0
.csparam run_end=2.32u
.csparam sample_at=2.27u
.csparam quiet_end=0.1u

.include sequencer.inc
