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

Program only while READY is high. Until the VPP clamp releases the gate supply and the row drivers, which READY follows by a few nanoseconds, the selected gate line stays at VSS and VWP at VDD, so a pulse started earlier is cut short by up to 1.2 us (ss, 1.32 V, 125 C, pins 0.1 us after VDD) and a pulse started after READY is whole.

Exactly one bit is programmed per pulse, with PGM high and the sense off:

1. Set A, D (one bit) and PGM with WLEN low.
2. Raise WLEN at least 100 ns before STROBE. The macro also waits 217 to 485 ns (over the corners) after WLEN and PGM are both high, and after the discharge of an earlier pulse, before it starts a pulse.
3. Hold STROBE high for 11 us. The selected row's gate line ramps from VDD to VPP in about 50 ns and the selected antifuse sees VPP.
4. Lower STROBE. The gate line ramps back to VDD, and the macro pulls every bitline of the row to VSS to empty the unselected channel nodes. This discharge ends on its own timer, up to the figure in the table below after STROBE falls.
5. Lower WLEN at least 100 ns after STROBE, then PGM.

The macro ignores STROBE unless PGM and WLEN are high and exactly one D bit is set. It holds the row, the address and D through a pulse and its discharge, whatever the pins do. VDD must stay within its range while PGM is high.

### Program then read

A verify read may follow a pulse at once, within these times. While PGM or the discharge latch is high, the macro gates SAEN and PRE_N off before they reach the array, so the sense amplifiers and the reference's mirrors, sinks and clamp are off (the IREF diode and READY are not affected). The column drivers hold the bitlines for programming while PGM is high and pull every bitline to VSS while the discharge runs. The bias lines restart from zero once both have ended (the sense's release), and the first precharge of the read must wait for the release and then for the bias lines to settle, the same 320 ns as SAEN's lead before a pass.

| from | to | minimum |
|---|---|---|
| STROBE falls | WLEN falls | 100 ns |
| WLEN falls | PGM falls | 0 ns |
| STROBE falls | PRE_N falls for the first word | 0.7 us |
| PGM falls, and SAEN rises | PRE_N falls for the first word | 320 ns |
| STROBE falls | the sequencer's reset is released, for a pass after programming | 0.7 us |

SAEN may stay high through the pulse, since the macro gates it while PGM or the discharge is high. The read itself has the sequencer's word timing (PRE_N low for 20 ns, then WLEN high for 40 ns, Q taken as WLEN falls). The 0.7 us is the sense's release at the slowest corner with margin, plus the bias lines' 320 ns. The shadow latches keep what the last pass read, so the chip resets the sequencer after programming to load the new bits.

The sense's release after STROBE falls, from the main bench's write runs (1.5 us pulses, SAEN rising 101 ns after STROBE falls with PGM falling), and whether the read-back at the minimum times above returned the written word:

| corner | sense's release after STROBE falls | read-back at the minimum times |
|---|---|---|
| typical (tt, 1.2 V, 27 C, VPP 3.3 V) | 198 ns | 8 of 8 words right |
| slow (ss, 1.08 V, -40 C, VPP 3.0 V) | 255 ns | 8 of 8 words right |
| fast (ff, 1.32 V, 125 C, VPP 3.6 V) | 162 ns | 8 of 8 words right |
| sf (1.08 V, -40 C, VPP 3.0 V) | 207 ns | 8 of 8 words right |
| fs (1.32 V, 125 C, VPP 3.6 V) | 196 ns | 8 of 8 words right |

Each figure is the largest of the eight write runs at its corner, from the CI run of 9ee5831 (the extracted column in all eight places, the other blocks as schematics).

`make readback-cases` runs the same eight writes and read-backs with the timing varied (the writes alone, without the sequencer's read; run on the tree of commit 6e9f2c5, the extracted column with the other blocks as schematics). At slow, with PGM and D falling 0.5 us after STROBE and the first PRE_N 0.82 us after STROBE (320 ns after PGM), the sense was released 500 ns after STROBE, when PGM fell, and all eight read-backs were right. With SAEN high through the pulse the release came at 255 ns and after an 11 us pulse at 256 ns, with every read-back right. At sf, -40 C, 1.08 V with VPP at 3.6 V every read-back was right (release 196 ns), but the write of word 2 bit 2 held only 2.28 V across its antifuse 0.5 us after STROBE rose, against 2.95 V, so the run counts one write error. That crossing is open (signoff/pending, crossing_gate_supply_cold).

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
