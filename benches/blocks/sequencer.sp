sequencer: RTL under d_cosim through kit buffers, word timing, DONE and the read on READY rising
.include typical.inc
.include sg13g2_stdcell.spice

* SUPPLY
vdd VDD 0 {vdd}

* CLOCK AND CONTROL
* 50 MHz through a kit inverter, so the sequencer sees real edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk CLK clk_src VDD 0 sg13g2_inv_1
* Reset falls at 1 ns, so the asynchronous clear acts before the first clock edge.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 100n 0 100.1n {vdd})
rrst rst_src RST_N 1k
vready ready_src 0 pwl(0 0 403n 0 403.1n {vdd} 2623n {vdd} 2623.1n 0 2823n 0 2823.1n {vdd})
rready ready_src READY 1k
xcready READY 0 cparasitic c=10f

* READ DATA
* Q is 0x9D for the first pass and 0x62 from the READY drop on, to show that the second pass reloads the latches.
vq0 q0_src 0 pwl(0 {vdd} 2720n {vdd} 2720.1n 0)
rq0 q0_src Q0 1k
xcq0 Q0 0 cparasitic c=10f
vq1 q1_src 0 pwl(0 0 2720n 0 2720.1n {vdd})
rq1 q1_src Q1 1k
xcq1 Q1 0 cparasitic c=10f
vq2 q2_src 0 pwl(0 {vdd} 2720n {vdd} 2720.1n 0)
rq2 q2_src Q2 1k
xcq2 Q2 0 cparasitic c=10f
vq3 q3_src 0 pwl(0 {vdd} 2720n {vdd} 2720.1n 0)
rq3 q3_src Q3 1k
xcq3 Q3 0 cparasitic c=10f
vq4 q4_src 0 pwl(0 {vdd} 2720n {vdd} 2720.1n 0)
rq4 q4_src Q4 1k
xcq4 Q4 0 cparasitic c=10f
vq5 q5_src 0 pwl(0 0 2720n 0 2720.1n {vdd})
rq5 q5_src Q5 1k
xcq5 Q5 0 cparasitic c=10f
vq6 q6_src 0 pwl(0 0 2720n 0 2720.1n {vdd})
rq6 q6_src Q6 1k
xcq6 Q6 0 cparasitic c=10f
vq7 q7_src 0 pwl(0 {vdd} 2720n {vdd} 2720.1n 0)
rq7 q7_src Q7 1k
xcq7 Q7 0 cparasitic c=10f

* INPUT BRIDGE
ain [CLK RST_N READY Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] [d_clk d_rst_n d_ready d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

* SEQUENCER
* Port order is clk rst_n ready q[7:0], then a[3:0] wlen pre_n saen done, then trim[127:0] from the top bit.
aseq [d_clk d_rst_n d_ready d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_a3 d_a2 d_a1 d_a0 d_wlen d_pre_n d_saen d_done d_trim127 d_trim126 d_trim125 d_trim124
+ d_trim123 d_trim122 d_trim121 d_trim120 d_trim119 d_trim118 d_trim117 d_trim116 d_trim115
+ d_trim114 d_trim113 d_trim112 d_trim111 d_trim110 d_trim109 d_trim108 d_trim107 d_trim106
+ d_trim105 d_trim104 d_trim103 d_trim102 d_trim101 d_trim100 d_trim99 d_trim98 d_trim97
+ d_trim96 d_trim95 d_trim94 d_trim93 d_trim92 d_trim91 d_trim90 d_trim89 d_trim88 d_trim87
+ d_trim86 d_trim85 d_trim84 d_trim83 d_trim82 d_trim81 d_trim80 d_trim79 d_trim78 d_trim77
+ d_trim76 d_trim75 d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67
+ d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57
+ d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47
+ d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37
+ d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17
+ d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["../../rtl/finbrak_seq.vvp"]

* OUTPUT BUFFERS
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aout [d_a3 d_a2 d_a1 d_a0 d_wlen d_pre_n d_saen d_done] [a3_logic a2_logic a1_logic a0_logic wlen_logic pre_n_logic saen_logic done_logic] to_analog
xbuf_a3 A3 a3_logic VDD 0 sg13g2_buf_4
xbuf_a2 A2 a2_logic VDD 0 sg13g2_buf_4
xbuf_a1 A1 a1_logic VDD 0 sg13g2_buf_4
xbuf_a0 A0 a0_logic VDD 0 sg13g2_buf_4
xbuf_wlen WLEN wlen_logic VDD 0 sg13g2_buf_4
xbuf_pre_n PRE_N pre_n_logic VDD 0 sg13g2_buf_4
xbuf_saen SAEN saen_logic VDD 0 sg13g2_buf_4
xbuf_done DONE done_logic VDD 0 sg13g2_buf_4

* MACRO PIN LOADS
* 50 fF a pin: the macro's input gates and the route to it
xca3 A3 0 cparasitic c=50f
xca2 A2 0 cparasitic c=50f
xca1 A1 0 cparasitic c=50f
xca0 A0 0 cparasitic c=50f
xcwlen WLEN 0 cparasitic c=50f
xcpre_n PRE_N 0 cparasitic c=50f
xcsaen SAEN 0 cparasitic c=50f
xcdone DONE 0 cparasitic c=50f

* SHADOW LATCH PROBES
atrim0 [d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] to_analog
atrim1 [d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8] [trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8] to_analog
atrim2 [d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16] [trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16] to_analog
atrim3 [d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24] [trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24] to_analog
atrim4 [d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32] [trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32] to_analog
atrim5 [d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40] [trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40] to_analog
atrim6 [d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48] [trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48] to_analog
atrim7 [d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56] [trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56] to_analog
atrim8 [d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64] [trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64] to_analog
atrim9 [d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73 d_trim72] [trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72] to_analog
atrim10 [d_trim87 d_trim86 d_trim85 d_trim84 d_trim83 d_trim82 d_trim81 d_trim80] [trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80] to_analog
atrim11 [d_trim95 d_trim94 d_trim93 d_trim92 d_trim91 d_trim90 d_trim89 d_trim88] [trim95 trim94 trim93 trim92 trim91 trim90 trim89 trim88] to_analog
atrim12 [d_trim103 d_trim102 d_trim101 d_trim100 d_trim99 d_trim98 d_trim97 d_trim96] [trim103 trim102 trim101 trim100 trim99 trim98 trim97 trim96] to_analog
atrim13 [d_trim111 d_trim110 d_trim109 d_trim108 d_trim107 d_trim106 d_trim105 d_trim104] [trim111 trim110 trim109 trim108 trim107 trim106 trim105 trim104] to_analog
atrim14 [d_trim119 d_trim118 d_trim117 d_trim116 d_trim115 d_trim114 d_trim113 d_trim112] [trim119 trim118 trim117 trim116 trim115 trim114 trim113 trim112] to_analog
atrim15 [d_trim127 d_trim126 d_trim125 d_trim124 d_trim123 d_trim122 d_trim121 d_trim120] [trim127 trim126 trim125 trim124 trim123 trim122 trim121 trim120] to_analog

.control
save VDD A0 A1 A2 A3 WLEN PRE_N SAEN DONE READY trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127
tran 100p 5.05u 0 200p

let vh = v(vdd)[0]
let half = vh / 2
let address = (v(a0) + 2 * v(a1) + 4 * v(a2) + 8 * v(a3)) / vh
let word0 = (1 * v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5) + 64 * v(trim6) + 128 * v(trim7)) / vh
let word7 = (1 * v(trim56) + 2 * v(trim57) + 4 * v(trim58) + 8 * v(trim59) + 16 * v(trim60) + 32 * v(trim61) + 64 * v(trim62) + 128 * v(trim63)) / vh
let word15 = (1 * v(trim120) + 2 * v(trim121) + 4 * v(trim122) + 8 * v(trim123) + 16 * v(trim124) + 32 * v(trim125) + 64 * v(trim126) + 128 * v(trim127)) / vh
let trim_ones = (v(trim0) + v(trim1) + v(trim2) + v(trim3) + v(trim4) + v(trim5) + v(trim6) + v(trim7) + v(trim8) + v(trim9) + v(trim10) + v(trim11) + v(trim12) + v(trim13) + v(trim14) + v(trim15) + v(trim16) + v(trim17) + v(trim18) + v(trim19) + v(trim20) + v(trim21) + v(trim22) + v(trim23) + v(trim24) + v(trim25) + v(trim26) + v(trim27) + v(trim28) + v(trim29) + v(trim30) + v(trim31) + v(trim32) + v(trim33) + v(trim34) + v(trim35) + v(trim36) + v(trim37) + v(trim38) + v(trim39) + v(trim40) + v(trim41) + v(trim42) + v(trim43) + v(trim44) + v(trim45) + v(trim46) + v(trim47) + v(trim48) + v(trim49) + v(trim50) + v(trim51) + v(trim52) + v(trim53) + v(trim54) + v(trim55) + v(trim56) + v(trim57) + v(trim58) + v(trim59) + v(trim60) + v(trim61) + v(trim62) + v(trim63) + v(trim64) + v(trim65) + v(trim66) + v(trim67) + v(trim68) + v(trim69) + v(trim70) + v(trim71) + v(trim72) + v(trim73) + v(trim74) + v(trim75) + v(trim76) + v(trim77) + v(trim78) + v(trim79) + v(trim80) + v(trim81) + v(trim82) + v(trim83) + v(trim84) + v(trim85) + v(trim86) + v(trim87) + v(trim88) + v(trim89) + v(trim90) + v(trim91) + v(trim92) + v(trim93) + v(trim94) + v(trim95) + v(trim96) + v(trim97) + v(trim98) + v(trim99) + v(trim100) + v(trim101) + v(trim102) + v(trim103) + v(trim104) + v(trim105) + v(trim106) + v(trim107) + v(trim108) + v(trim109) + v(trim110) + v(trim111) + v(trim112) + v(trim113) + v(trim114) + v(trim115) + v(trim116) + v(trim117) + v(trim118) + v(trim119) + v(trim120) + v(trim121) + v(trim122) + v(trim123) + v(trim124) + v(trim125) + v(trim126) + v(trim127)) / vh

* RESET
meas tran reset_pre_n find v(pre_n) at=4n
meas tran reset_outputs max address from=4n to=400n
meas tran reset_wlen max v(wlen) from=4n to=400n

* DONE UNTIL READY
meas tran done_before_ready max v(done) from=0 to=420n
meas tran saen_before_ready max v(saen) from=0 to=420n

* WORD TIMING
meas tran word_period trig v(wlen) val=$&half rise=1 targ v(wlen) val=$&half rise=2
meas tran wlen_high trig v(wlen) val=$&half rise=1 targ v(wlen) val=$&half fall=1
meas tran precharge_low trig v(pre_n) val=$&half fall=1 targ v(pre_n) val=$&half rise=2
meas tran precharge_to_wlen trig v(pre_n) val=$&half rise=2 targ v(wlen) val=$&half rise=1
meas tran wlen_to_capture trig v(wlen) val=$&half rise=1 targ v(trim0) val=$&half rise=1
meas tran saen_to_first_wlen trig v(saen) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran pass_time trig v(saen) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran ready_to_saen trig v(ready) val=$&half rise=1 targ v(saen) val=$&half rise=1
meas tran wlen_rise trig v(wlen) val=0.1 rise=1 targ v(wlen) val=1.0 rise=1
meas tran address_word0 find address when v(wlen)=$&half rise=1
meas tran address_word1 find address when v(wlen)=$&half rise=2
meas tran address_word5 find address when v(wlen)=$&half rise=6
meas tran address_word15 find address when v(wlen)=$&half rise=16
meas tran first_word0 find word0 at=2.52u
meas tran first_word7 find word7 at=2.52u
meas tran first_word15 find word15 at=2.52u
meas tran first_ones find trim_ones at=2.52u

* READ AGAIN ON READY
meas tran done_drop trig v(ready) val=$&half fall=1 targ v(done) val=$&half fall=1
meas tran second_pass_time trig v(saen) val=$&half rise=2 targ v(done) val=$&half rise=2
meas tran second_word0 find word0 at=4.99u
meas tran second_word15 find word15 at=4.99u
meas tran second_ones find trim_ones at=4.99u
.endc

.end
