row_decoder: read decode, program interlock and column control
.include typical.inc
.include ../../cells/row_decoder.spice
.include sg13g2_stdcell.spice

* SUPPLY
* VDD ramps from VSS with every input low, to show that DIS powers up cleared.
vdd VDD 0 pwl(0 0 1000n {vdd})

* PIN DRIVERS
va0 a0_in 0 pwl(0 0 1510n 0 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1610n {vdd} 1610.1n 0 1620n 0 1620.1n {vdd} 3250n {vdd} 3250.1n 0)
xinv_a0 a0_n a0_in VDD 0 sg13g2_inv_1
xbuf_a0 A0 a0_n VDD 0 sg13g2_inv_2
va1 a1_in 0 pwl(0 0 1510n 0 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1550n 0 1550.1n {vdd} 1570n {vdd} 1570.1n 0 1590n 0 1590.1n {vdd} 1610n {vdd} 1610.1n 0 2900n 0 2900.1n {vdd} 3250n {vdd} 3250.1n 0 3550n 0 3550.1n {vdd})
xinv_a1 a1_n a1_in VDD 0 sg13g2_inv_1
xbuf_a1 A1 a1_n VDD 0 sg13g2_inv_2
va2 a2_in 0 pwl(0 0 1530n 0 1530.1n {vdd} 1570n {vdd} 1570.1n 0 1590n 0 1590.1n {vdd} 1610n {vdd} 1610.1n 0 1620n 0 1620.1n {vdd} 2300n {vdd} 2300.1n 0 3250n 0 3250.1n {vdd} 4150n {vdd} 4150.1n 0)
xinv_a2 a2_n a2_in VDD 0 sg13g2_inv_1
xbuf_a2 A2 a2_n VDD 0 sg13g2_inv_2
va3 a3_in 0 pwl(0 0 1530n 0 1530.1n {vdd} 1550n {vdd} 1550.1n 0 1570n 0 1570.1n {vdd} 1610n {vdd} 1610.1n 0 2300n 0 2300.1n {vdd} 2900n {vdd} 2900.1n 0 3250n 0 3250.1n {vdd} 3550n {vdd} 3550.1n 0)
xinv_a3 a3_n a3_in VDD 0 sg13g2_inv_1
xbuf_a3 A3 a3_n VDD 0 sg13g2_inv_2
vd0 d0_in 0 pwl(0 0 2900n 0 2900.1n {vdd} 3550n {vdd} 3550.1n 0 4150n 0 4150.1n {vdd})
xinv_d0 d0_n d0_in VDD 0 sg13g2_inv_1
xbuf_d0 D0 d0_n VDD 0 sg13g2_inv_2
vd1 d1_in 0 pwl(0 0 4150n 0 4150.1n {vdd})
xinv_d1 d1_n d1_in VDD 0 sg13g2_inv_1
xbuf_d1 D1 d1_n VDD 0 sg13g2_inv_2
vd2 d2_in 0 pwl(0 0 1620n 0 1620.1n {vdd} 2300n {vdd} 2300.1n 0)
xinv_d2 d2_n d2_in VDD 0 sg13g2_inv_1
xbuf_d2 D2 d2_n VDD 0 sg13g2_inv_2
vd3 d3_in 0 pwl(0 0)
xinv_d3 d3_n d3_in VDD 0 sg13g2_inv_1
xbuf_d3 D3 d3_n VDD 0 sg13g2_inv_2
vd4 d4_in 0 pwl(0 0 2300n 0 2300.1n {vdd} 2900n {vdd} 2900.1n 0)
xinv_d4 d4_n d4_in VDD 0 sg13g2_inv_1
xbuf_d4 D4 d4_n VDD 0 sg13g2_inv_2
vd5 d5_in 0 pwl(0 0)
xinv_d5 d5_n d5_in VDD 0 sg13g2_inv_1
xbuf_d5 D5 d5_n VDD 0 sg13g2_inv_2
vd6 d6_in 0 pwl(0 0)
xinv_d6 d6_n d6_in VDD 0 sg13g2_inv_1
xbuf_d6 D6 d6_n VDD 0 sg13g2_inv_2
vd7 d7_in 0 pwl(0 0 3550n 0 3550.1n {vdd} 4150n {vdd} 4150.1n 0)
xinv_d7 d7_n d7_in VDD 0 sg13g2_inv_1
xbuf_d7 D7 d7_n VDD 0 sg13g2_inv_2
vwlen wlen_in 0 pwl(0 0 1514n 0 1514.1n {vdd} 1524n {vdd} 1524.1n 0 1534n 0 1534.1n {vdd} 1544n {vdd} 1544.1n 0 1554n 0 1554.1n {vdd} 1564n {vdd} 1564.1n 0 1574n 0 1574.1n {vdd} 1584n {vdd} 1584.1n 0 1594n 0 1594.1n {vdd} 1604n {vdd} 1604.1n 0 1700n 0 1700.1n {vdd} 2260n {vdd} 2260.1n 0 2350n 0 2350.1n {vdd} 2700n {vdd} 2700.1n 0 2950n 0 2950.1n {vdd} 3500n {vdd} 3500.1n 0 3600n 0 3600.1n {vdd} 4100n {vdd} 4100.1n 0 4200n 0 4200.1n {vdd} 4550n {vdd} 4550.1n 0)
xinv_wlen wlen_n wlen_in VDD 0 sg13g2_inv_1
xbuf_wlen WLEN wlen_n VDD 0 sg13g2_inv_2
vpgm pgm_in 0 pwl(0 0 1630n 0 1630.1n {vdd} 3950n {vdd} 3950.1n 0 4150n 0 4150.1n {vdd} 4600n {vdd} 4600.1n 0)
xinv_pgm pgm_n pgm_in VDD 0 sg13g2_inv_1
xbuf_pgm PGM pgm_n VDD 0 sg13g2_inv_2
vstrobe strobe_in 0 pwl(0 0 1700n 0 1700.1n {vdd} 2100n {vdd} 2100.1n 0 2600n 0 2600.1n {vdd} 2750n {vdd} 2750.1n 0 3200n 0 3200.1n {vdd} 3300n {vdd} 3300.1n 0 3850n 0 3850.1n {vdd} 4000n {vdd} 4000.1n 0 4450n 0 4450.1n {vdd} 4500n {vdd} 4500.1n 0)
xinv_strobe strobe_n strobe_in VDD 0 sg13g2_inv_1
xbuf_strobe STROBE strobe_n VDD 0 sg13g2_inv_2

* VWPHI STAND-IN
* It rises after FIRE at every corner and falls 60 ns after FIRE falls.
vvwphi vwphi_in 0 pwl(0 0 2050n 0 2050.1n {vdd} 2160n {vdd} 2160.1n 0 2630n 0 2630.1n {vdd} 2760n {vdd} 2760.1n 0 3230n 0 3230.1n {vdd} 3360n {vdd} 3360.1n 0 3880n 0 3880.1n {vdd} 4010n {vdd} 4010.1n 0)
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
tran 100p 4700n 0 500p

* CODES
let vh = v(vdd)[length(v(vdd)) - 1]
let half = vh / 2
let low10 = vh * 0.1
let high90 = vh * 0.9
let wl_row = (1 * v(wl1) + 2 * v(wl2) + 3 * v(wl3) + 4 * v(wl4) + 5 * v(wl5) + 6 * v(wl6) + 7 * v(wl7) + 8 * v(wl8) + 9 * v(wl9) + 10 * v(wl10) + 11 * v(wl11) + 12 * v(wl12) + 13 * v(wl13) + 14 * v(wl14) + 15 * v(wl15)) / vh
let wl_count = (v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)) / vh
let rowon_row = (1 * v(rowon1) + 2 * v(rowon2) + 3 * v(rowon3) + 4 * v(rowon4) + 5 * v(rowon5) + 6 * v(rowon6) + 7 * v(rowon7) + 8 * v(rowon8) + 9 * v(rowon9) + 10 * v(rowon10) + 11 * v(rowon11) + 12 * v(rowon12) + 13 * v(rowon13) + 14 * v(rowon14) + 15 * v(rowon15)) / vh
let rowon_count = (v(rowon0) + v(rowon1) + v(rowon2) + v(rowon3) + v(rowon4) + v(rowon5) + v(rowon6) + v(rowon7) + v(rowon8) + v(rowon9) + v(rowon10) + v(rowon11) + v(rowon12) + v(rowon13) + v(rowon14) + v(rowon15)) / vh
let pd_code = (1 * v(pd0) + 2 * v(pd1) + 4 * v(pd2) + 8 * v(pd3) + 16 * v(pd4) + 32 * v(pd5) + 64 * v(pd6) + 128 * v(pd7)) / vh
let pu_code = (1 * v(pu0) + 2 * v(pu1) + 4 * v(pu2) + 8 * v(pu3) + 16 * v(pu4) + 32 * v(pu5) + 64 * v(pu6) + 128 * v(pu7)) / vh
let fire_level = v(fire) / vh
let pa_level = v(xdec.pa) / vh
let dis_level = v(xdec.dis) / vh
let saen_level = v(saen_on) / vh
let precharge_level = v(pre_n_on) / vh

* SENSE INTERLOCK
meas tran sense_read_saen find saen_level at=1520n
meas tran sense_read_pre_n find precharge_level at=1520n
meas tran sense_program_saen max saen_level from=1700n to=3900n
meas tran sense_program_pre_n min precharge_level from=1700n to=3900n

* POWER-UP
* Below about 0.5 V no device conducts and every node floats near mid-supply, so the check starts at 0.6 VDD.
let ready = vh * 0.6
meas tran power_ready when v(vdd)=$&ready rise=1
meas tran power_dis max dis_level from=$&power_ready to=1500n
meas tran power_wl_count max wl_count from=$&power_ready to=1500n
meas tran power_rowon_count max rowon_count from=$&power_ready to=1500n
meas tran power_pd max pd_code from=$&power_ready to=1500n
meas tran power_pu max pu_code from=$&power_ready to=1500n
meas tran power_fire max fire_level from=$&power_ready to=1500n

* READ
meas tran wl_delay trig v(wlen) val=$&half rise=3 targ v(wl6) val=$&half rise=1
meas tran wl_delay90 trig v(wlen) val=$&half rise=3 targ v(wl6) val=$&high90 rise=1
meas tran wl_rise trig v(wl6) val=$&low10 rise=1 targ v(wl6) val=$&high90 rise=1
meas tran wl_fall trig v(wlen) val=$&half fall=3 targ v(wl6) val=$&half fall=1
meas tran read0_row find wl_row at=1520n
meas tran read0_count find wl_count at=1520n
meas tran read0_rowon_row find rowon_row at=1520n
meas tran read0_off max wl_count from=1526n to=1530n
meas tran read1_row find wl_row at=1540n
meas tran read1_count find wl_count at=1540n
meas tran read1_rowon_row find rowon_row at=1540n
meas tran read1_off max wl_count from=1546n to=1550n
meas tran read2_row find wl_row at=1560n
meas tran read2_count find wl_count at=1560n
meas tran read2_rowon_row find rowon_row at=1560n
meas tran read2_off max wl_count from=1566n to=1570n
meas tran read3_row find wl_row at=1580n
meas tran read3_count find wl_count at=1580n
meas tran read3_rowon_row find rowon_row at=1580n
meas tran read3_off max wl_count from=1586n to=1590n
meas tran read4_row find wl_row at=1600n
meas tran read4_count find wl_count at=1600n
meas tran read4_rowon_row find rowon_row at=1600n
meas tran read4_off max wl_count from=1606n to=1610n
meas tran read_pd max pd_code from=1500n to=1615n
meas tran read_pu max pu_code from=1500n to=1615n

* WLEN DELAY WITH STROBE
meas tran wlen_delay trig v(wlen) val=$&half rise=6 targ v(fire) val=$&half rise=1
meas tran arm_reset trig v(strobe) val=$&half fall=1 targ v(xdec.arm_delayed) val=$&half td=1500n fall=1
meas tran setup_wl_row find wl_row at=1690n
meas tran setup_wl_count find wl_count at=1690n
meas tran setup_rowon_row find rowon_row at=1690n
meas tran setup_rowon_count find rowon_count at=1690n
meas tran setup_pd find pd_code at=1690n
meas tran setup_pu find pu_code at=1690n
meas tran setup_fire find fire_level at=1690n
meas tran setup_pa find pa_level at=1690n
meas tran setup_dis find dis_level at=1690n
meas tran waiting_wl_row find wl_row at=1760n
meas tran waiting_wl_count find wl_count at=1760n
meas tran waiting_rowon_row find rowon_row at=1760n
meas tran waiting_rowon_count find rowon_count at=1760n
meas tran waiting_pd find pd_code at=1760n
meas tran waiting_pu find pu_code at=1760n
meas tran waiting_fire find fire_level at=1760n
meas tran waiting_pa find pa_level at=1760n
meas tran waiting_dis find dis_level at=1760n
meas tran pulse_wl_row find wl_row at=2000n
meas tran pulse_wl_count find wl_count at=2000n
meas tran pulse_rowon_row find rowon_row at=2000n
meas tran pulse_rowon_count find rowon_count at=2000n
meas tran pulse_pd find pd_code at=2000n
meas tran pulse_pu find pu_code at=2000n
meas tran pulse_fire find fire_level at=2000n
meas tran pulse_pa find pa_level at=2000n
meas tran pulse_dis find dis_level at=2000n
meas tran strobe_off_wl_row find wl_row at=2130n
meas tran strobe_off_wl_count find wl_count at=2130n
meas tran strobe_off_rowon_row find rowon_row at=2130n
meas tran strobe_off_rowon_count find rowon_count at=2130n
meas tran strobe_off_pd find pd_code at=2130n
meas tran strobe_off_pu find pu_code at=2130n
meas tran strobe_off_fire find fire_level at=2130n
meas tran strobe_off_pa find pa_level at=2130n
meas tran strobe_off_dis find dis_level at=2130n
meas tran discharge_wl_row find wl_row at=2170n
meas tran discharge_wl_count find wl_count at=2170n
meas tran discharge_rowon_row find rowon_row at=2170n
meas tran discharge_rowon_count find rowon_count at=2170n
meas tran discharge_pd find pd_code at=2170n
meas tran discharge_pu find pu_code at=2170n
meas tran discharge_fire find fire_level at=2170n
meas tran discharge_pa find pa_level at=2170n
meas tran discharge_dis find dis_level at=2170n
meas tran cleared_wl_row find wl_row at=2240n
meas tran cleared_wl_count find wl_count at=2240n
meas tran cleared_rowon_row find rowon_row at=2240n
meas tran cleared_rowon_count find rowon_count at=2240n
meas tran cleared_pd find pd_code at=2240n
meas tran cleared_pu find pu_code at=2240n
meas tran cleared_fire find fire_level at=2240n
meas tran cleared_pa find pa_level at=2240n
meas tran cleared_dis find dis_level at=2240n
meas tran wlen_off_wl_row find wl_row at=2290n
meas tran wlen_off_wl_count find wl_count at=2290n
meas tran wlen_off_rowon_row find rowon_row at=2290n
meas tran wlen_off_rowon_count find rowon_count at=2290n
meas tran wlen_off_pd find pd_code at=2290n
meas tran wlen_off_pu find pu_code at=2290n
meas tran wlen_off_fire find fire_level at=2290n
meas tran wlen_off_pa find pa_level at=2290n
meas tran wlen_off_dis find dis_level at=2290n
meas tran dis_delay trig v(vwphi) val=$&half fall=1 targ v(xdec.dis) val=$&half fall=1
meas tran discharge_width trig v(pd0) val=$&half rise=1 targ v(pd0) val=$&half fall=1

* WLEN FALLS DURING THE PULSE
meas tran early_pulse_wl_row find wl_row at=2650n
meas tran early_pulse_wl_count find wl_count at=2650n
meas tran early_pulse_rowon_row find rowon_row at=2650n
meas tran early_pulse_rowon_count find rowon_count at=2650n
meas tran early_pulse_pd find pd_code at=2650n
meas tran early_pulse_pu find pu_code at=2650n
meas tran early_pulse_fire find fire_level at=2650n
meas tran early_pulse_pa find pa_level at=2650n
meas tran early_pulse_dis find dis_level at=2650n
meas tran early_wlen_off_wl_row find wl_row at=2730n
meas tran early_wlen_off_wl_count find wl_count at=2730n
meas tran early_wlen_off_rowon_row find rowon_row at=2730n
meas tran early_wlen_off_rowon_count find rowon_count at=2730n
meas tran early_wlen_off_pd find pd_code at=2730n
meas tran early_wlen_off_pu find pu_code at=2730n
meas tran early_wlen_off_fire find fire_level at=2730n
meas tran early_wlen_off_pa find pa_level at=2730n
meas tran early_wlen_off_dis find dis_level at=2730n
meas tran early_discharge_wl_row find wl_row at=2770n
meas tran early_discharge_wl_count find wl_count at=2770n
meas tran early_discharge_rowon_row find rowon_row at=2770n
meas tran early_discharge_rowon_count find rowon_count at=2770n
meas tran early_discharge_pd find pd_code at=2770n
meas tran early_discharge_pu find pu_code at=2770n
meas tran early_discharge_fire find fire_level at=2770n
meas tran early_discharge_pa find pa_level at=2770n
meas tran early_discharge_dis find dis_level at=2770n
meas tran early_end_wl_row find wl_row at=2850n
meas tran early_end_wl_count find wl_count at=2850n
meas tran early_end_rowon_row find rowon_row at=2850n
meas tran early_end_rowon_count find rowon_count at=2850n
meas tran early_end_pd find pd_code at=2850n
meas tran early_end_pu find pu_code at=2850n
meas tran early_end_fire find fire_level at=2850n
meas tran early_end_pa find pa_level at=2850n
meas tran early_end_dis find dis_level at=2850n
meas tran early_dis_delay trig v(vwphi) val=$&half fall=2 targ v(xdec.dis) val=$&half fall=2
meas tran early_row_hold trig v(wlen) val=$&half fall=7 targ v(wl9) val=$&half fall=2

* ADDRESS CHANGE DURING THE PULSE
meas tran moved_pulse_wl_row find wl_row at=3220n
meas tran moved_pulse_wl_count find wl_count at=3220n
meas tran moved_pulse_rowon_row find rowon_row at=3220n
meas tran moved_pulse_rowon_count find rowon_count at=3220n
meas tran moved_pulse_pd find pd_code at=3220n
meas tran moved_pulse_pu find pu_code at=3220n
meas tran moved_pulse_fire find fire_level at=3220n
meas tran moved_pulse_pa find pa_level at=3220n
meas tran moved_pulse_dis find dis_level at=3220n
meas tran moved_address_wl_row find wl_row at=3270n
meas tran moved_address_wl_count find wl_count at=3270n
meas tran moved_address_rowon_row find rowon_row at=3270n
meas tran moved_address_rowon_count find rowon_count at=3270n
meas tran moved_address_pd find pd_code at=3270n
meas tran moved_address_pu find pu_code at=3270n
meas tran moved_address_fire find fire_level at=3270n
meas tran moved_address_pa find pa_level at=3270n
meas tran moved_address_dis find dis_level at=3270n
meas tran moved_discharge_wl_row find wl_row at=3370n
meas tran moved_discharge_wl_count find wl_count at=3370n
meas tran moved_discharge_rowon_row find rowon_row at=3370n
meas tran moved_discharge_rowon_count find rowon_count at=3370n
meas tran moved_discharge_pd find pd_code at=3370n
meas tran moved_discharge_pu find pu_code at=3370n
meas tran moved_discharge_fire find fire_level at=3370n
meas tran moved_discharge_pa find pa_level at=3370n
meas tran moved_discharge_dis find dis_level at=3370n
meas tran moved_end_wl_row find wl_row at=3450n
meas tran moved_end_wl_count find wl_count at=3450n
meas tran moved_end_rowon_row find rowon_row at=3450n
meas tran moved_end_rowon_count find rowon_count at=3450n
meas tran moved_end_pd find pd_code at=3450n
meas tran moved_end_pu find pu_code at=3450n
meas tran moved_end_fire find fire_level at=3450n
meas tran moved_end_pa find pa_level at=3450n
meas tran moved_end_dis find dis_level at=3450n
meas tran moved_new_row_early max v(wl12) from=3250n to=3390n
meas tran moved_old_off trig v(xdec.dis) val=$&half fall=3 targ v(wl3) val=$&half fall=2
meas tran moved_new_on trig v(xdec.dis) val=$&half fall=3 targ v(wl12) val=$&half rise=2

* PGM FALLS DURING THE PULSE
meas tran pgm_pulse_wl_row find wl_row at=3900n
meas tran pgm_pulse_wl_count find wl_count at=3900n
meas tran pgm_pulse_rowon_row find rowon_row at=3900n
meas tran pgm_pulse_rowon_count find rowon_count at=3900n
meas tran pgm_pulse_pd find pd_code at=3900n
meas tran pgm_pulse_pu find pu_code at=3900n
meas tran pgm_pulse_fire find fire_level at=3900n
meas tran pgm_pulse_pa find pa_level at=3900n
meas tran pgm_pulse_dis find dis_level at=3900n
meas tran pgm_off_wl_row find wl_row at=3980n
meas tran pgm_off_wl_count find wl_count at=3980n
meas tran pgm_off_rowon_row find rowon_row at=3980n
meas tran pgm_off_rowon_count find rowon_count at=3980n
meas tran pgm_off_pd find pd_code at=3980n
meas tran pgm_off_pu find pu_code at=3980n
meas tran pgm_off_fire find fire_level at=3980n
meas tran pgm_off_pa find pa_level at=3980n
meas tran pgm_off_dis find dis_level at=3980n
meas tran pgm_discharge_wl_row find wl_row at=4020n
meas tran pgm_discharge_wl_count find wl_count at=4020n
meas tran pgm_discharge_rowon_row find rowon_row at=4020n
meas tran pgm_discharge_rowon_count find rowon_count at=4020n
meas tran pgm_discharge_pd find pd_code at=4020n
meas tran pgm_discharge_pu find pu_code at=4020n
meas tran pgm_discharge_fire find fire_level at=4020n
meas tran pgm_discharge_pa find pa_level at=4020n
meas tran pgm_discharge_dis find dis_level at=4020n
meas tran pgm_end_wl_row find wl_row at=4080n
meas tran pgm_end_wl_count find wl_count at=4080n
meas tran pgm_end_rowon_row find rowon_row at=4080n
meas tran pgm_end_rowon_count find rowon_count at=4080n
meas tran pgm_end_pd find pd_code at=4080n
meas tran pgm_end_pu find pu_code at=4080n
meas tran pgm_end_fire find fire_level at=4080n
meas tran pgm_end_pa find pa_level at=4080n
meas tran pgm_end_dis find dis_level at=4080n
meas tran pgm_wlen_off_wl_row find wl_row at=4120n
meas tran pgm_wlen_off_wl_count find wl_count at=4120n
meas tran pgm_wlen_off_rowon_row find rowon_row at=4120n
meas tran pgm_wlen_off_rowon_count find rowon_count at=4120n
meas tran pgm_wlen_off_pd find pd_code at=4120n
meas tran pgm_wlen_off_pu find pu_code at=4120n
meas tran pgm_wlen_off_fire find fire_level at=4120n
meas tran pgm_wlen_off_pa find pa_level at=4120n
meas tran pgm_wlen_off_dis find dis_level at=4120n

* TWO DATA BITS
meas tran two_bits_wl_row find wl_row at=4480n
meas tran two_bits_wl_count find wl_count at=4480n
meas tran two_bits_rowon_row find rowon_row at=4480n
meas tran two_bits_rowon_count find rowon_count at=4480n
meas tran two_bits_pd find pd_code at=4480n
meas tran two_bits_pu find pu_code at=4480n
meas tran two_bits_fire find fire_level at=4480n
meas tran two_bits_pa find pa_level at=4480n
meas tran two_bits_dis find dis_level at=4480n
meas tran two_bits_fire_max max fire_level from=4440n to=4520n
meas tran two_bits_pd_max max pd_code from=4160n to=4700n
meas tran two_bits_pu_min min pu_code from=4200n to=4540n

meas tran arm_ramp_max max v(xdec.arm_ramp)
meas tran dis_ramp_max max v(xdec.dis_ramp)
meas tran wl_max max v(wl5)
.endc

.end
