* Words 0 to 2 of the checkerboard read by the transistors, to compare with the model's read: the
* array alone with its word lines from kit buffers, SAEN high and the bias lines settled from the start.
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

* SENSE PINS
* Word w: precharge from 100 + 100w ns for 20 ns, then the word line for 40 ns
vpre_n pre_n_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd}
+ 300n {vdd} 300.1n 0 320n 0 320.1n {vdd})
xbufpre_n pre_n pre_n_source tester 0 sg13g2_buf_4
xbufsaen saen tester tester 0 sg13g2_buf_4
xtielow zero tester 0 sg13g2_tielo

* WORD LINES
vwl0 wl0_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
vwl1 wl1_source 0 pwl(0 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0)
vwl2 wl2_source 0 pwl(0 0 320n 0 320.1n {vdd} 360n {vdd} 360.1n 0)
xdut vdd vpp 0 wl0_source wl1_source wl2_source zero zero zero zero zero zero zero zero zero zero zero zero zero
+ pre_n saen iref q0 q1 q2 q3 q4 q5 q6 q7 tester zero array_read
.include array_read.inc

* TRIP POINT
* Current pushed into bitline 1 with no word line up, for the DC sweep after the read
itrip 0 xdut.xarray.bl1 dc 0

.save vdd q0 q1 q2 q3 q4 q5 q6 q7 xdut.wl0 xdut.wl1 xdut.wl2 @r.xdut.xarray.xaf0_0.roxide[i]

.option reltol=1e-3

.control
set filetype=binary
tran 0.1n 400n 0 5n
write transistor_read.raw
let half = v(vdd)[0] / 2

* Cell (0,0), programmed in the checkerboard, 1 ns before word 0 is latched, since the word line's
* fall kicks the cell current
meas tran latch0 when v(xdut.wl0)=half fall=1
let settled = latch0 - 1n
meas tran cell find @r.xdut.xarray.xaf0_0.roxide[i] at=$&settled
let transistor_cell_ua = abs(cell) * 1e6
echo "transistor_cell_ua = $&transistor_cell_ua"

* Q of each word as its word line falls, against its antifuse
let errors = 0
foreach word 0 1 2
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) when v(xdut.wl$word)=half fall=1
    set name = xaf{$word}_{$bit}
    let programmed = @r.xdut.xarray.{$name}.roxide[resistance] lt 1e6
    let errors = errors + (abs(level / (2 * half) - programmed) gt 0.25)
  end
end
echo "transistor_bit_errors = $&errors"

dc itrip 0 8u 25n
let half = v(vdd)[0] / 2
meas dc trip when v(q1)=half rise=1
let transistor_trip_ua = trip * 1e6
echo "transistor_trip_ua = $&transistor_trip_ua"
.endc
