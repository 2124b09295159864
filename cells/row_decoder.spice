.subckt row_decoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ ROWON0 ROWON1 ROWON2 ROWON3 ROWON4 ROWON5 ROWON6 ROWON7 ROWON8 ROWON9 ROWON10 ROWON11
+ ROWON12 ROWON13 ROWON14 ROWON15 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PU0 PU1 PU2 PU3 PU4 PU5
+ PU6 PU7 FIRE A0 A1 A2 A3 WLEN PGM STROBE D0 D1 D2 D3 D4 D5 D6 D7 VWPHI SAEN PRE_N SAEN_ON
+ PRE_N_ON VDD VSS

* INPUT PULL-DOWNS
* Long channels hold each pull-down near 2 uA while its pin is driven high.
xpgm_pulldown PGM VDD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstrobe_pulldown STROBE VDD VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DATA LATCHES
xdata0 DATA0 DATA_N0 D0 HOLD HOLD_N VDD VSS rd_latch
xdata1 DATA1 DATA_N1 D1 HOLD HOLD_N VDD VSS rd_latch
xdata2 DATA2 DATA_N2 D2 HOLD HOLD_N VDD VSS rd_latch
xdata3 DATA3 DATA_N3 D3 HOLD HOLD_N VDD VSS rd_latch
xdata4 DATA4 DATA_N4 D4 HOLD HOLD_N VDD VSS rd_latch
xdata5 DATA5 DATA_N5 D5 HOLD HOLD_N VDD VSS rd_latch
xdata6 DATA6 DATA_N6 D6 HOLD HOLD_N VDD VSS rd_latch
xdata7 DATA7 DATA_N7 D7 HOLD HOLD_N VDD VSS rd_latch

* SINGLE BIT CHECK
xpairany0 PAIR_ANY_N0 DATA0 DATA1 VDD VSS rd_nor2
xpairtwo0 PAIR_TWO_N0 DATA0 DATA1 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xpairany1 PAIR_ANY_N1 DATA2 DATA3 VDD VSS rd_nor2
xpairtwo1 PAIR_TWO_N1 DATA2 DATA3 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xpairany2 PAIR_ANY_N2 DATA4 DATA5 VDD VSS rd_nor2
xpairtwo2 PAIR_TWO_N2 DATA4 DATA5 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xpairany3 PAIR_ANY_N3 DATA6 DATA7 VDD VSS rd_nor2
xpairtwo3 PAIR_TWO_N3 DATA6 DATA7 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xquadany0 QUAD_ANY0 PAIR_ANY_N0 PAIR_ANY_N1 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xquadtwo0 QUAD_TWO0 PAIR_ANY_N0 PAIR_ANY_N1 PAIR_TWO_N0 PAIR_TWO_N1 VDD VSS rd_oai211
xquadany1 QUAD_ANY1 PAIR_ANY_N2 PAIR_ANY_N3 VDD VSS rd_nand2 wn=0.5u wp=0.7u
xquadtwo1 QUAD_TWO1 PAIR_ANY_N2 PAIR_ANY_N3 PAIR_TWO_N2 PAIR_TWO_N3 VDD VSS rd_oai211
xmany MANY_N QUAD_ANY0 QUAD_ANY1 QUAD_TWO0 QUAD_TWO1 VDD VSS rd_aoi211
xmanybuf MANY MANY_N VDD VSS rd_inv
xnone NONE QUAD_ANY0 QUAD_ANY1 VDD VSS rd_nor2
xsingle SINGLE MANY NONE VDD VSS rd_nor2 wp=1.5u

* PRECHARGE DELAY
* ARM is WLEN and PGM while the row is neither discharging nor ramping down after a
* pulse. Its rise charges a MIM capacitor through the rppd, so FIRE waits for the row's
* channel nodes to precharge from the bitlines, whichever pin came last. FIRE falling
* resets the ramp at once, so STROBE cannot start another pulse before the discharge
* has ended and the delay has run again. A MOS capacitor here returned to VDD stopped
* ngspice with too small a time step as its gate left inversion, so the linear MIM is used.
xgo_n GO_N FIRE HOLD_N VDD VSS rd_nor2
xgo GO GO_N VDD VSS rd_inv
xarm ARM_N WLEN PGM GO VDD VSS rd_nand3
xarm_charge ARM_CHARGE ARM_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 830 kOhm and 420 fF
xarm_res ARM_CHARGE ARM_RAMP VSS rppd w=0.5u l=1600u
xarm_reset ARM_RAMP ARM_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarm_cap ARM_RAMP VSS cap_cmim w=16.5u l=16.5u
* FIRE follows this crossing directly when STROBE is already high. With a 0.5 um sense
* inverter, or without the wire loads on its two outputs, ngspice stopped there with too
* small a time step.
xarm_sense ARM_RAMP_N ARM_RAMP VDD VSS rd_inv wn=1u wp=1u
xarm_delayed ARM_DELAYED ARM_RAMP_N VDD VSS rd_inv
xcarm_ramp_n ARM_RAMP_N VSS cparasitic c=5f
xcarm_delayed ARM_DELAYED VSS cparasitic c=5f

* FIRE AND PULSE ACTIVE
* STROBE reaches the stack through 100 kOhm, which slows its edge to about 0.5 ns, and it
* drives the device next to VSS. It falls first at the end of a pulse, so the inner nodes
* above it follow FIRE_N up before ARM_DELAYED falls. With STROBE in the middle of the stack,
* the nodes below it were left floating at VSS and kicked 0.1 V under it.
xstrobe_res STROBE STROBE_SLOW VSS rppd w=0.5u l=190u
xfiregate FIRE_N PGM WLEN SINGLE ARM_DELAYED STROBE_SLOW VDD VSS rd_nand5
xfire FIRE FIRE_N VDD VSS rd_inv wn=1u wp=2u
xcfire FIRE VSS cparasitic c=5f
xpulse PA_N FIRE VWPHI VDD VSS rd_nor2 wn=1u wp=3u
xpulsebuf PA PA_N VDD VSS rd_inv wn=1u wp=2u

* DISCHARGE LATCH
* PA charges a MIM capacitor at once, and the rppd drains it once PA has fallen. DIS holds only while the ramp is high,
* so it powers up cleared, with the ramp at VSS, and no reset from WLEN or PGM can cut a discharge short. An nMOS
* capacitor here stopped ngspice with too small a time step as its gate left inversion, as at the WLEN delay.
xdis_set DIS_RAMP PA_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 160 kOhm and 420 fF
xdis_res DIS_RAMP DIS_DRAIN VSS rppd w=0.5u l=310u
xdis_reset DIS_DRAIN PA_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdis_cap DIS_RAMP VSS cap_cmim w=16.5u l=16.5u
xdis_sense DIS_RAMP_N DIS_RAMP VDD VSS rd_inv wn=0.5u wp=2u l=0.5u
xdis_keep DIS_KEEP DIS_RAMP_N VDD VSS rd_inv
xdis_latch DIS_N DIS DIS_KEEP FIRE VDD VSS rd_aoi21
xdis_buf DIS DIS_N VDD VSS rd_inv wn=1u wp=2u
xhold HOLD_N PA DIS VDD VSS rd_nor2 wn=1u wp=3u
xholdbuf HOLD HOLD_N VDD VSS rd_inv wn=1u wp=2u

* PROGRAM NET WIRE LOADS
* HOLD and HOLD_N run past the twelve latches, the column nets across the eight column
* slices, about 60 and 40 um of Metal1.
xchold HOLD VSS cparasitic c=10f
xchold_n HOLD_N VSS cparasitic c=10f
xcpa PA VSS cparasitic c=3f
xcpa_n PA_N VSS cparasitic c=3f
xcdis DIS VSS cparasitic c=3f

* ADDRESS LATCHES
xaddress0 ADDR0 ADDR_N0 A0 HOLD HOLD_N VDD VSS rd_latch
xaddress1 ADDR1 ADDR_N1 A1 HOLD HOLD_N VDD VSS rd_latch
xaddress2 ADDR2 ADDR_N2 A2 HOLD HOLD_N VDD VSS rd_latch
xaddress3 ADDR3 ADDR_N3 A3 HOLD HOLD_N VDD VSS rd_latch

* PREDECODE
xpredlo0 PREDEC_LO_N0 ADDR_N0 ADDR_N1 VDD VSS rd_nand2
xpredlobuf0 PREDEC_LO0 PREDEC_LO_N0 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredlo1 PREDEC_LO_N1 ADDR0 ADDR_N1 VDD VSS rd_nand2
xpredlobuf1 PREDEC_LO1 PREDEC_LO_N1 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredlo2 PREDEC_LO_N2 ADDR_N0 ADDR1 VDD VSS rd_nand2
xpredlobuf2 PREDEC_LO2 PREDEC_LO_N2 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredlo3 PREDEC_LO_N3 ADDR0 ADDR1 VDD VSS rd_nand2
xpredlobuf3 PREDEC_LO3 PREDEC_LO_N3 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredhi0 PREDEC_HI_N0 ADDR_N2 ADDR_N3 VDD VSS rd_nand2
xpredhibuf0 PREDEC_HI0 PREDEC_HI_N0 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredhi1 PREDEC_HI_N1 ADDR2 ADDR_N3 VDD VSS rd_nand2
xpredhibuf1 PREDEC_HI1 PREDEC_HI_N1 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredhi2 PREDEC_HI_N2 ADDR_N2 ADDR3 VDD VSS rd_nand2
xpredhibuf2 PREDEC_HI2 PREDEC_HI_N2 VDD VSS rd_inv wn=0.75u wp=1.5u
xpredhi3 PREDEC_HI_N3 ADDR2 ADDR3 VDD VSS rd_nand2
xpredhibuf3 PREDEC_HI3 PREDEC_HI_N3 VDD VSS rd_inv wn=0.75u wp=1.5u

* ROW ENABLE
xrowen ROWEN_N WLEN HOLD VDD VSS rd_nor2 wn=1u wp=3u
xrowenbuf ROWEN ROWEN_N VDD VSS rd_inv wn=2u wp=4u

* ROW DRIVERS
* WL wire load is 6 fF, for 40 um of Metal1 across the eight columns.
xrow0 WL0 ROWON0 ROWEN PREDEC_LO0 PREDEC_HI0 VDD VSS rd_row
xrow1 WL1 ROWON1 ROWEN PREDEC_LO1 PREDEC_HI0 VDD VSS rd_row
xrow2 WL2 ROWON2 ROWEN PREDEC_LO2 PREDEC_HI0 VDD VSS rd_row
xrow3 WL3 ROWON3 ROWEN PREDEC_LO3 PREDEC_HI0 VDD VSS rd_row
xrow4 WL4 ROWON4 ROWEN PREDEC_LO0 PREDEC_HI1 VDD VSS rd_row
xrow5 WL5 ROWON5 ROWEN PREDEC_LO1 PREDEC_HI1 VDD VSS rd_row
xrow6 WL6 ROWON6 ROWEN PREDEC_LO2 PREDEC_HI1 VDD VSS rd_row
xrow7 WL7 ROWON7 ROWEN PREDEC_LO3 PREDEC_HI1 VDD VSS rd_row
xrow8 WL8 ROWON8 ROWEN PREDEC_LO0 PREDEC_HI2 VDD VSS rd_row
xrow9 WL9 ROWON9 ROWEN PREDEC_LO1 PREDEC_HI2 VDD VSS rd_row
xrow10 WL10 ROWON10 ROWEN PREDEC_LO2 PREDEC_HI2 VDD VSS rd_row
xrow11 WL11 ROWON11 ROWEN PREDEC_LO3 PREDEC_HI2 VDD VSS rd_row
xrow12 WL12 ROWON12 ROWEN PREDEC_LO0 PREDEC_HI3 VDD VSS rd_row
xrow13 WL13 ROWON13 ROWEN PREDEC_LO1 PREDEC_HI3 VDD VSS rd_row
xrow14 WL14 ROWON14 ROWEN PREDEC_LO2 PREDEC_HI3 VDD VSS rd_row
xrow15 WL15 ROWON15 ROWEN PREDEC_LO3 PREDEC_HI3 VDD VSS rd_row
* WORD-LINE WIRE
* The drawn columns carry each word line's metal 3 across the array; this is the route from the
* decoder to the first column, about 15 um.
xcwl0 WL0 VSS cparasitic c=2f
xcwl1 WL1 VSS cparasitic c=2f
xcwl2 WL2 VSS cparasitic c=2f
xcwl3 WL3 VSS cparasitic c=2f
xcwl4 WL4 VSS cparasitic c=2f
xcwl5 WL5 VSS cparasitic c=2f
xcwl6 WL6 VSS cparasitic c=2f
xcwl7 WL7 VSS cparasitic c=2f
xcwl8 WL8 VSS cparasitic c=2f
xcwl9 WL9 VSS cparasitic c=2f
xcwl10 WL10 VSS cparasitic c=2f
xcwl11 WL11 VSS cparasitic c=2f
xcwl12 WL12 VSS cparasitic c=2f
xcwl13 WL13 VSS cparasitic c=2f
xcwl14 WL14 VSS cparasitic c=2f
xcwl15 WL15 VSS cparasitic c=2f

* COLUMN CONTROL
xenable ENABLE_N PGM DIS VDD VSS rd_nor2 wn=1u wp=3u
xenablebuf ENABLE ENABLE_N VDD VSS rd_inv wn=1u wp=2u
xdischarge DISCHARGE_N DIS PA_N VDD VSS rd_nand2 wn=1u wp=1u
xcenable ENABLE VSS cparasitic c=6f
xcsingle SINGLE VSS cparasitic c=6f
xcdischarge DISCHARGE_N VSS cparasitic c=6f

* SENSE INTERLOCK
* SAEN and PRE_N reach the array only while PGM and DIS are low, so that the clamp and the precharge never
* feed a bitline that a pulse or its discharge pulls low.
xsaen_gate SAEN_GATE_N SAEN ENABLE_N VDD VSS rd_nand2
xsaen_on SAEN_ON SAEN_GATE_N VDD VSS rd_inv
xprecharge PRECHARGE PRE_N VDD VSS rd_inv
* eight precharge gates and the row of metal 3 across the columns
xprecharge_on PRE_N_ON PRECHARGE ENABLE_N VDD VSS rd_nand2 wn=1.4u wp=2u
xcolumn0 PD0 PU0 DATA0 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn1 PD1 PU1 DATA1 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn2 PD2 PU2 DATA2 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn3 PD3 PU3 DATA3 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn4 PD4 PU4 DATA4 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn5 PD5 PU5 DATA5 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn6 PD6 PU6 DATA6 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcolumn7 PD7 PU7 DATA7 SINGLE DISCHARGE_N ENABLE VDD VSS rd_column
xcpd0 PD0 VSS cparasitic c=6f
xcpu0 PU0 VSS cparasitic c=6f
xcpd1 PD1 VSS cparasitic c=6f
xcpu1 PU1 VSS cparasitic c=6f
xcpd2 PD2 VSS cparasitic c=6f
xcpu2 PU2 VSS cparasitic c=6f
xcpd3 PD3 VSS cparasitic c=6f
xcpu3 PU3 VSS cparasitic c=6f
xcpd4 PD4 VSS cparasitic c=6f
xcpu4 PU4 VSS cparasitic c=6f
xcpd5 PD5 VSS cparasitic c=6f
xcpu5 PU5 VSS cparasitic c=6f
xcpd6 PD6 VSS cparasitic c=6f
xcpu6 PU6 VSS cparasitic c=6f
xcpd7 PD7 VSS cparasitic c=6f
xcpu7 PU7 VSS cparasitic c=6f

.ends row_decoder

* ROW AND COLUMN SLICES
.subckt rd_row WL ROWON ENABLE LOW HIGH VDD VSS
xselect ROW_N ENABLE LOW HIGH VDD VSS rd_nand3
xrowon ROWON ROW_N VDD VSS rd_inv
xwl WL ROW_N VDD VSS rd_inv wn=1.5u wp=3u
.ends

.subckt rd_column PD PU DATA SINGLE DISCHARGE_N ENABLE VDD VSS
xselect SELECT_N DATA SINGLE VDD VSS rd_nand2
xpull PULL SELECT_N DISCHARGE_N VDD VSS rd_nand2
xpulln PULL_N PULL VDD VSS rd_inv
xpdgate PD_N ENABLE PULL VDD VSS rd_nand2
xpd PD PD_N VDD VSS rd_inv wn=1u wp=2u
xpugate PU_N ENABLE PULL_N VDD VSS rd_nand2
xpu PU PU_N VDD VSS rd_inv wn=1u wp=2u
.ends

* GATES
.subckt rd_inv Y A VDD VSS wn=0.5u wp=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_nand2 Y A B VDD VSS wn=0.7u wp=1u l=0.13u
xn0 Y A s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 B VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 Y B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_nand3 Y A B C VDD VSS wn=1u wp=1u l=0.13u
xn0 Y A s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 B s1 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn2 s1 C VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 Y B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp2 Y C VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_nand5 Y A B C D E VDD VSS wn=1.5u wp=0.7u l=0.13u
xn0 Y A s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 B s1 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn2 s1 C s2 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn3 s2 D s3 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn4 s3 E VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 Y B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp2 Y C VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp3 Y D VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp4 Y E VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_nor2 Y A B VDD VSS wn=0.5u wp=1u l=0.13u
xn0 Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 Y B VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y A s0 VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 s0 B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_aoi21 Y A B C VDD VSS wn=0.7u wp=1.4u l=0.13u
xn0 Y A s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 B VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn2 Y C VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y C s1 VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 s1 A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp2 s1 B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_aoi211 Y A B C D VDD VSS wn=0.7u wp=1.5u l=0.13u
xn0 Y A s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 B VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn2 Y C VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn3 Y D VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y C s1 VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 s1 D s2 VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp2 s2 A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp3 s2 B VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt rd_oai211 Y A B C D VDD VSS wn=0.7u wp=0.7u wps=1.4u l=0.13u
xn0 Y C s0 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn1 s0 D s1 VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn2 s1 A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xn3 s1 B VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xp0 Y C VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp1 Y D VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xp2 Y A s2 VDD sg13_lv_pmos w={wps} l={l} as={wps*0.34e-6} ad={wps*0.34e-6} ps={2*wps+0.68e-6} pd={2*wps+0.68e-6}
xp3 s2 B VDD VDD sg13_lv_pmos w={wps} l={l} as={wps*0.34e-6} ad={wps*0.34e-6} ps={2*wps+0.68e-6} pd={2*wps+0.68e-6}
.ends

.subckt rd_latch Q QN D HOLD HOLD_N VDD VSS
xip0 QN HOLD s0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 s0 D VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 QN HOLD_N s1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin1 s1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop Q QN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfp0 QN HOLD_N s2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp1 s2 Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfn0 QN HOLD s3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn1 s3 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
