row_decoder: read decode, program interlock and column control
.include typical.inc
.include ../../cells/row_decoder.spice
.include sg13g2_stdcell.spice

* SUPPLY
* VDD ramps from VSS with every input low, to show that DIS powers up cleared.
vdd VDD 0 pwl(0 0 1000n {vdd})

* PIN DRIVERS
* Each program case sets its address and data 50 ns before WLEN and ends its pulse 750 ns after WLEN rises,
* by STROBE, WLEN, the address or PGM. FIRE waits up to about 485 ns after ARM over the crossings, so every
* STROBE stays high well past it.
va0 a0_in 0 pwl(0 0 1510n 0 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1610n {vdd} 1610.1n 0 1620n 0 1620.1n {vdd} 4600n {vdd} 4600.1n 0)
xinv_a0 a0_n a0_in VDD 0 sg13g2_inv_1
xbuf_a0 A0 a0_n VDD 0 sg13g2_inv_2
va1 a1_in 0 pwl(0 0 1510n 0 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1550n 0 1550.1n {vdd} 1570n {vdd} 1570.1n 0 1590n 0 1590.1n {vdd} 1610n {vdd} 1610.1n 0 3800n 0 3800.1n {vdd} 4600n {vdd} 4600.1n 0 5000n 0 5000.1n {vdd})
xinv_a1 a1_n a1_in VDD 0 sg13g2_inv_1
xbuf_a1 A1 a1_n VDD 0 sg13g2_inv_2
va2 a2_in 0 pwl(0 0 1530n 0 1530.1n {vdd} 1570n {vdd} 1570.1n 0 1590n 0 1590.1n {vdd} 1610n {vdd} 1610.1n 0 1620n 0 1620.1n {vdd} 2750n {vdd} 2750.1n 0 4600n 0 4600.1n {vdd} 6150n {vdd} 6150.1n 0)
xinv_a2 a2_n a2_in VDD 0 sg13g2_inv_1
xbuf_a2 A2 a2_n VDD 0 sg13g2_inv_2
va3 a3_in 0 pwl(0 0 1530n 0 1530.1n {vdd} 1550n {vdd} 1550.1n 0 1570n 0 1570.1n {vdd} 1610n {vdd} 1610.1n 0 2750n 0 2750.1n {vdd} 3800n {vdd} 3800.1n 0 4600n 0 4600.1n {vdd} 5000n {vdd} 5000.1n 0)
xinv_a3 a3_n a3_in VDD 0 sg13g2_inv_1
xbuf_a3 A3 a3_n VDD 0 sg13g2_inv_2
vd0 d0_in 0 pwl(0 0 3800n 0 3800.1n {vdd} 5000n {vdd} 5000.1n 0 6150n 0 6150.1n {vdd})
xinv_d0 d0_n d0_in VDD 0 sg13g2_inv_1
xbuf_d0 D0 d0_n VDD 0 sg13g2_inv_2
vd1 d1_in 0 pwl(0 0 6150n 0 6150.1n {vdd})
xinv_d1 d1_n d1_in VDD 0 sg13g2_inv_1
xbuf_d1 D1 d1_n VDD 0 sg13g2_inv_2
vd2 d2_in 0 pwl(0 0 1620n 0 1620.1n {vdd} 2750n {vdd} 2750.1n 0)
xinv_d2 d2_n d2_in VDD 0 sg13g2_inv_1
xbuf_d2 D2 d2_n VDD 0 sg13g2_inv_2
vd3 d3_in 0 pwl(0 0)
xinv_d3 d3_n d3_in VDD 0 sg13g2_inv_1
xbuf_d3 D3 d3_n VDD 0 sg13g2_inv_2
vd4 d4_in 0 pwl(0 0 2750n 0 2750.1n {vdd} 3800n {vdd} 3800.1n 0)
xinv_d4 d4_n d4_in VDD 0 sg13g2_inv_1
xbuf_d4 D4 d4_n VDD 0 sg13g2_inv_2
vd5 d5_in 0 pwl(0 0)
xinv_d5 d5_n d5_in VDD 0 sg13g2_inv_1
xbuf_d5 D5 d5_n VDD 0 sg13g2_inv_2
vd6 d6_in 0 pwl(0 0)
xinv_d6 d6_n d6_in VDD 0 sg13g2_inv_1
xbuf_d6 D6 d6_n VDD 0 sg13g2_inv_2
vd7 d7_in 0 pwl(0 0 5000n 0 5000.1n {vdd} 6150n {vdd} 6150.1n 0)
xinv_d7 d7_n d7_in VDD 0 sg13g2_inv_1
xbuf_d7 D7 d7_n VDD 0 sg13g2_inv_2
vwlen wlen_in 0 pwl(0 0 1514n 0 1514.1n {vdd} 1524n {vdd} 1524.1n 0 1534n 0 1534.1n {vdd} 1544n {vdd} 1544.1n 0 1554n 0 1554.1n {vdd} 1564n {vdd} 1564.1n 0 1574n 0 1574.1n {vdd} 1584n {vdd} 1584.1n 0 1594n 0 1594.1n {vdd} 1604n {vdd} 1604.1n 0 1700n 0 1700.1n {vdd} 2700n {vdd} 2700.1n 0 2800n 0 2800.1n {vdd} 3550n {vdd} 3550.1n 0 3850n 0 3850.1n {vdd} 4950n {vdd} 4950.1n 0 5050n 0 5050.1n {vdd} 6100n {vdd} 6100.1n 0 6200n 0 6200.1n {vdd} 7000n {vdd} 7000.1n 0)
xinv_wlen wlen_n wlen_in VDD 0 sg13g2_inv_1
xbuf_wlen WLEN wlen_n VDD 0 sg13g2_inv_2
vpgm pgm_in 0 pwl(0 0 1630n 0 1630.1n {vdd} 5800n {vdd} 5800.1n 0 6150n 0 6150.1n {vdd} 7050n {vdd} 7050.1n 0)
xinv_pgm pgm_n pgm_in VDD 0 sg13g2_inv_1
xbuf_pgm PGM pgm_n VDD 0 sg13g2_inv_2
vstrobe strobe_in 0 pwl(0 0 1700n 0 1700.1n {vdd} 2450n {vdd} 2450.1n 0 3050n 0 3050.1n {vdd} 3600n {vdd} 3600.1n 0 4100n 0 4100.1n {vdd} 4650n {vdd} 4650.1n 0 5300n 0 5300.1n {vdd} 5850n {vdd} 5850.1n 0 6450n 0 6450.1n {vdd} 6950n {vdd} 6950.1n 0)
xinv_strobe strobe_n strobe_in VDD 0 sg13g2_inv_1
xbuf_strobe STROBE strobe_n VDD 0 sg13g2_inv_2

* VWPHI STAND-IN
* VWPHI rises about 30 ns after FIRE and falls about 60 ns after it, as VWP crosses the gate supply's threshold
* on each ramp. Two RC delays from FIRE set the two edges and an ideal comparator squares them. Kit gates here
* held VWPHI near VDD below 0.7 V of the supply ramp at ss -40 C, which latched rows on through HOLD; the
* comparator keeps it at VSS until FIRE rises.
rvwphi_rise FIRE vwphi_rise 200k
cvwphi_rise vwphi_rise 0 200f
rvwphi_fall FIRE vwphi_fall 200k
cvwphi_fall vwphi_fall 0 430f
bvwphi vwphi_in 0 v={vdd} * (1 + tanh(50 * (max(v(vwphi_rise), v(vwphi_fall)) / {vdd} - 0.5))) / 2
rvwphi vwphi_in VWPHI 2k
xcvwphi VWPHI 0 cparasitic c=10f

* DECODER
xdec WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ROWON0 ROWON1
+ ROWON2 ROWON3 ROWON4 ROWON5 ROWON6 ROWON7 ROWON8 ROWON9 ROWON10 ROWON11 ROWON12 ROWON13
+ ROWON14 ROWON15 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PU0 PU1 PU2 PU3 PU4 PU5 PU6 PU7 FIRE A0
+ A1 A2 A3 WLEN PGM STROBE D0 D1 D2 D3 D4 D5 D6 D7 VWPHI SAEN PRE_N SAEN_ON PRE_N_ON VDD 0 row_decoder

* WORD-LINE LOADS
* eight access gates a row, drains and sources on the grounded bitlines
xat0_0 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_1 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_2 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_3 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_4 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_5 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_6 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat0_7 0 WL0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_0 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_1 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_2 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_3 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_4 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_5 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_6 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat1_7 0 WL1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_0 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_1 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_2 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_3 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_4 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_5 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_6 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2_7 0 WL2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_0 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_1 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_2 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_3 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_4 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_5 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_6 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3_7 0 WL3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_0 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_1 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_2 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_3 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_4 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_5 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_6 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4_7 0 WL4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_0 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_1 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_2 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_3 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_4 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_5 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_6 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5_7 0 WL5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_0 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_1 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_2 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_3 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_4 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_5 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_6 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6_7 0 WL6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_0 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_1 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_2 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_3 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_4 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_5 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_6 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat7_7 0 WL7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_0 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_1 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_2 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_3 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_4 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_5 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_6 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat8_7 0 WL8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_0 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_1 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_2 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_3 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_4 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_5 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_6 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat9_7 0 WL9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_0 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_1 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_2 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_3 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_4 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_5 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_6 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat10_7 0 WL10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_0 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_1 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_2 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_3 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_4 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_5 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_6 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat11_7 0 WL11 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_0 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_1 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_2 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_3 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_4 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_5 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_6 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat12_7 0 WL12 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_0 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_1 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_2 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_3 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_4 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_5 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_6 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat13_7 0 WL13 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_0 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_1 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_2 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_3 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_4 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_5 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_6 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat14_7 0 WL14 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_0 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_1 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_2 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_3 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_4 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_5 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_6 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat15_7 0 WL15 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SENSE PINS
* SAEN high and PRE_N low throughout, so that SAEN_ON and PRE_N_ON show the interlock alone.
vsaen SAEN 0 {vdd}
vpre_n PRE_N 0 0
* the reference's enable inverter, and eight precharge gates with their metal
xcsaen_on SAEN_ON 0 cparasitic c=5f
xcpre_n_on PRE_N_ON 0 cparasitic c=30f

* NEXT-STAGE LOADS
xlrowon0 rowon_load0 ROWON0 VDD 0 sg13g2_inv_1
xlrowon1 rowon_load1 ROWON1 VDD 0 sg13g2_inv_1
xlrowon2 rowon_load2 ROWON2 VDD 0 sg13g2_inv_1
xlrowon3 rowon_load3 ROWON3 VDD 0 sg13g2_inv_1
xlrowon4 rowon_load4 ROWON4 VDD 0 sg13g2_inv_1
xlrowon5 rowon_load5 ROWON5 VDD 0 sg13g2_inv_1
xlrowon6 rowon_load6 ROWON6 VDD 0 sg13g2_inv_1
xlrowon7 rowon_load7 ROWON7 VDD 0 sg13g2_inv_1
xlrowon8 rowon_load8 ROWON8 VDD 0 sg13g2_inv_1
xlrowon9 rowon_load9 ROWON9 VDD 0 sg13g2_inv_1
xlrowon10 rowon_load10 ROWON10 VDD 0 sg13g2_inv_1
xlrowon11 rowon_load11 ROWON11 VDD 0 sg13g2_inv_1
xlrowon12 rowon_load12 ROWON12 VDD 0 sg13g2_inv_1
xlrowon13 rowon_load13 ROWON13 VDD 0 sg13g2_inv_1
xlrowon14 rowon_load14 ROWON14 VDD 0 sg13g2_inv_1
xlrowon15 rowon_load15 ROWON15 VDD 0 sg13g2_inv_1
xlpd0 pd_load0 PD0 VDD 0 sg13g2_inv_2
xlpu0 pu_load0 PU0 VDD 0 sg13g2_inv_2
xlpd1 pd_load1 PD1 VDD 0 sg13g2_inv_2
xlpu1 pu_load1 PU1 VDD 0 sg13g2_inv_2
xlpd2 pd_load2 PD2 VDD 0 sg13g2_inv_2
xlpu2 pu_load2 PU2 VDD 0 sg13g2_inv_2
xlpd3 pd_load3 PD3 VDD 0 sg13g2_inv_2
xlpu3 pu_load3 PU3 VDD 0 sg13g2_inv_2
xlpd4 pd_load4 PD4 VDD 0 sg13g2_inv_2
xlpu4 pu_load4 PU4 VDD 0 sg13g2_inv_2
xlpd5 pd_load5 PD5 VDD 0 sg13g2_inv_2
xlpu5 pu_load5 PU5 VDD 0 sg13g2_inv_2
xlpd6 pd_load6 PD6 VDD 0 sg13g2_inv_2
xlpu6 pu_load6 PU6 VDD 0 sg13g2_inv_2
xlpd7 pd_load7 PD7 VDD 0 sg13g2_inv_2
xlpu7 pu_load7 PU7 VDD 0 sg13g2_inv_2
xlfire fire_load FIRE VDD 0 sg13g2_inv_2

.control
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rowon0 rowon1 rowon2 rowon3 rowon4 rowon5 rowon6 rowon7 rowon8 rowon9 rowon10 rowon11 rowon12 rowon13 rowon14 rowon15
save pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 fire wlen strobe pgm vwphi vdd a0
save xdec.pa xdec.dis xdec.arm_delayed xdec.arm_ramp xdec.dis_ramp saen_on pre_n_on
tran 100p 7150n 0 500p

* CODES
let vh = v(vdd)[length(v(vdd)) - 1]
let half = vh / 2
let low10 = vh * 0.1
let high90 = vh * 0.9
let code_wl_row = (1 * v(wl1) + 2 * v(wl2) + 3 * v(wl3) + 4 * v(wl4) + 5 * v(wl5) + 6 * v(wl6) + 7 * v(wl7) + 8 * v(wl8) + 9 * v(wl9) + 10 * v(wl10) + 11 * v(wl11) + 12 * v(wl12) + 13 * v(wl13) + 14 * v(wl14) + 15 * v(wl15)) / vh
let code_wl_count = (v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)) / vh
let code_rowon_row = (1 * v(rowon1) + 2 * v(rowon2) + 3 * v(rowon3) + 4 * v(rowon4) + 5 * v(rowon5) + 6 * v(rowon6) + 7 * v(rowon7) + 8 * v(rowon8) + 9 * v(rowon9) + 10 * v(rowon10) + 11 * v(rowon11) + 12 * v(rowon12) + 13 * v(rowon13) + 14 * v(rowon14) + 15 * v(rowon15)) / vh
let code_rowon_count = (v(rowon0) + v(rowon1) + v(rowon2) + v(rowon3) + v(rowon4) + v(rowon5) + v(rowon6) + v(rowon7) + v(rowon8) + v(rowon9) + v(rowon10) + v(rowon11) + v(rowon12) + v(rowon13) + v(rowon14) + v(rowon15)) / vh
let code_pd = (1 * v(pd0) + 2 * v(pd1) + 4 * v(pd2) + 8 * v(pd3) + 16 * v(pd4) + 32 * v(pd5) + 64 * v(pd6) + 128 * v(pd7)) / vh
let code_pu = (1 * v(pu0) + 2 * v(pu1) + 4 * v(pu2) + 8 * v(pu3) + 16 * v(pu4) + 32 * v(pu5) + 64 * v(pu6) + 128 * v(pu7)) / vh
let code_fire = v(fire) / vh
let code_pa = v(xdec.pa) / vh
let code_dis = v(xdec.dis) / vh
let code_saen = v(saen_on) / vh
let code_precharge = v(pre_n_on) / vh

* READ
* Each read is sampled midway through its WLEN pulse, and its word lines must be off 2 to 6 ns after WLEN falls.
let edge = 0
foreach read 0 1 2 3 4
  let edge = edge + 1
  meas tran read{$read}_start when v(wlen)=$&half rise=$&edge
  meas tran read{$read}_stop when v(wlen)=$&half fall=$&edge
  let at_read{$read} = (read{$read}_start + read{$read}_stop) / 2
  unlet at
  let at = at_read{$read}
  meas tran read{$read}_row find code_wl_row at=$&at
  meas tran read{$read}_count find code_wl_count at=$&at
  meas tran read{$read}_rowon_row find code_rowon_row at=$&at
  unlet off_start off_stop
  let off_start = read{$read}_stop + 2n
  let off_stop = read{$read}_stop + 6n
  meas tran read{$read}_off max code_wl_count from=$&off_start to=$&off_stop
end
let read_start = read0_start - 10n
let read_stop = read4_stop + 10n
meas tran read_pd max code_pd from=$&read_start to=$&read_stop
meas tran read_pu max code_pu from=$&read_start to=$&read_stop
meas tran wl_delay trig v(wlen) val=$&half rise=3 targ v(wl6) val=$&half rise=1
meas tran wl_delay90 trig v(wlen) val=$&half rise=3 targ v(wl6) val=$&high90 rise=1
meas tran wl_rise trig v(wl6) val=$&low10 rise=1 targ v(wl6) val=$&high90 rise=1
meas tran wl_fall trig v(wlen) val=$&half fall=3 targ v(wl6) val=$&half fall=1

* POWER-UP
* Below about 0.5 V no device conducts and every node floats near mid-supply, so the check starts at 0.6 VDD.
let ready = vh * 0.6
meas tran power_ready when v(vdd)=$&ready rise=1
foreach code dis wl_count rowon_count pd pu fire
  meas tran power_$code max code_$code from=$&power_ready to=$&read0_start
end

* PROGRAM EVENTS
* Events carry the number of their WLEN pulse, 6 to 10. A pulse must rise while its WLEN is high, and each
* later event is the first after the one before it, so a pulse that never came fails its own case rather
* than borrowing the next one.
meas tran pgm_up6 when v(pgm)=$&half rise=1
meas tran pgm_up10 when v(pgm)=$&half rise=2
foreach pulse 6 7 8 9 10
  meas tran wlen_up$pulse when v(wlen)=$&half rise=$pulse
  meas tran wlen_down$pulse when v(wlen)=$&half fall=$pulse
end
foreach pulse 6 7 8 9
  unlet start stop
  let start = wlen_up$pulse
  let stop = wlen_down$pulse
  meas tran fire_up$pulse when v(fire)=$&half rise=1 from=$&start to=$&stop
  unlet start
  let start = fire_up$pulse
  meas tran fire_down$pulse when v(fire)=$&half fall=1 td=$&start
  unlet start
  let start = fire_down$pulse
  meas tran vwphi_down$pulse when v(vwphi)=$&half fall=1 td=$&start
  unlet start
  let start = vwphi_down$pulse
  meas tran dis_down$pulse when v(xdec.dis)=$&half fall=1 td=$&start
end
meas tran a0_down8 when v(a0)=$&half fall=1 td=$&fire_up8
meas tran pgm_down9 when v(pgm)=$&half fall=1 td=$&fire_up9
meas tran strobe_down10 when v(strobe)=$&half fall=1 td=$&wlen_up10
meas tran arm_up10 when v(xdec.arm_delayed)=$&half rise=1 from=$&wlen_up10 to=$&strobe_down10

* PROGRAM STATES
* Each state is sampled midway between the events that bound it.
let at_setup = wlen_up6 - 10n
let at_waiting = (wlen_up6 + fire_up6) / 2
let at_pulse = (fire_up6 + fire_down6) / 2
let at_strobe_off = (fire_down6 + vwphi_down6) / 2
let at_discharge = (vwphi_down6 + dis_down6) / 2
let at_cleared = (dis_down6 + wlen_down6) / 2
let at_wlen_off = wlen_down6 + 30n
let at_early_pulse = (fire_up7 + fire_down7) / 2
let at_early_wlen_off = (fire_down7 + vwphi_down7) / 2
let at_early_discharge = (vwphi_down7 + dis_down7) / 2
let at_early_end = dis_down7 + 40n
let at_moved_pulse = (fire_up8 + a0_down8) / 2
let at_moved_address = (a0_down8 + fire_down8) / 2
let at_moved_discharge = (vwphi_down8 + dis_down8) / 2
let at_moved_end = (dis_down8 + wlen_down8) / 2
let at_pgm_pulse = (fire_up9 + pgm_down9) / 2
let at_pgm_off = (fire_down9 + vwphi_down9) / 2
let at_pgm_discharge = (vwphi_down9 + dis_down9) / 2
let at_pgm_end = (dis_down9 + wlen_down9) / 2
let at_pgm_wlen_off = wlen_down9 + 30n
let at_two_bits = (arm_up10 + strobe_down10) / 2
foreach state setup waiting pulse strobe_off discharge cleared wlen_off early_pulse early_wlen_off early_discharge early_end moved_pulse moved_address moved_discharge moved_end pgm_pulse pgm_off pgm_discharge pgm_end pgm_wlen_off two_bits
  unlet at
  let at = at_$state
  foreach code wl_row wl_count rowon_row rowon_count pd pu fire pa dis
    meas tran {$state}_$code find code_$code at=$&at
  end
end

* PULSE TIMING
meas tran wlen_delay trig at=$&wlen_up6 targ at=$&fire_up6
meas tran arm_reset trig v(strobe) val=$&half td=$&fire_up6 fall=1 targ v(xdec.arm_delayed) val=$&half td=$&fire_up6 fall=1
meas tran dis_delay trig at=$&vwphi_down6 targ at=$&dis_down6
meas tran discharge_width trig v(pd0) val=$&half td=$&fire_down6 rise=1 targ v(pd0) val=$&half td=$&fire_down6 fall=1
meas tran early_dis_delay trig at=$&vwphi_down7 targ at=$&dis_down7
meas tran early_row_hold trig at=$&wlen_down7 targ v(wl9) val=$&half td=$&wlen_down7 fall=1
meas tran moved_new_row_early max v(wl12) from=$&a0_down8 to=$&dis_down8
meas tran moved_old_off trig at=$&dis_down8 targ v(wl3) val=$&half td=$&fire_up8 fall=1
meas tran moved_new_on trig at=$&dis_down8 targ v(wl12) val=$&half td=$&fire_up8 rise=1

* TWO DATA BITS
let two_bits_start = pgm_up10 + 10n
meas tran two_bits_fire_max max code_fire from=$&wlen_up10 to=$&strobe_down10
meas tran two_bits_pd_max max code_pd from=$&two_bits_start
meas tran two_bits_pu_min min code_pu from=$&wlen_up10 to=$&strobe_down10

* SENSE INTERLOCK
let sense_start = pgm_up6 + 20n
meas tran sense_read_saen find code_saen at=$&at_read0
meas tran sense_read_pre_n find code_precharge at=$&at_read0
meas tran sense_program_saen max code_saen from=$&sense_start to=$&dis_down9
meas tran sense_program_pre_n min code_precharge from=$&sense_start to=$&dis_down9

meas tran arm_ramp_max max v(xdec.arm_ramp)
meas tran dis_ramp_max max v(xdec.dis_ramp)
meas tran wl_max max v(wl5)
.endc

.end
