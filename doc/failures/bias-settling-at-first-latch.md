# Bias lines still settling at the first latch

## Symptom

The sequencer raised SAEN on the same clock edge as word 0's precharge, so word 0 was latched 60 ns after the reference turned on. The read bench (schematic, `signoff sim` at typical and slow with pattern 0), changed to print VNB, VPB and VCLAMP at the latch of word 0 against their levels at the latch of word 14 (which reads the same bits in every pattern), gave these errors:

| run | VNB | VPB | VCLAMP |
|---|---|---|---|
| typical, pattern 0 | 0.06 % | 0.39 % | 0.76 % |
| typical process, 125 C, 1.08 V, pattern 0 | 0.46 % | 1.48 % | 1.36 % |
| slow, -40 C, pattern 0 | 0.02 % | 0.20 % | 0.53 % |
| slow, 125 C, 1.08 V, pattern 0 | 0.43 % | 1.78 % | 1.34 % |

Word 1 against word 15 gave 0.00 % for all three lines in the slow runs, so only word 0 is affected. Every bit still read correctly, but word 0 was judged against a trip point that had not settled.

## Cause

SAEN switches the drains of the reference's mirrors onto the bias lines. VPB and VCLAMP are charged by mirror currents of a few times I_B through the gate capacitance of eight columns, which at ss 125 C and 1.08 V takes longer than the 60 ns from SAEN to the first latch.

## Fix

The sequencer now raises SAEN 16 clock cycles (320 ns) before word 0's first cycle. `tests/rtl/finbrak_seq_tb.sv` checks the lead on every word line, and the read bench and the main bench's read run follow the new timing. The read bench prints `bias_error_pct`, judged by the project row bias_settled (at most 1 % at every corner, patterns 0 and 1).

After the fix, `signoff sim signoff/finbrak.toml read --corner slow --at pattern=1` (schematic) gave at most 0.055 % (125 C, 1.08 V) and 0.007 % at -40 C.
