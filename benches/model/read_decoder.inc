.include cells.inc
.include sg13g2_stdcell.spice
.param vdd=1.2 vpp=3.3

* SUPPLIES
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vtester tester 0 {vdd}
xtielow zero tester 0 sg13g2_tielo

* PINS
* PRE_N and WLEN rise at 1 ns, address 0, SAEN high
vprecharge precharge_source 0 pwl(0 0 1n 0 1.1n {vdd})
vwlen wlen_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbufprecharge pre_n precharge_source tester 0 sg13g2_buf_4
xbufwlen wlen wlen_source tester 0 sg13g2_buf_4
xbufsaen saen tester tester 0 sg13g2_buf_4

* DECODER
xdecoder wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rowon0 rowon1 rowon2 rowon3 rowon4 rowon5 rowon6 rowon7 rowon8 rowon9 rowon10 rowon11 rowon12
+ rowon13 rowon14 rowon15 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 fire
+ zero zero zero zero wlen zero zero zero zero zero zero zero zero zero zero zero saen pre_n
+ saen_on pre_n_on vdd 0 row_decoder

* LOADS
* Row 0's eight access gates, the eight precharge gates with the drawn column's PRE_N wire, and
* row 0's gate driver
vbitline bitline 0 0.2
xaccess access_mid wl0 bitline 0 sg13_lv_nmos w=1u l=0.13u m=8
xprecharge vdd pre_n_on vdd vdd sg13_lv_pmos w=1u l=0.13u m=8
xprechargewire pre_n_on 0 cparasitic c=6f
xgate wp0 rowon0 zero vdd vpp vdd 0 gate_driver

.control
tran 10p 2n 0 20p
let half = v(vdd)[0] / 2
meas tran word_line_delay trig v(wlen) val=$&half rise=1 targ v(wl0) val=$&half rise=1
meas tran precharge_delay trig v(pre_n) val=$&half rise=1 targ v(pre_n_on) val=$&half rise=1
echo "read_word_line_delay = $&word_line_delay"
echo "read_precharge_delay = $&precharge_delay"
.endc
