# Finbrak datasheet

Finbrak is a 16-word by 8-bit one-time-programmable trim ROM for IHP SG13G2. Each bit is a three-transistor gate-oxide antifuse cell after Kim and Lee ("3-Transistor Cell OTP ROM Array Using Standard CMOS Gate-Oxide Antifuse", section III). Bits are programmed one at a time at test, from VPP, and read from VDD. A power-up sequencer (finbrak_seq) reads every word into 128 shadow latches and raises DONE.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, read and logic |
| VPP | supply | 3.0 to 3.6 V, present in every mode |
| VSS | ground | |
| A[3:0] | input | word address |
| WLEN | input | word-line enable |
| PRE_N | input | sense-node precharge, active low |
| SAEN | input | sense enable |
| Q[7:0] | output | read data, high for a programmed bit |
| READY | output | VPP good, IREF present and the VPP clamp released |
| PGM | input | program mode, weak pull-down |
| STROBE | input | program pulse, weak pull-down |
| D[7:0] | input | bit to program, exactly one set |
| IREF | input | 12 uA drawn from the pin by the chip |

## Read

A read selects a word with A, holds PRE_N low to precharge the sense nodes, then raises WLEN with PRE_N high. The selected row's word line and gate line go to VDD, and each programmed cell drives about 10 uA into its bitline. The column sense amplifiers compare the current with a copy of IREF (trip at 3.6 uA) and Q is valid within the access time after the word line rises. SAEN must be high for the whole read, and at least 320 ns before the first word line of a pass, so that the bias lines have settled. The sequencer raises it 16 clock cycles ahead of word 0 and keeps it high through a pass.

READY says that VPP is above its threshold, IREF is present and the VPP clamp has released the level shifters. It does not watch VDD, which can be as low as 0.76 V when READY rises in a slow VDD ramp, so the chip's power-on reset must hold the sequencer in reset until VDD is within its range.

## Program

Exactly one bit is programmed per pulse, with PGM high and the sense off:

1. Set A, D (one bit) and PGM with WLEN low.
2. Raise WLEN at least 100 ns before STROBE. The macro also waits 217 to 485 ns (over the corners) after WLEN and PGM are both high, and after the discharge of an earlier pulse, before it starts a pulse.
3. Hold STROBE high for 11 us. The selected row's gate line ramps from VDD to VPP in about 50 ns and the selected antifuse sees VPP.
4. Lower STROBE. The gate line ramps back to VDD, and the macro pulls every bitline of the row to VSS for about 50 ns to empty the unselected channel nodes.
5. Lower WLEN at least 100 ns after STROBE, then PGM.

The macro ignores STROBE unless PGM and WLEN are high and exactly one D bit is set. It holds the row, the address and D through a pulse and its discharge, whatever the pins do. VDD must stay within its range while PGM is high.

## Changes from the published cell

| change | reason |
|---|---|
| the antifuse and the access device are sg13_lv, the blocking device is sg13_hv | the process has two gate oxides, so only the blocking device must stand the program voltage |
| one gate line and one driver for each row, fed from a switched rail (VDD, or VPP during a pulse), where the paper ties every antifuse gate to one VPP node | only one row sees VPP during a pulse, and unselected rows keep their gate lines at VSS in a read |
| a read puts VDD on the selected gate line only | the rupture over the channel conducts only with the channel inverted, and unselected rows see no oxide stress |
| the blocking gate VGBM comes from two rppd resistors and a diode-connected sg13_hv nMOS on VPP | VGBM follows VPP, and the diode tracks the blocking device's threshold, so the access device is protected over process |
| a current-limited column pull-down (about 100 uA) replaces the series blocking resistor | the limit acts on the selected cell alone, and the gate line stays stiff |
| the gate line returns to VDD after a pulse and the macro discharges the row | R_OFF and gate tunnelling charge the unselected channel nodes towards VPP during a 10 us pulse |

## Characteristics

The figures, their limits and the runs that made them are in the README's table of results. The column is drawn (doc/otp_column_layout.md), and every whole-circuit figure there comes from its extracted netlist in all eight columns, with the other blocks as schematics with estimated wire loads.
