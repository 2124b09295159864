# FIRE without a fresh precharge

## Symptom

The precharge delay in row_decoder followed WLEN alone. With WLEN already high, FIRE rose with STROBE: for a second STROBE 100 ns after the first fell, and for PGM and STROBE rising together after a read with WLEN high. A pulse could then start while the bitlines had been back at VDD for only a few tens of nanoseconds after the discharge, or had not been driven at all during the read, and the unselected channel nodes of the row were not precharged as the 2.6 V budget for the unselected antifuses assumes.

## Cause

Nothing tied the delay to the bitlines. The discharge and the column control move the bitlines whenever PGM or DIS changes, while WLEN can stay high across several pulses and reads.

## Fix

The delay now follows ARM, which is WLEN and PGM while the row is neither ramping down nor discharging after a pulse (FIRE, or neither PA nor DIS). FIRE falling resets the ramp at once, and the ramp charges again only once DIS has cleared, so FIRE waits at least the delay after the bitlines come back from the discharge. A STROBE that returns early waits as well, which gives STROBE its minimum low time.

FIRE now follows the ramp's crossing directly when STROBE is already high. Without wire loads on the sense inverter's outputs that crossing stopped ngspice with too small a time step in several trials (with KLU and with the sparse solver, at typical and sf), and a weak feedback pMOS on the ramp did not help, so ARM_RAMP_N and ARM_DELAYED carry 5 fF each.

## Runs

benches/prog_repeat.sp drives both cases with 1.5 us pulses and judges the unselected antifuses on row 5 over both pulses (row repeat_row_unselected). Each figure is one `signoff sim` run of the schematic with the extracted column:

| corner | FIRE after PGM and STROBE | FIRE after the second STROBE | unselected antifuse |
|---|---|---|---|
| typical | 268 ns | 369 ns | 2.119 V |
| slow | 328 ns | 485 ns | 2.089 V |
| sf | 296 ns | 408 ns | 2.057 V |
| fast | 217 ns | 281 ns | 2.098 V |
| fs | 245 ns | 347 ns | 2.126 V |

The design before the change (commit 3135f14, the same bench at fs) fired 0.14 ns after PGM and STROBE rose together, with the unselected channel nodes at 1 mV, and 0.14 ns after the second STROBE, while VWP was still ramping down. Its unselected antifuses reached 2.222 V, against 2.126 V after the change. The precharge is lowest at slow (0.69 V on the channel nodes when FIRE rises, against 0.92 V at typical).
