Finbrak late-supply bench: VPP arrives after the sequencer leaves reset, and the sequencer reads all 16 words
.include cells.inc
.include pattern.inc
.include sg13g2_stdcell.spice

* pattern 0 checkerboard, 1 its inverse, 2 every bit programmed, 3 none
.param pattern=0 ron=50e3
.param vdd=1.2 vpp=3.3

* SUPPLIES
* The run starts at the operating point with VDD on and VPP off. VPP ramps up in 100 ns from vpp_delay,
* and the sequencer leaves reset at 0.5 us.
.param vpp_delay=1u
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvpp vpp_source 0 pwl(0 0 {vpp_delay+1n} 0 {vpp_delay+101n} {vpp})
rvpp vpp_source vpp 2
vtester tester 0 {vdd}

* REFERENCE CURRENT
iiref iref 0 12u
riref iref 0 10meg

* CLOCK AND RESET
* 50 MHz from a kit inverter. A sine drives it because a pulse source's corners each restart the time step.
* Reset falls at 20 ns, so the sequencer sees an edge.
vclock clock_source 0 sin({vdd/2} {vdd/2} 50meg 0 0 -90)
xclock clk clock_source tester 0 sg13g2_inv_4
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 0.5u 0 0.5001u {vdd})
xreset rst_n reset_source tester 0 sg13g2_buf_4

* TOLERANCES
* XSPICE devices lower the truncation-error tolerance to 1, which tripled this run's time. With no
* VDD ramp to pass, the default 7 and a relative tolerance of 1e-3 latch the same bits.
.option xtrtol=7 reltol=1e-3

* PROGRAM PINS
xtielow zero tester 0 sg13g2_tielo

* MACRO
xdut vdd vpp 0 a0 a1 a2 a3 wlen pre_n saen zero zero zero zero zero zero zero zero zero zero iref
+ q0 q1 q2 q3 q4 q5 q6 q7 ready finbrak

* SAVED NODES
.save vdd q0 q1 q2 q3 q4 q5 q6 q7 done i(vvdd) i(vvpp) xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5
+ xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15

* RUN
* READY follows VPP by the VPP clamp's release, about 1 us, and the pass takes 1.7 us.
.csparam power_up=0
.csparam run_end={vpp_delay+3.6u}
.csparam sample_at={vpp_delay+3.55u}
.csparam quiet_end={vpp_delay}

.include sequencer.inc
.end
